# Drive regulator error amplifier in power-down

## 1 Failure

The drive regulator drew 31.1 nA at the fast corner in power-down, 16.7 nA of it in the error amplifier. VREFP stays at 0.78 V in power-down, so the reference device conducts whatever the feedback device (gate and VG at VSS) and the tail leak from COMMON, and the load mirror copies that current into the clamped VG.

## 2 Attempts

Every switch that cut this path changed the state from which the amplifier wakes up, and with it the error of VH 2 us after EN rises, which the re-lock budget holds to 1 mV. The drive_settle figures below are at the fast corner, where that error is largest (-0.8025 mV before).

| change | regulator in power-down | VH error at 2 us | other effect |
|--------|-------------------------|------------------|--------------|
| PMOS switch above both mirror loads | 7.6 nA | 3.3 mV at tt | VH overshoots to 1.08 V, settles in 2.87 us instead of 1.87 us |
| PMOS switch in the drain of the reference device | | | VH at 0.60 V at slow, the switch has no gate drive there |
| matched NMOS switches in both sources | 9.8 nA | -0.8425 mV | none in drive_loop |
| the same at 4 um | 11.5 nA | -0.8625 mV | |
| switch in the feedback source, always-on dummy in the reference source | 18.3 nA | -0.829 mV | |
| PMOS clamp of MIRROR to VDDA | 19.0 nA | -0.828 mV | 0.09 mV at tt (0.038 mV before), VH 0.1 mV lower at fast |

In the first case MIRROR fell with the switch open, so XLOADG woke up fully on and charged VG at once. With the source switches COMMON falls to VSS in power-down while the reference device's source stays near 0.7 V, and the two share their charge when EN rises. Two 2 um sink switches in series, in place of one, also cost 3 degrees of phase margin at tt.

## 3 Fix

The error amplifier is as it was. The sink switches are 1 um wide and the enable inverter is drawn with stacked minimum NMOS, which brings the regulator to 27.0 nA at the fast corner in power-down. Loop gain, phase margin, output impedance, ripple and the VH error at 2 us are then equal to or better than before at every corner, apart from the error at tt, which is 0.5 uV larger (0.03875 mV against 0.03825 mV).
