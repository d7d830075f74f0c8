# Load copy current

## 1 Failure

The locked supply current at tt was 122.5 uA against the 120 uA of the specification. Node N of the DCO and both replica outputs each carry one tisra_load, and each copy ran both comparator input stages at the comparators' full tail current, although only its input capacitance is used. One copy drew 10.28 uA at tt and 11.31 uA at fast, and 57.1 nA at fast in power-down.

## 2 Cause

The copy was a plain duplicate of the input stages with four tail units a side. Its capacitance cannot be kept by scaling the current alone, because three parts of the charge on IN scale differently.

- The overlap and depletion charge of the input device is set by its width and area, and does not depend on the current.
- The channel charge of a pair in weak and moderate inversion follows its current. It is largest where the current moves from one side of the pair to the other (0.3 V to 0.5 V for the PMOS pair, 0.7 V to 0.9 V for the NMOS pair).
- Above VREFP the NMOS input device is in triode with its drain held by the diode on X, so its charge follows the gate voltage less the level of X, which moves with the current through that diode.

## 3 Fix

The copy now runs each input stage on two of the comparator's four tail units. The input pairs stay at 16u/1u, and the mirror loads are 0.5u/1u units in the comparators' arrangement, so that the first-stage nodes sit near the comparators' levels at half the current. The load_match testbench drives both comparators and the copy from one source and reads the capacitance at 1 MHz from 0.2 V to 1.0 V, the charge of a 0.2 V to 1.0 V ramp over 8 us, and the copy's own supply current. Its figures are given below.

| figure | tt | slow | fast |
|--------|----|------|------|
| idd_copy (uA) | 5.20 | 4.65 | 5.69 |
| idd_copy in power-down (nA) | 0.94 | 0.02 | 28.9 |
| worst capacitance mismatch (%) | -6.98 at 0.3 V | -8.58 at 0.8 V | -8.15 at 0.3 V |
| charge mismatch over the ramp (%) | -3.57 | -3.59 | -3.34 |

The copy reads low at every point. The mismatch in fF at the points that matter to the DCO's window is given below.

| point | tt | slow | fast |
|-------|----|------|------|
| 0.3 V | -3.8 | -2.5 | -4.8 |
| 0.4 V | -5.1 | -4.7 | -5.5 |
| 0.5 V | -5.3 | -5.1 | -5.2 |
| 0.8 V | -4.0 | -11.6 | -2.7 |

Three copies at half current save about 15 uA at tt against the full copies. The locked-current bench has not been rerun with it.

## 4 Attempts not adopted

The following variants were tried in a testbench with each input stage of the copy against its own comparator. Mismatch is given against the capacitance of both comparators together.

- One tail unit a side (about 2.6 uA a copy), with the pair unchanged and the loads at 0.25 um width. The PMOS stage read up to 14 % low at 0.3 V to 0.4 V, and the NMOS stage up to 17 % low at 0.8 V (slow). Tuning the load and tail widths over the three corners left the NMOS stage at 9.7 % at best, and the PMOS stage reached 7.5 % only at twice that tail current, because the channel charge near the transition follows the current.
- One tail unit a side with an 8u/2u pair, which keeps the gate area and the current per square. The tail and drain levels then matched the comparators within 4 mV, but the overlap charge of the halved width was lost (7 fF flat on the NMOS stage) and the Miller charge at the trip with it (20 fF at 0.8 V at tt).
- A short series switch in each tail, gated by BIAS_N and BIAS_P, to stack a second off device in power-down. The leakage at fast fell to 3.3 nA, but BIAS_N and BIAS_P do not turn a short switch fully on, so the copy's current fell from 5.2 uA to 2.4 uA at tt and the copy read up to 61 % low at 1.0 V.

## 5 Still open

The copy misses three targets: at most about 3 uA from VDDA at tt, a capacitance match within 3 % at every point from 0.2 V to 1.0 V, and at most 5 nA at fast in power-down. The shortfall in capacitance comes from the PMOS stage below VREFN and from the NMOS stage at 0.8 V at slow. The leakage comes from the 2u/2u NMOS tail units, which leak several nA each at 85 C with BIAS_N clamped, and a minimum-length switch needs an enable that the copy's ports do not carry.
