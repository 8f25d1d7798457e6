import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from layout import rules


def write_gds(folder, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def figures(path):
    return {name: value for name, value, _, _ in rules.measure(path)}


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


class LatchUp(unittest.TestCase):
    def test_farthest_point_of_nplus_from_a_tie(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, tie(0, 0, 2, 2) + [("Activ", 10, 0, 20, 2)])
            self.assertAlmostEqual(figures(path)["lu_b_farthest_um"], 18.0, delta=0.03)

    def test_violation_on_either_side(self):
        with tempfile.TemporaryDirectory() as folder:
            left = write_gds(folder, tie(0, 0, 2, 2) + [("Activ", 10, 0, 30, 2)], "left.gds")
            right = write_gds(folder, tie(28, 0, 30, 2) + [("Activ", -10, 0, 20, 2)], "right.gds")
            self.assertAlmostEqual(figures(left)["lu_b_farthest_um"], 28.0, delta=0.03)
            self.assertAlmostEqual(figures(right)["lu_b_farthest_um"], 38.0, delta=0.03)
            line, good = rules.verdict("lu_b_farthest_um", 28.0, rules.LU_B_UM, "max")
            self.assertFalse(good)

    def test_nearest_of_two_ties_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, tie(0, 0, 2, 2) + tie(38, 0, 40, 2) + [("Activ", 2, 0, 38, 2)])
            self.assertAlmostEqual(figures(path)["lu_b_farthest_um"], 18.0, delta=0.03)

    def test_active_in_a_well_and_ties_are_not_nplus(self):
        with tempfile.TemporaryDirectory() as folder:
            shapes = tie(0, 0, 2, 2) + [("Activ", 50, 0, 60, 2), ("NWell", 49, -1, 61, 3)]
            self.assertEqual(figures(write_gds(folder, shapes))["lu_b_farthest_um"], 0.0)

    def test_no_tie_at_all_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            value = figures(write_gds(folder, [("Activ", 0, 0, 5, 2)]))["lu_b_farthest_um"]
            self.assertIsNone(value)
            self.assertFalse(rules.verdict("lu_b_farthest_um", value, rules.LU_B_UM, "max")[1])


class WideMetal(unittest.TestCase):
    def test_space_beside_a_wide_metal1_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.4, 5)])
            found = figures(path)
            self.assertAlmostEqual(found["metal1_wide_space_um"], 0.2, delta=1e-6)
            self.assertFalse(rules.verdict("metal1_wide_space_um", 0.2, 0.22, "min")[1])

    def test_narrow_lines_and_short_runs_do_not_count(self):
        with tempfile.TemporaryDirectory() as folder:
            narrow = write_gds(folder, [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.48, 0, 0.68, 5)], "narrow.gds")
            short = write_gds(folder, [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.4, 0.8)], "short.gds")
            self.assertIsNone(figures(narrow)["metal1_wide_space_um"])
            self.assertIsNone(figures(short)["metal1_wide_space_um"])

    def test_metal2_takes_the_wider_space(self):
        with tempfile.TemporaryDirectory() as folder:
            shapes = [("Metal1", 0, 0, 1, 5), ("Metal1", 1.23, 0, 1.43, 5), ("Metal2", 0, 0, 1, 5), ("Metal2", 1.23, 0, 1.43, 5)]
            found = figures(write_gds(folder, shapes))
            self.assertAlmostEqual(found["metal1_wide_space_um"], 0.23, delta=1e-6)
            self.assertAlmostEqual(found["metal2_wide_space_um"], 0.23, delta=1e-6)
            self.assertTrue(rules.verdict("metal1_wide_space_um", 0.23, 0.22, "min")[1])
            self.assertFalse(rules.verdict("metal2_wide_space_um", 0.23, 0.24, "min")[1])

    def test_very_wide_line_needs_0_6_um(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, [("Metal3", 0, 0, 12, 20), ("Metal3", 12.5, 0, 12.7, 20)])
            found = figures(path)
            self.assertAlmostEqual(found["metal3_very_wide_space_um"], 0.5, delta=1e-6)
            self.assertFalse(rules.verdict("metal3_very_wide_space_um", 0.5, 0.6, "min")[1])

    def test_topmetal2(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60)])
            self.assertAlmostEqual(figures(path)["topmetal2_wide_space_um"], 4.0, delta=1e-6)


class BadInput(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(rules.BadLayout):
                rules.measure(Path(folder) / "absent.gds")
            garbled = Path(folder) / "garbled.gds"
            garbled.write_bytes(b"not a layout\n" * 10)
            with self.assertRaises(rules.BadLayout):
                rules.measure(garbled)

    def test_unknown_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, [("Metal1", 0, 0, 1, 1)])
            with self.assertRaises(rules.BadLayout):
                rules.measure(path, "nocell")
