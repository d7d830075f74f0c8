# ============================================================================
# test_codes.py : tests of the DCO codes measurement
# ============================================================================
import unittest

from traces import CASES, TraceCase, measure, sweep_run, write_codes_sweep, write_counter, write_rows

SETTLE = 3e-6
PERIODS = [600e-9 * 1.017 ** code for code in range(32)]


class CodesCase(TraceCase):
    def write_run(self, periods=PERIODS, drift=0.0, **options):
        rows, changes = sweep_run(periods, SETTLE, drift=drift, **options)
        write_rows(self.folder / "dco_codes.txt", rows)
        write_counter(self.folder / "dco_sweep.txt", changes)
        write_codes_sweep(self.folder / "dco_codes_sweep.txt", SETTLE)
        return rows, changes

    def assertFails(self, pattern=""):
        with self.assertRaisesRegex(measure.MeasureError, pattern):
            measure.codes_figures(self.folder)


# ----------------------------------------------------------------------------
# Period reading
# ----------------------------------------------------------------------------
class PeriodTests(CodesCase):
    def test_known_periods(self):
        self.write_run()
        figures = measure.codes_figures(self.folder)
        for code, period in enumerate(PERIODS):
            self.assertApprox(figures[f"period_ns_{code}"], period * 1e9, rel=0, abs=0.05)
        self.assertApprox(figures["period_ns_0_closing"], PERIODS[0] * 1e9, rel=0, abs=0.05)
        self.assertApprox(figures["min_step_ns"], (PERIODS[1] - PERIODS[0]) * 1e9, rel=0, abs=0.05)
        self.assertApprox(figures["gain_pct_per_code"], 1.7, rel=0, abs=0.01)
        self.assertApprox(figures["vh_start_error_mv"], 0, rel=0, abs=0.05)

    def test_sweep_lasts_two_and_a_half_periods_a_code(self):
        self.write_run()
        figures = measure.codes_figures(self.folder)
        expected = 2.5 * (sum(PERIODS) + PERIODS[0])
        self.assertApprox(figures["sweep_us"], expected * 1e6, rel=0, abs=0.05)

    def test_rising_and_falling_edges_of_a_clock_with_unequal_halves(self):
        rows = [(0.0, 1.0, 0.0), (10e-9, 1.0, 0.0), (12e-9, 1.0, 1.2), (40e-9, 1.0, 1.2),
                (42e-9, 1.0, 0.0), (110e-9, 1.0, 0.0), (112e-9, 1.0, 1.2)]
        self.assertApprox(measure.rising_crossings(rows, 0.6, column=2), [11e-9, 111e-9])
        self.assertApprox(measure.falling_crossings(rows, 0.6, column=2), [41e-9])
        self.assertEqual(measure.rising_crossings(rows, 0.6, column=1), [])

    def test_like_edges_follow_the_change(self):
        rises = [100e-9, 600e-9, 1100e-9, 1600e-9, 2100e-9]
        falls = [350e-9, 850e-9, 1350e-9, 1850e-9]
        self.assertApprox(measure.window_edges(rises, falls, 357e-9, 1607e-9, False, "window"),
                          [600e-9, 1100e-9, 1600e-9])
        self.assertApprox(measure.window_edges(rises, falls, 607e-9, 1857e-9, True, "window"),
                          [850e-9, 1350e-9, 1850e-9])

    def test_a_change_at_the_wrong_edge_fails(self):
        rises = [100e-9, 600e-9, 1100e-9, 1600e-9, 2100e-9]
        falls = [350e-9, 850e-9, 1350e-9, 1850e-9]
        for start, end, at_rising in ((357e-9, 1607e-9, True), (607e-9, 1857e-9, False), (380e-9, 1607e-9, False)):
            with self.subTest(start=start, at_rising=at_rising):
                with self.assertRaises(measure.MeasureError):
                    measure.window_edges(rises, falls, start, end, at_rising, "window")

    def test_a_window_of_one_or_two_extra_periods_fails(self):
        rises = [100e-9, 600e-9, 1100e-9, 1600e-9, 2100e-9, 2600e-9]
        falls = [350e-9, 850e-9, 1350e-9, 1850e-9, 2350e-9]
        for end in (1107e-9, 2107e-9, 2607e-9):
            with self.subTest(end=end):
                with self.assertRaises(measure.MeasureError):
                    measure.window_edges(rises, falls, 357e-9, end, False, "window")

    def test_a_counter_at_nine_edges_a_code_fails(self):
        self.write_run(edges_per_code=9)
        self.assertFails("like and")

    def test_an_inverted_clock_fails(self):
        rows, _ = self.write_run()
        write_rows(self.folder / "dco_codes.txt", [(time, drive, 1.2 - clock) for time, drive, clock in rows])
        self.assertFails("does not follow")

    def test_a_false_clock_pulse_fails(self):
        rows, changes = self.write_run()
        middle = (changes[10][0] + changes[11][0]) / 2
        glitch = [row for row in rows if abs(row[0] - middle) > 4e-9]
        glitch += [(middle - 2e-9, 1.0, 0.0), (middle, 1.0, 1.2), (middle + 2e-9, 1.0, 0.0)]
        write_rows(self.folder / "dco_codes.txt", sorted(glitch))
        self.assertFails("like and")


