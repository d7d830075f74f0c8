# Power-down leakage of long-channel NMOS

## 1 Failure

At the fast corner (ff, 1.32 V, 85 C) the IP drew 365.6 nA from VDDA and IBIAS with PD high, against 100 nA. The bias block alone took 26.2 nA from VDDA and 8.2 nA through the IBIAS pin, and the header 9.9 nA, although every device in them is meant to be off.

## 2 Cause

The budget assumed that longer channels leak less. In this kit the NMOS does the opposite up to a few micrometres, because the halo implant that raises the threshold of a short channel has no effect on a long one. The off current of a single device at Vgs = 0 and Vds = 1.32 V at the fast corner is given below, per micrometre of width.

| L | NMOS | PMOS |
|---|------|------|
| 0.13 um | 1.9 nA | 4.2 nA |
| 0.5 um | 13.1 nA | 0.32 nA |
| 1 um | 12.0 nA | 0.18 nA |
| 2 um | 8.4 nA | 0.10 nA |
| 8 um | 3.1 nA | 0.03 nA |

Two NMOS of 0.15 um by 0.13 um in series leak 0.16 nA. The enable inverters (NMOS 0.5 um by 1 um) therefore leaked about 7 nA each, the IBIAS pin switch (NMOS 1 um by 2 um, 1.24 V across it) 8 nA, and the NMOS unit that feeds the PMOS diode (2 um by 2 um, with BIAS_P clamped to VDDA) 17 nA.

## 3 Fix

Every off NMOS in tisra_bias and tisra_header is now a series pair of minimum-length devices: the enable inverters (0.15 um wide), the NMOS side of the pin switch (1 um wide) and a new switch pair above the feed unit (1 um wide). The feed switches take about 0.15 V of the unit's drain voltage, so the unit was widened to 2.08 um, which keeps the PMOS tail current within 1 % of the former value at every corner (1.135, 1.273 and 1.386 uA at slow, tt and fast, against 1.145, 1.272 and 1.379 uA). The header PMOS is 8 um by 1 um, which leaks 1.2 nA. At the fast corner the bias block now takes 2.4 nA from VDDA and 0.5 nA through the pin, and the header 1.4 nA.

## 4 Still open

The kit cells that stay on VDDA leak in power-down as well, because the minimum-length PMOS in every cell leaks 4.2 nA per micrometre at the fast corner. The gates of tisra_dco_ctl are now drawn with 0.25 um PMOS and take 15.5 nA at the fast corner (29.0 nA before), and each bridge runs its cells from a switched rail and takes 0.8 nA. The replica's direction buffer (5.9 nA) is still a kit cell on VDDA.
