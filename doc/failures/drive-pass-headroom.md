# Drive regulator: fast loop lost at the fast corner

## 1 Failure

A pass device of four or eight units instead of two lowered the output impedance at 3.77 MHz at tt (570 Ohm with eight units, against 950 Ohm), but at fast it rose to 1.6 to 2.0 kOhm and the loop crossed over at 1.7 to 4 MHz.

## 2 Cause

X is the pass device's gate, so it sits at VDDA less the pass device's VSG, and it must stay below VH by the sense device's saturation voltage. At fast (1.32 V, ff, 85 C) a wide pass device needs little VSG, X rose to 0.97 V with VH at 1.005 V, and the sense device entered triode.

## 3 Fix

The pass device is two units of 1 um by 0.26 um, which keeps X at 0.85 V at fast with VH at 1.004 V. The price is a lower pass transconductance at tt and slow: the ripple at the trips at tt is 2.1 mV, against 1.5 mV with eight units in an earlier cut.
