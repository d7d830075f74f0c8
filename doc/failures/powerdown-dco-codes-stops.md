# dco_codes stops during the power-down work

## 1 Failure

The dco_codes bench at tt stopped with "Timestep too small" (node vrefp) for most of the circuits tried while cutting the power-down current, each time at a comparator trip followed by a reversal. The configuration then integrated with reltol 1e-3, and the bench sets the trapezoidal method with a 4 ns maximum step. In every run the logic nodes ring from one time point to the next, by about 15 mV on DCO_CLK at its low level in the committed circuit as well.

## 2 Cause

The stop moves with changes that cannot matter to the circuit. With the final comparator files and the committed bridge the bench stopped at 52.5 us, exactly as with that bridge written out as its own 34 transistors, and three idle devices added beside the bridge (an inverter on EN with nothing on its output) moved the stop to 35.4 us. An earlier version of the comparator changes had run through with the same bridge. The runs are listed below.

| circuit | dco_codes at tt |
|---------|-----------------|
| committed circuit | ran through, smallest step 4.55 ns |
| comparator, load copy and drive changes, earlier version | ran through, 5.05 ns |
| the same with the drawn tisra_dco_ctl | ran through, 5.79 ns |
| final comparator changes, drawn control, committed bridge | stopped at 52.5 us |
| the same, bridge written out as transistors | stopped at 52.5 us |
| the same with an idle inverter in the bridge | stopped at 35.4 us |
| drawn bridge gates with 0.25 um PMOS | stopped at 34.5 us |
| the same with the kit control | false DCO_CLK pulses, the latch sat at 0.61 V for 50 ns, smallest step -176 ns |
| bridge cells on a switched rail, five variants | stopped between 1.65 us and 15.2 us |
| thick-oxide devices in series in the bridge gates, three variants | stopped between 3.2 us and 8.1 us |
| final power-down circuit | stopped at 3.64 us |

The configuration now integrates with reltol 1e-4, and the bench holds the whole tisra_core. With it the committed circuit also stops at tt (7.27 us, run with the schematic of the drawn core), and so does the circuit with the power-down changes (5.76 us). At the fast corner the changed circuit stops at 0.94 us, and the committed one had not finished after the bench's 15 minutes.

## 3 Still open

The bench cannot tell whether the DCO steps monotonically, because whether it runs through depends on details that do not change the circuit's behaviour. The stops were not traced further within the power-down work. Where it ran, the changed circuit reversed cleanly, the bridge rail drooped by 10 mV to 35 mV at a reversal, and DCO_CLK held no level shorter than 100 ns (the false pulses seen with the drawn bridge gates lasted 4 ns to 50 ns).
