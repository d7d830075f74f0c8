# Locked-current bench far above its CPU budget

## Cause

The verification plan gives the locked-current bench 10 CPU minutes. The synthesised logic alone is 652 kit cells with 6196 MOS (84 sg13g2_dfrbpq_1 flip-flops carry 2688 of them), and every SAMPLE_CLK edge at 64 MHz switches most of the clock tree. The logic alone on PULSE clocks took 186 s of CPU for 300 ns at tt, and the whole bench (IP plus logic) had not reached 1.2 us after 20 CPU minutes. The bench needs 15.1 us (restore, 12 periods after PD falls, then 16 periods of averaging), so a run costs several CPU hours, not 10 minutes.

## Fix (open)

Even the logic alone costs about 0.6 CPU seconds per nanosecond here, so the 8 us averaging window by itself is over an hour. The run therefore needs a long time-out in the configuration (`minutes`) or a cheaper plan, for example fewer simulated periods or the logic's VDDD current taken from a separate, shorter run of the logic with a fixed DCO_CLK. Either change of plan is for the lead to decide.
