import json
import math
import pathlib
import tempfile
import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import noise, spice
from benchlib.wave import MeasurementError

CARRIER = 640e6


def flat(dbc, frequency):
    return numpy.full(frequency.size, 2 * 10 ** (dbc / 10))


class Integration(unittest.TestCase):
    def test_flat_phase_noise(self):
        frequency = noise.grid()
        expected = math.sqrt(2e-10 * (20e6 - 10e3)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(expected * 1e12, 15.724, places=3)
        ratio = noise.jitter(frequency, flat(-100, frequency), CARRIER) / expected
        self.assertAlmostEqual(ratio, 1, places=9)

    def test_power_law_is_exact(self):
        frequency = numpy.array([1e4, 1e5, 2e7])
        psd = 1e-3 / frequency ** 2
        self.assertAlmostEqual(noise.integrate(frequency, psd) / (1e-3 * (1 / 1e4 - 1 / 2e7)), 1, places=12)
        psd = 1e-9 / frequency
        self.assertAlmostEqual(noise.integrate(frequency, psd) / (1e-9 * math.log(2e3)), 1, places=12)

    def test_twice_the_psd_is_root_two_the_jitter(self):
        frequency = noise.grid()
        psd = 1e-6 / frequency ** 2 + 1e-13
        ratio = noise.jitter(frequency, 2 * psd, CARRIER) / noise.jitter(frequency, psd, CARRIER)
        self.assertAlmostEqual(ratio, math.sqrt(2), places=12)

    def test_only_the_band_counts(self):
        frequency = noise.grid(1e3, 1e8)
        psd = flat(-100, frequency)
        self.assertAlmostEqual(noise.jitter(frequency, psd, CARRIER) * 1e12, 15.724, places=3)

    def test_dbc(self):
        self.assertAlmostEqual(float(noise.dbc(numpy.array([2e-10]))[0]), -100, places=9)

    def test_quadrature(self):
        self.assertAlmostEqual(noise.quadrature([3.0, 4.0]), 5.0, places=12)
        self.assertAlmostEqual(noise.quadrature([4.0, 3.0]), 5.0, places=12)
        with self.assertRaises(MeasurementError):
            noise.quadrature([3.0, -4.0])
        with self.assertRaises(MeasurementError):
            noise.quadrature([])

    def test_garbled_spectra_fail(self):
        frequency = noise.grid()
        psd = flat(-100, frequency)
        for bad in (psd[:-1], numpy.where(frequency > 1e6, numpy.nan, psd), -psd):
            with self.assertRaises(MeasurementError):
                noise.integrate(frequency, bad)
        with self.assertRaises(MeasurementError):
            noise.integrate(frequency[::-1], psd)
        with self.assertRaises(MeasurementError):
            noise.jitter(noise.grid(1e5, 2e7), flat(-100, noise.grid(1e5, 2e7)), CARRIER)


class Spectra(unittest.TestCase):
    def test_white_floor_and_flicker_excess(self):
        sweep = numpy.logspace(3, 9, 61)
        psd = 4e-23 + 1e-17 / sweep
        target = noise.grid()
        white, excess = noise.split(sweep, psd, target)
        self.assertAlmostEqual(white / 4e-23, 1, places=3)
        # The floor read at 1 GHz still holds 1e-26 of flicker.
        numpy.testing.assert_allclose(excess, 1e-17 / target, rtol=5e-3, atol=1.5e-26)

    def test_sloped_top_or_short_sweep_fails(self):
        sweep = numpy.logspace(3, 9, 25)
        with self.assertRaises(MeasurementError):
            noise.split(sweep, 1e-12 / sweep, noise.grid())
        short = numpy.logspace(3, 8, 21)
        with self.assertRaises(MeasurementError):
            noise.split(short, numpy.full(short.size, 1e-23), noise.grid())

    def test_grid_must_be_covered(self):
        with self.assertRaises(MeasurementError):
            noise.on_grid(numpy.array([2e4, 1e8]), numpy.array([1.0, 1.0]), noise.grid())


def edge_train(kicks, shifts, period, settle=noise.SETTLE, series=16, stop=None):
    """Edges of twin rings whose shift steps by shifts[k] at kicks[k], garbled while settling."""
    stop = stop or kicks[-1] + 3 * period
    rows = []
    for s in range(series):
        times = numpy.arange(kicks[0] - 3 * period, stop, period) + s * period / series
        level = numpy.zeros(times.size)
        for kick, shift in zip(kicks, shifts):
            level += numpy.where(times > kick, shift, 0.0)
            moving = (times > kick) & (times < kick + settle * period)
            level += numpy.where(moving, 5 * shift * (-1) ** s, 0.0)
        rows.append(numpy.column_stack([times, level]))
    rows = numpy.vstack(rows)
    return rows[numpy.argsort(rows[:, 0])]


class ImpulseSensitivity(unittest.TestCase):
    period = 1 / CARRIER

    def test_known_steps_are_found(self):
        kicks, _, _ = noise.kick_schedule(10e-9, self.period)
        steps = 1e-12 * numpy.sin(numpy.arange(kicks.size)) + 0.2e-12
        found = noise.phase_steps(edge_train(kicks, steps, self.period), kicks, self.period)
        numpy.testing.assert_allclose(found, steps, atol=1e-18)

    def test_paired_shifts(self):
        second = numpy.arange(10) * self.period
        first = second + 3e-12
        shifts = noise.paired_shifts(numpy.delete(first, 4), second, self.period)
        self.assertEqual(shifts.shape, (9, 2))
        numpy.testing.assert_allclose(shifts[:, 1], 3e-12, atol=1e-20)

    def test_a_later_edge_is_a_phase_lag(self):
        # Ring a is kicked with +q, ring b with -q: their edges part by twice one ring's shift.
        h = noise.sensitivity(numpy.array([2e-12, -2e-12]), numpy.array([5e-15, -5e-15]), CARRIER)
        expected = -2 * math.pi * CARRIER * 1e-12 / 5e-15
        self.assertAlmostEqual(h[0] / expected, 1, places=12)
        self.assertAlmostEqual(h[1] / expected, 1, places=12)
        self.assertLess(h[0], 0)
        doubled = noise.sensitivity(numpy.array([2e-12]), numpy.array([10e-15]), CARRIER)
        self.assertAlmostEqual(doubled[0] / expected, 0.5, places=12)

    def test_schedule_covers_every_phase(self):
        times, charges, partners = noise.kick_schedule(0.0, self.period)
        single = numpy.abs(charges) == 1
        phases = numpy.sort(((times[single] / self.period) % 1) * noise.KICKS)
        numpy.testing.assert_allclose(phases, numpy.arange(noise.KICKS), atol=1e-9)
        double = numpy.nonzero(numpy.abs(charges) == 2)[0]
        self.assertEqual(double.size, noise.CHECKS)
        numpy.testing.assert_allclose(times[double] - times[partners[double]], 2 * self.period)
        self.assertGreater(numpy.min(numpy.diff(times)), (noise.SETTLE + 1) * self.period)
        self.assertEqual(set(numpy.sign(charges[:4])), {1.0, -1.0})

    def test_kick_phase(self):
        rising = numpy.arange(5) * self.period
        phase = noise.kick_phases(numpy.array([2.25 * self.period]), rising, self.period)
        self.assertAlmostEqual(float(phase[0]), math.pi / 2, places=9)
        with self.assertRaises(MeasurementError):
            noise.kick_phases(numpy.array([-1e-12]), rising, self.period)
        self.assertAlmostEqual(float(noise.middle_phase(0.1, 2 * math.pi - 0.1)), 0.0, places=12)

    def test_linearity(self):
        phases = numpy.linspace(0, 2 * math.pi, 20, endpoint=False)
        h = numpy.sin(phases) + 0.5
        charges = numpy.ones(20)
        partners = -numpy.ones(20, dtype=int)
        for extra in (1.0, 1.1, 0.8):
            all_h = numpy.append(h, h[3] * extra)
            all_phases = numpy.append(phases, phases[3])
            all_charges = numpy.append(charges, 2.0)
            all_partners = numpy.append(partners, 3)
            expected = abs(h[3] * extra - h[3]) / numpy.max(numpy.abs(h)) * 100
            self.assertAlmostEqual(noise.linearity_pct(all_phases, all_h, all_charges, all_partners),
                                   expected, places=9)
        with self.assertRaises(MeasurementError):
            noise.linearity_pct(phases, h, charges, partners)


class RingPhaseNoise(unittest.TestCase):
    frequency = noise.grid()

    def test_constant_sensitivity(self):
        kick = numpy.linspace(0, 2 * math.pi, 20, endpoint=False)
        bias = numpy.linspace(0, 2 * math.pi, 32, endpoint=False)
        excess = numpy.outer(numpy.ones(32), 1e-17 / self.frequency)
        psd = noise.ring_phase_psd(self.frequency, kick, numpy.full(20, 1e12), bias,
                                   numpy.full(32, 4e-23), excess)
        expected = 8 * 1e24 * (4e-23 + 1e-17 / self.frequency) / (2 * math.pi * self.frequency) ** 2
        numpy.testing.assert_allclose(psd, expected, rtol=1e-9)

    def test_flicker_needs_a_mean_sensitivity(self):
        kick = numpy.linspace(0, 2 * math.pi, 120, endpoint=False)
        bias = numpy.linspace(0, 2 * math.pi, 32, endpoint=False)
        excess = numpy.outer(numpy.ones(32), 1e-17 / self.frequency)
        odd = noise.ring_phase_psd(self.frequency, kick, 1e12 * numpy.sin(kick), bias,
                                   numpy.zeros(32), excess)
        self.assertLess(numpy.max(odd * (2 * math.pi * self.frequency) ** 2), 1e-6 * 8 * 1e24 * 1e-17 / 1e4)
        white = noise.ring_phase_psd(self.frequency, kick, 1e12 * numpy.sin(kick), bias,
                                     numpy.full(32, 4e-23), 0 * excess)
        numpy.testing.assert_allclose(white * (2 * math.pi * self.frequency) ** 2, 8 * 0.5 * 1e24 * 4e-23,
                                      rtol=2e-3)

    def test_negative_noise_fails(self):
        kick = numpy.linspace(0, 2 * math.pi, 20, endpoint=False)
        bias = numpy.linspace(0, 2 * math.pi, 4, endpoint=False)
        with self.assertRaises(MeasurementError):
            noise.ring_phase_psd(self.frequency, kick, numpy.ones(20), bias,
                                 numpy.array([1.0, -1.0, 1.0, 1.0]), numpy.zeros((4, self.frequency.size)))
        with self.assertRaises(MeasurementError):
            noise.ring_phase_psd(self.frequency, kick, numpy.ones(20), bias, numpy.ones(4),
                                 numpy.zeros((3, self.frequency.size)))


class EdgeTiming(unittest.TestCase):
    def test_edge_jitter(self):
        frequency = noise.grid()
        psd = noise.edge_jitter(4e-24, numpy.zeros(frequency.size), 50e-12, 100e-6, 40e6)
        variance = 4e-24 * 50e-12 / 2 / 100e-6 ** 2
        numpy.testing.assert_allclose(psd, 2 * variance / 40e6, rtol=1e-12)
        stronger = noise.edge_jitter(4e-24, numpy.zeros(frequency.size), 50e-12, 200e-6, 40e6)
        numpy.testing.assert_allclose(stronger, psd / 4, rtol=1e-12)
        slow = noise.edge_jitter(0.0, 1e-17 / frequency, 50e-12, 100e-6, 40e6)
        numpy.testing.assert_allclose(slow, 1e-17 / frequency * (50e-12 / 100e-6) ** 2, rtol=1e-12)
        with self.assertRaises(MeasurementError):
            noise.edge_jitter(4e-24, numpy.zeros(3), 50e-12, 0.0, 40e6)

    def test_crossing_direction_and_order(self):
        time = numpy.linspace(0, 4e-9, 401)
        value = numpy.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0)
        self.assertAlmostEqual(noise.crossing(time, value, 0, 4e-9, 0.9, +1), 1.005e-9, places=15)
        self.assertAlmostEqual(noise.crossing(time, value, 0, 4e-9, 0.9, -1), 2.995e-9, places=15)
        self.assertAlmostEqual(noise.crossing(time, value, 0, 4e-9, 0.9), 2.995e-9, places=15)
        self.assertAlmostEqual(noise.crossing(time, value, 0, 4e-9, 0.9, first=True), 1.005e-9, places=15)
        self.assertIsNone(noise.crossing(time, value, 1.5e-9, 2.5e-9, 0.9))

    def test_critical_path_takes_the_controlling_input(self):
        time = numpy.linspace(0, 3e-9, 3001)

        def edge(at, rising):
            ramp = numpy.clip((time - at) / 40e-12, 0, 1) * 1.8
            return ramp if rising else 1.8 - ramp

        # out falls after the later of a and c rises; b falls last but cannot pull out down
        for first, second in ((1.0e-9, 1.1e-9), (1.1e-9, 1.0e-9)):
            waves = {"in": edge(0.9e-9, False), "a": edge(first, True), "b": edge(1.2e-9, False),
                     "c": edge(second, True), "out": edge(1.3e-9, False)}
            drivers = {"out": {"a", "b", "c"}, "a": {"in"}}
            path = noise.critical_path(drivers, waves, time, "out", 1.32e-9)
            self.assertEqual(path[1][0], "c" if second > first else "a")
            self.assertAlmostEqual(path[1][1], max(first, second) + 20e-12, delta=1.5e-12)
        waves = {"in": edge(0.9e-9, False), "a": edge(1.0e-9, True), "out": edge(1.3e-9, False)}
        path = noise.critical_path({"out": {"a"}, "a": {"in"}}, waves, time, "out", 1.32e-9)
        self.assertEqual([node for node, _ in path], ["out", "a", "in"])
        with self.assertRaises(MeasurementError):
            noise.critical_path({}, waves, time, "missing", 1e-9)

    def test_critical_path_passes_over_a_holding_latch_and_sees_a_late_sample(self):
        # 20 ps samples: in the interval where "out" falls, "a" rises, and its interpolated
        # crossing lands 5 ps after out's; "hold" wiggles 40 mV about its own middle
        time = numpy.round(numpy.arange(0, 3e-9, 20e-12), 15)
        out = numpy.where(time < 1.29e-9, 1.8, 0.0)
        a = numpy.where(time < 1.29e-9, 0.0, numpy.where(time < 1.31e-9, 1.2, 1.8))
        hold = 1.7 + 0.04 * (time > 1.25e-9)
        waves = {"out": out, "a": a, "hold": hold}
        path = noise.critical_path({"out": {"a", "hold"}}, waves, time, "out", 1.29e-9)
        self.assertEqual([node for node, _ in path], ["out", "a"])
        self.assertAlmostEqual(path[1][1], 1.295e-9, delta=1e-15)


