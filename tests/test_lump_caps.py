# ============================================================================
# test_lump_caps.py : tests of the grounded-capacitor rewrite
# ============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lump_caps  # noqa: E402

NETLIST = """* tisra_matched, extracted by Magic
.subckt tisra_matched P N VDDA VSS
X0 P N VSS rppd l=5u w=1u
Cw0 P N 2e-15
Cw1 P VSS 1e-15
Cw2 N VDDA 3e-15
Cw3 P inner 0.5e-15
.ends tisra_matched
"""


class LumpTests(unittest.TestCase):
    def caps(self, text):
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "Cc":
                found[(words[1], words[2])] = found.get((words[1], words[2]), 0) + float(words[3])
        return found

    def test_coupling_goes_to_ground_on_both_nets(self):
        caps = self.caps(lump_caps.lump(NETLIST))
        self.assertAlmostEqual(caps[("P", "VSS")], 1e-15 + 2e-15 + 0.5e-15)
        self.assertAlmostEqual(caps[("N", "VSS")], 2e-15)
        self.assertAlmostEqual(caps[("inner", "VSS")], 0.5e-15)
        self.assertNotIn(("P", "N"), caps)

    def test_supply_caps_and_devices_stay(self):
        text = lump_caps.lump(NETLIST)
        self.assertAlmostEqual(self.caps(text)[("N", "VDDA")], 3e-15)
        self.assertIn("X0 P N VSS rppd l=5u w=1u", text)
        self.assertLess(text.index("Cl0"), text.index(".ends"))

    def test_no_capacitance_is_lost(self):
        before = sum(self.caps(NETLIST).values())
        after = sum(self.caps(lump_caps.lump(NETLIST)).values())
        self.assertGreaterEqual(after, before)

    def test_refusals(self):
        with tempfile.TemporaryDirectory() as folder:
            other = Path(folder) / "other.spice"
            other.write_text(NETLIST.replace("tisra_matched", "other"))
            self.assertNotEqual(lump_caps.main(["lump_caps", str(other), str(Path(folder) / "out")]), 0)
            self.assertNotEqual(lump_caps.main(["lump_caps", str(Path(folder) / "absent"), str(Path(folder) / "out")]), 0)
        with self.assertRaises(ValueError):
            lump_caps.lump(".subckt tisra_matched P N\nX0 P N VSS rppd l=5u w=1u\n.ends\n")


if __name__ == "__main__":
    unittest.main()
