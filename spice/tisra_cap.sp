* ============================================================================
* tisra_cap.sp : floating timing capacitor
* ============================================================================
.subckt tisra_cap P N
* two 1 pF units in antiparallel, so each plate sees the same bottom-plate load
XC1 P N cap_cmim w=25.82u l=25.82u
XC2 N P cap_cmim w=25.82u l=25.82u
.ends tisra_cap
