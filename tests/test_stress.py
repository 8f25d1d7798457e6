import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import netlist, stress
from measure.waveforms import BadData

DECK = Path(__file__).parent / "cases" / "stress_stage.sp"
FLAT = Path(__file__).parent / "cases" / "stress_flat.sp"
VDD = 1.2
TIME = np.linspace(0, 200e-9, 401)
LATE = TIME > 150e-9


def plot_bytes(vectors):
    names = list(vectors)
    head = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    return ("\n".join(head) + "\nBinary:\n").encode() + data


def stage(gate_x=(1.0, 1.0), gate_out=(0.9, 0.9), outputs=(0.6, 0.6), fall=100e-9, offset=0.01):
    """One run of the case: init falls at the given time, each early gate peaks late at the given height above
    its x and its out, and the outputs hold the given levels until init falls, then swap."""
    vectors = {"time": TIME, "v(xstage.mid)": np.full(TIME.size, 0.6),
               "v(xstage.init)": np.where(TIME < fall, VDD, 0.0), "offset": np.full(TIME.size, offset)}
    for side, above_x, above_out, level, other in (("p", gate_x[0], gate_out[0], outputs[0], outputs[1]),
                                                   ("n", gate_x[1], gate_out[1], outputs[1], outputs[0])):
        vectors[f"v(out{side})"] = np.where(TIME < fall, level, other)
        vectors[f"v(xstage.x{side})"] = np.full(TIME.size, 0.2)
        vectors[f"v(xstage.gate_{side})"] = np.where(LATE, 0.2 + above_x, 0.2)
        vectors[f"v(out{side})"] = np.where(LATE, 0.2 + above_x - above_out, vectors[f"v(out{side})"])
    return vectors


def run(*plots, extra=(), deck=DECK):
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "stress.raw"
        raw.write_bytes(b"".join(plot_bytes(vectors) for vectors in plots))
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            code = stress.main([str(deck), str(raw), "--under", "xstage", *extra])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, out.getvalue()


class Worst(unittest.TestCase):
    def test_pick_in_both_orders(self):
        for first, second in ((1.31, 1.25), (1.25, 1.31)):
            found = stress.worst([(first, "a", "gs", 1e-9), (second, "b", "gd", 2e-9)])
            self.assertEqual(found[0][0], 1.31)
            self.assertEqual(found[0][1], "a" if first > second else "b")
        with self.assertRaises(BadData):
            stress.worst([])

    def test_figures_in_both_orders(self):
        for gate_x in ((1.31, 1.22), (1.22, 1.31)):
            code, figures, text = run(stage(gate_x=gate_x), stage(offset=-0.01))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["peak_gate_v"], 1.31, places=6)
            self.assertAlmostEqual(figures["early_gate_x_v"], 1.31, places=6)
            side = "xp" if gate_x[0] > gate_x[1] else "xn"
            self.assertIn(f"gate to x: xstage.{side}.xearly 1.3100 V", text)

    def test_flat_names_of_the_extracted_core(self):
        for gate_x in ((1.31, 1.22), (1.22, 1.31)):
            code, figures, text = run(stage(gate_x=gate_x), stage(offset=-0.01), deck=FLAT)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["early_gate_x_v"], 1.31, places=6)
            side = "xp" if gate_x[0] > gate_x[1] else "xn"
            self.assertIn(f"gate to x: xstage.{side}_xearly 1.3100 V", text)
        devices = stress.inside(netlist.devices(FLAT), "xstage")
        vectors = stage()
        found = {path for _, path, _ in stress.early_peaks(devices, vectors).values()}
        self.assertTrue(found <= {"xstage.xp_xearly", "xstage.xn_xearly"}, found)

    def test_gate_to_out_apart_from_gate_to_x(self):
        for gate_out in ((1.12, 0.95), (0.95, 1.12)):
            code, figures, _ = run(stage(gate_x=(1.2, 1.2), gate_out=gate_out), stage(offset=-0.01))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["early_gate_x_v"], 1.2, places=6)
            self.assertAlmostEqual(figures["early_gate_out_v"], 1.12, places=6)

    def test_worst_of_the_second_run(self):
        code, figures, text = run(stage(), stage(gate_x=(1.0, 1.33), offset=-0.01))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["peak_gate_v"], 1.33, places=6)
        self.assertIn("offset minus", text.splitlines()[0])

    def test_next_stage_left_out(self):
        vectors = stage()
        devices = stress.inside(netlist.devices(DECK), "xstage")
        self.assertEqual(len(devices), 4)
        self.assertTrue(all(device.path.startswith("xstage.") for device in devices))
        self.assertEqual(len(stress.peaks(devices, vectors)), 4)


