.. ============================================================================
.. design_review.rst : review findings and the runs that cover them
.. ============================================================================

=====================================
TISRA-LOCK design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by reviews that had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the case, its severity, the fix taken into the design and
the test or run that covers it. A run marked "not yet run" does not exist yet
and is listed in the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DCO code round(A) + Kp e parks A on a rounding edge, so the filter code
       can end 1.1 LSB off (2.2 % of the pole).
     - serious
     - First-order sigma-delta on the five fractional bits of A feeds the DCO
       code. The filter code is round(A + OFFSET), saturated.
     - lock bench (pole_error_typical). Model histogram and logic bench
       cases with fractional lock points: not yet run.
   * - R2
     - Thresholds of 0.78 V and 0.42 V with the bridge on VDDA move the pole
       by +13.7 % at 1.08 V and -8.7 % at 1.32 V.
     - serious
     - The bridges run from VH, made from VREFP by a ratio of rppd units in
       tisra_drive.
     - drive_stability row (drive_loop bench); lock at slow and fast. The
       dco_tau bench prints the period, tau and their ratio at one code
       (1.804 at tt); its sweep of VDDA: not yet run.
   * - R3
     - A replica of two arrays in series into a grounded C has a second switch
       and TG bank near mid-rail, and four times the substrate weight.
     - serious
     - tisra_replica is the DCO's timing network again, with its own bridge,
       two arrays, the antiparallel pair and comparator load copies.
     - pole_error_typical and pole_error rows (lock bench), both on the
       extracted core. DCO against replica at one code: dco_tau bench (tt
       run); at slow and fast: not yet run.
   * - R4
     - The offset line counted one comparator, and the input gates loading P
       were in no line.
     - serious
     - Both offsets in a root sum of squares. The same input devices load N
       and both replica outputs through tisra_load.
     - pole_error row with 5 samples at each corner (schematic only). The
       comparator offset spread from a mismatch run: not yet run.
   * - R5
     - A dead loop passed: lock.cycles was 0 with no DCO, and LOCKED rose at
       code 0 after a silent DCO drove A to the rail.
     - serious
     - Lock and relock figures are printed only when DCO_CLK gave 16 plus or
       minus 1 edges in the last 16 periods, each abs(e) was at most 2 and A
       is off both rails. LOCKED uses the same conditions.
     - tests/test_measure.py on the recorded dead-loop trace in tests/cases;
       lock and relock rows.
   * - R6
     - The bench's 10 MOhm across the IBIAS source draws 132 nA through a
       diode clamp in power-down.
     - serious
     - tisra_bias opens a series switch at the pin and clamps behind it.
       powerdown.vdda_na includes the IBIAS pin current.
     - powerdown_current row (powerdown bench).
   * - R7
     - Always-on decoders and switch drivers leak 36 to over 60 nA.
     - serious
     - Decoders in the logic on VDDD. Gate drivers and the DCO control sit on
       VDDS behind tisra_header.
     - powerdown_current row, with the VDDD current printed beside it.
   * - R8
     - A 156-period lock transient with over 1300 PSP devices was about 17
       CPU minutes, and the whole CI run about 450.
     - serious
     - The lock transient stops 24 periods after the code last moved (144 at
       most) with the replica step in it. The two half arrays of a network
       share one bank of gate drivers. Clocks are smooth sources without
       breakpoints.
     - CPU time of one lock run and wall time of CI, in the README.
   * - R9
     - Bypass TGs on interior nodes sit near mid-rail and change the switch
       count with the code.
     - minor
     - Tapped string with its tap TGs at the drive end.
     - dco_monotonic row (dco_codes bench) and its planted fault.
   * - R10
     - A at 31.97 with OFFSET +0.8 rounds to 33 and wraps to code 1.
     - minor
     - Filter code saturated to 0 to 31. Relock judged from the code trace.
     - relock row. Logic bench cases with ACC_LOAD of 1023 and 0: not yet run.

