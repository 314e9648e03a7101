import importlib.util
import json
import pathlib
import tempfile
import unittest

from tests import context
import logic
from benchlib import linear

_spec = importlib.util.spec_from_file_location("model_parameters",
                                               context.ROOT / "scripts" / "model_parameters.py")
model_parameters = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_parameters)

FREF = 40e6
CYCLE = 1 / FREF
VMID = 1.0
GRID = [0.4, 0.7, 0.9, 1.0, 1.1, 1.6]


def parameters(at_vmid=None):
    """Eight bands stalled below 0.5 V, running at_vmid[b] at vmid with 2.5 /V about it."""
    at_vmid = at_vmid or [400e6 * 1.09 ** band for band in range(8)]
    rows = [[0.0] + [f * (1 + 2.5 * (v - VMID)) for v in GRID[1:]] for f in at_vmid]
    pump_v = [0.0, 0.1, 0.3, 1.5, 1.7, 1.8]
    pump = [0.0, 10e-6, 20e-6, 20e-6, 10e-6, 0.0]
    return {
        "corner": "tt", "fref": FREF, "vmid": VMID, "pump_v": pump_v, "pump_up": pump,
        "pump_dn": pump, "icp_ratio": [0.75, 1.0, 1.25, 1.5], "pump_up_sens": 0.3, "pump_dn_sens": 0.3,
        "pfd_delay": 4e-10, "pfd_reset": 3e-10, "pfd_sens": -3e-10, "pfd_fb_delay": 4e-10,
        "pfd_fb_sens": -3e-10, "lpf_r": 4.7e3,
        "lpf_c1": 160e-12, "lpf_c2": 5.3e-12, "hold_start": 2e-7, "hold_slew": 1.8e6,
        "hold_r_c1": 660.0, "hold_r_vctrl": 9e3,
        "reg_pole": 38e6, "ring_v": GRID, "ring_f": rows, "kvs": 1.7e9,
        "psr_f": [1e5, 1e7], "psr_mag": [2e-3, 1e-2], "psr_phase": [0.0, -1.0],
        "div_delay": 4e-10, "div_sens": -4e-10, "buf_delay": 4e-10, "buf_sens": -4e-10,
    }


def line(time, state=0, band=0, locked=0, cal_fail=0, lol=0, div_error=0, span_exit=0, m4=1, a=0,
         icp=1, pump_icp=1, addr=0, we=0, rdata=0, vctrl=VMID):
    return (f"{time:.12e} {state} {band} {locked} {cal_fail} {lol} {div_error} {span_exit} {m4} {a} "
            f"{icp} {pump_icp} {addr} {we} {rdata} {vctrl:.6f}")


def cold_trace(lock_at=7.7e-6, band=5, end=20e-6, lost_at=None):
    """A cold start at N = 16 from pd release at 0: POWER, three search steps, ACQUIRE and
    LOCKED at lock_at."""
    lines = [line(-1e-7), line(0.0, state=logic.POWER),
             line(1.5e-6, state=logic.SEARCH, band=4), line(2.5e-6, state=logic.SEARCH, band=6),
             line(3.5e-6, state=logic.SEARCH, band=band), line(4.5e-6, state=logic.ACQUIRE, band=band),
             line(lock_at, state=logic.LOCKED, band=band, locked=1)]
    if lost_at is not None:
        lines.append(line(lost_at, state=logic.PRECHARGE, band=band, lol=1))
    return logic.parse_probe("\n".join(lines) + "\n", 0.0, end)


def cold_run(lock_time=7.0e-6, **options):
    return logic.Run(0.0, lock_time, options.get("band", 5), cold_trace(**options))


class Probe(unittest.TestCase):
    def test_samples_and_release(self):
        trace = logic.parse_probe(line(1e-6) + "\n" + line(2e-6, state=logic.POWER) + "\n"
                                  + "pause 3e-6 5e-6\n", 1e-6, 10e-6)
        self.assertEqual([sample.time for sample in trace.samples], [0.0, 1e-6])
        self.assertEqual(len(trace.pauses), 1)
        self.assertAlmostEqual(trace.pauses[0][0], 2e-6, delta=1e-15)
        self.assertAlmostEqual(trace.end, 9e-6, delta=1e-15)

    def test_garbled_lines_fail(self):
        good = line(1e-6)
        for text in (good + " 7", good.replace(" 0 0 0", " x 0 0", 1), "pause 1e-6", "pause 1e-6 nan",
                     good.replace("1.000000", "nan"), "", line(2e-6) + "\n" + line(1e-6)):
            with self.subTest(text=text), self.assertRaises(logic.BenchError):
                logic.parse_probe(text, 0.0, 1e-5)

    def test_intervals_and_rises(self):
        trace = cold_trace(lost_at=12e-6)
        states = [state for state, _, _ in trace.intervals()]
        self.assertEqual(states, [logic.OFF, logic.POWER, logic.SEARCH, logic.ACQUIRE,
                                  logic.LOCKED, logic.PRECHARGE])
        self.assertEqual(trace.rises("locked"), [7.7e-6])
        self.assertEqual(trace.rises("lol", after=8e-6), [12e-6])
        self.assertEqual(trace.entries(logic.SEARCH), [1.5e-6])


