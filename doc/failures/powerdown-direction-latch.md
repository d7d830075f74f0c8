# Direction latch balanced in power-down

## 1 Failure

After the bias and header changes, the power-down bench at the fast corner read 185.5 uA from VDDA. DIR sat at 0.64 V, and the DCO control and its bridge drew 142 uA and 43 uA through their cells.

## 2 Cause

The power-down bench starts with PD high, so the operating point decides the state of the direction latch. Both comparator outputs are held low in power-down, so the latch holds whatever it has, and the operating point found its balanced solution. Nothing in a quiet transient moves a latch off that point. The earlier circuit landed with DIR low by chance, and a .nodeset on DIR did not change the outcome.

## 3 Fix

The bench sets DIR to VDDA with an initial condition, which holds during the operating point. DIR high is the state in which a halted DCO enters power-down, and it leaks about 10 nA more at the fast corner than DIR low (349.98 nA against about 340 nA for the whole IP).

An NMOS in tisra_dco that pulled DIR low while ANA_EN was low also removed the balanced state. It was tried together with the cap-node clamps and withdrawn with them (see the note on cap nodes in power-down).
