# Cap nodes floating in power-down

## 1 Failure

In power-down VDDS collapses, so every tap TG is off. The bridge clamps DP and DN to VSS, but P and N of the DCO and REP_OUTP and REP_OUTN of the replica are joined only to the timing capacitor, the comparator inputs, the load copies and junctions. Entered from a running DCO, they keep the charge that they held and drift with leakage. In the power-down bench, which starts in power-down, they sit at 1.3 mV.

## 2 Attempt

An NMOS of 0.3 um by 0.13 um on each of the four nodes pulled it to VSS while ANA_EN was low, gated from a local inverter in tisra_dco and in tisra_replica (a 0.3 um PMOS over two 0.15 um NMOS in series). The DCO also got an NMOS of 1 um by 0.13 um that pulled DIR low in power-down. In a run at tt with PD high from 6 us to 9 us while the DCO ran, P, N, REP_OUTP and REP_OUTN were within 8 uV of VSS 0.5 us after PD rose, the IP drew 15.8 nA, and after PD fell the sequencer ran warm-up, halt and release exactly as after a cold start, with the first DCO_CLK edge 153 ns after DCO_EN rose. At the fast corner the clamps and inverters added 0.9 nA.

With these devices in place, dco_codes at tt read one false DCO_CLK pulse in a single code window (period 501.2 ns at code 25, or a step of -117.8 ns at code 19 with the bias and header of the committed circuit), while the same bench passed without them (2.59 ns) and with the new bias and header alone (4.71 ns). The clamps and the DIR reset were tried only together, so the device that causes the pulse is not known, and both were withdrawn.

## 3 Still open

P, N and the replica's outputs still float in power-down. The next attempt should add the clamps without the DIR reset, then check dco_codes at every corner.
