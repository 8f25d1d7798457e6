import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from layout import resistor_layers


def write_gds(folder, cells):
    """cells: name -> list of (layer, x1, y1, x2, y2) in um; every cell sits under one top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = Path(folder) / "case.gds"
    layout.write(str(path))
    return path


def area_um2(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    return db.Region(cell.shapes(index)).area() * layout.dbu ** 2


def body(x1, x2):
    # a poly body under a pSD cover 0.2 um larger on each side
    return [(resistor_layers.GATPOLY, x1, 0, x2, 8), (resistor_layers.PSD, x1 - 0.2, -0.2, x2 + 0.2, 8.2)]


def run(path):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return resistor_layers.main([str(path)])


class ResistorLayers(unittest.TestCase):
    def test_rhigh_gets_extblock_and_nsd_and_rppd_only_extblock(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, {"rhigh_ABC": body(0, 1), "rppd_XYZ": body(0, 2)})
            self.assertEqual(run(path), 0)
            # rhigh cover 1.4 x 8.4, rppd cover 2.4 x 8.4
            self.assertAlmostEqual(area_um2(path, "rhigh_ABC", resistor_layers.EXTBLOCK), 11.76, places=3)
            self.assertAlmostEqual(area_um2(path, "rhigh_ABC", resistor_layers.NSD), 11.76, places=3)
            self.assertAlmostEqual(area_um2(path, "rppd_XYZ", resistor_layers.EXTBLOCK), 20.16, places=3)
            self.assertEqual(area_um2(path, "rppd_XYZ", resistor_layers.NSD), 0.0)

    def test_other_cells_untouched(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, {"sg13_lv_nmos_A": body(0, 1), "rppdx": body(0, 1)})
            run(path)
            for name in ("sg13_lv_nmos_A", "rppdx"):
                self.assertEqual(area_um2(path, name, resistor_layers.EXTBLOCK), 0.0)

    def test_guard_ring_implant_is_left_out(self):
        ring = [(resistor_layers.PSD, -3, -3, 4, -2), (resistor_layers.PSD, -3, 10, 4, 11),
                (resistor_layers.PSD, -3, -3, -2, 11), (resistor_layers.PSD, 3, -3, 4, 11)]
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, {"rppd_R": body(0, 1) + ring})
            self.assertEqual(run(path), 0)
            self.assertAlmostEqual(area_um2(path, "rppd_R", resistor_layers.EXTBLOCK), 11.76, places=3)

    def test_resistor_without_implant_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_gds(folder, {"rppd_BAD": [(resistor_layers.GATPOLY, 0, 0, 1, 8)]})
            with self.assertRaises(SystemExit) as raised:
                run(path)
            self.assertNotEqual(raised.exception.code, 0)

    def test_missing_and_garbled_file_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.gds"
            garbled.write_bytes(b"not a layout")
            for path in (Path(folder) / "missing.gds", garbled):
                with self.assertRaises(SystemExit) as raised:
                    run(path)
                self.assertNotEqual(raised.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
