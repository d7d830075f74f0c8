# ============================================================================
# test_kit_rules.py : tests of the LU.b and wide-metal script
# ============================================================================
import io
import json
import os
import re
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from traces import TraceCase

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
FIGURE = re.compile(r"^(lu_b_violations|wide_space_violations) = (\d+)$", re.MULTILINE)

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

GDS_WRITER = """
import json, sys
import klayout.db as db
path, top, shapes = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(top)
for layer, datatype, left, bottom, right, upper in shapes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, upper))
layout.write(path)
"""


# ----------------------------------------------------------------------------
# Interpreter with klayout
# ----------------------------------------------------------------------------
# python3 is used when it has the klayout module, so the script runs in this process and the
# tests stay fast. Otherwise every GDS is written and every run made through $PYTHON_EXE.
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    try:
        if path and subprocess.run([path, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return path
    except OSError:
        pass
    return None


try:
    sys.path.insert(0, str(SCRIPT.parent))
    import kit_rules
    KLAYOUT_PYTHON = sys.executable
except ImportError:
    kit_rules = None
    KLAYOUT_PYTHON = python_exe()


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def tie(x, y):
    """Contacted p+ tap, 1 um square, lower left corner at (x, y)."""
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), box(METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


def lines(layer, width, space, run):
    """Two horizontal lines of one width, a space apart, facing each other over exactly run."""
    length = run + 2
    return [box(layer, 0, 0, length, width),
            box(layer, length - run, width + space, 2 * length - run, 2 * width + space)]


class KitRuleCase(TraceCase):
    def setUp(self):
        super().setUp()
        if KLAYOUT_PYTHON is None:
            self.fail("neither python3 nor $PYTHON_EXE can import klayout.db")

    def write_gds(self, shapes, top="cell"):
        path = self.folder / "layout.gds"
        if kit_rules is not None:
            layout = kit_rules.db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(top)
            for layer, datatype, left, bottom, right, upper in shapes:
                cell.shapes(layout.layer(layer, datatype)).insert(kit_rules.db.DBox(left, bottom, right, upper))
            layout.write(str(path))
        else:
            subprocess.run([KLAYOUT_PYTHON, "-c", GDS_WRITER, str(path), top, json.dumps(shapes)], check=True)
        return path

    def run_rules(self, *arguments):
        arguments = [str(argument) for argument in arguments]
        if kit_rules is None:
            result = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), *arguments], capture_output=True, text=True)
            return result.returncode, result.stdout, result.stderr
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            try:
                code = kit_rules.main(arguments)
            except SystemExit as stop:
                code = stop.code
        return code, output.getvalue(), errors.getvalue()

    def figures(self, shapes):
        code, output, errors = self.run_rules(self.write_gds(shapes), "cell")
        self.assertEqual(code, 0, errors)
        found = dict(FIGURE.findall(output))
        self.assertEqual(sorted(found), ["lu_b_violations", "wide_space_violations"], output)
        return int(found["lu_b_violations"]), int(found["wide_space_violations"])

    def assertLatchup(self, shapes, expected):
        self.assertEqual(self.figures(shapes), (expected, 0))

    def assertSpacing(self, shapes, expected):
        self.assertEqual(self.figures(shapes), (0, expected))

    def assertRefused(self, *arguments):
        code, output, errors = self.run_rules(*arguments)
        self.assertNotEqual(code, 0)
        self.assertIn("error", errors)
        self.assertEqual(FIGURE.findall(output), [])


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
class LatchupTests(KitRuleCase):
    def test_area_near_a_tie_passes(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 11, 0, 13, 1)], 0)

    def test_area_25_um_from_its_tie_fails(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 26, 0, 28, 1)], 1)

    def test_far_edge_within_20_um(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 18.9, 0, 20.9, 1)], 0)
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 19.1, 0, 21.1, 1)], 1)

    def test_diagonal_reach_is_euclidean(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 14.0, 14.0, 15.0, 15.0)], 0)
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 14.4, 14.4, 15.4, 15.4)], 1)

    def test_every_part_must_be_in_reach(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 2, 0, 30, 1)], 1)

    def test_tap_without_contact_is_no_tie(self):
        uncontacted = [shape for shape in tie(0, 0) if tuple(shape[:2]) != CONT]
        self.assertLatchup(uncontacted + [box(ACTIV, 11, 0, 13, 1)], 1)

    def test_tap_in_nwell_is_no_tie(self):
        self.assertLatchup(tie(0, 0) + [box(NWELL, -1, -1, 2, 2), box(ACTIV, 11, 0, 13, 1)], 1)

    def test_n_activ_in_nwell_is_not_checked(self):
        self.assertLatchup(tie(0, 0) + [box(NWELL, 39, -1, 44, 2), box(ACTIV, 40, 0, 42, 1)], 0)

    def test_p_activ_is_not_checked(self):
        self.assertLatchup(tie(0, 0) + [box(ACTIV, 40, 0, 42, 1), box(PSD, 39.8, -0.2, 42.2, 1.2)], 0)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
