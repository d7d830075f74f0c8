# Bridge gates in power-down

## 1 Failure

The ten kit cells of each tisra_bridge stay powered in power-down, because the low-side switches clamp DP and DN there. At the fast corner they drew 17.1 nA in the DCO's bridge (DIR high) and 14.1 nA in the replica's. EN low forces nearly every output high, so most of the current flows through minimum-length NMOS held off with VDDA across them, and the gate current of the two low-side switches adds 2.1 nA.

## 2 Attempts

Drawn gates with 0.25 um PMOS, as in tisra_dco_ctl, brought the bridges only to 12.6 nA and 13.2 nA. The longer PMOS do not help where the NMOS are off, and their larger gates draw more gate current where they are on.

Drawn copies of the kit cells with a thick-oxide device in series with every network that is off in power-down (a PMOS header gated by enb in both NOR2, an NMOS footer gated by EN in both inverters, and a thick-oxide EN device in both NAND2) brought them to 9.8 nA and 6.8 nA, and the whole IP to 94.6 nA. Thick-oxide devices leak about 0.01 nA per micrometre at the fast corner.

## 3 Fix

The kit cells now run from a local rail VDDB behind a 2u/0.5u PMOS header, which a local enable opens in power-down. A reversal takes 65 fC to 77 fC from VDDB, with peaks of 0.36 mA at the fast corner, so VDDB carries a 13u/13u PMOS capacitor (1.5 pF), which droops by 10 mV to 20 mV at a reversal and holds no voltage in power-down. Two 0.3u/0.13u NMOS clamp DP and DN while the logic is unpowered. Each bridge then draws 1.1 nA at the fast corner in power-down.

The dco_codes bench stopped at tt with every bridge variant, and also with the committed bridge once the final comparator changes were in place (see the note on dco_codes stops during the power-down work).
