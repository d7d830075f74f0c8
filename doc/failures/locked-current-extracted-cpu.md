# Locked-current bench over its time-out on the extracted core

## Failure

On the extracted core at reltol 1e-4 the locked-current bench did not finish within its 30 minutes at tt, run as the only sign-off bench. The restore run (14.3 us, 21,200 time points) took about 760 CPU s. The logic run had not finished its 1.03 us after 17 CPU minutes when the time-out ended it.

## Cause

The synthesised logic has grown to 1363 kit cells with 11,778 MOS (112 sg13g2_dfrbpq_1), about twice the count for which the two-run bench was sized. Each Newton iteration of the logic deck loads every PSP device, 74 ms in the transient and 180 ms in the operating point, and the device load takes 93 % of the CPU time. The table below gives 120 ns cuts of the logic deck at tt, run side by side on a loaded machine.

| variant | operating point | transient | points | iterations | VDDD, 40 ns to 110 ns |
|---------|-----------------|-----------|--------|------------|-----------------------|
| as landed: reltol 1e-4, 1 ns maximum step | 210 s | 258 s | 531 | 3191 | 106.5 uA |
| 4 ns maximum step | 216 s | 279 s | 493 | 3342 | 105.7 uA |
| reltol 1e-3 | 227 s | 200 s | 353 | 2541 | 107.5 uA |
| reltol 1e-3, abstol 1e-10 | 234 s | 151 s | 343 | 1897 | 95.4 uA |
| reltol 1e-3, vntol 1e-4 | 217 s | 167 s | 343 | 1876 | 95.5 uA |

The operating point costs about 1140 iterations, because the first Newton step finds a singular matrix at a PSP noise node and ngspice falls back to dynamic gmin stepping. Neither a nodeset on all 1281 nets from the replay nor a start with UIC and an initial condition on every net made it cheaper (UIC took 220 s for the first 40 ns). Clocks with smooth tanh edges instead of PULSE sources had not reached 120 ns when the PULSE deck had finished, at 1.5 times its CPU time. The looser abstol and vntol ended with 4 latches and 3 outputs at other levels than the reference run, so they change the logic and are not used.

## Fix

The bench keeps the logic on transistors, the analog on transistors and every source impedance, and cuts the simulated lengths instead.

| setting | before | now | reason |
|---------|--------|-----|--------|
| tracked periods in the restore run | 16 | 8 | the restored loop tracks from its release on, with |e| at most 1 in every period |
| logic window | 2 reference periods | 1 reference period | one whole period holds every sampling, reference and DCO_CLK edge of the loop |

VDDA in each tracked period of the restore run lies between 46.6 uA and 47.6 uA from the release on, so 8 periods give the same mean as 16 within the period-to-period spread. The 16-period window also held the replica step, which the co-simulated testbench applies after LOCKED rises (54.6 uA in that period), and which is no part of the locked current. The logic window now lies before LOCKED rises, since the lock flag needs 16 steady periods. Each run prints its CPU seconds, simulated length, time points, rejected points, Newton iterations and operating-point seconds.

The logic run stays at reltol 1e-4. Over the whole one-period window at reltol 1e-3 the logic drew 66.30 uA against 63.63 uA at 1e-4, and two flip-flops clocked by the gated warm-up clock (period_before and period_last, bit 3) changed state 52 ns into the window, which only a false pulse of that clock can do. At 1e-4 they held, and every output ended at the same level in both runs. The looser tolerance saved only about 100 s of the transient.

## Result

At tt on the extracted core the bench gave 110.7 uA (VDDA 45.96 uA, IBIAS 1.09 uA, VDDD 63.66 uA). The restore run simulated 10.3 us with 20,942 time points (6206 rejected) and took 494 CPU s, 566 CPU s in an earlier run of the same deck. The logic run simulated 533 ns in one attempt with 1618 time points (140 rejected) and 7256 Newton iterations, and took 760 CPU s, of which the operating point took 187 s. A hand run of the same logic deck beside it took 931 CPU s (operating point 272 s) with exactly the same points and iterations, so the logic run lies near its 15 minutes on a loaded machine, and a stopped attempt that is repeated with the next step would double it. Cutting the operating point, whose gmin stepping takes about 1140 iterations, is the remaining lever.
