# TISRA-LOCK

TISRA-LOCK is an RC time-constant calibration macro for IHP SG13G2. A digital
PLL locks a relaxation DCO, built from the same rppd and cap_cmim units as the
chip's filters, to a 2 MHz reference. The integral part of its loop filter,
plus a fixed offset, is the 5-bit filter code. The accumulator is kept in the
logic through power-down, so a wake-up re-locks from the retained code instead
of searching the whole range. A replica one-pole low-pass, drawn like the DCO's
timing network, receives the filter code, and its pole is the judged figure.

## 1 Block diagram

```
   REF_CLK   SAMPLE_CLK  RST_N PD ACC_LOAD ACC_IN      CODE[4:0] ACC[9:0] LOCKED
      |           |          |                              ^
   kit buffer     |          |                              |
  +---v-----------v----------v------------------------------+-----------+
  |  tisra_logic (SystemVerilog on sg13g2_stdcell)                      |
  |  tisra_pfd -> synchronisers -> tisra_loop_filter (PI, sigma-delta,  |
  |  OFFSET, code hysteresis) -> tisra_decoder; tisra_sequencer         |
  |  (warm-up, halt, release on REF_CLK, acquisition gear, PD, LOCKED)  |
  +----+-------------------+---------------------+----------------------+
       | DCO_SEL[31:0]     | DCO_EN, ANA_EN      | FILT_SEL[31:0]
  +----v-------------------v-------+        +----v-----------------------+
  | tisra_dco                      |        | tisra_replica              |
  |  tisra_gates -> 2 x tisra_array|   VH   |  tisra_gates, 2 arrays,    |
  |  tisra_bridge, tisra_cap (P,N) |<--+--->|  bridge, cap, 2 loads      |
  |  tisra_comp_n, tisra_comp_p    |   |    |  REP_IN -> REP_OUTP/N      |
  |  on P, tisra_load on N,        |   |    +----------------------------+
  |  tisra_dco_ctl                 |   |
  +---------------+----------------+   tisra_drive (VH = 1.0 V from VREFP)
                  | DCO_CLK            tisra_bias (IBIAS), tisra_header (VDDS)
                  +--> logic
```

The IP's digital pins belong to the logic. In the co-simulated benches they
join it through the co-simulation's bridges, and SAMPLE_CLK carries nothing
else. REF_CLK enters through a kit buffer and DCO_CLK leaves the DCO through
one, because their edges are the phase that the PFD measures.

