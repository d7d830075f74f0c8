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

## 2 Loop

Kp is 1 code per count. A cold start acquires for 8 reference periods with
Ki = 1/4 code per count, every start settles with Ki = 1/16 up to its 16th
period, and the loop then tracks with Ki = 1/32. A holds while A + Kp e drives
the DCO code past a rail. The DCO code is A + Kp e through a first-order
sigma-delta. The filter code is round(A + OFFSET) with OFFSET = 158/32 LSB,
and it moves only when A + OFFSET leaves the present code by more than 0.625
LSB. LOCKED is set after 16 periods in a row with the filter code within
1 LSB, |e| at most 2, A off both rails and A within 7/32 LSB of its value at
the start of the window. DCO_EN falls only at a falling DCO_CLK edge, so the
DCO halts at the start of a rising half, and rises on a REF_CLK edge.

## 3 Results

The table below gives the state of every row of the specification and of the
project's own comparator rows. All figures are on the schematic, from the runs
named beside them. Nothing here is signed off: `signoff run` ends with SIGNOFF
OPEN while rows stand in signoff/pending.

| row | limit | figure | status |
|-----|-------|--------|--------|
| pole_error_typical | within 2.5 % at tt | -1.41 % (filter code 18) | met |
| cold_lock | at most 128 cycles | 24 at tt, 28 at fast; slow stops with "Timestep too small" | pending (slow) |
| pole_error | within 4 %, extracted, 5 samples | tt samples -1.40 % and +0.03 %, three stop; fast samples -2.13 % to +1.47 %; slow stops | pending (no extracted core) |
| dco_monotonic | step above 0 ns | 2.59 ns at tt, 2.56 ns at fast; slow stops | pending (slow) |
| relock_hot | at most 24 cycles | fast: 76 (re-lock at 85 C, pole -0.23 %); tt: the re-lock at 27 C stops with "Timestep too small"; slow stops | pending |
| drive_stability | at least 45 degrees | 71.5 at tt | met |
| powerdown_current | at most 100 nA | 365.6 nA at fast | pending |
| locked_current | at most 120 uA | 122.5 uA at tt (logic on VDDD 64.2 uA) | pending |
| comparator_delay_n, _p | at most 5 ns | 9.9 to 11.4 ns over the corners | pending |
| comparator_offset_n, _p | sigma at most 0.8 mV | 2.25 mV and 1.89 mV | pending |
| model_agreement, logic, flow | | not built | pending |

The figures come from `signoff run signoff/tisra_lock.toml` inside `bash .ci/run`
on a clean clone, with an empty HOME. That run ended SIGNOFF FAIL on one item
only, the planted tap swap (tests/faults/swap_taps.patch): it gave -6.0 ns at
fast in an earlier run of the bench, but signoff counts no catch while
dco_monotonic also fails without it at slow. The fault was then added to the
pending list, as signoff asks; the whole run was not repeated after that.

One lock run at tt (46 reference periods, LOCKED after 39) took 447 CPU s in
`signoff sim signoff/tisra_lock.toml lock --corner tt --samples 0`, about
19 CPU s per simulated microsecond. The whole .ci/run took 3465 s (58 minutes)
of wall time on 8 cores in a clean clone, while other simulations shared the
machine. By the CPU times of its runs it is about 250 CPU minutes, most of it
the 18 lock runs, the relock runs (up to 18 CPU minutes each) and the
locked-current bench (21 CPU minutes).

## 4 Use

The project needs these tools on the machine: ngspice 45 with XSPICE and its
Icarus co-simulation library, Icarus Verilog, Yosys, Python 3, the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a
last line of SIGNOFF PASS from `signoff run` is signed off.

| command | what it does |
|---------|--------------|
| `make lock` | builds the logic and netlists, then runs the lock bench at tt and prints its figures |
| `make test` | builds, then runs the tests of the measurement code in tests/ with unittest |
| `bash .ci/run` | installs what is missing, runs `make test` and `signoff run` on each configuration in signoff/ |

## 5 Layout of the project

| folder | contents |
|--------|----------|
| spice/ | one analog block a file; tisra_lock.sp is generated by spice/gen_tisra_lock.py |
| rtl/ | the logic in SystemVerilog |
| tb/ | the logic top with the bench monitor used in the co-simulated benches |
| bench/ | ngspice decks, the relock and locked-current command benches and the measurement code |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table and design failure notes |
| tests/ | tests of the measurement code, recorded cases and planted faults |
