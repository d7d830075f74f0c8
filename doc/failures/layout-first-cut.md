# Drawn core: rule and wiring faults of the first cut

## Failure

The first drafts of the core layout script gave the following faults, each found by `signoff run signoff/tisra_matched.toml --only drc` or by LVS against the schematic.

| fault | cause |
|-------|-------|
| pSD.b, EXTB.b and EXTB.c on every resistor row | the rppd PCells leave 0.22 um of pSD and EXTBlock between units at a 1.4 um pitch, and units of different length leave notches |
| M1.b at every tap via on track 0 | the via's Metal1 pad sat 0.175 um from the unit's head, a notch of one net |
| M4.b at the capacitor node lines | 0.4 um via pads on node lines at a 0.55 um pitch |
| V1.c1, M2.c1 and V2.c1 in the comparator blocks | track and vertical ends stopped at the via centre, without endcap |
| VDDA shorted to VSS (LVS) | the VSS supply line ran down past the comparator bus's VDDA line |
| capacitor nodes shorted, which DRC does not flag (found on reading the drawing, before LVS ran) | a node's Metal4 jog crossed the drop of another node |

## Fix

Each resistor row carries one pSD and one EXTBlock rectangle over all its units and dummies. The Metal1 arc tracks start 0.85 um from the heads instead of 0.75 um. The capacitor node lines run at a 0.6 um pitch. Every via in a block lands on a Metal1 and a Metal2 patch of 0.4 um along the wire, and tracks run 0.07 um past their column. Each supply line ends on its own bus line, with VSS above VDDA. The capacitor node jogs are stacked so that the node whose drop lies farthest from the channel runs lowest.

A first floorplan with the comparators in two columns of unturned blocks took 18,600 um2. Turning the five blocks side by side under one bus, and dropping the node lines over a block instead of through a gap, brought the core to 15,394 um2.