NETLIST = """* cells
.subckt chain vdd vss in out
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ inverter
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xtn mid ck out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pass gate
Xtp mid ckb out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn2 stack out vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
Xc out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends chain
"""


class Netlists(unittest.TestCase):
    def test_drivers_through_a_pass_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            path.write_text(NETLIST)
            cells = noise.read_cells(path)
        self.assertEqual(cells["chain"][0], ["vdd", "vss", "in", "out"])
        self.assertEqual(len(cells["chain"][1]), 6)
        devices = noise.flatten(cells, {"x1": ("chain", ["vdd", "0", "a", "y"])})
        drivers, owners = noise.drivers_of(devices)
        self.assertEqual(drivers["y"], {"a", "x1.ck", "x1.ckb"})
        self.assertEqual(drivers["x1.mid"], drivers["y"])
        self.assertEqual(owners["y"], {"x1"})
        self.assertEqual(noise.gate_nodes(devices), ["a", "x1.ck", "x1.ckb", "y"])
        with self.assertRaises(MeasurementError):
            noise.flatten(cells, {"x1": ("chain", ["vdd", "0", "a"])})
        with self.assertRaises(MeasurementError):
            noise.flatten(cells, {"x1": ("other", ["vdd"])})

    def test_thick_oxide_switch_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            thick = NETLIST.replace("Xn2 stack out vss vss sky130_fd_pr__nfet_01v8",
                                    "Xn2 stack out vss vss sky130_fd_pr__nfet_g5v0d10v5")
            path.write_text(thick.replace("chain", "cp"))
            self.assertEqual(noise.thick_oxide(noise.read_cells(path)), ["cp"])
            path.write_text(NETLIST.replace("chain", "cp"))
            self.assertEqual(noise.thick_oxide(noise.read_cells(path)), [])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-09

 1\t1.0e+04