class Tables(unittest.TestCase):
    def setUp(self):
        self.tables = logic.Tables(parameters())

    def test_frequency_table(self):
        f4 = 400e6 * 1.09 ** 4
        self.assertAlmostEqual(self.tables.frequency(4, VMID), f4, delta=1)
        self.assertAlmostEqual(self.tables.frequency(4, 1.05), f4 * 1.125, delta=1)
        self.assertEqual(self.tables.frequency(4, 0.45), 0.0)
        self.assertAlmostEqual(self.tables.frequency(4, 2.0), f4 * 2.5, delta=1)
        self.assertAlmostEqual(self.tables.frequency(4, VMID, scale=0.5), f4 / 2, delta=1)
        self.assertEqual(self.tables.frequency(4, VMID, cap=0.9, target=500e6), 450e6)

    def test_table_goes_on_to_the_control_range(self):
        values = parameters()
        keep = [k for k, level in enumerate(GRID) if 0.7 <= level <= 1.1]
        values["ring_v"] = [GRID[k] for k in keep]
        values["ring_f"] = [[row[k] for k in keep] for row in values["ring_f"]]
        tables = logic.Tables(values)
        f4 = 400e6 * 1.09 ** 4
        self.assertAlmostEqual(tables.frequency(4, 1.3), f4 * 1.75, delta=1)
        self.assertAlmostEqual(tables.frequency(4, 2.0), f4 * (1 + 2.5 * (tables.high - VMID)), delta=1)
        self.assertAlmostEqual(tables.top(4), tables.frequency(4, 2.0), delta=1)
        self.assertAlmostEqual(tables.frequency(4, 0.65), f4 * 0.125, delta=1)
        self.assertEqual(tables.frequency(4, 0.5), 0.0)
        self.assertAlmostEqual(tables.lock_point(4, f4 * 1.75), 1.3, places=6)
        self.assertIsNone(tables.lock_point(4, f4 * 3))

    def test_search_picks_highest_band_below_target(self):
        # 640 MHz lies between band 5 (615 MHz) and band 6 (671 MHz) at vmid.
        self.assertEqual(self.tables.search(640e6), [5])
        self.assertEqual(self.tables.search(500e6), [2])
        self.assertEqual(self.tables.search(300e6), [0])
        self.assertEqual(self.tables.search(900e6), [7])

    def test_search_near_a_window_edge_allows_both(self):
        at_vmid = [400e6 * 1.09 ** band for band in range(8)]
        at_vmid[5] = 640e6 * 31.5 / 32
        self.assertEqual(logic.Tables(parameters(at_vmid)).search(640e6), [4, 5])

    def test_lock_point_nearest_vmid(self):
        f5 = 400e6 * 1.09 ** 5
        expected = VMID + (640e6 / f5 - 1) / 2.5
        self.assertAlmostEqual(self.tables.lock_point(5, 640e6), expected, places=6)
        self.assertAlmostEqual(self.tables.lock_point(5, 640e6, offset=0.1), expected - 0.1, places=6)
        self.assertIsNone(self.tables.lock_point(0, 2e9))
        for rows in ([100e6, 600e6, 700e6, 600e6, 100e6, 50e6], [50e6, 100e6, 600e6, 700e6, 600e6, 100e6]):
            values = parameters()
            values["ring_f"][0] = rows
            point = logic.Tables(values).lock_point(0, 650e6)
            self.assertLess(abs(point - VMID), 0.06)

    def test_control_range(self):
        low, high = self.tables.control_range()
        self.assertAlmostEqual(low, 0.26, delta=2e-3)
        self.assertAlmostEqual(high, 1.54, delta=2e-3)

    def test_bad_parameters_fail(self):
        values = parameters()
        del values["ring_v"]
        with self.assertRaises(logic.BenchError):
            logic.Tables(values)


