# CI over its 120 minutes

## Failure

CI on the logic with the sequencer's clock gate did not finish within its 120 minutes on 8 cores. A `bash .ci/run` of 7ec0692 on the same machine was stopped after 82 minutes, by which time every lock run had reached its 30-minute time-out and every code sweep its 60-minute one, because the two configurations ran up to 16 simulations on the 8 cores at once.

With KLU and longer time-outs (1f80162), a `bash .ci/run` on a clean clone with an empty HOME took 6996 s on this machine, but the same commit's CI ran past 7200 s.

## Cause

The sign-off runs 32 long transistor-level transients of 19 us to 44 us, each of 22 to 45 CPU minutes on this machine. Their sum is close to 8 cores times 120 minutes.

Sign-off starts the runs in the order of the locked rows, eight at a time. In the CI run of 1f80162, per-minute process listings showed:

- the 16 lock runs of pole_error_typical and pole_error in two waves, from 0 to 34 minutes and from 34 to 65 minutes, beside the drawn core's three code sweeps (0 to 60 minutes);
- then the models configuration's code sweeps (65 to 110 minutes), the nominal slow and fast locks (66 to 90), the three relock runs (66 to 115, two transients each) and the locked current (90 to 116, two transients).

The floor is the CPU time over 8 cores, about 109 minutes. Running 11 simulations on the 8 cores costs no more CPU than running 8: eleven copies of a 1 us cut of the tt lock took 73 CPU s each on average, and eight copies 75 CPU s. So the order only moves the end by a few minutes, and the cost of each run decides.

Where a run's CPU goes was read on a 3 us cut of the tt lock deck, run alone with `rusage all`:

- 89 % of the time is the matrix load, that is, the evaluation of 852 PSP and 198 rppd devices, about 8 ms for each Newton iteration.
- There are four iterations for each time point, and 28 % of the points are rejected. None is rejected for Newton's iteration limit, because itl4 of 25 or 50 gave the same counts.
- A saved-node run of the same deck from 5.4 us to 6.6 us took about 225 time points within 30 ns of each DCO_CLK edge. That is 150 within 2 ns, four reversals a microsecond.
- Of these, about 95 fell in the bridge's interlocked chain of eight kit-cell stages from DIR to the last switch gate, about 10 points each.

Every run is held at reltol 1e-4 and at the trtol of 1 that ngspice forces in decks with XSPICE devices. Looser tolerances stop at comparator trips (design failure note on time-step stops after one failed Newton solve).

## Attempts

Each run below is one lock or one code sweep of the models configuration, with one option changed in a copy of its run folder.

| change | result |
|--------|--------|
| KLU in place of Sparse | the tt lock read the same code, A (498) and pole (+0.750 %) in 1624 s of analysis time against 1710; on a 3 us cut 215 CPU s against 245 |
| KLU at reltol 1e-3 | the tt lock stopped at 0.509 us; itl4 of 3, 4 and 6 each stopped at the same time |
| `set xtrtol=3` | the tt lock stopped at 1.74 us and the slow one at 3.09 us; the code sweep took 22 % less CPU on a 6 us cut, but stopped at 3.40 us at fast |
| `set xtrtol=2` | 12.5 % fewer Newton iterations on a 3 us cut of the tt lock (18,380 against 20,996); the lock stopped at 5.59 us at fast and 12.6 us at tt, the code sweep at 10.4 us at fast and 16.2 us at tt |
| reltol 1e-3 with trtol 0.1 (not raised by XSPICE, which only lowers trtol above 1) | the same time points as reltol 1e-4 and 5 % fewer iterations: not worth a looser Newton test |
| the code sweep without its cshunt of 1 fF | all four sweeps ran through, but a 6 us cut took 403 CPU s against 407 s with cshunt, so the deck keeps it |
| cshunt of 1 fF in the lock deck | the tt lock at reltol 1e-4 had simulated 2.1 us when a KLU run started beside it had simulated 5.6 us |

## Fix

Both configurations use KLU, and the time-outs allow for runs that share the cores. The time points are cut in the circuit: the bridge now passes one gate from DIR to each switch, with break-before-make set by skewed gates, in place of the interlocked chain. On the same 3 us cut of the tt lock this took 19,136 Newton iterations against 20,996 (9 % fewer) and 194 CPU s against 210 to 227 s. The bridge_overlap bench reads the same charge through a leg while both of its switches conduct as with the chain at every corner, and a bridge delay shorter by 0.08 ns to 0.42 ns. The trip_delay bench reads td of 18.6, 20.1 and 18.9 ns at tt, slow and fast, against 18.7, 20.4 and 19.0 ns.

The whole `bash .ci/run` of abf46af, on a clean clone with an empty HOME, took 7147 s and 875 CPU minutes (`time`), no less than the run of 1f80162. Its nominal slow and fast locks took 23.7 CPU minutes against 24.6, and its code sweeps 38.0 to 40.5 against 41 to 45. But its slow and fast mismatch samples took 25.5 to 27.5 against 22.6 to 25.6, so the CPU of a run moved by up to about 10 % either way between the two CI runs, as much as the bridge saves. CI therefore stays at its limit until the stops are cured or the comparators and trip inputs are cut to fewer fast stages as well.
