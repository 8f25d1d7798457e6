import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import mismatch  # noqa: E402


class Crossings(unittest.TestCase):
    def test_limits_hold_the_crossing_alone(self):
        text = (ROOT / "signoff/rovane.limits.toml").read_text()
        for point in crossings.POINTS:
            table = tomllib.loads(crossings.limits_at(text, point))
            self.assertEqual(len(table["corner"]), 1)
            corner = table["corner"][0]
            self.assertEqual(corner["name"], "tt")
            expected = crossings.CROSSINGS[point]
            self.assertEqual((corner["process"], corner["vdd"], corner["temp"]),
                             (expected["process"], expected["vdd"], expected["temp"]))
            for row in table["spec"]:
                self.assertNotIn("corners", row)
                self.assertNotIn("temp", row.get("at", {}))
            self.assertEqual(len(table["spec"]), len(tomllib.loads(text)["spec"]))


class Mismatch(unittest.TestCase):
    def write(self, folder, index, text):
        path = Path(folder) / f"tt_sample_{index}"
        path.mkdir()
        (path / "post.log").write_text(text)

    def test_worst_in_both_orders(self):
        for values in ((0.21, 0.35), (0.35, 0.21)):
            with tempfile.TemporaryDirectory() as folder:
                for index, value in enumerate(values, 1):
                    self.write(folder, index, f"residue_error_mv = {value}\ncode_errors = 0\nstored_offset_mv = -1.5\n")
                rows = mismatch.collect(Path(folder), 2)
                self.assertIn("worst residue error 0.3500 mV over 2 samples", mismatch.table(rows))
                self.assertEqual(rows[0][1]["stored_offset_mv"], -1.5)

    def test_missing_sample_or_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1, "residue_error_mv = 0.2\ncode_errors = 0\n")
            with self.assertRaises(ValueError):
                mismatch.collect(Path(folder), 1)
            with self.assertRaises(ValueError):
                mismatch.collect(Path(folder), 2)
        with self.assertRaises(ValueError):
            mismatch.figures("residue_error_mv = 0.1\nresidue_error_mv = 0.2\ncode_errors = 0\nstored_offset_mv = 1\n")


class CosimLink(unittest.TestCase):
    def test_build_linked_under_a_lower_case_name(self):
        import blocksim
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "Run"
            out.mkdir()
            build = Path(folder) / "Build" / "Phase_Gen.vvp"
            build.parent.mkdir()
            build.write_text("x")
            deck = f'.model a d_cosim simulation="ivlng" sim_args=["{build}"] delay=1p'
            for _ in range(2):
                text = blocksim.link_cosim(deck, out)
            self.assertEqual(text, '.model a d_cosim simulation="ivlng" sim_args=["phase_gen.vvp"] delay=1p')
            self.assertEqual((out / "phase_gen.vvp").resolve(), build.resolve())