class PowerUp(unittest.TestCase):
    def test_peak_at_the_first_point_counts(self):
        vectors = stage()
        vectors["v(xstage.init)"] = vectors["v(xstage.init)"].copy()
        vectors["v(xstage.init)"][0] = 0.2 + 1.37
        code, figures, text = run(vectors, stage(offset=-0.01))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["peak_gate_v"], 1.37, places=6)
        self.assertIn("xtie vgd 1.3700 V at 0.00 ns", text)


class InitEnd(unittest.TestCase):
    def test_outputs_before_the_fall_of_init(self):
        code, figures, _ = run(stage(outputs=(0.57, 0.64), fall=60e-9, offset=-0.01), stage(outputs=(0.61, 0.58)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["init1_outp_plus_v"], 0.61, places=4)
        self.assertAlmostEqual(figures["init1_outn_plus_v"], 0.58, places=4)
        self.assertAlmostEqual(figures["init1_outp_minus_v"], 0.57, places=4)
        self.assertAlmostEqual(figures["init1_outn_minus_v"], 0.64, places=4)

    def test_every_end_of_init(self):
        vectors = stage(outputs=(0.61, 0.58), fall=40e-9)
        vectors["v(xstage.init)"] = np.where((TIME < 40e-9) | ((TIME > 70e-9) & (TIME < 120e-9)), VDD, 0.0)
        ends = stress.init_ends(vectors, "xstage.init", ["outp", "outn"])
        self.assertEqual([round(moment * 1e9) for moment, _ in ends], [40, 120])
        self.assertAlmostEqual(ends[0][1][0], 0.61, places=6)
        self.assertAlmostEqual(ends[1][1][1], 0.61, places=6)

    def test_record_without_an_end_of_init_fails(self):
        code, _, _ = run(stage(fall=1.0), stage(offset=-0.01))
        self.assertEqual(code, 2)


class BadRaw(unittest.TestCase):
    def test_missing_raw_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            code = stress.main([str(DECK), "/nonexistent/stress.raw", "--under", "xstage"])
        self.assertEqual(code, 2)
        with self.assertRaises(BadData):
            stress.plots("/nonexistent/stress.raw")

    def test_garbled_raw_fails(self):
        whole = plot_bytes(stage()) + plot_bytes(stage(offset=-0.01))
        for damaged in (whole[:-16], b"not a raw file\n", whole.replace(b"No. Points", b"No. Pints", 1), b""):
            with tempfile.TemporaryDirectory() as folder:
                raw = Path(folder) / "stress.raw"
                raw.write_bytes(damaged)
                with self.assertRaises(BadData):
                    stress.plots(raw)
                with contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(stress.main([str(DECK), str(raw), "--under", "xstage"]), 2)

    def test_one_run_where_two_are_expected_fails(self):
        code, _, _ = run(stage())
        self.assertEqual(code, 2)

    def test_two_runs_of_one_sign_fail(self):
        for offset in (0.01, -0.01):
            code, _, _ = run(stage(offset=offset), stage(offset=offset))
            self.assertEqual(code, 2)

    def test_run_without_its_offset_fails(self):
        vectors = stage()
        del vectors["offset"]
        code, _, _ = run(vectors, stage(offset=-0.01))
        self.assertEqual(code, 2)

    def test_plots_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = Path(folder) / "stress.raw"
            first, second = stage(outputs=(0.1, 0.2)), stage(outputs=(0.3, 0.4))
            raw.write_bytes(plot_bytes(first) + plot_bytes(second))
            found = stress.plots(raw)
            self.assertEqual(len(found), 2)
            self.assertEqual(found[0]["v(outp)"][0], 0.1)
            self.assertEqual(found[1]["v(outp)"][0], 0.3)

    def test_node_never_saved_fails(self):
        vectors = stage()
        del vectors["v(xstage.xn)"]
        code, _, _ = run(vectors, stage(offset=-0.01))
        self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
