# DCO control on the switched rail

## Failure

With the two-stage comparators in place, every long DCO transient still stopped with "Timestep too small" at a drive reversal, about once every 20 us at tt (between 1.4 us and 57 us, with ngspice naming vrefp, the first free node of the deck, or no node at all). The stop moved with every change of option or circuit and never went away. A DCO held at code 16, with the drive regulator, bias and header and no logic, failed in 12 of 12 runs of 60 us at maximum steps between 3.7 ns and 4.3 ns, whether with Gear at reltol 1e-3 or 1e-4, with pivrel 0.1, itl4 200 or KLU.

## Cause

One block at a time was replaced in that deck, each over three 60 us runs at maximum steps of 3.7 ns, 3.9 ns and 4.1 ns. Behavioural comparators (3 of 3 failed) and ideal capacitors in place of every cap_cmim (3 of 3 failed) did not help. A behavioural bridge passed two of three. VDDS taken from an ideal source passed all three, but an ideal source behind 100 Ohm failed all three, and 2 pF or 5 pF of cap_cmim on VDDS still failed five of six. The regenerating direction latch and its buffers in tisra_dco_ctl, fed from VDDS through the header, are the cause.

## Fix

tisra_dco_ctl runs from VDDA, as the bridge logic already did, and the tap gate drivers stay on VDDS. The same deck then passed all three 60 us runs. Its seven kit cells now leak from VDDA in power-down.
