# DCO halted part way up its ramp

## Failure

The first DCO period after every release was short. In a tt lock run at -3 C the DCO halted 119 ns into a rising half and its first period after the release measured 386 ns against about 540 ns, so the first count of the tracking loop read e = +7 where a DCO at code 16 lags and should read about -2. The acquisition therefore started with a kick in the wrong direction, and after a restore through ACC_LOAD the first tracked period read e = 9 to 11 and the loop rang for ten periods (locked-current bench at tt). At slow the same error let the phase run 236 ns behind before A reached the lock point, and A overshot to zero.

## Cause

tisra_dco_ctl stops the bridge whenever DIR is high while DCO_EN is low. DIR is high for the whole rising half, so a DCO_EN that falls inside a rising half stops the ramp where it stands and P holds that level through the halt. The sequencer lowered DCO_EN on a reference edge, whose phase against the DCO is arbitrary, so about half of all halts froze P part way between VREFN and VREFP.

## Fix

The sequencer now lowers DCO_EN only at a falling DCO_CLK edge, the start of a falling half, through a flip-flop on that edge that holds the enable until then. The DCO finishes the falling half and halts at the next VREFN trip, with P just below VREFN as in steady state. DCO_EN still rises on a reference edge. A latch in tisra_dco_ctl, open only in falling halves, was tried first and dropped, because a 4 ns time step across the DIR edge let ngspice settle the latch in the wrong state. At slow the first tracked count now reads e = -11 for a DCO period of about 650 ns against 500 ns, as expected.