class Plan(unittest.TestCase):
    def test_every_case_is_planned(self):
        tables = {corner: logic.Tables(parameters()) for corner in logic.CORNERS}
        plan = logic.cases(tables)
        names = [case.name for case in plan]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual([case.name for case in plan if case.problem], [])
        self.assertEqual(sum(case.unreachable for case in plan), 7)

    def test_a_case_the_parameters_cant_give_fails(self):
        values = parameters([100e6 * (1 + band / 10) for band in range(8)])
        tables = {corner: logic.Tables(values) for corner in logic.CORNERS}
        problems = {case.name: case.problem for case in logic.cases(tables) if case.problem}
        self.assertIn("ring_offset_up", problems)
        self.assertIn("never runs at 640 MHz", problems["ring_offset_up"])


class LoopGain(unittest.TestCase):
    # Band 5 rises 2.5 f5 per volt everywhere, 20 uA and 4.7 kohm, Kn taken at N fref
    F5 = 400e6 * 1.09 ** 5
    GAIN = 20e-6 * 4.7e3 * 2.5 * F5 / (16 * FREF)

    def test_gain_and_bandwidth_at_a_lock_point(self):
        gain, bandwidth = logic.Tables(parameters()).loop_gain(5, VMID, 16)
        self.assertAlmostEqual(gain, self.GAIN, places=9)
        loop = linear.Loop(20e-6, 4.7e3, 160e-12, 5.3e-12, 2.5 * self.F5, 38e6, 16, FREF)
        self.assertAlmostEqual(bandwidth, linear.bandwidth(loop)[0], delta=1.0)

    def test_steeper_band_doubles_the_gain(self):
        values = parameters()
        values["ring_f"][5] = [2 * f for f in values["ring_f"][5]]
        gain, bandwidth = logic.Tables(values).loop_gain(5, 1.05, 16)
        self.assertAlmostEqual(gain, 2 * self.GAIN, places=9)
        self.assertGreater(bandwidth, 1.5 * logic.Tables(parameters()).loop_gain(5, 1.05, 16)[1])

    def test_stalled_band_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.Tables(parameters()).loop_gain(5, 0.45, 16)


class Warming(unittest.TestCase):
    def run_with(self, final, warm=9.7e-6):
        lines = [line(-1e-7), line(0.0, state=logic.POWER), line(1.5e-6, state=logic.SEARCH, band=4),
                 line(4.5e-6, state=logic.ACQUIRE, band=5),
                 line(7.7e-6, state=logic.LOCKED, band=5, locked=1)] + final
        trace = logic.parse_probe("\n".join(lines) + "\n", 0.0, 45e-6)
        return logic.Run(0.0, 7e-6, 5, trace, warm)

    def judge(self, final, warm=9.7e-6, resistor=4.7e3):
        values = dict(parameters(), lpf_r=resistor)
        return logic.judge_warming(16, logic.Tables(values))(self.run_with(final, warm), {})

    def test_inside_the_window_passes(self):
        verdict = self.judge([line(12e-6, state=logic.LOCKED, band=5, locked=1, vctrl=VMID + 0.05)])
        self.assertTrue(verdict.passed, verdict.reason)
        self.assertAlmostEqual(verdict.figures["g"], round(LoopGain.GAIN, 3))
        self.assertIsNone(verdict.figures["span_exit_us"])

    def test_outside_passes_only_when_flagged_in_lock(self):
        # R 1.5 times larger puts G at 0.34
        final = [line(12e-6, state=logic.LOCKED, band=5, locked=1, vctrl=VMID + 0.05)]
        verdict = self.judge(final, resistor=7.05e3)
        self.assertFalse(verdict.passed)
        self.assertEqual(verdict.reason, "inside_or_flagged")
        self.assertAlmostEqual(verdict.figures["g"], round(1.5 * LoopGain.GAIN, 3))
        flagged = final + [line(13e-6, state=logic.LOCKED, band=5, locked=1, span_exit=1, vctrl=VMID + 0.05)]
        verdict = self.judge(flagged, resistor=7.05e3)
        self.assertTrue(verdict.passed, verdict.reason)
        self.assertEqual(verdict.figures["span_exit_us"], 13.0)
        unlocked = final + [line(13e-6, state=logic.PRECHARGE, band=5, span_exit=1),
                            line(14e-6, state=logic.SEARCH, band=4, span_exit=1)]
        verdict = self.judge(unlocked, resistor=7.05e3)
        self.assertFalse(verdict.passed)
        self.assertIn("locked", verdict.reason)

    def test_bandwidth_is_judged(self):
        final = [line(12e-6, state=logic.LOCKED, band=5, locked=1, vctrl=VMID + 0.05)]
        original = logic.BANDWIDTH_MAX
        try:
            logic.BANDWIDTH_MAX = 2e6
            verdict = self.judge(final)
        finally:
            logic.BANDWIDTH_MAX = original
        self.assertGreater(verdict.figures["bw_mhz"], 2)
        self.assertFalse(verdict.passed)

    def test_no_warming_fails(self):
        verdict = self.judge([line(12e-6, state=logic.LOCKED, band=5, locked=1)], warm=None)
        self.assertFalse(verdict.passed)

    def test_plan_and_missing_parameters(self):
        files = {corner: f"{corner}.txt" for corner in logic.CORNERS + logic.CROSSINGS}
        tables = {corner: logic.Tables(parameters()) for corner in logic.CORNERS}
        plan = logic.warming_cases(tables, files)
        self.assertEqual(len(plan), 15)
        self.assertTrue(all("ss_cold" in case.problem for case in plan))
        tables.update({corner: logic.Tables(parameters()) for corner in logic.CROSSINGS})
        plan = logic.warming_cases(tables, files)
        self.assertEqual(len({case.name for case in plan}), 15)
        self.assertEqual([case.problem for case in plan if case.problem], [])
        hot = [case for case in plan if case.name == "warm_cold_to_hot_n12"][0]
        self.assertEqual((hot.corner, hot.hooks["warm"]), ("ss_cold", "ss_hot_low_passives.txt"))
        back = [case for case in plan if case.name == "warm_hot_to_cold_n16"][0]
        self.assertEqual((back.corner, back.hooks["warm"]), ("ss_hot_low_passives", "ss_cold.txt"))

    def test_monitor_thresholds(self):
        values = logic.with_monitor(parameters(), "ss_cold")
        self.assertEqual((values["span_below"], values["span_above"]), logic.SPAN_MONITOR["ss_cold"])
        values = logic.with_monitor(parameters(), "tt")
        self.assertEqual((values["span_below"], values["span_above"]), logic.SPAN_MONITOR["tt"])
        own = dict(parameters(), span_below=0.01, span_above=0.02)
        self.assertEqual(logic.with_monitor(own, "tt")["span_below"], 0.01)
        with self.assertRaises(logic.BenchError):
            logic.with_monitor(parameters(), "sf")


