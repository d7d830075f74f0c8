# ============================================================================
# test_locked_current.py : tests of the locked-current bench readers
# ============================================================================
import unittest

from traces import TraceCase
import locked_current as bench

RUSAGE = """Total iterations = 4329
Transient iterations = 3191
Circuit Equations = 41294
Transient timepoints = 531
Accepted timepoints = 449
Rejected timepoints = 82
Total analysis time (seconds) = 467.653
Transient analysis time = 257.627
Transient iterations for the last time point = 0
"""


# ----------------------------------------------------------------------------
# Solver counts
# ----------------------------------------------------------------------------
class SolverCountTests(TraceCase):
    def test_counts_and_operating_point(self):
        path = self.folder / "run.log"
        path.write_text("Note: Simulation executed from .control section\n" + RUSAGE)
        counts = bench.solver_counts(path)
        self.assertEqual(counts["points"], 531)
        self.assertEqual(counts["rejected"], 82)
        self.assertEqual(counts["iterations"], 3191)
        self.assertApprox(counts["op_s"], 210.026)
        self.assertApprox(counts["tran_s"], 257.627)

    def test_missing_or_garbled_table_fails(self):
        path = self.folder / "run.log"
        with self.assertRaises(bench.BenchError):
            bench.solver_counts(path)
        path.write_text(RUSAGE.replace("Transient timepoints = 531", "Transient timepoints = many"))
        with self.assertRaises(bench.BenchError):
            bench.solver_counts(path)
        path.write_text(RUSAGE.replace("Transient analysis time = 257.627\n", ""))
        with self.assertRaises(bench.BenchError):
            bench.solver_counts(path)


# ----------------------------------------------------------------------------
# Charge meter and window
# ----------------------------------------------------------------------------
class WindowTests(TraceCase):
    def test_mean_current_from_meter(self):
        # 50 uA into the 100 pF meter: 0.5 V a microsecond, then 100 uA
        rows = [(0.0, 0.0, 0.0), (1e-6, 0.5, 0.0), (2e-6, 1.5, 0.0)]
        self.assertApprox(bench.mean_current(rows, 1, 0.0, 1e-6), 50e-6)
        self.assertApprox(bench.mean_current(rows, 1, 1e-6, 2e-6), 100e-6)
        self.assertApprox(bench.mean_current(rows, 1, 0.5e-6, 1.5e-6), 75e-6)
        with self.assertRaises(bench.BenchError):
            bench.mean_current(rows, 1, 1e-6, 3e-6)

    def test_logic_window_is_latest_steady_period(self):
        window = [index * bench.PERIOD for index in range(bench.TRACK_PERIODS + 1)]
        errors = [0] * bench.TRACK_PERIODS
        last = bench.TRACK_PERIODS - bench.LOGIC_PERIODS
        self.assertEqual(bench.logic_window(window, errors), (window[last], window[-1]))
        errors[-1] = 3
        self.assertEqual(bench.logic_window(window, errors)[1], window[-2])
        with self.assertRaises(bench.BenchError):
            bench.logic_window(window, [-3] * bench.TRACK_PERIODS)


if __name__ == "__main__":
    unittest.main()