The drawn core, tisra_matched, holds every device whose matching sets the
pole: the four half arrays of the DCO and the replica, interleaved
common-centroid with dummies at the row ends, both capacitor pairs in a
cross-quad, both comparators and the three load copies with their input pairs
split common-centroid. It measures 16,818 um2 (signoff's lvs check). The rest
of the macro is estimated at about 34,000 um2: the logic's 1355 kit cells
(18,000 um2 from the synthesis), the drive regulator's 20 pF of cap_cmim
(about 13,000 um2) and the gate drivers, bridges, control and bias (about
3,000 um2). That is about 0.05 mm2 against the 0.02 mm2 aimed at. `make layout` draws it with one KLayout script
(layout/tisra_matched.py), and every bench of signoff/tisra_lock.toml runs on
its extraction, with each coupling capacitor taken to ground on both nets.

![drawn core](doc/layout.png)

## 2 Loop

A cold start first presets A from the DCO's own frequency: warm-up runs the
DCO at code 16, the logic counts its last two periods in sampling cycles (64 at
lock), and A moves by ln(64/sum)/ln(1.0179) codes, to second order, before the
first release. Kp is 1 code per count. The cold start then acquires for 8
reference periods with Ki = 1/4 code per count, every start settles with
Ki = 1/16 up to its 16th period, and the loop then tracks with Ki = 1/32. A
holds while A + Kp e drives the DCO code past a rail. The DCO code is A + Kp e through a first-order
sigma-delta. The filter code is round(A + OFFSET) with OFFSET = 264/32 LSB,
and it moves only when A + OFFSET leaves the present code by more than 0.625
LSB. LOCKED is set after 16 periods in a row with the filter code within
1 LSB, |e| at most 2, A off both rails and A within 7/32 LSB of its value at
the start of the window. DCO_EN falls only at a falling DCO_CLK edge, so the
DCO halts at the start of a rising half, and rises on a REF_CLK edge.

## 3 Results

The table below gives the state of every row of the specification and of the
project's own rows. The figures come from `signoff run` inside `bash .ci/run`
on a clean clone of the commit that added the side-by-side configurations,
with an empty HOME, on the extracted core (Magic's extraction with each
coupling capacitor taken to ground). Every row that failed stands in
signoff/pending, and nothing here is signed off.

| row | limit | figure | status |
|-----|-------|--------|--------|
| pole_error_typical | within 2.5 % at tt | -0.41 % (filter code 24) | met |
| cold_lock | at most 128 cycles | 16 at tt, 18 at slow, 16 at fast | met |
| pole_error | within 4 %, 5 samples a corner | slow +1.76 % (samples -0.26 % to +1.66 %), tt -0.41 % (samples -2.58 % to +1.17 %, one voided as its code moved), fast +6.22 % (samples +5.9 % to +6.0 %, filter code on its rail of 31) | pending (fast) |
| relock_hot | at most 24 cycles | 12 at tt (pole -0.41 %), 14 at slow (pole +1.30 %); withheld at fast, where the pole is +6.20 % | pending (fast) |
| dco_monotonic | step above 0 ns | counter-stepped sweep in `signoff sim`: 6.31 ns at tt, 5.16 ns at fast; it stops with "Timestep too small" at slow | pending (slow) |
| drive_stability | at least 45 degrees | 51.9 at tt, 64.8 at slow, 62.6 at fast | met |
| powerdown_current | at most 100 nA | 96.7 nA at fast | met |
| locked_current | at most 120 uA | 110.7 uA at tt on the extracted core (VDDA 45.96, IBIAS 1.09, VDDD 63.66); restore run 494 CPU s, logic run 760 CPU s (931 in a run beside it) | met |
| comparator_delay_n, _p | at most 5 ns | 10.0 to 10.7 ns and 11.3 to 11.7 ns over the corners | pending |
| comparator_offset_n, _p | sigma at most 0.8 mV | 2.67 mV and 2.57 mV over 10 samples at tt | pending |
| latchup_tie_reach, wide_line_space (drawn core) | 0 | 0 and 0 | met |
| drawn core DRC and LVS | clean | clean, 16,818 um2 | met |
| model_agreement, logic, flow | | not built | pending |

The planted layout fault (tests/faults/open_tap.patch) fails LVS and is
caught. The planted tap swap changes the schematic and the layout together and
LVS still matches, but it stays out of CI while dco_monotonic fails without
it.

One lock run at tt on the extracted core (33 reference periods, LOCKED after
31) took 1206 CPU s at reltol 1e-4, about 73 CPU s per simulated microsecond
with seven other runs beside it. The whole .ci/run took 4666 s of wall time
on 8 cores and ended SIGNOFF FAIL, because the locked-current bench timed out, which was not yet in the pending list; the lock runs alone add up to about 370 CPU minutes.

## 4 Use

The project needs these tools on the machine: ngspice 45 with XSPICE and its
Icarus co-simulation library, Icarus Verilog, Yosys, Python 3, the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a
last line of SIGNOFF PASS from `signoff run` is signed off.

| command | what it does |
|---------|--------------|
| `make lock` | builds the logic and netlists, then runs the lock bench at tt and prints its figures |
| `make test` | builds, then runs the tests of the measurement code in tests/ with unittest |
| `make layout` | draws the core into build/gds/tisra_matched.gds |
| `make crossings` | runs each block's shortest bench at the four crossings of the ranges and writes doc/crossings.rst |
| `bash .ci/run` | installs what is missing, runs `make test` and `signoff run` on each configuration in signoff/ |

## 5 Layout of the project

| folder | contents |
|--------|----------|
| spice/ | one analog block a file; tisra_lock.sp is generated by spice/gen_tisra_lock.py |
| rtl/ | the logic in SystemVerilog |
| tb/ | the logic top with the bench monitor used in the co-simulated benches, and the code sweep's counter |
| bench/ | ngspice decks, the relock and locked-current command benches and the measurement code |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| layout/ | the drawn core's layout script, the kit-rule script and the grounded-capacitor rewrite of its extraction |
| doc/ | design review table, design failure notes, crossings table and the layout plot |
| tests/ | tests of the measurement code, recorded cases and planted faults |
