# ============================================================================
# test_measure.py : tests of the bench measurement code
# ============================================================================
import math
import unittest

from traces import CASES, TAU, TraceCase, clock, constant_bus, measure, step_rows, trip_rows, write_rows, write_vcd


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
class ReaderTests(TraceCase):
    def test_vcd_edges_exact(self):
        write_vcd(self.folder / "a.vcd", {"ref_clk": clock(500_000, 3, 100_000)})
        edges = measure.rising_edges(measure.read_vcd(self.folder / "a.vcd")["ref_clk"])
        self.assertApprox(edges, [100e-9, 600e-9, 1100e-9])

    def test_missing_vcd_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_vcd(self.folder / "absent.vcd")

    def test_garbled_vcd_fails(self):
        path = self.folder / "bad.vcd"
        write_vcd(path, {"ref_clk": clock(500_000, 2)})
        path.write_text(path.read_text().replace("#500000", "#5e5x"))
        with self.assertRaises(measure.MeasureError):
            measure.read_vcd(path)
        path.write_text("not a trace\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_vcd(path)

    def test_table_with_wrong_columns_fails(self):
        path = self.folder / "t.txt"
        path.write_text("0 1 2\n1 1 2\n2 1 2\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, 1)
        path.write_text("0 1\n1 oops\n2 1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, 1)

    def test_bus_reads_lsb_first(self):
        write_vcd(self.folder / "b.vcd", constant_bus("c", 5, 0b10110))
        self.assertEqual(measure.bus_at(measure.read_vcd(self.folder / "b.vcd"), "c", 5, 1e-6), 22)


# ----------------------------------------------------------------------------
# Loop measures
# ----------------------------------------------------------------------------
class LoopTests(TraceCase):
    def test_phase_error_sign_and_scale(self):
        reference = [1e-6, 1.5e-6]
        leading = [edge - 2 * measure.SAMPLE_PERIOD for edge in reference]
        lagging = [edge + 3 * measure.SAMPLE_PERIOD for edge in reference]
        self.assertApprox(measure.phase_errors(reference, leading), [2, 2])
        self.assertApprox(measure.phase_errors(reference, lagging), [-3, -3])

    def test_phase_error_without_dco_is_infinite(self):
        self.assertEqual(measure.phase_errors([1e-6], []), [math.inf])

    def test_loop_ran_accepts_a_locked_loop_and_refuses_a_dead_one(self):
        reference = [index * 500e-9 for index in range(40)]
        self.assertEqual(measure.loop_ran(reference, [edge - 10e-9 for edge in reference], 400), "")
        self.assertIn("DCO_CLK", measure.loop_ran(reference, [], 400))
        self.assertIn("DCO_CLK", measure.loop_ran(reference, reference[::2], 400))
        self.assertIn("rail", measure.loop_ran(reference, reference, 0))
        self.assertIn("rail", measure.loop_ran(reference, reference, 1023))
        lagging = [edge + 3.5 * measure.SAMPLE_PERIOD for edge in reference]
        self.assertIn("|e|", measure.loop_ran(reference, lagging, 400))

    def test_lock_cycles_counts_to_the_last_excursion(self):
        codes = [18, 18, 18, 18, 18, 18, 20, 22, 24, 25, 26, 25, 26, 26, 25, 26]
        self.assertEqual(measure.lock_cycles(codes, 6), 9)
        self.assertEqual(measure.lock_cycles([18] * 10, 6), 6)

    def test_lock_cycles_never_before_release(self):
        self.assertEqual(measure.lock_cycles([17, 17, 17, 17], 3), 3)

    def test_release_is_found_after_the_halt_gap(self):
        reference = [index * 500e-9 for index in range(12)]
        dco = [edge + 20e-9 for edge in reference[:5]] + [edge + 20e-9 for edge in reference[8:]]
        self.assertEqual(measure.release_index(reference, dco), 7)
        with self.assertRaises(measure.MeasureError):
            measure.release_index(reference, [edge + 20e-9 for edge in reference])

    def test_pole_fit_known_tau_and_factor_two(self):
        tau, error = measure.pole_fit(step_rows(TAU, 1e-6), 1e-6)
        self.assertApprox(tau, TAU, rel=2e-3)
        self.assertApprox(error, 0, rel=0, abs=0.2)
        tau, error = measure.pole_fit(step_rows(2 * TAU, 1e-6, stop=12e-6), 1e-6)
        self.assertApprox(error, -50, rel=0, abs=0.2)

    def test_pole_fit_either_step_direction(self):
        rising = measure.pole_fit(step_rows(1.04 * TAU, 1e-6), 1e-6)[1]
        falling = measure.pole_fit(step_rows(1.04 * TAU, 1e-6, swing=-2.0), 1e-6)[1]
        self.assertApprox(rising, falling, rel=0, abs=0.05)
        self.assertApprox(rising, (1 / 1.04 - 1) * 100, rel=0, abs=0.2)

    def test_pole_fit_refuses_an_unsettled_or_flat_trace(self):
        with self.assertRaises(measure.MeasureError):
            measure.pole_fit(step_rows(TAU, 1e-6, stop=2e-6), 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.pole_fit(step_rows(TAU, 1e-6, swing=0.01), 1e-6)


# ----------------------------------------------------------------------------
# DCO codes
# ----------------------------------------------------------------------------
class CodeTests(TraceCase):
    def test_smallest_step_in_both_orders(self):
        self.assertApprox(measure.smallest_step([1.0, 1.3, 1.4, 1.8]), (0.1, 1))
        self.assertApprox(measure.smallest_step([1.0, 1.1, 1.5, 1.8]), (0.1, 0))
        self.assertApprox(measure.smallest_step([1.0, 1.2, 1.1, 1.5])[0], -0.1)


# ----------------------------------------------------------------------------
# DCO period against the replica's tau
# ----------------------------------------------------------------------------
def square_rows(period, stop, high=1.2, step=2e-9):
    return [(index * step, high if (index * step) % period < period / 2 else 0.0) for index in range(int(stop / step))]


class TauTests(TraceCase):
    def write_run(self, period, tau):
        write_rows(self.folder / "dco_clock.txt", square_rows(period, 10.5e-6))
        write_rows(self.folder / "replica.txt", step_rows(tau, 7.2e-6, stop=10.5e-6, points=8000))

    def test_period_and_tau_with_their_ratio(self):
        self.write_run(520e-9, TAU)
        figures = measure.tau_figures(self.folder)
        self.assertApprox(figures["period_ns"], 520, rel=0, abs=0.1)
        self.assertApprox(figures["tau_ns"], TAU * 1e9, rel=2e-3)
        self.assertApprox(figures["period_per_tau"], 520e-9 / TAU, rel=2e-3)

    def test_the_ratio_scales_with_tau_and_period(self):
        self.write_run(520e-9, TAU)
        single = measure.tau_figures(self.folder)["period_per_tau"]
        self.write_run(520e-9, TAU * 1.5)
        self.assertApprox(measure.tau_figures(self.folder)["period_per_tau"], single / 1.5, rel=5e-3)
        self.write_run(1040e-9, TAU)
        self.assertApprox(measure.tau_figures(self.folder)["period_per_tau"], single * 2, rel=5e-3)

    def test_missing_clock_fails(self):
        self.write_run(520e-9, TAU)
        (self.folder / "dco_clock.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.tau_figures(self.folder)

    def test_a_stopped_dco_fails(self):
        self.write_run(520e-9, TAU)
        write_rows(self.folder / "dco_clock.txt", [(index * 1e-7, 0.0) for index in range(105)])
        with self.assertRaises(measure.MeasureError):
            measure.tau_figures(self.folder)


# ----------------------------------------------------------------------------
# Trip delay
# ----------------------------------------------------------------------------
class TripTests(TraceCase):
    def test_delays_apart(self):
        figures = measure.trip_delays(trip_rows(), start=0.0)
        self.assertEqual(figures["trips_up"], 5)
        self.assertEqual(figures["trips_down"], 4)
        expected = {"comparator_up_ns": 10, "latch_up_ns": 14, "bridge_up_ns": 6, "td_up_ns": 20,
                    "comparator_down_ns": 12, "latch_down_ns": 17, "bridge_down_ns": 7, "td_down_ns": 24,
                    "td_ns": 22, "overshoot_up_mv": 20, "overshoot_down_mv": 20}
        for name, value in expected.items():
            self.assertApprox(figures[name], value, rel=0, abs=0.05)

    def test_latch_ahead_of_comparator_half_level(self):
        figures = measure.trip_delays(trip_rows(control=(-2e-9, -3e-9)), start=0.0)
        self.assertApprox(figures["latch_up_ns"], 8, rel=0, abs=0.05)
        self.assertApprox(figures["td_down_ns"], 16, rel=0, abs=0.05)

    def test_start_drops_early_trips(self):
        figures = measure.trip_delays(trip_rows(), start=2e-6)
        self.assertEqual(figures["trips_up"], 3)
        self.assertEqual(figures["trips_down"], 2)

    def test_drive_that_never_reverses_fails(self):
        rows = [row[:7] + (1.0, 0.0) + row[9:] for row in trip_rows()]
        with self.assertRaises(measure.MeasureError):
            measure.trip_delays(rows, start=0.0)

    def test_missing_or_short_trace_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trip_figures(self.folder)
        write_rows(self.folder / "trips.txt", [row[:5] for row in trip_rows()])
        with self.assertRaises(measure.MeasureError):
            measure.trip_figures(self.folder)


# ----------------------------------------------------------------------------
# Whole bench outputs
# ----------------------------------------------------------------------------
class BenchOutputTests(TraceCase):
    def test_recorded_dead_loop_gives_no_figure(self):
        figures = measure.lock_figures(CASES / "dead_loop")
        self.assertEqual(set(figures), {"loop_dead"})

    def test_running_loop_gives_figures(self):
        periods = 60
        step_ps = periods * 500_000 + 100_000
        reference = clock(500_000, periods + 8, 100_000)
        dco = clock(500_000, 6, 120_000) + clock(500_000, periods - 8, 9 * 500_000 + 110_000)[1:]
        # LOCKED rises after edge 23, so the window that set it begins with period 8
        signals = {"ref_clk": reference, "dco_clk": dco, "step_d": [(0, "0"), (step_ps, "1")],
                   "locked": [(0, "0"), (23 * 500_000 + 160_000, "1")]}
        signals |= constant_bus("a", 10, 480) | constant_bus("c", 5, 17)
        write_vcd(self.folder / "logic.vcd", signals)
        monitor = ["# period time_ns sample_edges dco_edges code acc error locked step"]
        monitor += [f"{period} {period * 500 + 100} 32 {int(period not in (7, 8))} 17 480 0 0 0"
                    for period in range(1, periods + 8)]
        (self.folder / "monitor.txt").write_text("\n".join(monitor) + "\n")
        write_rows(self.folder / "replica.txt", step_rows(TAU * 0.98, step_ps * 1e-12, stop=step_ps * 1e-12 + 4e-6))
        write_rows(self.folder / "references.txt", [(index * 1e-7, 0.7812, 0.4195) for index in range(340)])
        figures = measure.lock_figures(self.folder)
        self.assertEqual(figures["code"], 17)
        self.assertEqual(figures["release"], 8)
        self.assertEqual(figures["cycles"], 8)
        self.assertApprox(figures["pole_error_pct"], (1 / 0.98 - 1) * 100, rel=0, abs=0.2)
        self.assertApprox(figures["vrefp_ripple_mv"], 1.2, rel=0, abs=1e-6)
        self.assertApprox(figures["vrefn_ripple_mv"], 0.5, rel=0, abs=1e-6)


if __name__ == "__main__":
    unittest.main()
