# CI over its 120 minutes

## Failure

CI on the logic with the sequencer's clock gate did not finish within its 120 minutes on 8 cores. A `bash .ci/run` of 7ec0692 on the same machine was stopped after 82 minutes, by which time every lock run had reached its 30-minute time-out and every code sweep its 60-minute one, because the two configurations ran up to 16 simulations on the 8 cores at once.

## Cause

The sign-off runs 32 long transistor-level transients of 19 us to 44 us, each of 1,300 to 2,800 CPU s on this machine: a tt lock took 1710 CPU s beside seven other runs, against 1094 to 1170 CPU s recorded earlier for a run alone on a core. Their sum is close to 8 cores times 120 minutes.

Sign-off starts the 18 lock runs first. In the CI run of 1f80162 it did so although the configuration listed relock first, and the locked-current bench, two transients in a row, started only after 91 minutes, once the last lock runs had ended, and set the end of CI.

Every run is held at reltol 1e-4 by the time-step stops at comparator trips (design failure note on time-step stops after one failed Newton solve). ngspice also lowers trtol from 7 to 1 in every deck with an XSPICE device, which means every co-simulated deck and the code sweep. It prints "Reducing trtol to 1 for xspice 'A' devices", and `set xtrtol` overrides it. So the truncation error of those decks is held 70 times tighter than ngspice's defaults. A 6 us cut of the code sweep at tt rejected 3567 of its 12,114 time points, and the tt lock took about 170 points within 2 ns of each DCO_CLK edge.

## Attempts

Each run below is one lock or one code sweep of the models configuration, with the configuration's options changed in a copy.

| change | result |
|--------|--------|
| KLU in place of Sparse | the tt lock read the same code, A (498) and pole (+0.750 %) in 1624 CPU s against 1710; slow and fast also ran through, with the codes and poles of the CI run of 1f80162 (+0.94 % and +0.13 %) |
| KLU at reltol 1e-3 | the tt lock stopped at 0.509 us; itl4 of 3, 4 and 6 each stopped at the same time |
| `set xtrtol=3` with KLU | the tt lock stopped at 1.74 us and the slow one at 3.09 us |
| the code sweep without its cshunt of 1 fF | all four sweeps ran through (6.33, 7.55 and 5.21 ns at tt, slow and fast, 6.32 ns at tt in the drawn core's configuration), but a 6 us cut took 403 CPU s against 407 s with cshunt, so the deck keeps it |
| cshunt of 1 fF in the lock deck | the tt lock at reltol 1e-4 had simulated 2.1 us when a KLU run started beside it had simulated 5.6 us |

## Fix

Both configurations use KLU. The time-outs of the models configuration allow for runs that share the cores: 45 minutes for a lock run, 90 for a relock run or a code sweep (in both configurations), 60 for the locked current. The cost per run is unchanged apart from KLU's few percent. The `bash .ci/run` of 1f80162 on a clean clone with an empty HOME took 6996 s of wall time and about 877 CPU minutes, about 3 minutes within CI's limit, so CI stays at its limit until the stops are cured or the runs are made cheaper.
