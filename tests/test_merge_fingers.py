import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from scripts import merge_fingers

# two fingers of one device, the second written with drain and source swapped and a smaller source junction,
# and a third finger on another gate
EXTRACTED = """* extracted
.subckt cell d g s b h
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.5p pd=3u as=1p
+ ps=4u w=2u l=0.5u pre_layout=0
X2 d h s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
C0 d s 1.5f
.ends
"""


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "in.spice"
        target = Path(folder) / "out.spice"
        source.write_text(text)
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            status = merge_fingers.main([str(source), str(target)])
        return status, target.read_text() if target.exists() else ""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos":
            parameters = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {k: merge_fingers.value(v) if k != "pre_layout" else v
                                        for k, v in parameters.items()}
    return found


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_sum_and_count(self):
        status, text = run(EXTRACTED)
        self.assertEqual(status, 0)
        found = devices(text)
        self.assertEqual(len(found), 2)
        merged = found[("d", "g", "s", "b")]
        self.assertAlmostEqual(merged["w"], 4e-6)
        self.assertEqual(merged["ng"], 2)
        # the swapped finger's source junction (1p, 4u) lands on the drain side
        self.assertAlmostEqual(merged["ad"], 2e-12)
        self.assertAlmostEqual(merged["as"], 2.5e-12)
        self.assertAlmostEqual(merged["pd"], 8e-6)
        self.assertAlmostEqual(merged["ps"], 9e-6)
        self.assertEqual(merged["pre_layout"], "0")

    def test_other_gate_and_capacitor_kept(self):
        status, text = run(EXTRACTED)
        single = devices(text)[("d", "h", "s", "b")]
        self.assertEqual(single["ng"], 1)
        self.assertAlmostEqual(single["w"], 1e-6)
        self.assertIn("C0 d s 1.5f", text)
        self.assertLess(text.index("sg13_lv_nmos"), text.index(".ends"))

    def test_bad_inputs_fail(self):
        for text in (EXTRACTED.replace("w=1u", "w=1x"), EXTRACTED.replace("w=1u", "w=1u ng=2"),
                     EXTRACTED.replace("ad=1p pd=4u as=1p", "ad=1p pd=4u 1p"), "* no devices\n"):
            status, _ = run(text)
            self.assertEqual(status, 2, text)

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(merge_fingers.main(["/nonexistent/in.spice", "/tmp/out.spice"]), 2)


if __name__ == "__main__":
    unittest.main()
