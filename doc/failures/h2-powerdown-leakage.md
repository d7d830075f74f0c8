# Comparator and bias leakage in power-down

## Cause

At fast (ff, 1.32 V, 85 C) with EN = 0 the first cut drew 145 nA from VDDA and 25 nA into IBIAS. The IBIAS pin switch (W = 2 um, L = 0.5 um) leaked from the pin, held at VDDA by the 10 MOhm, into the clamped diode. The short output-stage and load devices (L = 0.3 um to 0.5 um) each keep a subthreshold path from VDDA to an output that is held low.

## Fix (partial)

The pin switch was made W = 1 um, L = 2 um, which brought the pin current down to 8.2 nA. The VDDA current was still 129 nA with one load copy (bias 26 nA, NMOS comparator 44 nA, PMOS comparator 22 nA, load copy 28 nA). The comparators still need longer output devices, a gate clamp on each output stage, or a series switch in those branches.
