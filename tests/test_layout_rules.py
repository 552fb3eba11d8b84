import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "layout_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def spaced(layer, width, space, run, length=None):
    # a wide line at x from 0 to width, and a 0.2 um neighbour facing it over run
    length = length or run + 2
    return [(layer, (0, 0, width, length)), (layer, (width + space, 1, width + space + 0.2, 1 + run))]


class LayoutRulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, shapes, name="core"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for (layer, datatype), (left, bottom, right, top) in shapes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        path = os.path.join(self.folder.name, "test.gds")
        layout.write(path)
        return path

    def run_script(self, *args):
        result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        return result.returncode, {name: float(value) for name, value in figures.items()}, result

    def check(self, shapes, *args):
        return self.run_script(self.draw(shapes), *args)

    # LU.B

    def test_lu_b_met(self):
        code, figures, _ = self.check(tie(0, 0) + [(ACTIV, (10, 0, 20.9, 1))])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 19.9, delta=0.002)
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_lu_b_missed(self):
        code, figures, result = self.check(tie(0, 0) + [(ACTIV, (10, 0, 21.1, 1))])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 20.1, delta=0.002)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertIn("LU.b violation at (21.050, 0.500) um", result.stdout)

    def test_lu_b_worst_in_both_orders(self):
        near = [(ACTIV, (0, 5, 12, 6))]
        far = [(ACTIV, (-18, 0, -5, 1))]
        for shapes in (near + far, far + near):
            with self.subTest(first=shapes[0]):
                code, figures, _ = self.check(tie(0, 0) + shapes)
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["lu_b_distance_max_um"], 18.0, delta=0.002)

    def test_lu_b_nwell_not_counted(self):
        shapes = tie(0, 0) + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (40, 0, 45, 1)), (NWELL, (39, -1, 46, 2))]
        code, figures, _ = self.check(shapes)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 5.0, delta=0.002)

    def test_lu_b_isolated_pwell_not_counted(self):
        ring = [(NWELL, (38, -3, 50, -2)), (NWELL, (38, 3, 50, 4)), (NWELL, (38, -3, 39, 4)),
                (NWELL, (49, -3, 50, 4)), (NBULAY, (38.5, -2.5, 49.5, 3.5))]
        shapes = tie(0, 0) + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (41, 0, 46, 1))] + ring
        code, figures, _ = self.check(shapes)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 5.0, delta=0.002)

    def test_lu_b_tie_in_isolated_pwell_not_counted(self):
        ring = [(NWELL, (17, -3, 25, -2)), (NWELL, (17, 3, 25, 4)), (NWELL, (17, -3, 18, 4)),
                (NWELL, (24, -3, 25, 4)), (NBULAY, (17.5, -2.5, 24.5, 3.5))]
        code, figures, _ = self.check(tie(0, 0) + tie(20, 0) + ring + [(ACTIV, (5, 0, 16, 1))])
        self.assertEqual(code, 0)
        self.assertEqual(figures["lu_b_ties"], 1)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 15.0, delta=0.002)

    def test_lu_b_tie_needs_contact_and_substrate(self):
        uncontacted = [(ACTIV, (30, 0, 31, 1)), (PSD, (29.8, -0.2, 31.2, 1.2))]
        in_nwell = tie(0, 10) + [(NWELL, (-1, 9, 2, 12))]
        code, figures, _ = self.check(tie(0, 0) + uncontacted + in_nwell + [(ACTIV, (5, 0, 16, 1))])
        self.assertEqual(code, 0)
        self.assertEqual(figures["lu_b_ties"], 1)
        self.assertAlmostEqual(figures["lu_b_distance_max_um"], 15.0, delta=0.002)

    def test_lu_b_no_tie(self):
        code, figures, result = self.check([(ACTIV, (0, 0, 1, 1))])
        self.assertEqual(code, 1)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertIn("no contacted substrate tie", result.stdout)

    # WIDE-METAL SPACING

    def test_metal1_bound(self):
        for space, code_expected, violations in ((0.219, 1, 1), (0.220, 0, 0), (0.221, 0, 0)):
            with self.subTest(space=space):
                code, figures, _ = self.check(spaced(METALS["m1"], 0.31, space, 1.1))
                self.assertEqual(code, code_expected)
                self.assertAlmostEqual(figures["m1_e_space_min_um"], space, delta=1e-6)
                self.assertEqual(figures["m1_e_violations"], violations)

    def test_metal1_violation_place(self):
        _, _, result = self.check(spaced(METALS["m1"], 0.31, 0.219, 1.1))
        match = re.search(r"M1\.e violation at \(([-\d.]+), ([-\d.]+)\) um: space 0\.219 um", result.stdout)
        self.assertIsNotNone(match, result.stdout)
        self.assertTrue(0.31 <= float(match.group(1)) <= 0.529)
        self.assertTrue(1.0 <= float(match.group(2)) <= 2.1)

    def test_metal1_short_run_not_counted(self):
        for run in (0.9, 1.0):
            with self.subTest(run=run):
                code, figures, _ = self.check(spaced(METALS["m1"], 0.31, 0.2, run))
                self.assertEqual(code, 0)
                self.assertEqual(figures["m1_e_violations"], 0)
                self.assertNotIn("m1_e_space_min_um", figures)

    def test_metal1_narrow_line_not_counted(self):
        code, figures, result = self.check(spaced(METALS["m1"], 0.30, 0.2, 1.1))
        self.assertEqual(figures["m1_e_wide_lines"], 0)
        self.assertIn("M1.e on Metal1: no line wider than 0.3 um, nothing to judge", result.stdout)
        self.assertEqual(code, 2)

    def test_metal1_worst_in_both_orders(self):
        line = (METALS["m1"], (0, 0, 0.31, 3))
        close = (METALS["m1"], (0.31 + 0.219, 1, 0.729, 2.1))
        wider = (METALS["m1"], (-0.25 - 0.2, 1, -0.25, 2.1))
        for shapes in ([line, close, wider], [line, wider, close]):
            with self.subTest(first=shapes[1]):
                code, figures, _ = self.check(shapes)
                self.assertEqual(code, 1)
                self.assertAlmostEqual(figures["m1_e_space_min_um"], 0.219, delta=1e-6)
                self.assertEqual(figures["m1_e_violations"], 1)

    def test_upper_metals_bound(self):
        for name in ("m2", "m3", "m4", "m5"):
            for space, code_expected in ((0.239, 1), (0.241, 0)):
                with self.subTest(layer=name, space=space):
                    code, figures, _ = self.check(spaced(METALS[name], 0.40, space, 1.1))
                    self.assertEqual(code, code_expected)
                    self.assertAlmostEqual(figures[f"{name}_e_space_min_um"], space, delta=1e-6)
                    self.assertEqual(figures[f"{name}_e_violations"], code_expected)

    def test_upper_metal_width_bound(self):
        code, figures, _ = self.check(spaced(METALS["m2"], 0.39, 0.2, 1.1))
        self.assertEqual(figures["m2_e_wide_lines"], 0)
        code, figures, _ = self.check(spaced(METALS["m2"], 0.391, 0.2, 1.1))
        self.assertEqual(figures["m2_e_wide_lines"], 1)
        self.assertEqual(code, 1)

    def test_ten_micron_rule(self):
        for name in ("m1", "m3"):
            for space, run, violations in ((0.59, 10.1, 1), (0.61, 10.1, 0), (0.59, 9.9, 0)):
                with self.subTest(layer=name, space=space, run=run):
                    code, figures, _ = self.check(spaced(METALS[name], 10.1, space, run))
                    self.assertEqual(figures[f"{name}_f_violations"], violations)
                    self.assertEqual(figures[f"{name}_e_violations"], 0)
                    self.assertEqual(code, violations)
                    if run > 10:
                        self.assertAlmostEqual(figures[f"{name}_f_space_min_um"], space, delta=1e-6)

    def test_ten_micron_width_not_passed(self):
        code, figures, _ = self.check(spaced(METALS["m1"], 10.0, 0.59, 10.1))
        self.assertEqual(figures["m1_f_wide_lines"], 0)
        self.assertEqual(code, 0)
        self.assertEqual(figures["m1_e_violations"], 0)

    def test_topmetal2(self):
        for space, run, violations in ((4.9, 50.1, 1), (5.1, 50.1, 0), (4.9, 49.9, 0)):
            with self.subTest(space=space, run=run):
                code, figures, _ = self.check(spaced(METALS["tm2"], 5.1, space, run))
                self.assertEqual(figures["tm2_br_violations"], violations)
                self.assertEqual(code, violations)

    def test_missing_layer_is_reported(self):
        _, _, result = self.check(spaced(METALS["m1"], 0.31, 0.3, 1.1))
        self.assertIn("TM2.bR on TopMetal2: no TopMetal2 in the layout, nothing to judge", result.stdout)
        self.assertIn("LU.b: no N+ area outside a well, nothing to judge", result.stdout)

    # BAD INPUT

    def test_missing_file(self):
        code, _, result = self.run_script(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(code, 2)
        self.assertIn("cannot read", result.stderr)

    def test_unreadable_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58this is not a layout")
        code, _, result = self.run_script(path)
        self.assertEqual(code, 2)
        self.assertIn("cannot read", result.stderr)

    def test_missing_cell(self):
        code, _, result = self.check(spaced(METALS["m1"], 0.31, 0.3, 1.1), "sar_core")
        self.assertEqual(code, 2)
        self.assertIn("no cell sar_core", result.stderr)

    def test_named_cell(self):
        code, figures, _ = self.check(spaced(METALS["m1"], 0.31, 0.3, 1.1), "core")
        self.assertEqual(code, 0)
        self.assertEqual(figures["m1_e_violations"], 0)

    def test_no_layers(self):
        code, _, result = self.check([(NWELL, (0, 0, 5, 5))])
        self.assertEqual(code, 2)
        self.assertIn("holds none of", result.stderr)


if __name__ == "__main__":
    unittest.main()
