# Locked current over its limit once the logic's cells carry their wiring

## Failure

The locked-current bench ran the synthesised logic on the kit's schematic cell netlists, which hold junction areas but none of the cells' own wiring, with no wire load on any net between the cells. It also left out the charge that the clock sources push into the logic's clock pins, which the chip's clock driver, the REF_CLK cell and the DCO's clock buffer deliver from a supply. With each kit cell taken as Magic's extraction of the kit's own layout (`signoff extract`), each net loaded by the Liberty's wire-load model for the logic's area (5k, 0.3 fF/um, by the net's cell inputs) and the clock pins counted, the total at tt rose above the specification's 120 uA.

The table below gives the logic runs of the bench at tt, each on the same restore run (VDDA 45.9 uA and IBIAS 1.09 uA over the tracked periods). The first row is `signoff sim signoff/tisra_lock.toml locked_current --corner tt` on the bench as it stood, and the others rerun its logic run alone on that restore run.

| logic | cells and wires | VDDD of the logic | SAMPLE_CLK pin | total |
|-------|-----------------|-------------------|----------------|-------|
| 52 clock pins on SAMPLE_CLK | schematic cells, no wire loads | 64.4 uA | 15.9 uA, not counted | 111.4 uA |
| 52 clock pins on SAMPLE_CLK | extracted cells, wire loads | 74.2 uA | 31.8 uA | 153.2 uA |
| 18 clock pins on SAMPLE_CLK | extracted cells, wire loads | 33.5 uA | 11.2 uA | 91.9 uA |

## Cause

Every SAMPLE_CLK edge reached 49 flip-flops and 3 clock gates. Of those flip-flops, 35 (the sequencer's state machine, its gear counter and the lock window) change only at a tick while the loop runs, so they took 31 edges a reference period that changed nothing. The clock net with 52 pins also carries 226 fF of estimated wire.

## Fix

A fourth kit clock gate clocks those 35 flip-flops, enabled while PD is high, outside RUN and at each tick. SAMPLE_CLK then reaches the 14 synchroniser flip-flops and the 4 clock gates. The gated logic was compared with the logic before the change in Icarus, both driven by the same random resets, restores, power-downs and a DCO whose period follows the code, over six seeds (about 950,000 sampling cycles and 175 lock rises): no output differed in any cycle, and the comparison flagged each of two planted enable slips. That comparison was a one-off run outside the project. The bench's replay of the new gate netlist also matched the co-simulated logic's outputs at all 424 sampled instants.

The bench now holds the start state through the operating point with a pull on each net and latch node that vanishes for t > 0, instead of a .ic on each latch node. With 112 .ic lines ngspice cleared each one's matrix row against every node at each operating-point iteration, so the operating point of the extracted cells took 411 CPU s for about 480 gmin-stepping iterations. Nodesets instead let 38 of the 112 latches settle at the other level. With a pull on every net and latch node, the operating point took 261 iterations and 24.7 CPU s, and every latch held its level. In the same `signoff sim` run the whole bench gave 91.88 uA, with the restore run at 877 CPU s and the logic run at 730 CPU s, so its time-out in the configuration was raised from 30 to 45 minutes.