\t1.0e-09
"""


class Tables(unittest.TestCase):
    def test_raw_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "noise.raw"
            path.write_text(RAW)
            data = noise.read_raw(path)
            numpy.testing.assert_allclose(data["frequency"], [1e3, 1e4])
            numpy.testing.assert_allclose(data["onoise_spectrum"], [2e-9, 1e-9])
            path.write_text(RAW.replace("\t1.0e-09\n", ""))
            with self.assertRaises(spice.SimulationError):
                noise.read_raw(path)
            path.write_text(RAW.replace("2.0e-09", "two"))
            with self.assertRaises(spice.SimulationError):
                noise.read_raw(path)
            with self.assertRaises(spice.SimulationError):
                noise.read_raw(pathlib.Path(folder) / "missing.raw")

    def test_device_noise_leaves_out_bench_resistors(self):
        one = numpy.ones(3)
        data = {"frequency": one, "onoise_spectrum": 5 * one,
                "onoise.m.xreg.xp1.msky130_fd_pr__pfet_01v8_lvt": 3 * one,
                "onoise.m.xreg.xp1.msky130_fd_pr__pfet_01v8_lvt.id": 3 * one,
                "onoise_r.xload0.x0.rbody": 2 * one, "onoise_r.xload0.x0.rbody_thermal": 2 * one,
                "onoise_rvctrl": 1 * one, "onoise_rvctrl_thermal": 1 * one}
        numpy.testing.assert_allclose(noise.device_noise(data, ("xreg.",)), (25 - 4 - 1) * one)
        data["onoise.m.xother.xn.msky130_fd_pr__nfet_01v8"] = one
        with self.assertRaises(spice.SimulationError):
            noise.device_noise(data, ("xreg.",))
        with self.assertRaises(spice.SimulationError):
            noise.device_noise({"frequency": one}, ("xreg.",))


class Budget(unittest.TestCase):
    def test_missing_or_garbled_parameters_fail(self):
        params = {"band": 5, "vctrl": 1.0, "vs": 0.98, "kvs": 1.6e9, "pfd_reset": 330e-12}
        for key in params:
            partial = {k: v for k, v in params.items() if k != key}
            with self.assertRaises(MeasurementError):
                noise.budget(None, partial, None)
        with self.assertRaises(MeasurementError):
            noise.budget(None, {**params, "vs": float("nan")}, None)

    def test_saved_budget(self):
        frequency = noise.grid()
        result = {"basis": noise.BASIS, "corner": "tt", "frequency_hz": frequency.tolist(),
                  "dbc": {"ring": noise.dbc(flat(-100, frequency)).tolist()}, "jitter_ps": {"ring": 15.7},
                  "total_ps": 15.7, "carrier_hz": CARRIER}
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "noise_budget.json"
            noise.save(result, path)
            self.assertEqual(noise.load(path)["corner"], "tt")
            path.write_text(json.dumps({**result, "dbc": {"ring": [1.0, 2.0]}}))
            with self.assertRaises(MeasurementError):
                noise.load(path)
            path.write_text(json.dumps({k: v for k, v in result.items() if k != "total_ps"}))
            with self.assertRaises(MeasurementError):
                noise.load(path)
            path.write_text("{ not json")
            with self.assertRaises(MeasurementError):
                noise.load(path)
            with self.assertRaises(MeasurementError):
                noise.load(pathlib.Path(folder) / "missing.json")



class RingCopy(unittest.TestCase):
    def test_copies_share_the_supplies_and_vs(self):
        text = noise.ring_copy("_a", "0 0 1e-9 1e-6")
        buffers = [line.split() for line in text.splitlines() if line.startswith("xbuffer")]
        self.assertEqual(len(buffers), 8)
        for words in buffers:
            self.assertEqual(words[1:4], ["vdd", "0", "vs"])
            self.assertTrue(words[5].endswith("_a"))
        self.assertIn("xring_a vs 0 band0 band1 band2 kick", text)


if __name__ == "__main__":
    unittest.main()