# ----------------------------------------------------------------------------
# Counter trace
# ----------------------------------------------------------------------------
class CounterTests(CodesCase):
    def rewrite_counter(self, changes):
        write_counter(self.folder / "dco_sweep.txt", changes)

    def test_swapped_edges_fail(self):
        _, changes = self.write_run()
        self.rewrite_counter([(time, code, not at_rising) for time, code, at_rising in changes])
        self.assertFails("wrong DCO_CLK edge")

    def test_wrong_order_fails(self):
        _, changes = self.write_run()
        changes[3], changes[4] = (changes[3][0], changes[4][1], changes[3][2]), (changes[4][0], changes[3][1], changes[4][2])
        self.rewrite_counter(changes)
        self.assertFails("interleaved order")

    def test_unfinished_sweep_fails(self):
        rows, changes = self.write_run()
        cut = changes[20][0] + 100e-9
        write_rows(self.folder / "dco_codes.txt", [row for row in rows if row[0] <= cut])
        self.rewrite_counter(changes[:21])
        self.assertFails("did not finish: it reached window 21 of 33")

    def test_trace_shorter_than_the_counter_fails(self):
        rows, _ = self.write_run()
        write_rows(self.folder / "dco_codes.txt", rows[: len(rows) * 9 // 10])
        self.assertFails("before the counter finished")

    def test_log_out_of_sequence_fails(self):
        _, changes = self.write_run()
        for broken in (changes[:5] + changes[6:], changes[:5] + [changes[6], changes[5]] + changes[7:],
                       changes + [changes[-1]]):
            with self.subTest(length=len(broken)):
                self.rewrite_counter(broken)
                self.assertFails()

    def test_sweep_before_settling_fails(self):
        rows, changes = sweep_run(PERIODS, 1e-6)
        write_rows(self.folder / "dco_codes.txt", rows)
        write_counter(self.folder / "dco_sweep.txt", changes)
        write_codes_sweep(self.folder / "dco_codes_sweep.txt", SETTLE)
        self.assertFails("before its settling time")


# ----------------------------------------------------------------------------
# Smallest step
# ----------------------------------------------------------------------------
class StepTests(CodesCase):
    def test_unequal_pair_in_both_orders(self):
        self.assertApprox(measure.smallest_step([400e-9, 410e-9]), (10e-9, 0), abs=1e-15)
        self.assertApprox(measure.smallest_step([410e-9, 400e-9]), (-10e-9, 0), abs=1e-15)

    def test_swapped_taps_give_a_negative_step(self):
        self.write_run(PERIODS[:5] + [PERIODS[6], PERIODS[5]] + PERIODS[7:])
        figures = measure.codes_figures(self.folder)
        self.assertEqual(figures["min_step_code"], 5)
        self.assertApprox(figures["min_step_ns"], (PERIODS[5] - PERIODS[6]) * 1e9, rel=0, abs=0.05)

    def test_doubled_periods_double_the_step(self):
        self.write_run([2 * period for period in PERIODS])
        figures = measure.codes_figures(self.folder)
        self.assertApprox(figures["period_ns_7"], 2e9 * PERIODS[7], rel=0, abs=0.1)
        self.assertApprox(figures["min_step_ns"], 2e9 * (PERIODS[1] - PERIODS[0]), rel=0, abs=0.1)


# ----------------------------------------------------------------------------
# Drive level at the start of the sweep
# ----------------------------------------------------------------------------
class DriveTests(CodesCase):
    def test_drifting_drive_fails(self):
        for drift in (7e-3, 2.5e-3, -2.5e-3):
            with self.subTest(drift=drift):
                self.write_run(drift=drift)
                self.assertFails("VH was")

    def test_settled_drive_passes(self):
        self.write_run(drift=0.5e-3)
        figures = measure.codes_figures(self.folder)
        # the level is taken over the last period before the sweep, so it is a little lower
        self.assertLess(figures["vh_start_error_mv"], -0.4)
        self.assertGreater(figures["vh_start_error_mv"], -0.9)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
class FileTests(CodesCase):
    def test_missing_files_fail(self):
        self.assertFails()
        for name in ("dco_codes_sweep.txt", "dco_codes.txt", "dco_sweep.txt"):
            with self.subTest(name=name):
                self.write_run()
                (self.folder / name).unlink()
                self.assertFails(name)

    def test_garbled_trace_fails(self):
        self.write_run()
        path = self.folder / "dco_codes.txt"
        lines = path.read_text().split("\n")
        for garble in ("1.0e-6 0.99 oops", "1.0e-6 0.99", "1.0e-6 nan 1.2"):
            with self.subTest(garble=garble):
                path.write_text("\n".join(lines[:1000] + [garble] + lines[1000:]))
                self.assertFails()

    def test_garbled_counter_log_fails(self):
        self.write_run()
        path = self.folder / "dco_sweep.txt"
        lines = path.read_text().splitlines()
        for garbled in (lines[1:], lines[:4] + ["1.2e3 3 6"] + lines[5:], lines[:4] + ["x 3 6 rising"] + lines[5:],
                        lines[:4] + [lines[4].replace("rising", "up")] + lines[5:], lines[:4] + ["nan 3 6 rising"] + lines[5:]):
            with self.subTest(garbled=garbled[:5]):
                path.write_text("\n".join(garbled) + "\n")
                self.assertFails()

    def test_garbled_sweep_fails(self):
        self.write_run()
        path = self.folder / "dco_codes_sweep.txt"
        for text in ("", "settle 3E-06 edges 5 codes 32",
                     "settle 3E-06 edges x codes 32 order interleaved",
                     "settle 3E-06 edges 6 codes 32 order interleaved",
                     "settle 3E-06 edges 5 codes 4 order interleaved",
                     "settle 3E-06 edges 5 codes 32 order upwards",
                     "settle 4E-06 edges 5 codes 32 order interleaved"):
            with self.subTest(text=text):
                path.write_text(text + "\n")
                self.assertFails()

    def test_dead_clock_fails(self):
        rows, _ = self.write_run()
        write_rows(self.folder / "dco_codes.txt", [(time, drive, 0.0) for time, drive, clock in rows])
        self.assertFails("DCO_CLK never rose")


# ----------------------------------------------------------------------------
# Recorded trace
# ----------------------------------------------------------------------------
RECORDED = CASES / "dco_codes_sweep"


class RecordedTests(TraceCase):
    def read_case(self):
        rows = measure.read_table(RECORDED / "dco_codes.txt", 2)
        windows, _ = measure.read_counter(RECORDED / "dco_sweep.txt")
        expected = {}
        for line in (RECORDED / "periods.txt").read_text().splitlines():
            code, period = line.split()
            expected[int(code)] = float(period)
        return rows, windows, expected

    def test_periods_of_the_recorded_codes(self):
        rows, windows, expected = self.read_case()
        rises, falls = measure.rising_crossings(rows, 0.6, column=2), measure.falling_crossings(rows, 0.6, column=2)
        self.assertEqual([code for _, code, _ in windows[:-1]], list(expected))
        for (start, code, at_rising), (end, _, _) in zip(windows, windows[1:]):
            with self.subTest(code=code):
                inside = measure.window_edges(rises, falls, start, end, at_rising, f"code {code}")
                self.assertApprox(measure.mean_period(inside) * 1e9, expected[code], rel=0, abs=0.01)

    def test_recorded_windows_alternate_their_edges(self):
        _, windows, _ = self.read_case()
        phases = [at_rising for _, _, at_rising in windows]
        self.assertTrue(all(first != second for first, second in zip(phases, phases[1:])))

    def test_recorded_trace_read_with_swapped_edges_fails(self):
        rows, windows, _ = self.read_case()
        rises, falls = measure.rising_crossings(rows, 0.6, column=2), measure.falling_crossings(rows, 0.6, column=2)
        (start, code, at_rising), (end, _, _) = windows[0], windows[1]
        with self.assertRaises(measure.MeasureError):
            measure.window_edges(rises, falls, start, end, not at_rising, f"code {code}")


if __name__ == "__main__":
    unittest.main()