class Judges(unittest.TestCase):
    def test_cold_start_that_passes(self):
        verdict = logic.judge_cold([5], 16)(cold_run(), {})
        self.assertTrue(verdict.passed, verdict.reason)
        self.assertEqual(verdict.figures["lock_us"], 7.0)

    def test_cold_start_that_fails(self):
        cases = [({"lock_time": 15.5e-6}, "in_time"), ({"band": 6}, "band"),
                 ({"lock_time": None}, "locked"), ({"lost_at": 12e-6}, "held")]
        for options, reason in cases:
            with self.subTest(reason=reason):
                verdict = logic.judge_cold([5], 16)(cold_run(**options), {})
                self.assertFalse(verdict.passed)
                self.assertIn(reason, verdict.reason)

    def test_cal_fail_in_time(self):
        lines = [line(0.0, state=logic.POWER), line(4.5e-6, state=logic.ACQUIRE, band=7),
                 line(30e-6, state=logic.CAL_FAIL, band=7, cal_fail=1)]
        trace = logic.parse_probe("\n".join(lines), 0.0, 40e-6)
        run = logic.Run(0.0, None, None, trace)
        self.assertTrue(logic.judge_cal_fail(1600)(run, {}).passed)
        late = logic.judge_cal_fail(1000)(run, {})
        self.assertFalse(late.passed)
        self.assertIn("cal_fail", late.reason)

    def test_lock_before_cal_fail_counts_only_when_allowed(self):
        lines = [line(0.0, state=logic.POWER), line(4.5e-6, state=logic.ACQUIRE, band=7),
                 line(8e-6, state=logic.LOCKED, band=7, locked=1),
                 line(9e-6, state=logic.PRECHARGE, band=7, lol=1),
                 line(30e-6, state=logic.CAL_FAIL, band=7, cal_fail=1, lol=1)]
        run = logic.Run(0.0, None, None, logic.parse_probe("\n".join(lines), 0.0, 40e-6))
        self.assertTrue(logic.judge_cal_fail(1600, locks_allowed=True)(run, {}).passed)
        self.assertFalse(logic.judge_cal_fail(1600)(run, {}).passed)

    def test_same_search(self):
        self.assertTrue(logic.same_search(5, 5, [5]))
        self.assertTrue(logic.same_search(5, 4, [4, 5]))
        self.assertTrue(logic.same_search(4, 5, [4, 5]))
        self.assertFalse(logic.same_search(6, 5, [4, 5]))
        self.assertFalse(logic.same_search(4, 5, [5]))
        self.assertFalse(logic.same_search(None, 5, [5]))

    def test_write_near_a_bus_time(self):
        lines = [line(0.0, state=logic.LOCKED, locked=1), line(16.1e-6, state=logic.LOCKED, locked=1,
                                                               addr=logic.DIV, we=1),
                 line(16.125e-6, state=logic.LOCKED, locked=1, addr=logic.DIV, div_error=1)]
        trace = logic.parse_probe("\n".join(lines), 0.0, 20e-6)
        self.assertEqual(trace.write_near(logic.DIV, 16e-6).time, 16.1e-6)
        self.assertIsNone(trace.write_near(logic.DIV, 15e-6))
        self.assertIsNone(trace.write_near(logic.CTRL, 16e-6))