2 Second review
===============

A second reading of the plan raised the cases below. Each is kept with the
action taken.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Action
     - Covered by
   * - S1
     - LOCKED can rise while the code is still more than 1 LSB from its
       target, because A decays slowly and the code moves by only 1 LSB in
       16 periods.
     - LOCKED also needs A to have moved by less than 1/4 LSB over the 16
       periods.
     - Logic bench: not yet run.
   * - S2
     - A bias current that arrives late on wake-up lets the PFD drive a
       retained A to zero.
     - Warm-up ends only after four DCO_CLK edges have been seen, so A is
       held and the PFD stays in reset until the DCO runs.
     - Logic bench with a late DCO: not yet run. The recorded dead-loop
       trace shows A held at its reset value.
   * - S3
     - No run takes a locked loop through power-down and wake-up, so a late
       hold on A would go unseen.
     - PD clears DCO_EN and the PFD release at once, and A is only updated
       in the RUN state.
     - Lock transient ending with PD and wake-up, duty-cycle temperature run
       and lock histogram in the model: not yet run.
   * - S4
     - The pole_error row can pass on the schematic, because no configuration
       runs the extracted core.
     - tisra_matched is drawn, and every bench of the models configuration
       runs on its extraction. signoff/tisra_matched.toml holds its DRC, LVS,
       the kit-rule counts and dco_monotonic on Magic's full extraction.
     - DRC and LVS pass; pole_error on the extracted core stands in the
       pending list for the fast corner's railed filter code.

3 Review of the first circuit
=============================