class SpacingTests(KitRuleCase):
    def test_metal1_space_beside_wide_lines(self):
        self.assertSpacing(lines(METAL1, 0.5, 0.20, 2.0), 1)
        self.assertSpacing(lines(METAL1, 0.5, 0.22, 2.0), 0)

    def test_metal1_width_above_0_3_um(self):
        self.assertSpacing(lines(METAL1, 0.30, 0.20, 2.0), 0)
        self.assertSpacing(lines(METAL1, 0.31, 0.20, 2.0), 1)

    def test_run_above_1_um(self):
        self.assertSpacing(lines(METAL1, 0.5, 0.20, 1.0), 0)
        self.assertSpacing(lines(METAL1, 0.5, 0.20, 1.2), 1)

    def test_narrow_line_beside_a_wide_one(self):
        self.assertSpacing([box(METAL1, 0, 0, 4, 0.5), box(METAL1, 0, 0.7, 4, 0.9)], 1)
        self.assertSpacing([box(METAL1, 0, 0, 4, 0.2), box(METAL1, 0, 0.4, 4, 0.6)], 0)

    def test_metal2_to_metal5(self):
        for layer in (METAL2, METAL5):
            with self.subTest(layer=layer):
                self.assertSpacing(lines(layer, 0.5, 0.23, 2.0), 1)
                self.assertSpacing(lines(layer, 0.5, 0.24, 2.0), 0)
                self.assertSpacing(lines(layer, 0.39, 0.23, 2.0), 0)
                self.assertSpacing(lines(layer, 0.40, 0.23, 2.0), 1)

    def test_width_and_run_above_10_um(self):
        self.assertSpacing(lines(METAL1, 11, 0.5, 12), 1)
        self.assertSpacing(lines(METAL1, 11, 0.6, 12), 0)
        self.assertSpacing(lines(METAL1, 11, 0.5, 10), 0)
        self.assertSpacing(lines(METAL1, 10, 0.5, 12), 0)
        self.assertSpacing(lines(METAL2, 11, 0.5, 12), 1)

    def test_space_under_both_limits_counts_for_each_rule(self):
        self.assertSpacing(lines(METAL1, 11, 0.2, 12), 2)

    def test_topmetal2(self):
        self.assertSpacing(lines(TOPMETAL2, 6, 4.9, 60), 1)
        self.assertSpacing(lines(TOPMETAL2, 6, 5.0, 60), 0)
        self.assertSpacing(lines(TOPMETAL2, 6, 4.9, 50), 0)
        self.assertSpacing(lines(TOPMETAL2, 5, 4.9, 60), 0)

    def test_violation_is_listed_with_its_place(self):
        code, output, _ = self.run_rules(self.write_gds(lines(METAL1, 0.5, 0.20, 2.0)), "cell")
        self.assertEqual(code, 0)
        self.assertIn("M1.e    Metal1 space below 0.22 um at (2.000, 0.500; 4.000, 0.700) um", output)
        self.assertLess(output.index("M1.e"), output.index("lu_b_violations"))


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
class RefusalTests(KitRuleCase):
    def test_missing_gds(self):
        self.assertRefused(self.folder / "absent.gds", "cell")

    def test_unreadable_gds(self):
        path = self.folder / "garbled.gds"
        path.write_text("not a layout\n")
        self.assertRefused(path, "cell")

    def test_missing_top_cell(self):
        self.assertRefused(self.write_gds(tie(0, 0)), "tisra_matched")

    def test_netlist_without_the_cell(self):
        netlist = self.folder / "other.spice"
        netlist.write_text(".subckt other A B\n.ends other\n")
        self.assertRefused(self.write_gds(tie(0, 0)), "cell", "--netlist", netlist)

    def test_missing_netlist(self):
        self.assertRefused(self.write_gds(tie(0, 0)), "cell", "--netlist", self.folder / "absent.spice")

    def test_netlist_with_the_cell(self):
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt cell A B\n.ends cell\n")
        code, output, errors = self.run_rules(self.write_gds(tie(0, 0)), "cell", "--netlist", netlist)
        self.assertEqual(code, 0, errors)
        self.assertIn("lu_b_violations = 0", output)

    def test_layer_missing_from_the_map(self):
        layer_map = self.folder / "short.lyp"
        layer_map.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                             "<source>1/0</source></properties></layer-properties>\n")
        self.assertRefused(self.write_gds(tie(0, 0)), "cell", "--layer-map", layer_map)

    def test_command_line_exit_status(self):
        path = self.write_gds(lines(METAL1, 0.5, 0.20, 2.0))
        run = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(path), "cell"], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("wide_space_violations = 1", run.stdout)
        run = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(path), "absent"], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(FIGURE.findall(run.stdout), [])
