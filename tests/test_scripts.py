import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import extracted_stage  # noqa: E402
import loop_core  # noqa: E402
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


FLAT_CORE = """.subckt rovane_core xp xn outp outn cmc ocas vdd vss
X1 outp xota_o1a xota_s9a vdd sg13_lv_pmos w=1u l=0.25u
X2 outn xota_o1b xota_s9b vdd sg13_lv_pmos w=1u l=0.25u
X3 outp ocas xota_s11a vss sg13_lv_nmos w=1u l=0.5u
X4 outn ocas xota_s11b vss sg13_lv_nmos w=1u l=0.5u
X5 outp xota_za vss rppd w=2u l=4u
X6 outn xota_zb vss rppd w=2u l=4u
X7 xp xsample_p_early_gate outp vss sg13_lv_nmos w=1u l=0.13u
Cw0 outp xota_o1a 1e-15
Cw1 outp outn 1e-15
Cw2 cmc outp 1e-15
.ends rovane_core
"""


class LoopCore(unittest.TestCase):
    def lines(self, text):
        return {line.split()[0]: line.split() for line in text.split("\n") if line[:1] and line[:1] in "XC"}

    def test_flat_core_moves_the_otas_side_only(self):
        found = self.lines(loop_core.loop_core(FLAT_CORE))
        self.assertEqual(found["X1"][1], "ota_outp")
        self.assertEqual(found["X4"][1], "ota_outn")
        self.assertEqual(found["X5"][1], "ota_outp")
        self.assertEqual(found["Cw0"][1], "ota_outp")
        self.assertEqual(found["X7"][3], "outp")
        self.assertEqual(found["Cw1"][1:3], ["outp", "outn"])
        self.assertEqual(found["Cw2"][2], "outp")

    def test_schematic_core_moves_the_ota_instance(self):
        text = ".subckt rovane_core xp xn outp outn\nxota xn xp outp outn cmc ota\nxcmfb outp outn cmc cmfb\n.ends rovane_core\n"
        out = loop_core.loop_core(text)
        self.assertIn("xota xn xp ota_outp ota_outn cmc ota", out)
        self.assertIn("xcmfb outp outn cmc cmfb", out)
        self.assertIn(".subckt rovane_core_loop", out)

    def test_flat_core_without_the_second_stage_fails(self):
        text = "\n".join(line for line in FLAT_CORE.split("\n") if not line.startswith(("X1 ", "X2 ")))
        with self.assertRaises(SystemExit):
            loop_core.loop_core(text)


class ExtractedNames(unittest.TestCase):
    def test_bench_names_flattened(self):
        text = "alter @n.xstage.xcore.xota.xm1a.nsg13_lv_nmos[delvto] = 0.01\n.save v(xstage.xcore.xbias.rs) v(xcore.xp)"
        out = extracted_stage.flatten_names(text)
        self.assertIn("@n.xstage.xcore.xota_xm1a.nsg13_lv_nmos[delvto]", out)
        self.assertIn("v(xstage.xcore.xbias_rs)", out)
        self.assertIn("v(xcore.xp)", out)

    def test_devices_named_and_turned_as_in_the_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = Path(folder) / "rovane_core.sp"
            schematic.write_text(".subckt rovane_core xp outp gate vss\nxsample_p xp outp gate vss sampler\n.ends\n"
                                 ".subckt sampler x out g vss\nxearly x g out vss sg13_lv_nmos w=1u l=0.13u\n"
                                 "xtie x g vss vss sg13_lv_nmos w=2u l=0.13u\n.ends\n")
            extracted = ("X55 outp gate xp vss sg13_lv_nmos w=1e-06 l=0.13u ad=1 as=2 pd=3 ps=4\n"
                         "X56 vss gate xp vss sg13_lv_nmos w=2e-06 l=0.13u ad=1 as=2 pd=3 ps=4\n"
                         "X57 vss vss vss vss sg13_lv_nmos w=2e-06 l=0.13u ad=1 as=2 pd=3 ps=4")
            text, named, unnamed = extracted_stage.name_devices(extracted, schematic)
        lines = text.split("\n")
        self.assertEqual((named, unnamed), (2, 1))
        self.assertEqual(lines[0], "xsample_p_xearly xp gate outp vss sg13_lv_nmos w=1e-06 l=0.13u as=1 ad=2 ps=3 pd=4")
        self.assertTrue(lines[1].startswith("xsample_p_xtie xp gate vss"))
        self.assertTrue(lines[2].startswith("X57 "))