The first circuit was read again as a whole, and its lock deck, comparators
and transient cost were simulated at tt. The cases below came out of that
review. The table gives each with its severity, the fix taken into the design
and the test or run that covers it. Cases whose fix belongs to the closing of
the corners are marked "not yet run" and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lock transient did not end in 40 CPU minutes. Two thirds of its
       time points lay within 1 ns of a SAMPLE_CLK edge, because the pin's kit
       buffer put capacitance on a 64 MHz node.
     - critical
     - SAMPLE_CLK goes from the pin straight into the logic's input bridge,
       the IP's digital pins are the logic's own, the maximum step is 4 ns,
       and the bench monitor counts the sampling edges that the logic saw.
       The run stops 6 periods after LOCKED rises.
     - The lock bench prints its CPU time, and the README gives it for one
       lock run at tt. The monitor's counts gate every lock figure.
   * - L2
     - Comparator offset sigma of 4.6 mV (NMOS input) and 14 mV (PMOS input)
       over ten mismatch samples, against 0.8 mV.
     - critical
     - Two-stage comparators with long, wide loads, every device counted.
       Three designs were tried: the present 16u/1u pair with 1u/1u mirror
       units, a 40u/2u pair with 2u/2u loads (0.75 mV but 23 ns) and a
       resistor-loaded first stage with a third stage (0.85 mV but 35 ns).
       Neither alternative met both offset and delay, so the first stays.
     - comp_offset bench over ten mismatch samples (2.68 mV and 2.57 mV)
       and comp_delay at three corners. Both rows stand in the pending list
       after three recorded attempts.
   * - L3
     - The regenerating second stage of the comparators stopped ngspice with
       "timestep too small" at any maximum step above 0.5 ns, in dco_codes and
       in the whole lock deck.
     - critical
     - Two-stage comparators with no cross-coupled load and no latch. The
       remaining stops came from the direction latch, fed from the switched
       rail and by slow comparator edges. It now runs from VDDA behind a kit
       buffer on each comparator output.
     - dco_codes at tt, slow and fast with a 4 ns maximum step, and the lock
       bench at each corner. The d_cosim output delay of 5 ns removed the
       time reversals. The lock runs stopped at slow until the sign-off
       options went to reltol 1e-4 (doc/failures, time-step stops); the code
       sweep needs 1 fF on every node as well and still stops at slow and
       fast, which stands in the pending list.
   * - L4
     - dco_codes started code 0 together with EN while VH was still 23 mV low,
       which stretched code 0 by about 4 % and read as a false non-monotonic
       step.
     - serious
     - The sweep starts only after VH has settled, and each code window holds
       at least two whole periods after its change. The measurement fails if
       VH was more than 1 mV from its settled level when the sweep began.
     - dco_codes; tests of the period reading on a trace whose VH drifts at
       the start of the sweep.
   * - L5
     - The replica's tau was fitted from 10 % to 90 % of its step, over which
       the nonlinear comparator loads differ from what the DCO sees between
       its thresholds.
     - serious
     - The fit spans the DCO's window, VREFN/VH to VREFP/VH of the replica's
       step.
     - Tests of the fit on a known exponential over that window, and the
       pole_error row at slow on the extracted core.
   * - L6
     - Kickback of the reference-side gates moved VREFP by +1.0 mV and VREFN by
       -1.5 mV at the trips.
     - serious
     - A local RC filter on each reference consumer. A 2 pF filter behind
       50 kOhm at each comparator made the kick at the device larger (2 mV
       to 5 mV), because the tail follows IN for tens of ns around the trip,
       so the comparators take their references directly. The drive
       amplifier has its own 400 kOhm and 1 pF filter.
     - comp_delay prints the kick on REFP (0.19 mV) and REFN (-1.16 mV) at
       tt, and the lock bench prints the largest departure of VREFP and
       VREFN over the locked window (0.31 mV and 1.99 mV in a tt run on the
       extracted core). The remaining shift is systematic and enters OFFSET.
   * - L7
     - The pole fit accepted a filter code that changed during the replica
       step.
     - moderate
     - The measurement fails when the filter code moves between the step and
       the end of the run.
     - Tests of the lock measurement with a code that moves after the step.
   * - L8
     - VH decoupling of 200 pF, and 9 to 11 us for VH to settle within 1 mV.
     - serious
     - A flipped voltage follower inside a slow error-amplifier loop, with
       20 pF on VH and a 1 MOhm divider.
     - drive_settle at three corners: VH within 1 mV after 1.62 us to
       1.87 us. Its DC level sits 1.2 mV to 7.5 mV above the divider's
       ratio of VREFP, which stands in the pending list.
   * - L9
     - drive_loop loaded VH with RC branches that draw no DC current.
     - minor
     - Load VH with the bridges' mean current as well.
     - drive_loop loads VH with 5.7 uA and the bridges' RC: 51.6, 64.3 and
       62.0 degrees at tt, slow and fast.
   * - L10
     - `make test` failed on a fresh machine, because pytest was not
       installed.
     - minor
     - The tests use the standard library's unittest.
     - `make test` in .ci/run on a clean clone with an empty HOME.
   * - L11
     - In power-down P and N float, because every tap switch is off.
     - minor
     - Clamp P and N, or show by a run that they settle harmlessly.
     - The powerdown bench prints P, N, DP, DN and VH of both networks
       (1.3 mV on P and N at fast). Clamps on P and N were tried and
       withdrawn, because dco_codes then read a false DCO_CLK pulse. The
       power-down current is 96.7 nA at fast on the extracted core, with
       stacked or switched tails in the comparators and load copies and the
       bridge and control gates behind their own switches. The power-down
       entered from a running DCO is not yet run.
   * - L12
     - The lock bench loaded REP_OUTP and REP_OUTN with 50 fF that P and N do
       not carry.
     - minor
     - The bench adds no load to the replica's outputs.
     - pole_error_typical row (lock bench).
   * - L13
     - d_cosim printed "time reversal" six times in 15 us of a lock run,
       where ngspice rejected a step after Icarus had moved on.
     - moderate
     - The bench monitor counts the sampling and DCO edges that the logic saw
       in every reference period, and a wrong count voids the run. The count
       of such lines in the run's log is printed.
     - The lock and relock benches (time_reversals figure).
   * - L14
     - A completed tt run stopped on a quiet filter code while A was still
       falling by 0.06 LSB a period, and LOCKED never rose. With Kp = 1 and
       Ki = 1/16 the slow loop pole is near 0.93 a period.
     - serious
     - The run stops only after LOCKED. Kp is 1 code. A cold start acquires
       for 8 periods with Ki = 1/4, every start settles with Ki = 1/16 up to
       its 16th period, and the loop tracks with Ki = 1/32, because with a
       tracking Kp of 1/2 A swung by up to 0.9 LSB in the PFD's dead zone.
       A holds while the DCO code is driven past a rail. The DCO halts only
       at the start of a rising half, so the first period after a release is
       whole. LOCKED restarts its 16-period window as soon as A leaves 7/32
       LSB of the window's start. A cold start presets A from the DCO's
       last two warm-up periods, because the slow corner otherwise crept to
       its lock point for over 70 periods. OFFSET is 264/32 LSB, set from a
       completed lock on the extracted core at tt.
     - The lock bench, with the accumulator trace printed beside the
       figures.

