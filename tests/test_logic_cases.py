# ============================================================================
# test_logic_cases.py : preset, lock flag and monitor stops in Icarus
# ============================================================================
import re
import subprocess
import unittest
from pathlib import Path

from traces import TraceCase, measure

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
SOURCES = RTL + [ROOT / "tb/tisra_cosim.sv", ROOT / "tests/logic/tisra_stand_in.sv"]

# the product's filter code offset, in 1/32 LSB
PRODUCT_OFFSET = int(re.search(r"parameter int OFFSET = (-?\d+)", (ROOT / "rtl/tisra_logic.sv").read_text())[1])

# DCO periods at code 16 for each case, in ns
SLOW_200 = 1562.5        # two warm-up periods of 100 sampling cycles each
LOCK_26_6 = 414.5        # lock code 26.6, as the fast corner of the first drawn core
BEYOND_TOP = 370.0       # lock code near 33


class LogicCases(TraceCase):
    def run_logic(self, ends=True, **parameters):
        """Runs the logic and its bench monitor around a stand-in DCO; the monitor's rows.

        ends says whether the monitor must end the run before LIMIT periods.
        """
        parameters = {"OFFSET": PRODUCT_OFFSET} | parameters
        options = [f"-Ptisra_stand_in.{name}={value}" for name, value in parameters.items()]
        image = self.folder / "stand_in.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tisra_stand_in", *options, "-o", str(image),
                        *map(str, SOURCES)], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], cwd=self.folder, check=True, capture_output=True, text=True)
        self.assertEqual("no end within" not in result.stdout, ends, result.stdout)
        return measure.read_monitor(self.folder / "monitor.txt")

    def stop_reason(self):
        return measure.monitor_stop(self.folder / "monitor_stop.txt")

    # ------------------------------------------------------------------------
    # Cold-start preset
    # ------------------------------------------------------------------------
    def test_a_warm_up_count_of_200_presets_the_bottom_rail(self):
        rows = self.run_logic(PERIOD_16=SLOW_200)
        moved = [row["acc"] for row in rows if row["acc"] != 512]
        self.assertTrue(moved, "A never left its reset value")
        self.assertEqual(moved[0], 0)
        self.assertNotIn(1023, moved)

    def test_the_preset_falls_with_the_count_over_every_count(self):
        image = self.folder / "preset.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tisra_preset_sweep", "-o", str(image),
                        *map(str, RTL), str(ROOT / "tests/logic/tisra_preset_sweep.sv")],
                       check=True, capture_output=True, text=True)
        lines = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
        preset = dict(tuple(map(int, line.split())) for line in lines.splitlines() if not line.startswith(("VCD", "/")))
        self.assertEqual(sorted(preset), list(range(256)))
        self.assertEqual(preset[64], 512)
        self.assertEqual(preset[0], 1023)
        self.assertEqual(preset[255], 0)
        for count in range(255):
            self.assertGreaterEqual(preset[count], preset[count + 1], f"the preset rises from count {count}")

    def test_a_preset_near_lock_starts_near_lock(self):
        rows = self.run_logic(False, PERIOD_16=LOCK_26_6, RAIL=1000, LIMIT=30)
        moved = [row["acc"] for row in rows if row["acc"] != 512]
        self.assertLessEqual(abs(moved[0] - 26.6 * 32), 32)

    # ------------------------------------------------------------------------
    # Lock flag with the filter code held by saturation
    # ------------------------------------------------------------------------
    def test_locked_stays_low_while_the_filter_code_is_clipped(self):
        # OFFSET 8.25 codes above a lock at 26.6 asks for a filter code near 35
        rows = self.run_logic(False, PERIOD_16=LOCK_26_6, OFFSET=264, RAIL=1000, LIMIT=90)
        self.assertGreaterEqual(len(rows), 80)
        self.assertEqual(rows[-1]["code"], 31)
        self.assertFalse(any(row["locked"] for row in rows))

    def test_the_same_dco_locks_with_its_code_in_range(self):
        rows = self.run_logic(PERIOD_16=LOCK_26_6, RAIL=1000, LIMIT=90)
        locked = [row for row in rows if row["locked"]]
        self.assertTrue(locked, "LOCKED never rose")
        self.assertIn(locked[0]["code"], (27, 28))
        self.assertEqual(self.stop_reason(), "")

    # ------------------------------------------------------------------------
    # Early end of a run that cannot lock
    # ------------------------------------------------------------------------
    def test_a_dco_code_held_on_its_rail_ends_the_run(self):
        rows = self.run_logic(PERIOD_16=BEYOND_TOP)
        self.assertIn("rail", self.stop_reason())
        self.assertLess(len(rows), 40)
        self.assertFalse(any(row["locked"] for row in rows))
        self.assertIn("loop_dead", measure.lock_figures(self.folder))

    def test_a_clipped_filter_code_ends_the_run(self):
        rows = self.run_logic(PERIOD_16=LOCK_26_6, OFFSET=264)
        self.assertIn("rail", self.stop_reason())
        self.assertLess(len(rows), 40)

    def test_a_silent_dco_ends_the_run(self):
        rows = self.run_logic(PERIOD_16=500.0, DIES_AT=9000.0)
        self.assertIn("no DCO_CLK edge", self.stop_reason())
        self.assertLess(len(rows), 30)
        self.assertIn("loop_dead", measure.lock_figures(self.folder))

    def test_a_locking_run_is_not_stopped(self):
        rows = self.run_logic(PERIOD_16=500.0, LIMIT=60)
        self.assertTrue(any(row["locked"] for row in rows))
        self.assertFalse((self.folder / "monitor_stop.txt").exists())

    def test_an_empty_stop_file_fails(self):
        (self.folder / "monitor_stop.txt").write_text("\n")
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(self.folder)


if __name__ == "__main__":
    unittest.main()
