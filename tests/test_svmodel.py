import math
import pathlib
import tempfile
import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import linear, svmodel

FREF = 40e6
N = 16
ICP = 20e-6
R = 4.7e3
C1 = 160e-12
C2 = 5.3e-12
KVCO = 1.6e9       # Kn of 2.5 /V at 640 MHz
REG_POLE = 30e6
VMID = 0.99
LOCK_BAND = 4      # runs at 640 MHz at vmid


def parameters():
    pump_v = numpy.round(numpy.arange(0, 1.81, 0.1), 3)
    pump = numpy.clip(numpy.minimum(pump_v, 1.8 - pump_v) / 0.2, 0, 1) * ICP
    ring_v = numpy.round(numpy.arange(0, 1.81, 0.05), 3)
    bands = []
    for band in range(8):
        frequency = N * FREF * (1 + 0.09 * (band - LOCK_BAND)) + KVCO * (ring_v - VMID)
        frequency[(ring_v < 0.45) | (frequency < 100e6)] = 0
        bands.append(list(frequency))
    psr_db = [-53, -53, -53, -52, -42, -38, -30]
    return {
        "corner": "test", "vdd": 1.8, "fref": FREF, "vmid": VMID,
        "pump_v": list(pump_v), "pump_up": list(pump), "pump_dn": list(pump),
        "icp_ratio": [0.75, 1.0, 1.25, 1.5], "pump_up_sens": 0.5, "pump_dn_sens": 0.5,
        "pfd_delay": 150e-12, "pfd_reset": 200e-12, "pfd_sens": -50e-12,
        "pfd_fb_delay": 150e-12, "pfd_fb_sens": -50e-12,
        "lpf_r": R, "lpf_c1": C1, "lpf_c2": C2, "hold_start": 0.2e-6, "hold_slew": 2e6,
        "hold_r_c1": 2e3, "hold_r_vctrl": 6e3,
        "reg_pole": REG_POLE, "ring_v": list(ring_v), "ring_f": bands, "kvs": 1.5e9,
        "psr_f": [1e4, 1e5, 1e6, 3e6, 2e7, 1e8, 1e9],
        "psr_mag": [10 ** (level / 20) for level in psr_db],
        "psr_phase": [0.0, -0.1, -0.5, -1.0, -1.8, -2.5, -3.0],
        "div_delay": 600e-12, "div_sens": -200e-12,
        "buf_delay": 150e-12, "buf_sens": -0.25e-9,
    }


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = numpy.asarray(matrix, dtype=float)
    squarings = max(0, int(math.ceil(math.log2(max(numpy.abs(matrix).sum(axis=1).max(), 1e-300)))) + 4)
    scaled = matrix / 2 ** squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 30):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def filter_state(v, u, current, time, g_c1=0.0, g_vctrl=0.0, vmid=VMID):
    """vctrl and c1 after time, from the network's state equations, with the hold buffer at
    vmid behind conductances g_c1 and g_vctrl."""
    system = numpy.array([
        [-(1 / R + g_vctrl) / C2, 1 / (R * C2), (current + g_vctrl * vmid) / C2],
        [1 / (R * C1), -(1 / R + g_c1) / C1, g_c1 * vmid / C1],
        [0, 0, 0]])
    return (expm(system * time) @ numpy.array([v, u, 1.0]))[:2]


def linear_step(times, shift):
    """fb minus ref of the linear loop at times after the reference is delayed by shift.

    The pump's charge at each reference edge stands for the mean current over the half periods
    either side of it, so the linear step starts half a period before the first edge, with no
    further sampling delay.
    """
    loop = linear.Loop(ICP, R, C1, C2, KVCO, REG_POLE, N, FREF, delay=0)
    step, count = 0.25e-9, 2 ** 17
    frequency = numpy.fft.rfftfreq(count, step)
    closed = numpy.ones(frequency.size, dtype=complex)
    closed[1:] = loop.closed_loop(frequency[1:])
    response = numpy.cumsum(numpy.fft.irfft(closed, count))
    grid = numpy.arange(count) * step
    return -shift * (1 - numpy.interp(numpy.asarray(times) + 0.5 / FREF, grid, response))


