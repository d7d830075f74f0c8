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


# ----------------------------------------------------------------------------
# Clock pins and extracted cells
# ----------------------------------------------------------------------------
class ClockPinTests(TraceCase):
    def test_only_charge_pushed_in_counts(self):
        # 2 mA out of the source for 1 ns, then 2 mA back for 1 ns, over 10 ns
        rows = [(0.0, 0.0), (1e-9, -2e-3), (2e-9, -2e-3), (3e-9, 2e-3), (4e-9, 2e-3), (5e-9, 0.0), (10e-9, 0.0)]
        self.assertApprox(bench.pin_current(rows, 1, 0.0, 10e-9), 2e-3 * 2e-9 / 10e-9)
        backwards = [(time, -current) for time, current in rows]
        self.assertApprox(bench.pin_current(backwards, 1, 0.0, 10e-9), 2e-3 * 2e-9 / 10e-9)
        self.assertApprox(bench.pin_current(rows, 1, 3e-9, 10e-9), 0.0)

    def test_wire_capacitance_sums_capacitors(self):
        path = self.folder / "gates.sp"
        path.write_text(".subckt gates A Y VDDD VSS\nX0 Y A VDDD VSS sg13g2_inv_1\n* wires\n"
                        "CW0 A VSS 4e-15\ncw1 Y VSS 1.5e-14\n.ends gates\n")
        self.assertApprox(bench.wire_capacitance(path), 19e-15)


class CellFileTests(TraceCase):
    def use(self, text):
        path = self.folder / "cells.sp"
        if text is not None:
            path.write_text(text)
        original = bench.CELLS
        bench.CELLS = path
        self.addCleanup(setattr, bench, "CELLS", original)

    def test_kit_pin_order_passes(self):
        self.use(".subckt sg13g2_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
        bench.check_cells(["sg13g2_inv_1"])

    def test_missing_file_cell_or_wrong_pins_fail(self):
        for text, cells in ((None, ["sg13g2_inv_1"]),
                            (".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", ["sg13g2_inv_1", "sg13g2_nand2_1"]),
                            (".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n", ["sg13g2_inv_1"])):
            with self.subTest(text=text):
                self.use(text)
                with self.assertRaises(bench.BenchError):
                    bench.check_cells(cells)


if __name__ == "__main__":
    unittest.main()
