import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from measure import coupling
from measure.waveforms import BadData

# xp couples 0.30 fF to outp and 0.05 fF to outn, xn 0.10 fF to outn and 0.45 fF to outp; the xp to outp
# pair is split over two elements and written in both node orders
EXTRACTED = """* extracted
.subckt rovane_core xp xn outp outn vss
C0 xp outp 0.2f
C1 outp xp 1e-16
C2 outn xp 0.05f
C3 xn outn 0.1f
C4 xn outp 0.45fF
C5 xp vss 12f
.ends
"""


def run(text, cell="rovane_core"):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "core.spice"
        path.write_text(text)
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = coupling.main([str(path), "--cell", cell])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}


class Coupling(unittest.TestCase):
    def test_known_answer(self):
        status, figures = run(EXTRACTED)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["xp_outp_ff"], 0.30, places=6)
        self.assertAlmostEqual(figures["xp_outn_ff"], 0.05, places=6)
        self.assertAlmostEqual(figures["xp_net_ff"], 0.25, places=6)
        self.assertAlmostEqual(figures["xn_net_ff"], -0.35, places=6)

    def test_worst_side_in_both_orders(self):
        self.assertAlmostEqual(run(EXTRACTED)[1]["net_ff"], 0.35, places=6)
        mirrored = EXTRACTED.replace("xp ", "xq ").replace("xn ", "xp ").replace("xq ", "xn ")
        status, figures = run(mirrored)
        self.assertAlmostEqual(figures["xp_net_ff"], 0.35, places=6)
        self.assertAlmostEqual(figures["xn_net_ff"], -0.25, places=6)
        self.assertAlmostEqual(figures["net_ff"], 0.35, places=6)

    def test_units(self):
        self.assertAlmostEqual(coupling.farads("2.5f"), 2.5e-15)
        self.assertAlmostEqual(coupling.farads("1e-15"), 1e-15)
        self.assertAlmostEqual(coupling.farads("0.001p"), 1e-15)
        with self.assertRaises(BadData):
            coupling.farads("0.2q")
        with self.assertRaises(BadData):
            coupling.farads("abc")

    def test_missing_and_garbled_input_fail(self):
        self.assertEqual(run(EXTRACTED, cell="other")[0], 2)
        self.assertEqual(run(EXTRACTED.replace("0.45fF", "lots"))[0], 2)
        self.assertEqual(run(EXTRACTED.replace("C3 xn outn 0.1f\n", "").replace("C4 xn outp 0.45fF\n", ""))[0], 2)
        self.assertEqual(coupling.main(["/nonexistent/core.spice"]), 2)
