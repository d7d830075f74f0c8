* ============================================================================
* tisra_cap.sp : floating timing capacitors of the DCO and the replica
* ============================================================================
* Each pair is two cap_cmim in antiparallel, so each plate sees the same
* bottom-plate load.

.subckt tisra_cap P N
XC1 P N cap_cmim w=25.82u l=25.82u
XC2 N P cap_cmim w=25.82u l=25.82u
.ends tisra_cap

* The replica's pair is larger than the DCO's by the fixed part of the DCO's
* period (the trip delay), so that the filter code falls onto the DCO's lock
* code. 2 x 1.150 pF against 2 x 1.000 pF.
.subckt tisra_cap_replica P N
XC1 P N cap_cmim w=27.69u l=27.69u
XC2 N P cap_cmim w=27.69u l=27.69u
.ends tisra_cap_replica
