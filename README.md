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
split common-centroid. The replica's capacitor pair is 2 x 1.150 pF against
the DCO's 2 x 1.000 pF, larger by the fixed part of the DCO's period, so that
the filter code falls onto the DCO's lock code. The four plates are centred in
equal cells of the cross-quad, so both pairs keep the quad's centroid. The core
measures 17,295 um2 (signoff's lvs check). The rest
of the macro is estimated at about 32,500 um2: the logic's 1224 kit cells
(16,476 um2 from the synthesis), the drive regulator's 20 pF of cap_cmim
(about 13,000 um2) and the gate drivers, bridges, control and bias (about
3,000 um2). That is about 0.05 mm2 against the 0.02 mm2 aimed at. `make layout` draws it with one KLayout script
(layout/tisra_matched.py), and every bench of signoff/tisra_lock.toml runs on
its extraction, with each coupling capacitor taken to ground on both nets.

![drawn core](doc/layout.png)

## 2 Loop

A cold start first presets A from the DCO's own frequency: warm-up runs the
DCO at code 16, the logic counts its last two periods in sampling cycles (64 at
lock), and A moves by ln(64/sum)/ln(1.0179) codes, to second order, before the
first release. The count is clipped to 33 to 96 before the fit, so that the
preset falls monotonically with the count and reaches a rail beyond its
fitted range. Kp is 1 code per count. The cold start then acquires for 8
reference periods with Ki = 1/4 code per count, every start settles with
Ki = 1/16 up to its 16th period, and the loop then tracks with Ki = 1/32. A
holds while A + Kp e drives the DCO code past a rail. The DCO code is A + Kp e through a first-order
sigma-delta. The filter code is round(A + OFFSET) with OFFSET = 34/32 LSB,
and it moves only when A + OFFSET leaves the present code by more than 0.625
LSB. LOCKED is set after 16 periods in a row with the filter code within
1 LSB, |e| at most 2, A off both rails, A + OFFSET inside the filter code's
range (so that the code is not held at 0 or 31 by saturation) and A within
7/32 LSB of its value at the start of the window. DCO_EN falls only at a falling DCO_CLK edge, so the
DCO halts at the start of a rising half, and rises on a REF_CLK edge.

## 3 Results

The table below gives the state of every row of the specification and of the
project's own rows. The pole error is taken against the nominal pole of
500 kHz (tau = 318.3 ns), with tau fitted over the part of the replica's
differential step that the DCO's ramp crosses, from VREFN/VH to VREFP/VH of
the swing. The figures come from `bash .ci/run` on a clean clone of
abf46af, with an empty HOME,
IBIAS from a 1 uA source with 10 MOhm in parallel from VDDA (about 1.09 uA at
the pin), VREFP and VREFN each through 20 kOhm with 2 pF at the pin, and
REF_CLK and SAMPLE_CLK from 50 Ohm with 0.5 ns edges, the edge that the
locked current assumes, because SAMPLE_CLK drives the logic's 18 clock pins
directly. Every
bench ran on the extracted core (Magic's extraction with each coupling
capacitor taken to ground) with the other blocks as schematics, at reltol 1e-4
with the KLU solver.
signoff labels these figures "on the schematic", because the blocks outside
the drawn core have no layout.
That run ended SIGNOFF OPEN in the models configuration, where only rows of
the pending list failed, and SIGNOFF PASS in the drawn core's configuration.
The IP as a whole is not signed off.

| row | limit | figure | status |
|-----|-------|--------|--------|
| pole_error_typical | within 2.5 % at tt | -1.08 % (filter code 17) | met |
| pole_error | within 4 %, 5 samples a corner | tt -1.08 % (samples -1.36 % to +0.59 %), slow +0.91 % (samples -1.08 % to +0.80 %), fast +0.10 % (samples -0.11 % to +1.77 %) | met |
| pole_error_stretch | within 2 %, every corner | -1.08 % to +0.91 % at the three nominal corners | met (stretch) |
| cold_lock | at most 128 cycles | 15 at tt, 16 at slow, 14 at fast | met |
| relock_hot | at most 24 cycles | 12 at tt (27 C, pole -1.07 %), 14 at slow (10 C, +0.46 %), 13 at fast (85 C, +0.10 %) | met |
| dco_monotonic | step above 0 ns | 6.34 ns at tt, 7.57 ns at slow, 5.22 ns at fast, all at code 0 to 1, in both configurations | met |
| drive_stability | at least 45 degrees | 51.9 at tt, 64.8 at slow, 62.6 at fast | met |
| powerdown_current | at most 100 nA | 92.5 nA at fast | met |
| locked_current | at most 120 uA | 92.1 uA at tt (VDDA 45.8, IBIAS 1.09, VDDD 33.8, clock pins 11.3), logic on the kit's extracted cells with estimated wire loads, taken before LOCKED rises | met |
| comparator_delay_n, _p | at most 5 ns | 10.0 to 10.7 ns and 11.3 to 11.7 ns over the corners | pending |
| comparator_offset_n, _p | sigma at most 0.8 mV | 2.67 mV and 2.57 mV over 10 samples at tt | pending |
| latchup_tie_reach, wide_line_space (drawn core) | 0 | 0 and 0 | met |
| drawn core DRC and LVS | clean | clean, 17,295 um2 | met |
| model_agreement, logic, flow | | not built | pending |

The lock codes of the same run are given below, with the DCO code as A/32 at
the replica step. In these runs, under the bench conditions above and with
each coupling capacitor of the extraction taken to ground, every DCO code lies
at least 5.0 codes from a rail, and every filter code at least 4. The lock code falls as the bias current falls
and when the coupling capacitors are kept as drawn, and the loop has not been
run at the crossings of the supply and temperature ranges.

| run | DCO code | filter code | pole error |
|-----|----------|-------------|------------|
| tt | 15.59 | 17 | -1.08 % |
| tt samples 1 to 5 | 15.25, 15.78, 14.97, 15.75, 15.72 | 16, 17, 16, 17, 17 | +0.59, -1.36, +0.56, -1.22, -1.20 % |
| slow | 5.50 | 6 | +0.91 % |
| slow samples 1 to 5 | 5.28, 5.75, 5.00, 5.59, 5.56 | 6, 7, 6, 7, 6 | +0.75, -1.08, +0.74, -0.94, +0.80 % |
| fast | 25.69 | 27 | +0.10 % |
| fast samples 1 to 5 | 25.44, 25.84, 25.13, 25.84, 25.81 | 26, 27, 26, 27, 27 | +1.71, -0.11, +1.77, -0.09, -0.08 % |

The planted layout fault (tests/faults/open_tap.patch) fails LVS and is
caught in CI. The planted tap swap (tests/faults/swap_taps.patch) changes the
schematic and the layout together, so LVS still matches, and its code sweep
at tt read -7.0 ns from code 5 to code 6 (`signoff sim
signoff/tisra_matched.toml dco_codes --corner tt` on a patched clone). Its
[[fault]] entry stays out of CI for the time that its three sweeps would add.

The trip delay, from P crossing a threshold to the reversal of the drive, was
measured apart with the trip_delay bench (`signoff sim signoff/tisra_lock.toml
trip_delay --corner C`, 1 ns maximum step). Its mean over both trips is
18.6 ns at tt, 20.1 ns at slow and 18.9 ns at fast, of which the comparators
take 8.5 to 13.6 ns and the bridge 0.32 to 0.73 ns. The trip inputs'
threshold falls with the supply, which holds the spread over the corners to
1.5 ns (4.1 ns with the first trip inputs). The bridge passes one gate from
DIR to each switch, with break-before-make set by skewed gates, and the
bridge_overlap bench shows the same charge through a leg while both of its
switches conduct as the interlocked chain of eight kit-cell stages that it
replaced (design failure note on CI over its 120 minutes).

## 3.1 Simulation cost

The CPU time of each run of the CI run above is given below, from process
listings taken every minute (ps), so each figure may be up to a minute short.
The two configurations ran side by side on 8 cores with up to 11 simulations
at once.

| bench | runs | CPU minutes a run | ran from, to (minutes) |
|-------|------|-------------------|------------------------|
| lock, first eight | 8 | 22.4 to 25.0 | 0 to 31-35 |
| lock, next eight (slow and fast samples) | 8 | 25.5 to 27.5 | 31-36 to 68-71 |
| lock, slow and fast | 2 | 23.7 | 69 to 93 |
| dco_codes, models configuration | 3 | 38.0 to 40.5 | 68 to 107-109 |
| dco_codes, drawn core's configuration | 3 | 42.8 to 44.6 | 0 to 62 |
| relock | 3 | lock 23.9 to 24.6, then re-lock 19.5 | 69 to 114-115 |
| locked_current | 1 | restore 10.4, logic on the kit's extracted cells 14.8 | 93 to 119 |
| powerdown, comparator and drive benches | 20 | under 1 | |

The whole .ci/run took 7147 s of wall time on 8 cores and 875 CPU minutes
(`time`), within CI's 120 minutes by less than a minute. Sign-off starts the
runs in the order of the locked rows, eight at a time, so the relock runs and
the locked current start only after the 16 lock runs of the pole rows, and
their two transients in a row set the end. That misses the plan's 200 CPU
minutes, its 45 minutes on 8 cores and the specification's aim of 30 minutes,
and a 2-core machine could not run it within CI's 120 minutes. The
configurations stay at reltol 1e-4, because long transients still stop
numerically at a looser tolerance (design failure notes on time-step stops
after one failed Newton solve and on CI over its 120 minutes).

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
| flow/ | the logic's synthesis script and its SPICE writer, which adds each net's estimated wire |
| tb/ | the logic top with the bench monitor used in the co-simulated benches, and the code sweep's counter |
| bench/ | ngspice decks, the relock and locked-current command benches and the measurement code |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| layout/ | the drawn core's layout script, the kit-rule script and the grounded-capacitor rewrite of its extraction |
| doc/ | design review table, design failure notes, crossings table and the layout plot |
| tests/ | tests of the measurement code, recorded cases and planted faults |