def rms(values):
    return math.sqrt(numpy.mean(numpy.square(values)))


def refused(test, make, cases):
    """Each (key, value) case, the key removed where value is None, must stop the writer."""
    for key, value in cases:
        values = make()
        if value is None:
            del values[key]
        else:
            values[key] = value
        with test.subTest(key=key), test.assertRaises(svmodel.ModelError):
            svmodel.parameter_text(values)


class ParameterText(unittest.TestCase):
    def test_lists_and_keys_give_one_text(self):
        whole = parameters()
        keyed = dict(whole)
        for band, row in enumerate(keyed.pop("ring_f")):
            for k, value in enumerate(row):
                keyed[f"ring_f_{band}_{k}"] = value
        keyed["ring_count"] = len(whole["ring_v"])
        self.assertEqual(svmodel.parameter_text(whole), svmodel.parameter_text(keyed))

    def test_counts_and_names(self):
        text = svmodel.parameter_text(parameters())
        pairs = dict(line.split() for line in text.splitlines())
        self.assertEqual(pairs["ring_count"], "37")
        self.assertEqual(float(pairs["ring_f_4_0"]), 0.0)
        self.assertAlmostEqual(float(pairs["lpf_c1"]), C1, delta=1e-24)
        self.assertIn("icp_ratio_3", pairs)

    def test_wrapped_phase_is_unwrapped(self):
        values = parameters()
        values["psr_phase"] = [3.0, -3.0, -2.9, -2.8, -2.7, -2.6, -2.5]
        pairs = dict(line.split() for line in svmodel.parameter_text(values).splitlines())
        self.assertAlmostEqual(float(pairs["psr_phase_1"]), 2 * math.pi - 3.0, places=9)

    def test_bad_inputs_raise(self):
        cases = [("kvs", None), ("lpf_r", float("nan")), ("lpf_c2", -1.0), ("pump_up", [1e-6] * 3),
                 ("ring_v", list(range(37, 0, -1))), ("icp_ratio", [1.0, 1.0]),
                 ("psr_mag", [0.0] * 7), ("fref", "forty")]
        refused(self, parameters, cases)


class SpanThresholds(unittest.TestCase):
    def test_written_when_both_given(self):
        self.assertNotIn("span_below", svmodel.parameter_text(parameters()))
        values = dict(parameters(), span_below=0.055, span_above=0.15)
        pairs = dict(line.split() for line in svmodel.parameter_text(values).splitlines())
        self.assertEqual(float(pairs["span_below"]), 0.055)
        self.assertEqual(float(pairs["span_above"]), 0.15)

    def test_one_alone_or_not_positive_fails(self):
        for extra in ({"span_below": 0.05}, {"span_above": 0.05},
                      {"span_below": 0.0, "span_above": 0.1}, {"span_below": 0.05, "span_above": "x"}):
            with self.subTest(extra=extra), self.assertRaises(svmodel.ModelError):
                svmodel.parameter_text(dict(parameters(), **extra))


class SupplyPaths(unittest.TestCase):
    def supplied(self):
        values = parameters()
        count = len(values["psr_f"])
        values.update(kvdd=-0.4e6, kvdd_slow=0.2e6, kvdd_pole=1.5e6, ctrl_mag=[3e-5] * count,
                      ctrl_phase=[1.5, 3.1, -3.1, -3.0, -2.9, -2.8, -2.7][:count])
        return values

    def test_written_with_the_psr_table(self):
        pairs = dict(line.split() for line in svmodel.parameter_text(self.supplied()).splitlines())
        self.assertAlmostEqual(float(pairs["kvdd"]), -0.4e6)
        self.assertAlmostEqual(float(pairs["kvdd_slow"]), 0.2e6)
        self.assertAlmostEqual(float(pairs["kvdd_pole"]), 1.5e6)
        self.assertAlmostEqual(float(pairs["ctrl_mag_0"]), 3e-5)
        # unwrapped like the rejection's phase
        self.assertAlmostEqual(float(pairs["ctrl_phase_2"]), 2 * math.pi - 3.1, places=9)

    def test_none_or_all(self):
        self.assertNotIn("kvdd", svmodel.parameter_text(parameters()))
        refused(self, self.supplied, [("kvdd_pole", None), ("kvdd_slow", None), ("ctrl_mag", None),
                                      ("kvdd_pole", 0.0), ("ctrl_mag", [0.0] * 7), ("ctrl_phase", [0.0, 0.0])])


