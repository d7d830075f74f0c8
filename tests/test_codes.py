# ============================================================================
# test_codes.py : tests of the DCO codes measurement
# ============================================================================
import unittest

from traces import TraceCase, dco_rows, measure, write_rows, write_sweep

SETTLE = 12e-6
FIRST = 1.9e-6
GROWTH = 1.018
PERIODS = [600e-9 * 1.017 ** code for code in range(32)]


class CodesCase(TraceCase):
    def write_run(self, periods=PERIODS, drift=0.0):
        write_rows(self.folder / "dco_codes.txt", dco_rows(periods, SETTLE, FIRST, GROWTH, drift=drift))
        write_sweep(self.folder / "dco_codes_sweep.txt", SETTLE, FIRST, GROWTH)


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

    def test_rising_edges_of_a_clock_with_unequal_halves(self):
        rows = [(0.0, 1.0, 0.0), (10e-9, 1.0, 0.0), (12e-9, 1.0, 1.2), (40e-9, 1.0, 1.2),
                (42e-9, 1.0, 0.0), (110e-9, 1.0, 0.0), (112e-9, 1.0, 1.2)]
        self.assertApprox(measure.rising_crossings(rows, 0.6, column=2), [11e-9, 111e-9])
        self.assertEqual(measure.rising_crossings(rows, 0.6, column=1), [])

    def test_only_whole_periods_after_the_change_count(self):
        edges = [300e-9, 1000e-9, 1500e-9, 2000e-9]
        self.assertApprox(measure.code_periods(edges, [0.8e-6, 2.1e-6]), [500e-9])
        for changes in ([1.05e-6, 2.1e-6], [0.8e-6, 1.9e-6], [0.995e-6, 2.1e-6]):
            with self.subTest(changes=changes):
                with self.assertRaises(measure.MeasureError):
                    measure.code_periods(edges, changes)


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


# ----------------------------------------------------------------------------
# Drive level at the start of the sweep
# ----------------------------------------------------------------------------
class DriveTests(CodesCase):
    def test_drifting_drive_fails(self):
        for drift in (7e-3, 1.5e-3, -1.5e-3):
            with self.subTest(drift=drift):
                self.write_run(drift=drift)
                with self.assertRaisesRegex(measure.MeasureError, "VH was"):
                    measure.codes_figures(self.folder)

    def test_settled_drive_passes(self):
        self.write_run(drift=0.5e-3)
        figures = measure.codes_figures(self.folder)
        # the level is taken over the last period before the sweep, so it is a little lower
        self.assertLess(figures["vh_start_error_mv"], -0.5)
        self.assertGreater(figures["vh_start_error_mv"], -0.9)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
class FileTests(CodesCase):
    def test_missing_files_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.codes_figures(self.folder)
        self.write_run()
        (self.folder / "dco_codes_sweep.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.codes_figures(self.folder)
        self.write_run()
        (self.folder / "dco_codes.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.codes_figures(self.folder)

    def test_garbled_trace_fails(self):
        self.write_run()
        path = self.folder / "dco_codes.txt"
        lines = path.read_text().split("\n")
        for garble in ("1.0e-6 0.99 oops", "1.0e-6 0.99", "1.0e-6 nan 1.2"):
            with self.subTest(garble=garble):
                path.write_text("\n".join(lines[:1000] + [garble] + lines[1000:]))
                with self.assertRaises(measure.MeasureError):
                    measure.codes_figures(self.folder)

    def test_truncated_trace_fails(self):
        self.write_run()
        path = self.folder / "dco_codes.txt"
        rows = [line for line in path.read_text().split("\n") if line]
        end = float(rows[-1].split()[0])
        for cut in (len(rows) * 9 // 10, sum(float(row.split()[0]) < end - 50e-9 for row in rows)):
            with self.subTest(cut=cut):
                path.write_text("\n".join(rows[:cut]) + "\n")
                with self.assertRaises(measure.MeasureError):
                    measure.codes_figures(self.folder)

    def test_garbled_sweep_fails(self):
        self.write_run()
        path = self.folder / "dco_codes_sweep.txt"
        for text in ("", "settle 1.2E-05 first 1.9E-06 growth 1.018 codes 32",
                     "settle 1.2E-05 first x growth 1.018 codes 32 order interleaved",
                     "settle 1.2E-05 first 1.9E-06 growth 1.018 codes 4 order interleaved",
                     "settle 1.2E-05 first 1.9E-06 growth 0.9 codes 32 order interleaved",
                     "settle 1.2E-05 first 1.9E-06 growth 1.018 codes 32 order upwards",
                     "settle 1.3E-05 first 1.9E-06 growth 1.018 codes 32 order interleaved"):
            with self.subTest(text=text):
                path.write_text(text + "\n")
                with self.assertRaises(measure.MeasureError):
                    measure.codes_figures(self.folder)

    def test_dead_clock_fails(self):
        rows = [(time, drive, 0.0) for time, drive, clock in dco_rows(PERIODS, SETTLE, FIRST, GROWTH)]
        write_rows(self.folder / "dco_codes.txt", rows)
        write_sweep(self.folder / "dco_codes_sweep.txt", SETTLE, FIRST, GROWTH)
        with self.assertRaisesRegex(measure.MeasureError, "DCO_CLK never rose"):
            measure.codes_figures(self.folder)


if __name__ == "__main__":
    unittest.main()
