import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import common_mode, gain, netlist, rawfile, recovery, residue, spectrum, startup, state, stress
from measure.waveforms import BadData, crossings, read_table

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import blocksim  # noqa: E402
import settle  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD, VREFP, VREFN = 1.2, 0.85, 0.35
VREF = VREFP - VREFN
PERIOD = 100e-9


def stage_table(inputs, errors=None, codes=None, step=0.25e-9, levels=None, tails=None, later=None, offsets=None):
    """A stage run with ideal phases: p1e falls at 45 ns, p2e at 92.5 ns and p2 at 95 ns of each sample. levels
    gives each sample's output common mode, tails its change over the last 5 ns of p2, and later an input that
    each sample takes from 60 ns on, after it has been sampled. offsets is the differential output of each
    sample's reset phase."""
    errors = errors if errors is not None else [0.0] * len(inputs)
    codes = codes if codes is not None else [residue.ideal_code(vin) for vin in inputs]
    levels = levels if levels is not None else [0.6] * len(inputs)
    tails = tails if tails is not None else [0.0] * len(inputs)
    offsets = offsets if offsets is not None else [0.0] * len(inputs)
    time = np.arange(0, PERIOD * len(inputs), step)
    phase = time % PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    vin = np.array(inputs)[index]
    code = np.array(codes)[index]
    vres = 2 * vin - code * VREF + np.array(errors)[index]
    tail = np.array(tails)[index] * np.clip((phase - 91e-9) / 3e-9, 0, 1)
    if later is not None:
        vin = np.where(phase > 60e-9, np.array(later)[index], vin)
    return {
        "time": time,
        "vin": vin,
        "vres": np.where(phase > 50e-9, vres, np.array(offsets)[index]),
        "p1e": np.where(phase < 45e-9, VDD, 0.0),
        "p2": np.where((phase > 50e-9) & (phase < 95e-9), VDD, 0.0),
        "p2e": np.where((phase > 50e-9) & (phase < 92.5e-9), VDD, 0.0),
        "hi": np.where(code > 0, VDD, 0.0),
        "lo": np.where(code < 0, VDD, 0.0),
        "cm": np.array(levels)[index] + tail,
    }