class Parse(unittest.TestCase):
    def test_known_lines(self):
        lines = svmodel.parse("edge 1.1e-08 -1e-09\n- model_harness.sv:9: Verilog $finish\n"
                              "end 2e-08\n")
        self.assertEqual(lines, [("edge", [1.1e-08, -1e-09]), ("end", [2e-08])])

    def test_plusargs_from_numpy_values(self):
        self.assertEqual(svmodel._plusarg("shift", numpy.float64(1e-9)), "+shift=1e-09")
        self.assertEqual(svmodel._plusarg("band", numpy.int64(4)), "+band=4")
        self.assertEqual(svmodel._plusarg("hold", True), "+hold=1")

    def test_bad_output_raises(self):
        for text in ("edge 1e-9\nend 1e-8\n", "edge 1e-9 x\nend 1e-8\n", "warning: late\nend 1\n",
                     "edge 1e-9 2e-9\n", "end 1\nedge 1e-9 2e-9\n", "edge 1e-9 nan\nend 1\n"):
            with self.subTest(text=text), self.assertRaises(svmodel.ModelError):
                svmodel.parse(text)


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="svmodel")
        cls.folder = pathlib.Path(cls.scratch.name)
        cls.model = svmodel.Model(cls.folder / "model")
        cls.nominal = svmodel.write_parameters(parameters(), cls.folder / "nominal.txt")

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def write(self, name, values):
        return svmodel.write_parameters(values, self.folder / name)

    def test_filter_step(self):
        rows = self.model.filter(self.nominal, 0.5, 0.4, 20e-6, 400e-9, name="filter_step")
        for time, vctrl, c1 in rows:
            expected = filter_state(0.5, 0.4, 20e-6, time)
            self.assertAlmostEqual(vctrl, expected[0], delta=1e-3 * abs(expected[0]))
            self.assertAlmostEqual(c1, expected[1], delta=1e-3 * abs(expected[1]))
        self.assertGreater(rows[-1, 1] - 0.5, 20e-3)
        self.assertGreater(rows[-1, 2] - 0.4, 20e-3)

    def test_hold_from_discharged(self):
        # Both nodes slew until (vmid - v) / 1.5 kohm falls to 2 V/us (C1 + C2), then relax.
        values = parameters()
        g_c1, g_vctrl = 1 / values["hold_r_c1"], 1 / values["hold_r_vctrl"]
        level = VMID - values["hold_slew"] * (C1 + C2) / (g_c1 + g_vctrl)
        knee = values["hold_start"] + level / values["hold_slew"]
        rows = self.model.filter(self.nominal, 0.0, 0.0, 0.0, 1.2e-6, hold=True, samples=4,
                                 name="filter_hold")
        self.assertLess(rows[0, 0], knee)
        self.assertGreater(rows[1, 0], knee)
        for time, vctrl, c1 in rows:
            if time < knee:
                expected = [values["hold_slew"] * (time - values["hold_start"])] * 2
            else:
                expected = filter_state(level, level, 0, time - knee, g_c1, g_vctrl)
            self.assertAlmostEqual(vctrl, expected[0], delta=1e-3 * expected[0])
            self.assertAlmostEqual(c1, expected[1], delta=1e-3 * expected[1])
        self.assertLess(rows[1, 2], 0.99 * VMID)

    def step(self, parameter_file, name):
        times, errors = self.model.step(parameter_file, LOCK_BAND, N, VMID, 10e-9, 1e-9, 24,
                                        name=name)
        numpy.testing.assert_allclose(numpy.diff(times), 1 / FREF, rtol=1e-9)
        return times - times[0], errors

    def test_step_follows_linear_loop(self):
        times, errors = self.step(self.nominal, "step")
        self.assertAlmostEqual(errors[0], -1e-9, delta=1e-15)
        expected = linear_step(times[:20], 1e-9)
        self.assertLess(rms(errors[:20] - expected), 0.05 * rms(expected))

    def test_step_after_aligned_edges(self):
        _, plain = self.step(self.nominal, "step_plain")
        times, late = self.model.step(self.nominal, LOCK_BAND, N, VMID, 10e-9, 0.0, 24,
                                      name="step_aligned", aligned=2, jump=1e-9)
        self.assertAlmostEqual(times[1] - times[0], 1 / FREF, delta=1e-15)
        self.assertAlmostEqual(times[2] - times[1], 1 / FREF + 1e-9, delta=1e-15)
        self.assertLess(max(abs(late[:2])), 1e-12)
        numpy.testing.assert_allclose(late[2:], plain[:22], rtol=0, atol=1e-12)

    def test_double_pump_current_differs(self):
        values = parameters()
        values["pump_up"] = [2 * current for current in values["pump_up"]]
        values["pump_dn"] = [2 * current for current in values["pump_dn"]]
        _, nominal = self.step(self.nominal, "step_nominal")
        _, doubled = self.step(self.write("double.txt", values), "step_double")
        self.assertGreaterEqual(rms(doubled[:20] - nominal[:20]), 0.4 * rms(nominal[:20]))

    def ripple_expected(self, frequency, path):
        loop = linear.Loop(ICP, R, C1, C2, KVCO, REG_POLE, N, FREF, delay=0)
        values = parameters()
        amplitude = 20e-3
        if path == "ring":
            psr = values["psr_mag"][values["psr_f"].index(frequency)]
            phase = amplitude * psr * abs(loop.from_vs(frequency, values["kvs"]))
            return 2 * phase / (2 * math.pi * N * FREF)
        return 2 * amplitude * abs(values["buf_sens"]) * abs(loop.error(frequency))

    def test_ripple_against_linear_loop(self):
        for frequency, settle, periods in ((1e5, 5e-6, 1), (2e7, 2e-6, 10)):
            for path in ("ring", "buffer"):
                with self.subTest(frequency=frequency, path=path):
                    result = self.model.ripple(self.nominal, 20e-3, frequency, settle,
                                               periods=periods, paths=[path],
                                               name=f"ripple_{path}_{frequency:g}")
                    self.assertEqual(result["band"], LOCK_BAND)
                    self.assertAlmostEqual(result["window"], periods / frequency, delta=1e-15)
                    expected = self.ripple_expected(frequency, path)
                    self.assertAlmostEqual(result["tie_pp"], expected, delta=0.05 * expected)

    def test_missing_or_garbled_parameters_fail(self):
        text = self.nominal.read_text()
        garbled = {"missing_key.txt": "".join(line + "\n" for line in text.splitlines()
                                              if not line.startswith("kvs ")),
                   "unit.txt": text.replace("lpf_r 4700.0", "lpf_r 4.7k"),
                   "extra.txt": text.replace("lpf_r 4700.0", "lpf_r 4700.0 ohm"),
                   "twice.txt": text + "lpf_r 4700.0\n",
                   "empty.txt": ""}
        for name, content in garbled.items():
            path = self.folder / name
            path.write_text(content)
            with self.subTest(name=name), self.assertRaises(svmodel.ModelError):
                self.model.step(path, LOCK_BAND, N, VMID, 10e-9, 1e-9, 2, name=name)
        with self.assertRaises(svmodel.ModelError):
            self.model.step(self.folder / "absent.txt", LOCK_BAND, N, VMID, 10e-9, 1e-9, 2)

    def test_bad_scenario_fails(self):
        with self.assertRaises(svmodel.ModelError):
            self.model.run("warmup", self.nominal, "bad_scenario")
        with self.assertRaises(svmodel.ModelError):
            self.model.step(self.nominal, LOCK_BAND, N, VMID, 0.1e-9, 1e-9, 2, name="too_early")

    def test_one_band_given(self):
        values = parameters()
        values["ring_f"] = [row if band == LOCK_BAND else None
                            for band, row in enumerate(values["ring_f"])]
        alone = self.write("one_band.txt", values)
        self.assertNotIn(f"ring_f_{LOCK_BAND + 1}_0 ", alone.read_text())
        _, nominal = self.step(self.nominal, "step_all_bands")
        _, single = self.step(alone, "step_one_band")
        numpy.testing.assert_array_equal(single, nominal)
        with self.assertRaises(svmodel.ModelError):
            self.model.step(alone, LOCK_BAND + 1, N, VMID, 10e-9, 1e-9, 2, name="unknown_band")
        values["ring_f"] = [None] * 8
        with self.assertRaises(svmodel.ModelError):
            self.write("no_band.txt", values)

    def test_table_goes_on_beyond_its_grid(self):
        values = parameters()
        grid = values["ring_v"]
        keep = [k for k, level in enumerate(grid) if 1.0 <= level <= 1.05]
        values["ring_v"] = [grid[k] for k in keep]
        values["ring_f"] = [[row[k] for k in keep] for row in values["ring_f"]]
        _, nominal = self.step(self.nominal, "step_wide_grid")
        _, narrow = self.step(self.write("narrow_grid.txt", values), "step_narrow_grid")
        numpy.testing.assert_allclose(narrow, nominal, rtol=0, atol=1e-15)

    def test_span_exit_from_the_thresholds(self):
        # N = 15 locks in band 3, 11 mV above vmid, so a 1 mV window sets span_exit in lock
        # and a 1 V window never does.
        for window, expected in ((1e-3, 1), (1.0, 0)):
            with self.subTest(window=window):
                values = dict(parameters(), span_below=window, span_above=window)
                result = self.model.cold(self.write(f"span_{window}.txt", values), 15,
                                         name=f"span_{window}", length=20e-6)
                locked = [row["time"] for row in result["trace"] if row["locked"]]
                flagged = [row["time"] for row in result["trace"] if row["span_exit"]]
                self.assertTrue(locked)
                self.assertEqual(bool(flagged), bool(expected))
                if flagged:
                    self.assertGreaterEqual(flagged[0], locked[0])

    def test_warm_parameters_load_after_the_first_lock(self):
        # The ring 3 % slower from 1 us after the first lock, and the loop locked at the end
        slow = parameters()
        slow["ring_f"] = [[f * 0.97 for f in row] for row in slow["ring_f"]]
        options = {"length": 25e-6, "warm_delay": 1e-6}
        result = self.model.cold(self.nominal, 16, name="warm", warm=self.write("slow.txt", slow),
                                 **options)
        first = [row["time"] for row in result["trace"] if row["locked"]][0]
        self.assertAlmostEqual(result["warm"], first + 1e-6, delta=30e-9)
        self.assertEqual(result["trace"][-1]["locked"], 1)
        with self.assertRaises(svmodel.ModelError):
            self.model.cold(self.nominal, 16, name="warm_missing",
                            warm=self.folder / "none.txt", **options)

    def test_cold_start(self):
        self.assertTrue(self.model.logic, "the model was built without rtl/bervane_logic.sv")
        for n in (12, 16):
            with self.subTest(n=n):
                result = self.model.cold(self.nominal, n, name=f"cold{n}")
                self.assertLess(result["lock_time"], 15e-6)
                self.assertGreater(result["lock_time"], 1.5e-6)
                self.assertIn(result["band"], range(8))


if __name__ == "__main__":
    unittest.main()
