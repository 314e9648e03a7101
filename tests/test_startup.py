import pathlib
import tempfile
import unittest
from unittest import mock

import numpy

from tests import context  # noqa: F401
import startup
from benchlib.wave import MeasurementError


class Lowest(unittest.TestCase):
    def test_picks_the_slowest_case_in_any_order(self):
        self.assertEqual(startup.lowest({"band0": 420e6, "band7": 700e6, "latched": 380e6}),
                         (380e6, "latched"))
        self.assertEqual(startup.lowest({"latched": 700e6, "band7": 380e6, "band0": 420e6}),
                         (380e6, "band7"))
        self.assertEqual(startup.lowest({"band7": 700e6, "latched": 420e6, "band0": 380e6}),
                         (380e6, "band0"))

    def test_dead_ring_wins(self):
        self.assertEqual(startup.lowest({"band0": 420e6, "band7": 0.0, "latched": 380e6}), (0.0, "band7"))

    def test_missing_case_raises(self):
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": 420e6, "band7": 700e6})
        with self.assertRaises(MeasurementError):
            startup.lowest({})

    def test_garbled_value_raises(self):
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": 420e6, "band7": numpy.nan, "latched": 380e6})
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": -1.0, "band7": 700e6, "latched": 380e6})


class Slowest(unittest.TestCase):
    """Sines that rise through 0.9 V at whole periods, with stalls from trough to trough."""

    @staticmethod
    def sine(frequency, end=1e-6, gap=None):
        t = numpy.linspace(0.0, end, int(round(end / 5e-12)) + 1)
        v = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * t + 0.3)
        if gap is not None:
            v[(t >= gap[0]) & (t <= gap[1])] = 0.0
        return t, v

    def test_steady_ring(self):
        t, v = self.sine(500e6)
        self.assertAlmostEqual(startup.slowest(t, v, 0.9, 100e-9, 900e-9) / 500e6, 1.0, places=6)

    def test_stall_loses_its_cycles(self):
        # 15 cycles lost from trough to trough inside the third 100 ns segment
        t, v = self.sine(500e6, gap=(331.4045e-9, 361.4045e-9))
        self.assertAlmostEqual(startup.slowest(t, v, 0.9, 100e-9, 900e-9) / 350e6, 1.0, places=6)
        self.assertAlmostEqual(startup.slowest(t, v, 0.9, 400e-9, 900e-9) / 500e6, 1.0, places=6)

    def test_stall_across_a_segment_boundary_still_counts(self):
        t, v = self.sine(500e6, gap=(281.4045e-9, 321.4045e-9))
        self.assertAlmostEqual(startup.slowest(t, v, 0.9, 100e-9, 900e-9) / 400e6, 1.0, places=6)

    def test_dead_ring_reads_zero(self):
        t = numpy.linspace(0.0, 1e-6, 1001)
        self.assertEqual(startup.slowest(t, numpy.full_like(t, 0.3), 0.9, 100e-9, 900e-9), 0.0)

    def test_slow_stretch_wins_wherever_it_lies(self):
        for first, second in ((400e6, 600e6), (600e6, 400e6)):
            t1, v1 = self.sine(first, 500e-9)
            t2, v2 = self.sine(second, 500e-9)
            t = numpy.concatenate((t1, t2[1:] + 500e-9))
            v = numpy.concatenate((v1, v2[1:]))
            self.assertAlmostEqual(startup.slowest(t, v, 0.9, 0.0, 1e-6) / 400e6, 1.0, places=6)

    def test_span_outside_short_or_garbled_wave_raises(self):
        t, v = self.sine(500e6)
        for start, stop in ((100e-9, 2e-6), (500e-9, 400e-9), (100e-9, 150e-9)):
            with self.assertRaises(MeasurementError):
                startup.slowest(t, v, 0.9, start, stop)
        v = v.copy()
        v[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            startup.slowest(t, v, 0.9, 100e-9, 900e-9)


class Steps(unittest.TestCase):
    def test_fine_coarse_fine(self):
        lines = startup.steps(1.5e-6, 2.5e-6)
        stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when")]
        self.assertAlmostEqual(stops[0], 1.5e-6 + startup.START, places=15)
        self.assertAlmostEqual(stops[1], 2.5e-6 - startup.WINDOW - startup.SETTLE, places=15)
        options = [line for line in lines if line.startswith("option")]
        self.assertEqual(options, [f"option {startup.COARSE}", f"option {startup.FINE}"])
        self.assertEqual(lines.count("resume"), 2)
        self.assertLess(lines.index(f"option {startup.COARSE}"), lines.index(f"option {startup.FINE}"))
        # each stop is removed before the run goes on, or it would stop again at once
        self.assertLess(lines.index("delete all"), lines.index("resume"))

    def test_window_is_on_fine_steps(self):
        self.assertIn("trtol=7", startup.FINE)
        self.assertIn("bypass=0", startup.FINE)
        # the window is read with trapezoidal steps, whatever the coarse span used
        self.assertIn("method=trap", startup.FINE)

    def test_run_too_short_for_a_coarse_span_raises(self):
        with self.assertRaises(MeasurementError):
            startup.steps(1.5e-6, 1.5e-6 + startup.START + startup.SETTLE + startup.WINDOW)


class Deck(unittest.TestCase):
    def test_kick_falls_after_the_power_up_interval(self):
        body, rise, fall, stop = startup.deck(1.8, 0, False, 0.99)
        self.assertEqual(rise, 0.0)
        self.assertAlmostEqual(fall, 1.5e-6, places=15)
        self.assertAlmostEqual(stop, 2.5e-6, places=15)
        self.assertIn(" uic", body)
        self.assertNotIn(".ic ", body)

    def test_no_save_and_no_breakpoint_after_the_kick(self):
        for latched in (False, True):
            body, rise, fall, stop = startup.deck(1.8, 0, latched, 0.99)
            self.assertNotIn(".save", body)
            for line in body.splitlines():
                if "pwl(" in line:
                    words = line[line.index("(") + 1:line.index(")")].split()
                    times = [float(x[:-1]) * 1e-12 if x.endswith("p") else float(x) for x in words[0::2]]
                    self.assertLessEqual(max(times), fall + startup.START)

    def test_latched_case_starts_from_the_pattern(self):
        body, rise, fall, stop = startup.deck(1.8, 0, True, 1.0)
        self.assertAlmostEqual(fall - rise, 1.5e-6, places=15)
        self.assertNotIn(" uic", body)
        line = next(line for line in body.splitlines() if line.startswith(".ic "))
        levels = dict(item.split("=") for item in line.split()[1:])
        # stage k of ring x equals stage k of ring y
        for x, y in (("p0", "p4"), ("p5", "p1"), ("p2", "p6"), ("p7", "p3")):
            self.assertEqual(levels[f"v({x})"], levels[f"v({y})"])
        self.assertNotEqual(levels["v(p0)"], levels["v(p5)"])


class RunCase(unittest.TestCase):
    """run_case on written waveforms, with the simulator replaced by a known square wave."""

    env = mock.Mock(vdd=1.8)

    @staticmethod
    def square(end, frequency):
        t = numpy.arange(0.0, end, 1 / frequency / 40)
        t = numpy.append(t, float(f"{end:.12e}"))  # the end as ngspice writes it
        v = numpy.where((t * frequency) % 1 < 0.5, 0.0, 1.8)
        return {"time": t, "v(out0)": v, "v(vs)": t * 0, "v(vctrl)": t * 0}

    def test_end_rounded_below_the_sum_is_read(self):
        # 1.5 us + 300 ns is 1.8000000000000001e-06, written as 1.800000000000e-06
        stop = startup.POWER_UP + 300e-9
        self.assertLess(float(f"{stop:.12e}"), stop)
        with mock.patch.object(startup, "RUN", 300e-9), \
                mock.patch.object(startup.spice, "run", return_value=self.square(stop, 500e6)):
            frequency, survival, before = startup.run_case(self.env, "band0")
        self.assertAlmostEqual(frequency / 500e6, 1.0, places=3)
        self.assertAlmostEqual(survival / 500e6, 1.0, delta=0.02)  # one cycle in a 105 ns segment
        self.assertIsNone(before)

    def test_a_run_that_stops_early_fails(self):
        stop = startup.POWER_UP + startup.RUN / 2
        with mock.patch.object(startup.spice, "run", return_value=self.square(stop, 500e6)):
            with self.assertRaises(MeasurementError):
                startup.run_case(self.env, "band0")

    def test_the_deck_gets_the_step_control(self):
        stop = startup.POWER_UP + startup.RUN
        with mock.patch.object(startup.spice, "run", return_value=self.square(stop, 500e6)) as run:
            startup.run_case(self.env, "band7")
        commands = run.call_args.kwargs["commands"]
        self.assertEqual(commands, startup.steps(startup.POWER_UP, stop))


class Run(unittest.TestCase):
    """spice.run in spans, with ngspice replaced by a stub that writes a log and a table."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.env = mock.Mock(folder=pathlib.Path(self.folder.name))
        self.env.includes.return_value = "* includes"

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, log, table, code=0):
        def call(arguments, cwd, stdout, stderr):
            stdout.write(log)
            if table is not None:
                (pathlib.Path(cwd) / "data.txt").write_text(table)
            return code
        return call

    TABLE = " time v(out0)\n 0.0 0.0\n 1e-9 1.8\n 2e-9 0.0\n"

    def test_commands_replace_the_run_and_the_table_is_read(self):
        with mock.patch.object(startup.spice.subprocess, "call", side_effect=self.fake("ok\n", self.TABLE)):
            data = startup.spice.run(self.env, "case", "R1 a 0 1k", ["v(out0)"], core=False,
                                         commands=["run", "resume"])
        numpy.testing.assert_allclose(data["v(out0)"], [0.0, 1.8, 0.0])
        deck = (pathlib.Path(self.folder.name) / "case" / "deck.sp").read_text().splitlines()
        self.assertEqual(deck[deck.index("option numdgt=12") + 1:deck.index("option numdgt=12") + 3],
                         ["run", "resume"])
        self.assertTrue((pathlib.Path(self.folder.name) / "case" / ".spiceinit").read_text()
                        .count("num_threads=1"))

    def test_error_in_the_log_fails_even_with_exit_zero(self):
        with mock.patch.object(startup.spice.subprocess, "call",
                               side_effect=self.fake("doAnalyses: TRAN:  Timestep too small\n", self.TABLE)):
            with self.assertRaises(startup.spice.SimulationError):
                startup.spice.run(self.env, "case", "", ["v(out0)"], core=False)

    def test_exit_code_or_missing_table_fails(self):
        with mock.patch.object(startup.spice.subprocess, "call", side_effect=self.fake("", self.TABLE, code=1)):
            with self.assertRaises(startup.spice.SimulationError):
                startup.spice.run(self.env, "case", "", ["v(out0)"], core=False)
        with mock.patch.object(startup.spice.subprocess, "call", side_effect=self.fake("", None)):
            with self.assertRaises(startup.spice.SimulationError):
                startup.spice.run(self.env, "case", "", ["v(out0)"], core=False)


if __name__ == "__main__":
    unittest.main()
