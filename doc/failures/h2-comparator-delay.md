# Comparator delay far above 5 ns

## Cause

On the DCO ramp (0.69 mV/ns rising, 1.32 mV/ns falling) the differential current of the input pair is zero at the trip point. A high-impedance node that rests on a rail must therefore integrate a current that starts from nothing. The first cut, a diode-loaded pair into a mirror output stage, gave 26.7 ns (NMOS input) and 13.4 ns (PMOS input) at tt.

A three-stage version (input pair with diode and cross-coupled loads, a small second pair, then a mirror output stage) brought this to 13.0 ns and 9.9 ns at tt. The first stage still lags by about 5 ns, because the drain node of the 48 um2 input device carries about 35 fF against a few uS of load conductance. The spread over the corners is about 2 ns, because gm in weak inversion falls with temperature and the slow corner is cold while the fast corner is hot.

## Fix (open)

The input stage needs more current or a cascode that removes the input device's drain capacitance from the gain node. The later stages must keep a small swing near their own trip points so that no node starts from a rail. The small second-stage and load devices that speed things up also raise the offset, so the offset must be checked with the kit's mismatch models before any such change is kept.