class Summary(unittest.TestCase):
    def verdicts(self):
        return {"cold": logic.Verdict(True, {}), "capped": logic.Verdict(True, {}),
                "steps": logic.Verdict(False, {}, "band")}

    def test_counts(self):
        failures, reached = logic.summary(["cold", "capped", "steps"], self.verdicts(),
                                          {"capped", "steps"})
        self.assertEqual((failures, reached), (1, 1))

    def test_missing_case_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.summary(["cold", "capped", "steps", "drift"], self.verdicts(), set())

    def test_case_line(self):
        text = logic.case_line("steps", logic.Verdict(False, {"bands": "2/3"}, "band"))
        self.assertEqual(text, "case steps fail bands=2/3 failed: band")
        self.assertNotIn(" = ", text)

    def test_reset_figure(self):
        self.assertEqual(logic.parse_reset("unknown_outputs = 0\n"), 0)
        self.assertEqual(logic.parse_reset("note\nunknown_outputs = 8\n"), 8)
        for text in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n"):
            with self.subTest(text=text), self.assertRaises(logic.BenchError):
                logic.parse_reset(text)

    def test_divide_codes(self):
        self.assertEqual([logic.divide_code(n) for n in range(12, 17)], [0, 2, 4, 6, 1])
        for n in range(12, 17):
            code = logic.divide_code(n)
            self.assertEqual(logic.divide_ratio(code & 1, code >> 1), n)
        with self.assertRaises(logic.BenchError):
            logic.divide_code(17)


class ParameterFiles(unittest.TestCase):
    ORIGIN = {"run": "model bench at tt", "file": "model_params.json", "sha256": "0" * 64}

    def test_origin_is_added(self):
        result = model_parameters.convert(parameters(), "tt", self.ORIGIN)
        self.assertEqual(result["made_by"]["script"], "scripts/model_parameters.py")
        self.assertEqual(result["made_by"]["run"], "model bench at tt")
        self.assertEqual(result["ring_v"], GRID)

    def test_wrong_corner_or_unreadable_parameters_fail(self):
        with self.assertRaises(SystemExit):
            model_parameters.convert(parameters(), "ss", self.ORIGIN)
        values = parameters()
        del values["lpf_r"]
        with self.assertRaises(SystemExit):
            model_parameters.convert(values, "tt", self.ORIGIN)

    def test_source_found_in_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "spec" / "model" / "tt" / "model_params.json"
            path.parent.mkdir(parents=True)
            path.write_text(json.dumps(parameters()))
            self.assertEqual(model_parameters.source_file(folder, "tt"), path)
            with self.assertRaises(SystemExit):
                model_parameters.source_file(folder, "ss")

    def test_bench_refuses_a_file_without_its_origin(self):
        with tempfile.TemporaryDirectory() as folder:
            original = logic.PARAMETERS
            try:
                logic.PARAMETERS = pathlib.Path(folder)
                (logic.PARAMETERS / "tt.json").write_text(json.dumps(parameters()))
                with self.assertRaises(logic.BenchError):
                    logic.load_parameters("tt")
                values = model_parameters.convert(parameters(), "tt", self.ORIGIN)
                (logic.PARAMETERS / "tt.json").write_text(json.dumps(values))
                self.assertEqual(logic.load_parameters("tt")["made_by"]["run"], "model bench at tt")
            finally:
                logic.PARAMETERS = original


if __name__ == "__main__":
    unittest.main()