def printed(function, argv):
    """The figures that a command prints, and its exit code."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = function(argv)
    figures = {}
    for line in out.getvalue().split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, code


STAGE = ["--vdd", "1.2", "--vrefp", "0.85", "--vrefn", "0.35"]


def write_table(table, path):
    names = list(table)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Waveforms(unittest.TestCase):
    def test_crossing_times_and_edges(self):
        time = np.linspace(0, 4, 401)
        signal = np.where((time > 1) & (time < 3), 1.0, 0.0)
        self.assertTrue(np.allclose(crossings(time, signal, 0.5, +1), [1.005], atol=0.006))
        self.assertTrue(np.allclose(crossings(time, signal, 0.5, -1), [2.995], atol=0.006))

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BadData):
                read_table(Path(folder) / "absent.txt")
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text("time vin\n0 0.1\n1e-9 abc\n2e-9 0.2\n")
            with self.assertRaises(BadData):
                read_table(garbled)
            short = Path(folder) / "short.txt"
            short.write_text("time vin vres\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
            with self.assertRaises(BadData):
                read_table(short)


class Residue(unittest.TestCase):
    inputs = [-0.45, -0.3, -0.05, 0.1, 0.2, 0.4]

    def test_clean_stage_has_no_error(self):
        samples = residue.extract(stage_table(self.inputs), VDD, VREF)
        self.assertEqual(len(samples), len(self.inputs))
        self.assertEqual([sample.vin for sample in samples], self.inputs)
        self.assertLess(residue.worst_error(samples), 1e-12)

    def test_worst_error_in_both_orders(self):
        for errors in ([0.3e-3, -0.7e-3, 0, 0, 0, 0], [-0.7e-3, 0.3e-3, 0, 0, 0, 0]):
            samples = residue.extract(stage_table(self.inputs, errors), VDD, VREF)
            self.assertAlmostEqual(residue.worst_error(samples), 0.7e-3, places=9)

    def test_gain_of_one_is_caught(self):
        table = stage_table(self.inputs)
        table["vres"] = np.where(table["vres"] != 0, table["vres"] - table["vin"], 0.0)
        samples = residue.extract(table, VDD, VREF)
        self.assertAlmostEqual(residue.worst_error(samples), 0.45, places=6)

    def test_swapped_reference_sign_is_caught(self):
        samples = residue.extract(stage_table(self.inputs), VDD, -VREF)
        self.assertAlmostEqual(residue.worst_error(samples), 2 * VREF, places=9)

    def test_code_errors_count_only_far_from_threshold(self):
        codes = [residue.ideal_code(vin) for vin in self.inputs]
        codes[2] = -1  # -50 mV read as D = -1, 75 mV from the threshold
        codes[4] = 0  # 200 mV read as D = 0, 75 mV from the threshold
        samples = residue.extract(stage_table(self.inputs, codes=codes), VDD, VREF)
        self.assertEqual(sum(sample.code_wrong for sample in samples), 2)
        near = [0.15, -0.1]
        samples = residue.extract(stage_table(near, codes=[0, -1]), VDD, VREF)
        self.assertEqual(sum(sample.code_wrong for sample in samples), 0)

    def test_both_decisions_high_is_a_failure(self):
        table = stage_table(self.inputs)
        table["lo"] = np.full_like(table["lo"], VDD)
        samples = residue.extract(table, VDD, VREF)
        self.assertTrue(math.isnan(residue.worst_error(samples)))
        self.assertTrue(all(sample.code_wrong for sample in samples if sample.vin > 0.125))

    def test_input_read_where_p1e_falls(self):
        later = [vin + 0.05 for vin in self.inputs]
        samples = residue.extract(stage_table(self.inputs, later=later), VDD, VREF)
        self.assertEqual([sample.vin for sample in samples], self.inputs)
        self.assertLess(residue.worst_error(samples), 1e-12)

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "run.txt"
            errors = [0.0, 0.4e-3, -0.9e-3, 0.0, 0.2e-3, 0.0]
            write_table(stage_table(self.inputs, errors, tails=[0, 0, 3e-3, -4e-3, 0, 0]), data)
            figures, code = printed(residue.main, [str(data), *STAGE, "--skip", "2", "--samples", "4", "--tail-ns", "5"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["residue_error_mv"], 0.9, places=3)
            self.assertAlmostEqual(figures["cm_tail_mv"], 4.0, places=2)
            self.assertEqual(figures["code_errors"], 0)
            # the first sample, left out, holds the worst error
            errors[0] = 5e-3
            write_table(stage_table(self.inputs, errors), data)
            figures, code = printed(residue.main, [str(data), *STAGE, "--skip", "2", "--samples", "4"])
            self.assertAlmostEqual(figures["residue_error_mv"], 0.9, places=3)

    def test_stored_offset_before_each_sampling_instant(self):
        offsets = [2e-3, -3e-3, 1e-3, 4e-3, -1e-3, 0.5e-3]
        table = stage_table(self.inputs, offsets=offsets)
        samples = residue.extract(table, VDD, VREF)
        self.assertTrue(np.allclose(residue.stored_offsets(table, samples), offsets, atol=1e-9))
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "run.txt"
            write_table(table, data)
            figures, code = printed(residue.main, [str(data), *STAGE, "--skip", "2", "--samples", "4"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["stored_offset_mv"], 1.125, places=3)
            self.assertAlmostEqual(figures["residue_error_mv"], 0.0, places=6)

    def test_record_without_common_mode_fails(self):
        table = stage_table(self.inputs)
        del table["cm"]
        with self.assertRaises(BadData):
            residue.extract(table, VDD, VREF)

    def test_command_fails_on_missing_data_and_short_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            absent = str(Path(folder) / "absent.txt")
            self.assertEqual(printed(residue.main, [absent, *STAGE, "--skip", "1", "--samples", "4"])[1], 2)
            data = Path(folder) / "run.txt"
            write_table(stage_table(self.inputs), data)
            self.assertEqual(printed(residue.main, [str(data), *STAGE, "--skip", "2", "--samples", "5"])[1], 2)
            self.assertEqual(printed(residue.main, [str(data), *STAGE, "--skip", "2", "--samples", "4"])[1], 0)
            self.assertEqual(printed(residue.main, [str(data), *STAGE, "--skip", "1", "--samples", "5"])[1], 2)
            self.assertEqual(printed(residue.main, [str(data), *STAGE, "--samples", "5"])[1], 2)


class Spectrum(unittest.TestCase):
    def tone(self, spurs, count=64, cycles=31):
        step = np.arange(count)
        values = 0.45 * np.sin(2 * np.pi * cycles * step / count + 0.3)
        for harmonic, dbc in spurs:
            values += 0.45 * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * cycles * step / count)
        return values

    def test_known_spur(self):
        self.assertAlmostEqual(spectrum.sfdr_db(self.tone([(3, -70)]), 31), 70.0, places=2)

    def test_worst_spur_in_both_orders(self):
        self.assertAlmostEqual(spectrum.sfdr_db(self.tone([(2, -66), (3, -72)]), 31), 66.0, places=2)
        self.assertAlmostEqual(spectrum.sfdr_db(self.tone([(2, -72), (3, -66)]), 31), 66.0, places=2)

    def test_spur_at_nyquist(self):
        step = np.arange(64)
        values = self.tone([]) + 0.45e-3 * np.cos(np.pi * step)
        # a cosine at Nyquist of a thousandth of the amplitude carries twice the power of a sine
        self.assertAlmostEqual(spectrum.sfdr_db(values, 31), 60 - 10 * math.log10(2), places=2)

    def test_printed_figure(self):
        inputs = list(0.45 * np.sin(2 * np.pi * 7 * np.arange(16) / 16 + 0.3))
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "run.txt"
            write_table(stage_table([0.0] * 2 + inputs), data)
            figures, code = printed(spectrum.main, [str(data), *STAGE, "--skip", "2", "--samples", "16", "--cycles", "7"])
            self.assertEqual(code, 0)
            self.assertGreater(figures["sfdr_db"], 200)
            figures, code = printed(spectrum.main, [str(data), *STAGE, "--skip", "2", "--samples", "16", "--cycles", "5"])
            self.assertEqual(code, 2)

    def test_incoherent_or_absent_tone_fails(self):
        with self.assertRaises(BadData):
            spectrum.sfdr_db(self.tone([]), 32)
        with self.assertRaises(BadData):
            spectrum.sfdr_db(self.tone([]), 29)

    def test_held_samples_rebuild_the_input(self):
        inputs = list(0.45 * np.sin(2 * np.pi * 31 * np.arange(8) / 64))
        samples = residue.extract(stage_table(inputs), VDD, VREF)
        self.assertTrue(np.allclose(spectrum.held_samples(samples, VREF), inputs, atol=1e-12))


class Gain(unittest.TestCase):
    inputs = [-0.45, -0.2, -0.1, 0.1, 0.2, 0.45]

    def with_slopes(self, slopes):
        errors = []
        for vin in self.inputs:
            code = residue.ideal_code(vin)
            errors.append(2 * slopes[code] * vin / 100)
        return residue.extract(stage_table(self.inputs, errors), VDD, VREF)

    def test_known_segment_errors(self):
        errors = gain.segment_errors(self.with_slopes({-1: 0.05, 0: 0.0, 1: -0.08}))
        self.assertAlmostEqual(errors[-1], 0.05, places=6)
        self.assertAlmostEqual(errors[1], -0.08, places=6)
        self.assertAlmostEqual(errors[0], 0.0, places=6)

    def test_worst_in_both_orders(self):
        for slopes in ({-1: 0.05, 0: 0.0, 1: -0.08}, {-1: -0.08, 0: 0.0, 1: 0.05}):
            errors = gain.segment_errors(self.with_slopes(slopes))
            self.assertAlmostEqual(max(abs(value) for value in errors.values()), 0.08, places=6)

    def test_worst_needs_the_magnitude(self):
        for errors in ({-1: -0.08, 0: 0.01, 1: 0.05}, {-1: 0.05, 0: 0.01, 1: -0.08}):
            self.assertAlmostEqual(gain.worst_gain_error(errors), 0.08, places=9)

    def test_printed_worst_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "run.txt"
            for slopes in ({-1: -0.08, 0: 0.01, 1: 0.05}, {-1: 0.05, 0: 0.01, 1: -0.08}):
                errors = [2 * slopes[residue.ideal_code(vin)] * vin / 100 for vin in self.inputs]
                write_table(stage_table([-0.45] * 2 + self.inputs, [0.0] * 2 + errors), data)
                figures, code = printed(gain.main, [str(data), *STAGE, "--skip", "2", "--samples", "6"])
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["gain_error_pct"], 0.08, places=4)

    def test_missing_segment_fails(self):
        samples = residue.extract(stage_table([-0.45, -0.2, 0.2, 0.45]), VDD, VREF)
        with self.assertRaises(BadData):
            gain.segment_errors(samples)

    def held_run(self, slopes, carry, folder):
        """Each input held for three samples; the first sample of each level is off by carry times the residue
        before it, as a stage that remembers its last residue would be."""
        inputs = [-0.5] * 2 + [vin for vin in (-0.5, -0.2, -0.1, 0.1, 0.2, 0.5) for _ in range(3)]
        errors, last = [], 0.0
        for index, vin in enumerate(inputs):
            code = residue.ideal_code(vin)
            error = 2 * slopes[code] * vin / 100
            if index and inputs[index - 1] != vin:
                error += carry * last
            errors.append(error)
            last = 2 * vin - code * VREF + error
        data = Path(folder) / "run.txt"
        write_table(stage_table(inputs, errors), data)
        return data

    def test_held_levels_leave_out_the_first_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            for slopes in ({-1: -0.07, 0: 0.02, 1: 0.04}, {-1: 0.04, 0: 0.02, 1: -0.07}):
                data = self.held_run(slopes, -0.01, folder)
                figures, code = printed(gain.main, [str(data), *STAGE, "--skip", "2", "--samples", "18", "--hold", "3"])
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["gain_error_pct"], 0.07, places=4)
                self.assertAlmostEqual(figures["gain_error_mid_pct"], 0.02, places=4)

    def test_first_samples_carry_the_last_residue(self):
        with tempfile.TemporaryDirectory() as folder:
            data = self.held_run({-1: 0.0, 0: 0.0, 1: 0.0}, -0.01, folder)
            figures, code = printed(gain.main, [str(data), *STAGE, "--skip", "2", "--samples", "18"])
            self.assertEqual(code, 0)
            self.assertGreater(figures["gain_error_pct"], 0.1)
            figures, code = printed(gain.main, [str(data), *STAGE, "--skip", "2", "--samples", "18", "--hold", "3"])
            self.assertAlmostEqual(figures["gain_error_pct"], 0.0, places=6)

    def test_moving_or_uneven_hold_fails(self):
        samples = residue.extract(stage_table([-0.5, -0.5, -0.49, 0.1, 0.1, 0.1]), VDD, VREF)
        with self.assertRaises(BadData):
            gain.held(samples, 3)
        with self.assertRaises(BadData):
            gain.held(samples[:5], 3)
        with tempfile.TemporaryDirectory() as folder:
            data = self.held_run({-1: 0.0, 0: 0.0, 1: 0.0}, 0.0, folder)
            _, code = printed(gain.main, [str(data), *STAGE, "--skip", "2", "--samples", "17", "--hold", "3"])
            self.assertEqual(code, 2)


def write_raw(path, vectors, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data[: len(data) - cut])


class Stress(unittest.TestCase):
    def test_flattening_names_nodes_as_ngspice(self):
        found = {device.path: device for device in netlist.devices(CASES / "stress_deck.sp")}
        self.assertEqual(len(found), 8)
        first = found["xtop.x1.xm1"]
        self.assertEqual((first.drain, first.gate, first.source), ("xtop.mid", "clock", "left"))
        inverter = found["xtop.x2.xinv.xn0"]
        self.assertEqual((inverter.drain, inverter.gate, inverter.source), ("xtop.x2.gate_b", "clock", "0"))

    def test_peak_and_worst_in_both_orders(self):
        devices = netlist.devices(CASES / "stress_deck.sp")
        time = np.linspace(0, 1e-9, 11)
        nodes = {"time": time, "v(left)": np.zeros(11), "v(right)": np.zeros(11), "v(clock)": np.full(11, 1.2),
                 "v(vdd)": np.full(11, 1.2), "v(xtop.mid)": np.zeros(11),
                 "v(xtop.x1.gate_b)": np.zeros(11), "v(xtop.x2.gate_b)": np.zeros(11)}
        for first, second in ((1.31, 1.25), (1.25, 1.31)):
            nodes["v(left)"] = np.where(time > 0.5e-9, 1.2 - first, 0.0)
            nodes["v(right)"] = np.where(time > 0.5e-9, 1.2 - second, 0.0)
            volts, path, pair, moment = max(stress.peaks(devices, nodes))
            self.assertGreater(moment, 0.5e-9)
            self.assertAlmostEqual(volts, 1.31, places=9)
            self.assertTrue(path.startswith("xtop.x1" if first > second else "xtop.x2"))

    def test_raw_file_round_trip_and_damage(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = Path(folder) / "run.raw"
            vectors = {"time": np.linspace(0, 1, 5), "v(a)": np.arange(5.0)}
            write_raw(raw, vectors)
            back = rawfile.read(raw)
            self.assertTrue(np.allclose(back["v(a)"], np.arange(5.0)))
            write_raw(raw, vectors, cut=8)
            with self.assertRaises(BadData):
                rawfile.read(raw)
            with self.assertRaises(BadData):
                rawfile.read(Path(folder) / "absent.raw")

    def test_search_inside_one_instance(self):
        devices = netlist.devices(CASES / "stress_deck.sp")
        found = stress.inside(devices, "XTOP.X2")
        self.assertEqual(sorted(device.path for device in found),
                         ["xtop.x2.xinv.xn0", "xtop.x2.xinv.xp0", "xtop.x2.xm1", "xtop.x2.xm2"])
        self.assertEqual(len(stress.inside(devices, "xtop")), 8)
        with tempfile.TemporaryDirectory() as folder:
            raw = Path(folder) / "run.raw"
            write_raw(raw, {"time": np.linspace(0, 1, 3), "v(left)": np.zeros(3)})
            self.assertEqual(stress.main([str(CASES / "stress_deck.sp"), str(raw), "--under", "xnone"]), 2)

    def test_undefined_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("case\n.subckt cell a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u\nxother a b lost_cell\n.ends\nx1 n1 n2 cell\n.end\n")
            with self.assertRaises(BadData):
                netlist.devices(deck)

    def test_node_never_saved_fails(self):
        devices = netlist.devices(CASES / "stress_deck.sp")
        with self.assertRaises(BadData):
            stress.peaks(devices, {"time": np.zeros(3), "v(left)": np.zeros(3)})



class Startup(unittest.TestCase):
    inputs = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.15, 0.2, 0.3]

    def bias_table(self, settled_at):
        time = np.arange(0, PERIOD * len(self.inputs), 1e-9)
        supply = np.clip(time / 200e-9, 0, 1) * VDD
        bias = np.where(time < settled_at, 0.05, 0.1)
        return {"time": time, "bias": bias, "supply": supply}

    def test_first_sample_of_the_converting_run(self):
        samples = residue.extract(stage_table(self.inputs[:6], [0.2, 3e-3, 0.0, 2e-3, 0.0, 0.0]), VDD, VREF)
        self.assertEqual(startup.settled_from(samples), 4)
        self.assertAlmostEqual(samples[4].read_at, 4 * PERIOD + 92.5e-9, delta=0.3e-9)

    def test_latest_of_bias_common_mode_and_residue(self):
        errors = [0.2, 3e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
        for cm_sample in (1, 5):
            levels = [0.3] * cm_sample + [0.6] * (len(self.inputs) - cm_sample)
            samples = residue.extract(stage_table(self.inputs, errors, levels=levels), VDD, VREF)
            supply, parts, first = startup.start(samples, self.bias_table(350e-9), 3)
            self.assertAlmostEqual(supply, 199.8e-9, delta=1e-9)
            self.assertEqual(first, max(cm_sample, 2))
            self.assertAlmostEqual(parts["bias"], 350e-9 - supply, delta=1.1e-9)
            self.assertAlmostEqual(parts["cm"], cm_sample * PERIOD + 92.5e-9 - supply, delta=1e-9)
            self.assertAlmostEqual(parts["converting"], 2 * PERIOD + 92.5e-9 - supply, delta=1e-9)
        samples = residue.extract(stage_table(self.inputs, errors), VDD, VREF)
        late = self.bias_table(780e-9)
        self.assertAlmostEqual(startup.start(samples, late, 3)[1]["bias"], 780e-9 - 199.8e-9, delta=1.1e-9)
        late["bias"][-1] = 0.2
        with self.assertRaises(BadData):
            startup.start(samples, late, 3)

    def test_printed_figures(self):
        errors = [0.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
        levels = [0.3] * 4 + [0.6] * 5
        with tempfile.TemporaryDirectory() as folder:
            data, bias = Path(folder) / "run.txt", Path(folder) / "bias.txt"
            write_table(stage_table(self.inputs, errors, levels=levels), data)
            write_table(self.bias_table(0.0), bias)
            figures, code = printed(startup.main, [str(data), *STAGE, "--samples", "3", "--bias", str(bias)])
            self.assertEqual(code, 0)
            self.assertEqual(figures["converting_samples"], 5)
            self.assertAlmostEqual(figures["start_us"], 0.4925 - 0.1998, places=3)
            self.assertAlmostEqual(figures["bias_settled_us"], 0.0, delta=0.002)
            figures, code = printed(startup.main, [str(data), *STAGE, "--samples", "6", "--bias", str(bias)])
            self.assertEqual(code, 2)
            figures, code = printed(startup.main, [str(data), *STAGE, "--samples", "3", "--bias", str(Path(folder) / "absent")])
            self.assertEqual(code, 2)

    def test_stage_that_never_converts_fails(self):
        samples = residue.extract(stage_table([-0.4, -0.3, -0.2], [0.0, 0.0, 5e-3]), VDD, VREF)
        with self.assertRaises(BadData):
            startup.settled_from(samples)
        with self.assertRaises(BadData):
            startup.settled_from([])

    def test_supply_that_never_rises_fails(self):
        with self.assertRaises(BadData):
            startup.supply_up(np.arange(3.0), np.zeros(3))


class CommonMode(unittest.TestCase):
    inputs = [-0.3, -0.2, -0.1, 0.1, 0.2, 0.3]

    def samples(self, levels, tails=None):
        return residue.extract(stage_table(self.inputs, levels=levels, tails=tails), VDD, VREF)

    def test_settling_before_the_first_judged_sample(self):
        samples = self.samples([0.63, 0.61, 0.6025, 0.6005, 0.6, 0.6011])
        change, drift = common_mode.settling(samples, 3)
        self.assertAlmostEqual(change, 7.5e-3, places=9)
        self.assertAlmostEqual(drift, 1.1e-3, places=9)
        with self.assertRaises(BadData):
            common_mode.report(samples, 3)
        change, drift = common_mode.settling(samples, 5)
        self.assertAlmostEqual(change, 0.5e-3, places=9)
        self.assertAlmostEqual(drift, 0.0, places=9)
        # a jump into the first judged sample, where the input changes, is not a lack of settling
        samples = self.samples([0.6, 0.6005, 0.59, 0.59, 0.59, 0.59])
        self.assertAlmostEqual(common_mode.settling(samples, 2)[0], 0.5e-3, places=9)

    def test_drift_in_both_orders(self):
        for levels in ([0.6, 0.6, 0.603, 0.601, 0.6, 0.6], [0.6, 0.6, 0.6, 0.601, 0.603, 0.6]):
            self.assertAlmostEqual(common_mode.settling(self.samples(levels), 2)[1], 3e-3, places=9)

    def test_no_warm_up_or_no_common_mode_fails(self):
        samples = self.samples([0.6] * 6)
        with self.assertRaises(BadData):
            common_mode.settling(samples, 1)
        with self.assertRaises(BadData):
            common_mode.settling(samples, 6)
        samples[3].cm = math.nan
        with self.assertRaises(BadData):
            common_mode.settling(samples, 2)

    def test_tail_of_p2_in_both_orders(self):
        table = stage_table(self.inputs, tails=[0, 2e-3, -4e-3, 3e-3, 0, 0])
        samples = residue.extract(table, VDD, VREF)
        self.assertAlmostEqual(common_mode.tail_change(table, samples), 4e-3, places=6)
        table = stage_table(self.inputs, tails=[0, 3e-3, 4e-3, -2e-3, 0, 0])
        samples = residue.extract(table, VDD, VREF)
        self.assertAlmostEqual(common_mode.tail_change(table, samples), 4e-3, places=6)

    def test_command_prints_and_fails_unsettled(self):
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "run.txt"
            write_table(stage_table(self.inputs, levels=[0.64, 0.6, 0.6, 0.6, 0.6, 0.6]), data)
            figures, code = printed(common_mode.main, [str(data), *STAGE, "--skip", "2", "--samples", "4"])
            self.assertEqual(code, 2)
            self.assertAlmostEqual(figures["cm_settle_mv"], 40.0, places=3)
            figures, code = printed(common_mode.main, [str(data), *STAGE, "--skip", "3", "--samples", "3"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["cm_drift_mv"], 0.0, places=6)
            self.assertEqual(printed(common_mode.main, [str(data), *STAGE, "--skip", "1", "--samples", "5"])[1], 2)


class Recovery(unittest.TestCase):
    def test_worst_over_both_runs_in_both_orders(self):
        inputs = [0.1] * 20
        clean = [0.0] * 20
        late = [0.3] * 15 + [0.0, 0.6e-3, 0.0, 0.0, 0.0]
        worse = [0.3] * 15 + [0.0, 0.0, 0.0, 0.8e-3, 0.0]
        for first, second in ((late, worse), (worse, late)):
            runs = {"0 V": residue.extract(stage_table(inputs, first), VDD, VREF),
                    "VDD": residue.extract(stage_table(inputs, second), VDD, VREF)}
            worst, each = recovery.recovery_error(runs, 4)
            self.assertAlmostEqual(worst, 0.8e-3, places=9)
        runs = {"0 V": residue.extract(stage_table(inputs, clean), VDD, VREF)}
        self.assertLess(recovery.recovery_error(runs, 4)[0], 1e-12)
        # the 20th sample is not judged
        runs = {"0 V": residue.extract(stage_table(inputs, [0.0] * 19 + [0.5]), VDD, VREF)}
        self.assertLess(recovery.recovery_error(runs, 4)[0], 1e-12)
        with self.assertRaises(BadData):
            recovery.recovery_error(runs, 6)

    def test_printed_figure(self):
        inputs = [0.1] * 20
        with tempfile.TemporaryDirectory() as folder:
            low, high = Path(folder) / "low.txt", Path(folder) / "high.txt"
            write_table(stage_table(inputs, [0.0] * 16 + [0.7e-3, 0, 0, 0]), low)
            write_table(stage_table(inputs, [0.0] * 15 + [-0.9e-3, 0, 0, 0, 0]), high)
            figures, code = printed(recovery.main, [str(low), "--high", str(high), *STAGE, "--samples", "4"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["residue_error_mv"], 0.9, places=3)
            self.assertAlmostEqual(figures["residue_error_first_mv"], 0.7, places=3)
            figures, code = printed(recovery.main, [str(low), *STAGE, "--samples", "4"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["residue_error_mv"], 0.7, places=3)
            high.write_text("time vin\n0 garbled\n")
            figures, code = printed(recovery.main, [str(low), "--high", str(high), *STAGE, "--samples", "4"])
            self.assertEqual(code, 2)


class SettledState(unittest.TestCase):
    def project(self, folder):
        root = Path(folder)
        for name in ("netlist", "rtl", "signoff", "benches/states"):
            (root / name).mkdir(parents=True)
        (root / "netlist/cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
        (root / "rtl/logic.sv").write_text("module logic; endmodule\n")
        (root / "signoff/rovane.limits.toml").write_text(
            '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
            '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n'
            '[[spec]]\nname = "noise"\nfigure = "noise.input_noise_uv"\ncorners = ["tt"]\nat = {temp = [27, 85]}\n')
        (root / "signoff/rovane.toml").write_text("")
        return root

    def write_states(self, root):
        hash_text = state.netlist_hash(root)
        for suffix, (_, pick) in state.CIRCUITS.items():
            (root / f"benches/states/{pick}").write_text("".join(
                f".include $ROOT/benches/states/{point.name}{suffix}.ic\n" for point in state.points(root / "signoff/rovane.limits.toml")))
        for point in state.points(root / "signoff/rovane.limits.toml"):
            for suffix in state.CIRCUITS:
                (root / f"benches/states/{point.name}{suffix}.ic").write_text(
                    f"* point {point.name} {point.text()}\n.csparam state_stamp = {state.stamp(hash_text, point.text())}\n"
                    ".ic v(a)=0.6\n")

    def test_points_of_every_row(self):
        with tempfile.TemporaryDirectory() as folder:
            points = state.points(self.project(folder) / "signoff/rovane.limits.toml")
            self.assertEqual([point.text() for point in points], ["tt 1.2 V 27 C slow", "ss 1.08 V 85 C slow", "tt 1.2 V 85 C slow"])

    def test_crossing_corners_are_points_of_their_own(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.project(folder)
            hot = ('[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\nvdd = 1.08\ntemp = 85\n'
                   'params = {vrefp = 0.85, crossing = 1}\n')
            (root / "signoff/rovane_hot.toml").write_text(hot)
            points = state.points(root / "signoff/rovane.limits.toml")
            self.assertEqual([(point.text(), point.crossing) for point in points],
                             [("tt 1.2 V 27 C slow", False), ("ss 1.08 V 85 C slow", False),
                              ("tt 1.2 V 85 C slow", False), ("ff 1.08 V 85 C slow", True)])
            text = settle.pick_file(points, "")
            self.assertIn("fast == 0 && crossing == 0)\n.include $ROOT/benches/states/ss_hot.ic\n", text)
            self.assertIn("fast == 0 && crossing == 1)\n.include $ROOT/benches/states/ff_hot_low.ic\n", text)
            self.assertIn(".param crossing = 0\n", text)
            (root / "signoff/rovane_hot.toml").write_text(hot.replace(", crossing = 1", ""))
            with self.assertRaises(BadData):
                state.points(root / "signoff/rovane.limits.toml")

    def test_stale_or_foreign_state_is_rejected(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.project(folder)
            self.write_states(root)
            nodes = {suffix: {"a"} for suffix in state.CIRCUITS}
            self.assertEqual(state.check_states(root / "benches/states", root, nodes), [])
            self.assertEqual(len(state.check_states(root / "benches/states", root, {"": {"b"}})), 3)
            (root / "netlist/cell.sp").write_text(".subckt cell a b\nr1 a b 2k\n.ends\n")
            self.assertEqual(len(state.check_states(root / "benches/states", root, nodes)), 6)
            (root / "benches/states/tt.ic").unlink()
            self.assertIn("tt.ic is missing", state.check_states(root / "benches/states", root, nodes))
            self.write_states(root)
            (root / "benches/states/stage.sp").write_text(".include $ROOT/benches/states/tt.ic\n")
            self.assertEqual(state.check_states(root / "benches/states", root, nodes),
                             ["stage.sp does not pick ss_hot.ic", "stage.sp does not pick tt_85c.ic"])

    def test_run_log_stamp_against_the_point(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.project(folder)
            point = state.Point("tt", "tt", "tt", 1.2, 27.0)
            number = state.stamp(state.netlist_hash(root), point.text())
            log = root / "run.log"
            log.write_text(f"Circuit: case\nstate_stamp = {number}\nother = 1\n")
            self.assertEqual(state.check_run(log, point, root), number)
            for other in (state.Point("tt", "tt", "tt", 1.2, 85.0), state.Point("tt", "tt", "ff", 1.2, 27.0),
                          state.Point("tt", "tt", "tt", 1.2, 27.0, "fast")):
                with self.assertRaises(BadData):
                    state.check_run(log, other, root)
            for text in ("Circuit: case\n", f"state_stamp = {number}\nstate_stamp = {number}\n", "state_stamp = x1\n",
                         f"Warning : IC on non-existent node - xcore.gone, ignored\nstate_stamp = {number}\n"):
                log.write_text(text)
                with self.assertRaises(BadData):
                    state.check_run(log, point, root)
            with self.assertRaises(BadData):
                state.check_run(root / "absent.log", point, root)

    def test_point_from_the_environment(self):
        told = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85"}
        with mock.patch.dict(os.environ, told):
            self.assertEqual(state.point_from_environment().text(), "ss 1.08 V 85 C slow")
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "high"}):
            with self.assertRaises(BadData):
                state.point_from_environment()


class SettleFiles(unittest.TestCase):
    points = [state.Point("ss_cold", "ss_cold", "ss", 1.08, -20.0), state.Point("ss_hot", "ss_hot", "ss", 1.08, 85.0)]

    def test_pick_by_supply_temperature_and_mode(self):
        text = settle.pick_file(self.points, "_core")
        self.assertIn(".if (abs(vdd - 1.08) < 0.001 && abs(state_temp - (-20)) < 0.01 && fast == 0 && crossing == 0)\n"
                      ".include $ROOT/benches/states/ss_cold_core.ic\n", text)
        self.assertIn(".elseif (abs(vdd - 1.08) < 0.001 && abs(state_temp - (85)) < 0.01 && fast == 0 && crossing == 0)\n"
                      ".include $ROOT/benches/states/ss_hot_core.ic\n", text)
        self.assertIn(".else\n.csparam state_stamp = -1\n.endif", text)

    def test_state_keeps_only_slow_nodes_of_the_circuit(self):
        values = {"xstage.xcore.xp": 0.6, "xstage.xcore.xsample_p.discharge": 1.0, "xstage.xcore.gone": 0.5,
                  "xstage.xdrive.p1": 1.2, "outp": 0.59, "next_csp": 0.61}
        nodes = {"xcore.xp", "xcore.xsample_p.discharge", "xdrive.p1", "outp", "next_csp"}
        text = settle.state_file(self.points[0], 1e-6, values, nodes, {"next_csp"}, lambda node: node.removeprefix("xstage."),
                                 {"clocked_sample_xp": 0.6}, 123456, "0123456789abcdef")
        self.assertEqual(state.read_state_text(text)[0], self.points[0])
        self.assertEqual(sorted(line for line in text.split("\n") if line.startswith(".ic")),
                         [".ic v(outp)=0.590000", ".ic v(xcore.xp)=0.600000"])
        self.assertIn(".csparam state_stamp = 123456\n.csparam clocked_sample_xp = 0.600000", text)


class LoopSign(unittest.TestCase):
    def margins(self, sign):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "loop.sp"
            lines = blocksim.expand(CASES.resolve() / "loop_sign.sp")
            deck.write_text("\n".join([*lines[:-1], f".param sign={sign}", ".end", ""]))
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        text = done.stdout + done.stderr
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in text.split("\n") if line.startswith(("dm_", "cm_")) and " = " in line)}
        return figures, [line for line in text.split("\n") if line.startswith("Error:")]

    def test_negative_feedback_reads_ninety_degrees(self):
        figures, errors = self.margins(1)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["dm_pm_sample_deg"], 90.06, delta=0.1)
        self.assertAlmostEqual(figures["cm_pm_sample_deg"], 90.06, delta=0.1)
        self.assertAlmostEqual(figures["dm_dc_gain_sample_db"], 20 * math.log10(1000 * 10 / 11), delta=0.01)

    def test_wrong_sign_fails(self):
        figures, errors = self.margins(-1)
        self.assertAlmostEqual(figures["dm_pm_sample_deg"], 270.06, delta=0.1)
        self.assertEqual(len(errors), 4)
        self.assertTrue(any("not negative" in error for error in errors))


if __name__ == "__main__":
    unittest.main()

