# ============================================================================
# test_wire_loads.py : tests of the logic's estimated wire loads
# ============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import netlist_to_spice as netlist  # noqa: E402

LIBERTY = """library (test) {
  capacitive_load_unit (1,pf);
  wire_load ("small") {
    area : 0.36;
    capacitance : 0.0001;
    fanout_length (1, 6);
    fanout_length (5, 38);
    fanout_length (20, 146);
    resistance : 0.0035;
    slope : 7;
  }
  wire_load ("large") {
    area : 0.36;
    capacitance : 0.0003;
    fanout_length (5, 80);
    fanout_length (1, 13);
    fanout_length (20, 287);
    resistance : 0.0072;
    slope : 14.5;
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 1000, small);
    wire_load_from_area (1000, 30000, large);
  }
  default_wire_load_selection : "routing";
  cell (inv) {
    area : 5.4432;
  }
  cell (dff) {
    area : 49;
  }
}
"""


# ----------------------------------------------------------------------------
# Wire length by fanout
# ----------------------------------------------------------------------------
class LengthTests(unittest.TestCase):
    def setUp(self):
        self.name, self.per_um, self.lengths, self.slope = netlist.wire_load_model(LIBERTY, 16000)

    def test_model_selected_by_area(self):
        self.assertEqual(self.name, "large")
        self.assertAlmostEqual(self.per_um, 0.3e-15)
        self.assertEqual(netlist.wire_load_model(LIBERTY, 500)[0], "small")

    def test_table_rows_interpolation_and_slope(self):
        self.assertAlmostEqual(netlist.wire_length(self.lengths, self.slope, 1), 13)
        self.assertAlmostEqual(netlist.wire_length(self.lengths, self.slope, 5), 80)
        self.assertAlmostEqual(netlist.wire_length(self.lengths, self.slope, 3), 46.5)
        self.assertAlmostEqual(netlist.wire_length(self.lengths, self.slope, 10), 80 + 207 / 3)
        self.assertAlmostEqual(netlist.wire_length(self.lengths, self.slope, 24), 287 + 4 * 14.5)
        self.assertEqual(netlist.wire_length(self.lengths, self.slope, 0), 0)

    def test_length_grows_with_fanout(self):
        lengths = [netlist.wire_length(self.lengths, self.slope, fanout) for fanout in range(40)]
        self.assertEqual(lengths, sorted(lengths))

    def test_femtofarad_unit(self):
        text = LIBERTY.replace("(1,pf)", "(1,ff)")
        self.assertAlmostEqual(netlist.wire_load_model(text, 16000)[1], 0.3e-18)

    def test_cell_areas(self):
        self.assertEqual(netlist.cell_areas(LIBERTY), {"inv": 5.4432, "dff": 49})


# ----------------------------------------------------------------------------
# Missing or garbled Liberty
# ----------------------------------------------------------------------------
class BrokenLibertyTests(unittest.TestCase):
    def test_area_beyond_every_range_fails(self):
        with self.assertRaises(netlist.LibertyError):
            netlist.wire_load_model(LIBERTY, 40000)

    def test_missing_parts_fail(self):
        broken = [
            LIBERTY.replace('default_wire_load_selection : "routing";', ""),
            LIBERTY.replace('wire_load ("large")', 'wire_load ("huge")'),
            LIBERTY.replace("capacitive_load_unit (1,pf);", ""),
            LIBERTY.replace("    slope : 14.5;\n", ""),
            LIBERTY.replace("capacitance : 0.0003;", "capacitance : many;"),
        ]
        for index, text in enumerate(broken):
            with self.subTest(case=index), self.assertRaises(netlist.LibertyError):
                netlist.wire_load_model(text, 16000)


if __name__ == "__main__":
    unittest.main()
