# Comparator power-down changes that moved the offset

## 1 Failure

Two changes that cut leakage also moved the offset figures of tisra_comp_p, although neither touched the signal path. The figures below were taken with the other power-down changes in place.

| change | leakage saved at fast | comp_offset sigma_p at tt |
|--------|-----------------------|---------------------------|
| none | | 2.5687 mV |
| 0.5 um NMOS switch in the drain of the output-stage replica XMR | 11.2 nA | 2.5721 mV |
| the same switch at 2 um | 9.5 nA | 2.5697 mV |
| the same switch at 4 um | 8.2 nA | 2.5691 mV |
| BIAS_N clamp of tisra_bias at 0.3u/0.13u instead of 0.5u/0.5u | 1.3 nA | 2.568716 mV against 2.568693 mV |

## 2 Cause

The replica's drain sits near 0.7 V, so the switch gets only about 0.5 V of gate drive and drops 57 mV at 0.5 um. The replica then carries 2.9 % less current (0.8 % at 2 um), the output stage pulls up less, and every trip point moves by up to 0.4 mV. Wider switches reduce the shift but leak more below the off replica, and no width brings sigma back to its former value.

The smaller BIAS_N clamp leaks a few picoamperes less from BIAS_N in operation. That moves BIAS_P and the tail current of tisra_comp_p by parts per million, and sigma_p by 23 nV.

## 3 Fix

Both changes were withdrawn. The replica of tisra_comp_p still leaks about 12 nA at the fast corner in power-down, and the bias block is as it was. The enable diodes and the smaller enable NMOS that stayed in tisra_comp_p leave every sample's offset exactly as before.