4 Review of the first drawn core
================================

The first drawn core was read again, and its lock deck was run at tt on the
extracted core as configured and at reltol 1e-3. The cases below came out of
that review and of one further reading of the changed plan. The table gives
each with its severity, the fix taken into the design and the test or run that
covers it. The figures of those runs are in the README's results, with the
run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The fast corner's filter code sat on its rail of 31 in all six of its
       runs (pole +5.9 % to +6.2 %), because the DCO locked 8.25 codes below
       the filter code.
     - critical
     - The replica's capacitor pair is 2 x 1.150 pF against the DCO's
       2 x 1.000 pF, so the filter code falls onto the DCO code and OFFSET
       is 34/32 LSB.
     - pole_error and relock_hot at three corners on the extracted core; the
       README's code table at each corner and sample.
   * - M2
     - One tt lock run cost 1129 CPU s, and CI took 78 minutes on 8 cores.
     - critical
     - Not cured. The trip chain was measured apart (trip_delay bench) and
       the comparator's output edge, not the chain, takes most of td, so
       fewer stages cut little of td. They cut time points: the bridge now
       passes one gate to each switch, for 9 % fewer Newton iterations on
       a 3 us cut of the tt lock. The stops were not cured (M7), so the configurations
       stay at reltol 1e-4.
     - cpu_s printed by every lock run; the README's CPU table from the CI
       run. The targets stay missed (pending ci_time).
   * - M3
     - The code sweep stopped at every corner, and its fixed windows made it
       85 us long.
     - critical
     - A counter in the bench, clocked by DCO_CLK, steps the code alternately
       at falling and rising edges, and each code is read from its two whole
       periods between like edges (2.5 periods a code). The sweep runs with
       Gear.
     - dco_monotonic at three corners in both configurations;
       tests/test_codes.py with the recorded counter-stepped case
       tests/cases/dco_codes_sweep.
   * - M4
     - locked_current did not finish within its 30 minutes.
     - serious
     - The restore run tracks for 8 periods and the transistor-logic run
       covers one whole reference period.
     - locked_current row at tt in CI. The window lies before LOCKED rises
       (pending locked_current_window).
   * - M5
     - The cold-start preset, a parabola in the warm-up count, turns back up
       below d = -56.
     - moderate
     - d is clipped to -32 to 31 before the fit, with every term 14 bits
       wide.
     - tests/test_logic_cases.py: the preset at every count, and a warm-up
       count of 200 presetting A to 0. The logic bench: not yet built.
   * - M6
     - The spread of k td (2.2 %) and the comparator offsets (3.6 % at
       3 sigma) do not close the pole budget.
     - serious
     - Trip inputs whose threshold falls with the supply and a NAND latch cut
       the spread of td over the corners from 4.1 ns to 1.7 ns. The
       comparator offsets are unchanged.
     - trip_delay bench at three corners (signoff sim, no row); pole_error
       with its fifteen samples; comparator_offset rows (pending).
   * - M7
     - The solver stopped at comparator trips, Newton failing at every step
       size.
     - critical
     - Not cured in three recorded attempts. The capacitance glitch of the
       kit's PSP model is not in this copy. A restart from the state at the
       stop runs through, so the stop follows the path into it.
     - the failure note on time-step stops after one failed Newton solve:
       the tt lock at reltol 1e-3 and the slow lock at reltol 1e-3 with
       chgtol 1e-16 both stopped (pending solver_stops).
   * - M8
     - LOCKED rose while the filter code was held on its rail by
       saturation.
     - serious
     - LOCKED also needs A + OFFSET inside the filter code's range, and the
       bench monitor ends a run whose code sits on a rail.
     - tests/test_logic_cases.py (a stand-in DCO locking at code 26.6 with
       the old OFFSET: LOCKED stays low).
   * - N1
     - Shrinking the DCO's capacitor with the strings kept would put the
       fast DCO code near 34.6.
     - critical
     - The DCO keeps 2 pF and its strings, and the replica's pair grows.
     - the README's code table at three corners.
   * - N2
     - Every 7.8 ns of k td is one code, and units of C/7 step 8 codes.
     - serious
     - The DCO's pair has its own size. td did not change by more than
       2 ns with the new control, so it stays at 2 pF.
     - trip_delay at three corners; the code table.
   * - N3
     - A bench counter changing the code inside the first ramp loses that
       period.
     - serious
     - The code changes at a DCO_CLK edge, and the next two whole periods
       between like edges are read.
     - tests/test_codes.py; dco_monotonic.
   * - N4
     - The model's parameters as named miss most of the fixed part of the
       period.
     - serious
     - Effective capacitances and td from the DCO's period and the replica's
       tau, as planned.
     - model_agreement: not yet run (the model is not built).
   * - N5
     - A run that never locks lasts 144 periods.
     - moderate
     - The monitor ends a run whose DCO code or filter code stays on a rail
       for 16 periods after acquisition, or that sees two periods in a row
       with no DCO_CLK edge.
     - tests/test_logic_cases.py; CI wall time in the README. The wake-up
       run: not yet built (pending powerdown_wakeup).

