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
       period against VDDA at a fixed code: not yet run.
   * - R3
     - A replica of two arrays in series into a grounded C has a second switch
       and TG bank near mid-rail, and four times the substrate weight.
     - serious
     - tisra_replica is the DCO's timing network again, with its own bridge,
       two arrays, the antiparallel pair and comparator load copies.
     - pole_error_typical and pole_error rows (lock bench). DCO against
       replica at slow and fast: not yet run.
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
     - The row is printed as a schematic figure in the models configuration.
       The extracted-core configuration of kind analog is listed as pending.
     - Extracted core: not yet built.