5 Review of the range, cost and sweep plan
==========================================

A further reading of the changed plan raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A cut of k td to 20 ns with the DCO's pair kept would put the fast DCO
       code near 31.9.
     - critical
     - The DCO's pair is set last from the completed tt lock. k td stayed
       near 63 ns, so the pair stays at 2 x 1.000 pF.
     - the code table at three corners and fifteen samples.
   * - P2
     - 300 CPU minutes cannot pass on a 2-core machine.
     - critical
     - Not met. The README gives the CI's CPU and wall time.
     - CI CPU minutes in the README (pending ci_time).
   * - P3
     - The anti-windup holds A off its rail while the DCO code sits at 31,
       so a railed run lasts 144 periods.
     - serious
     - The monitor watches the DCO code and the filter code, not A.
     - tests/test_logic_cases.py (a DCO that needs code 33).
   * - P4
     - Changing the code only at falling edges costs 3 periods a code.
     - moderate
     - Changes alternate between falling and rising edges.
     - tests/test_codes.py; dco_monotonic.

6 Later findings
================

Later readings of the landed design raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the cells' wiring and the clock pins counted, the locked
       current reached 153 uA.
     - serious
     - Extracted cells, wire loads and clock pins in the bench; a clock
       gate for 35 control flip-flops.
     - locked_current at tt.
   * - S2
     - The README gave no nominal pole, pole measure or bench conditions,
       and stated a code margin beyond them.
     - minor
     - Results section states them and narrows the margin to its runs.
     - README section 3.
