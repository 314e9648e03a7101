import math
import types
import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import characterise, wave

VDD = 1.8


def ramp(t, edges, vdd=VDD, edge=100e-12):
    """Rising then falling trapezoid edges: edges is a list of (rise, fall) times."""
    v = numpy.zeros_like(t)
    for rise, fall in edges:
        v += numpy.clip((t - rise) / edge, 0, 1) * vdd
        v -= numpy.clip((t - fall) / edge, 0, 1) * vdd
    return v


class Trims(unittest.TestCase):
    def currents(self):
        return {"code0": (15e-6, 15.3e-6), "code1": (20e-6, 20.4e-6),
                "code2": (25e-6, 25.5e-6), "code3": (30e-6, 30.6e-6)}

    def test_ratios_to_the_reset_code(self):
        numpy.testing.assert_allclose(characterise.trim_ratios(self.currents()), [0.75, 1, 1.25, 1.5])

    def test_missing_or_dead_code_raises(self):
        currents = self.currents()
        del currents["code2"]
        with self.assertRaises(wave.MeasurementError):
            characterise.trim_ratios(currents)
        currents = self.currents()
        currents["code1"] = (0.0, 20e-6)
        with self.assertRaises(wave.MeasurementError):
            characterise.trim_ratios(currents)


class Sensitivities(unittest.TestCase):
    def test_relative_slope(self):
        self.assertAlmostEqual(characterise.relative_slope(19.9e-6, 20.1e-6, 0.02), 0.25, places=12)
        self.assertAlmostEqual(characterise.relative_slope(20.1e-6, 19.9e-6, 0.02), -0.25, places=12)

    def test_delay_sensitivity_sign(self):
        self.assertAlmostEqual(characterise.sensitivity(430e-12, 410e-12, 0.02), -0.5e-9, places=18)
        self.assertAlmostEqual(characterise.sensitivity(410e-12, 430e-12, 0.02), 0.5e-9, places=18)

    def test_garbled_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            characterise.relative_slope(0.0, 20e-6, 0.02)
        with self.assertRaises(wave.MeasurementError):
            characterise.sensitivity(float("nan"), 1e-12)
        with self.assertRaises(wave.MeasurementError):
            characterise.sensitivity(1e-12, 2e-12, 0.0)


class DetectorTiming(unittest.TestCase):
    def setUp(self):
        self.t = numpy.arange(0, 4001) * 1e-12
        self.leading = ramp(self.t, [(1.2e-9, 5e-9)])     # crosses half at 1.25 ns
        self.trailing = ramp(self.t, [(2.7e-9, 5e-9)])    # crosses half at 2.75 ns
        self.current = numpy.where(self.t >= 1.65e-9, 20e-6, 0.0)
        self.lead_gate = (VDD - ramp(self.t, [(1.45e-9, 3.45e-9)]), False)
        self.trail_gate = (ramp(self.t, [(3.05e-9, 3.45e-9)]), True)

    def timing(self, current=None, leading=None, trailing=None):
        return characterise.detector_timing(
            self.t, self.leading if leading is None else leading,
            self.trailing if trailing is None else trailing,
            self.current if current is None else current,
            self.lead_gate, self.trail_gate, VDD / 2, VDD)

    def test_known_delay_and_overlap(self):
        result = self.timing()
        self.assertAlmostEqual(result["delay"] * 1e12, 400, delta=1)
        self.assertAlmostEqual(result["overlap"] * 1e12, 400, delta=1)
        self.assertAlmostEqual(result["current"] / 20e-6, 1, places=6)

    def test_injection_of_no_net_charge_leaves_the_delay(self):
        spike = numpy.where((self.t >= 1.66e-9) & (self.t < 1.68e-9), 30e-6, 0.0)
        spike -= numpy.where((self.t >= 1.68e-9) & (self.t < 1.70e-9), 30e-6, 0.0)
        self.assertAlmostEqual(self.timing(self.current + spike)["delay"] * 1e12, 400, delta=1)

    def test_twice_the_current_keeps_the_delay(self):
        self.assertAlmostEqual(self.timing(2 * self.current)["delay"] * 1e12, 400, delta=1)

    def test_later_current_is_a_longer_delay(self):
        later = numpy.where(self.t >= 1.75e-9, 20e-6, 0.0)
        self.assertAlmostEqual(self.timing(later)["delay"] * 1e12, 500, delta=1)

    def test_swapped_inputs_or_wrong_current_raise(self):
        with self.assertRaises(wave.MeasurementError):
            self.timing(leading=self.trailing, trailing=self.leading)
        with self.assertRaises(wave.MeasurementError):
            self.timing(-self.current)
        with self.assertRaises(wave.MeasurementError):
            self.timing(self.current * numpy.clip(self.t / 3e-9, 0, 1))


class NearLock(unittest.TestCase):
    """Static offset of the detector and pump from the event charges of two copies."""
    gain, offset = 20e-6, 5e-12

    def copy(self, lag, first=-6e-15, drift=0.0):
        charge = self.gain * (lag - self.offset)
        return [lag] * 3, [charge + first, charge + drift, charge]

    def test_known_offset_and_gain(self):
        offset, gain = characterise.lock_offset(self.copy(-40e-12), self.copy(40e-12))
        self.assertAlmostEqual(offset * 1e12, 5, places=6)
        self.assertAlmostEqual(gain / 20e-6, 1, places=6)

    def test_negative_offset(self):
        self.offset = -12e-12
        offset, _ = characterise.lock_offset(self.copy(-40e-12), self.copy(40e-12))
        self.assertAlmostEqual(offset * 1e12, -12, places=6)

    def test_copies_in_the_wrong_order_or_sign_raise(self):
        with self.assertRaises(wave.MeasurementError):
            characterise.lock_offset(self.copy(40e-12), self.copy(-40e-12))
        self.gain = -20e-6
        with self.assertRaises(wave.MeasurementError):
            characterise.lock_offset(self.copy(-40e-12), self.copy(40e-12))

    def test_unsettled_or_short_copies_raise(self):
        with self.assertRaises(wave.MeasurementError):
            characterise.lock_offset(self.copy(-40e-12, drift=0.2e-15), self.copy(40e-12))
        with self.assertRaises(wave.MeasurementError):
            characterise.lock_offset(([-40e-12] * 2, [0.0, 0.0]), self.copy(40e-12))

    def test_event_charges_of_known_pulses(self):
        t = numpy.arange(0, 40001) * 1e-12
        window = 12.5e-9
        fb_edges = numpy.array([2e-9, 14.5e-9, 27e-9])
        ref = ramp(t, [(e - 20e-12 - 50e-12, e - 20e-12 + 6e-9) for e in fb_edges])
        fb = ramp(t, [(e - 50e-12, e + 6e-9) for e in fb_edges])
        # 10 uA for 300 ps after each fb edge: 3 fC an event
        current = numpy.zeros_like(t)
        for e in fb_edges:
            current[(t >= e) & (t < e + 300e-12)] = 10e-6
        lags, charges = characterise.event_charges(t, ref, fb, current, VDD / 2, window)
        numpy.testing.assert_allclose(lags * 1e12, [20, 20, 20], atol=0.5)
        numpy.testing.assert_allclose(charges * 1e15, [3, 3, 3], atol=0.05)
        with self.assertRaises(wave.MeasurementError):
            characterise.event_charges(t, ref, numpy.zeros_like(t), current, VDD / 2, window)

    def test_calibrated_delay_puts_the_model_on_the_offset(self):
        reference, reset, up, dn = 470e-12, 330e-12, 20e-6, 20.6e-6
        for offset in (1e-12, -30e-12):
            fb_delay = characterise.calibrated_fb_delay(reference, reset, up, dn, offset)
            # the model's charge at fb - ref = lag, with fb lagging: up from ref + reference to
            # the clear, dn from fb + fb_delay to the clear
            lag = offset
            clear = max(lag + fb_delay, reference) + reset
            charge = up * (clear - reference) - dn * (clear - lag - fb_delay)
            self.assertAlmostEqual(charge / (up * 1e-12), 0, places=6)
        with self.assertRaises(wave.MeasurementError):
            characterise.calibrated_fb_delay(reference, reset, up, 0.0, 0.0)


class FilterValues(unittest.TestCase):
    def test_known_filter(self):
        r, c1, c2, omega = 4.7e3, 160e-12, 5.3e-12, 2 * math.pi * 100e3
        values = characterise.filter_values(omega, -1j * omega * c2, -1j * omega * c1,
                                            -(1 / r + 1j * omega * c2))
        numpy.testing.assert_allclose(values, (r, c1, c2), rtol=1e-12)

    def test_wrong_sign_raises(self):
        omega = 2 * math.pi * 100e3
        with self.assertRaises(wave.MeasurementError):
            characterise.filter_values(omega, 1j * omega * 5e-12, -1j * omega * 160e-12, -1 / 4.7e3)
        with self.assertRaises(wave.MeasurementError):
            characterise.filter_values(omega, -1j * omega * 5e-12, -1j * omega * 160e-12, 1 / 4.7e3)


class Hold(unittest.TestCase):
    lpf = (4.7e3, 160e-12, 5.3e-12)
    known = {"start": 0.3e-6, "slew": 1.5e6, "r_c1": 900.0, "r_vctrl": 6000.0, "target": 0.9846}

    def synthetic(self):
        t = numpy.linspace(0, 1.75e-6, 900)
        values = self.known
        vctrl, c1 = characterise.hold_response(t, values["start"], values["slew"], values["r_c1"],
                                               values["r_vctrl"], values["target"], *self.lpf)
        return t, vctrl, c1

    def test_response_ends_at_the_target(self):
        vctrl, c1 = characterise.hold_response([0.0, 0.2e-6, 10e-6], 0.2e-6, 2e6, 700, 4000, 0.99,
                                               *self.lpf)
        numpy.testing.assert_allclose([vctrl[0], vctrl[1], c1[1]], 0, atol=1e-12)
        numpy.testing.assert_allclose([vctrl[2], c1[2]], 0.99, atol=1e-9)

    def test_slew_then_single_time_constant(self):
        # With R shorted, both capacitors move at the slew until 2 (1 - c1) / 700 falls to the
        # slew current, and then charge together through both resistances.
        total = 165.3e-12
        gap = 1e6 * total * 350
        knee = 0.2e-6 + (1 - gap) / 1e6
        t = numpy.array([0.5e-6, knee + 0.1e-6])
        _, c1 = characterise.hold_response(t, 0.2e-6, 1e6, 700, 700, 1.0, 1e-3, 160e-12, 5.3e-12)
        self.assertAlmostEqual(c1[0], 0.3, places=9)
        self.assertAlmostEqual(c1[1], 1 - gap * math.exp(-0.1e-6 / (350 * total)), places=6)

    def test_fit_finds_known_values(self):
        fit = characterise.fit_hold(*self.synthetic(), *self.lpf)
        self.assertAlmostEqual(fit["hold_slew"] / self.known["slew"], 1, delta=0.01)
        self.assertAlmostEqual(fit["hold_start"] * 1e9, self.known["start"] * 1e9, delta=5)
        self.assertAlmostEqual(fit["hold_r_c1"] / self.known["r_c1"], 1, delta=0.05)
        self.assertAlmostEqual(fit["hold_r_vctrl"] / self.known["r_vctrl"], 1, delta=0.05)
        self.assertAlmostEqual(fit["target"], self.known["target"], delta=1e-4)

    def test_fit_tells_the_resistances_apart(self):
        t, vctrl, c1 = self.synthetic()
        swapped = characterise.hold_response(t, self.known["start"], self.known["slew"],
                                             self.known["r_vctrl"], self.known["r_c1"],
                                             self.known["target"], *self.lpf)
        fit = characterise.fit_hold(t, *swapped, *self.lpf)
        self.assertAlmostEqual(fit["hold_r_c1"] / self.known["r_vctrl"], 1, delta=0.05)
        self.assertAlmostEqual(fit["hold_r_vctrl"] / self.known["r_c1"], 1, delta=0.05)

    def test_vctrl_through_r_alone(self):
        # vctrl's own resistance is barely seen here, and the fit must stay in its range.
        t = numpy.linspace(0, 1.75e-6, 900)
        vctrl, c1 = characterise.hold_response(t, 0.3e-6, 1.5e6, 900, 1e12, 0.9846, *self.lpf)
        fit = characterise.fit_hold(t, vctrl, c1, *self.lpf)
        self.assertAlmostEqual(fit["hold_r_c1"] / 900, 1, delta=0.05)
        self.assertGreater(fit["hold_r_vctrl"], 1e5)
        self.assertLessEqual(fit["hold_r_vctrl"], characterise.HOLD_RESISTANCE[1])
        model, _ = characterise.hold_response(t, fit["hold_start"], fit["hold_slew"], fit["hold_r_c1"],
                                              fit["hold_r_vctrl"], fit["target"], *self.lpf)
        numpy.testing.assert_allclose(model, vctrl, atol=1e-4)

    def test_undriven_or_garbled_hold_raises(self):
        t, vctrl, c1 = self.synthetic()
        cases = {"undriven": (t, numpy.zeros_like(t), numpy.zeros_like(t)),
                 "not a number": (t, vctrl, numpy.where(t > 1e-6, numpy.nan, c1)),
                 "cut short": (t, vctrl, c1[:-1]),
                 "empty": (t[:0], vctrl[:0], c1[:0]),
                 "falling": (t, vctrl[::-1], c1[::-1]),
                 "ends on the ramp": (t[t < 0.6e-6], vctrl[t < 0.6e-6], c1[t < 0.6e-6])}
        for name, waves in cases.items():
            with self.subTest(name), self.assertRaises(wave.MeasurementError):
                characterise.fit_hold(*waves, *self.lpf)


class Search(unittest.TestCase):
    at_vmid = [420e6, 455e6, 492e6, 531e6, 575e6, 622e6, 672e6, 727e6]

    def test_binary_search_keeps_slow_bits(self):
        self.assertEqual(characterise.searched_band(self.at_vmid, 640e6), 5)
        self.assertEqual(characterise.searched_band(self.at_vmid, 480e6), 1)
        self.assertEqual(characterise.searched_band(self.at_vmid, 600e6), 4)

    def test_ends(self):
        self.assertEqual(characterise.searched_band(self.at_vmid, 400e6), 0)
        self.assertEqual(characterise.searched_band(self.at_vmid, 800e6), 7)

    def test_wrong_band_count_raises(self):
        with self.assertRaises(wave.MeasurementError):
            characterise.searched_band(self.at_vmid[:7], 640e6)
        with self.assertRaises(wave.MeasurementError):
            characterise.candidate_bands(self.at_vmid[:7], 640e6)

    def test_clear_counts_give_one_band(self):
        self.assertEqual(characterise.candidate_bands(self.at_vmid, 560e6), [3])
        self.assertEqual(characterise.candidate_bands(self.at_vmid, 700e6), [6])

    def test_count_of_31_or_32_gives_both_bands(self):
        # band 5 runs 2 % slow at vmid, so the count of 32 may read 31 or 32
        self.assertEqual(characterise.candidate_bands(self.at_vmid, 622e6 / 0.98), [4, 5])
        self.assertEqual(characterise.searched_band(self.at_vmid, 622e6 / 0.98), 5)

    def test_either_reading_on_two_steps(self):
        at_vmid = [100e6 * (k + 1) for k in range(8)]
        # band 3 runs at 400 MHz, within a count of the target
        self.assertEqual(characterise.candidate_bands(at_vmid, 401e6), [2, 3])
        self.assertEqual(characterise.candidate_bands(at_vmid, 450e6), [3])
        # band 4 at 500 MHz is tried first and may stay
        self.assertEqual(characterise.candidate_bands(at_vmid, 505e6), [3, 4])


def line(band, vctrl, f0=600e6, slope=1.5e9, v0=1.0):
    frequency = max(f0 + slope * (vctrl - v0), 0.0)
    vs = vctrl - 0.01
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "vs": vs,
            "current": 1e-3 + 4e-3 * (vs - 0.99)}


class LockPoint(unittest.TestCase):
    def test_straight_tuning(self):
        points = [line(5, v) for v in (0.3, 0.985, 1.015, 1.5)] + [line(4, 1.0, 550e6)]
        lock = characterise.lock_point(points, 5, 610e6)
        self.assertAlmostEqual(lock["vctrl"], 1.0 + 10e6 / 1.5e9, places=9)
        self.assertAlmostEqual(lock["vs"], 0.99 + 10e6 / 1.5e9, places=9)
        self.assertAlmostEqual(lock["kvco"] / 1.5e9, 1, places=9)
        self.assertAlmostEqual(lock["kvs"] / 1.5e9, 1, places=9)
        self.assertAlmostEqual(lock["conductance"] / 4e-3, 1, places=9)
        self.assertAlmostEqual(lock["span"], 0.03, places=9)

    def test_runs_in_any_order(self):
        points = [line(5, v) for v in (1.5, 1.015, 0.3, 0.985)]
        for order in (points, points[::-1]):
            self.assertAlmostEqual(characterise.lock_point(order, 5, 640e6)["span"], 0.485, places=9)

    def test_unbracketed_target_gives_none(self):
        points = [line(5, v) for v in (0.985, 1.015)]
        self.assertIsNone(characterise.lock_point(points, 5, 700e6))
        self.assertIsNone(characterise.lock_point(points, 5, 500e6))

    def test_estimate_on_and_beyond_the_runs(self):
        points = [line(5, v) for v in (0.7, 1.0, 1.3)]
        self.assertAlmostEqual(characterise.estimate(points, 5, 630e6), 1.02, places=9)
        self.assertAlmostEqual(characterise.estimate(points, 5, 1200e6), 1.4, places=9)

    def test_estimate_skips_a_stalled_end(self):
        points = [line(5, v, f0=600e6, slope=1.5e9) for v in (0.5, 1.0, 1.3)]
        self.assertEqual(points[0]["frequency"], 0.0)
        self.assertAlmostEqual(characterise.estimate(points, 5, 540e6), 0.96, places=9)

    def test_falling_or_missing_band_raises(self):
        points = [line(5, 1.0), line(5, 1.1, slope=-1e9)]
        with self.assertRaises(wave.MeasurementError):
            characterise.estimate(points, 5, 640e6)
        with self.assertRaises(wave.MeasurementError):
            characterise.estimate(points, 3, 640e6)


class Table(unittest.TestCase):
    def test_bands_fill_between_their_runs(self):
        points = []
        for band in range(8):
            points += [line(band, v, f0=500e6 + 40e6 * band) for v in (0.3, 1.0, 1.5)]
        points.append(line(5, 1.02, f0=700e6))
        rows = characterise.table(points, [0.3, 1.0, 1.02, 1.5])
        self.assertEqual(len(rows), 8)
        self.assertAlmostEqual(rows[5][2], 700e6 + 1.5e9 * 0.02, places=0)
        self.assertAlmostEqual(rows[4][2], 660e6 + 1.5e9 * 0.02, places=0)
        self.assertEqual(rows[0][0], 0.0)

    def test_band_without_an_end_raises(self):
        points = []
        for band in range(8):
            points += [line(band, v) for v in (0.3, 1.0, 1.5)]
        points = [p for p in points if not (p["band"] == 2 and p["vctrl"] == 1.5)]
        with self.assertRaises(wave.MeasurementError):
            characterise.table(points, [0.3, 1.0, 1.5])


class Rings(unittest.TestCase):
    """The ring runs' planning, on straight tuning curves in place of ring runs."""

    def setUp(self):
        self.requests = []
        self.slope = 1.5e9
        self.control = types.SimpleNamespace(low=0.3, high=1.55)

    def points(self, requests):
        self.requests += list(requests)
        return [line(band, v, f0=400e6 * 1.09 ** band, slope=self.slope) for band, v in requests]

    def rings(self):
        return characterise.Rings(None, 1.0, self.control, types.SimpleNamespace(points=self.points))

    def test_grid_search_and_locks(self):
        rings = self.rings()
        self.assertEqual(len(self.requests), 16)
        self.assertEqual(rings.grid, [0.97, 1.12])
        numpy.testing.assert_allclose(rings.at_vmid, [400e6 * 1.09 ** band for band in range(8)])
        target = 16 * characterise.FREF
        band = characterise.searched_band(rings.at_vmid, target)
        self.assertEqual(band, 5)
        lock = rings.locks([(16, band)])[16, band]
        self.assertAlmostEqual(lock["vctrl"], 1.0 + (target - 400e6 * 1.09 ** 5) / 1.5e9, places=9)
        self.assertAlmostEqual(lock["kvco"] / 1.5e9, 1, places=9)
        self.assertEqual(len(self.requests), 16)
        grid, rows = rings.table()
        self.assertEqual(len(rows), 8)
        self.assertEqual(len(rows[0]), len(grid))

    def test_locks_off_the_grid_widen_it(self):
        rings = self.rings()
        # band 0 runs 400 MHz at vmid, so 640 MHz lies 0.16 V above it, 320 MHz 0.053 V
        # below and 280 MHz 0.08 V below; one level serves both below
        locks = rings.locks([(16, 0), (8, 0), (7, 0)])
        self.assertEqual(rings.grid, [0.82, 0.97, 1.12, 1.26])
        self.assertEqual(len(self.requests), 32)
        self.assertAlmostEqual(locks[16, 0]["vctrl"], 1.16, places=9)
        self.assertAlmostEqual(locks[8, 0]["vctrl"], 1.0 - 80e6 / 1.5e9, places=9)

    def test_a_stall_below_vmid_gets_a_level_above_it(self):
        # band 0 runs 400 MHz at vmid with 3 GHz/V, so it stalls below 0.867 V
        self.slope = 3e9
        rings = self.rings()
        rings.extend([0.8])
        self.assertEqual(rings.grid, [0.8, 0.885, 0.97, 1.12])

    def test_target_beyond_the_control_range_raises(self):
        self.control.high = 1.1
        rings = self.rings()
        with self.assertRaises(wave.MeasurementError):
            rings.locks([(16, 0)])


class LookedUp(unittest.TestCase):
    grid = [0.8, 0.97, 1.12]

    def test_between_and_beyond_the_levels(self):
        row = [300e6, 470e6, 620e6]
        self.assertAlmostEqual(characterise.looked_up(self.grid, row, 1.0), 500e6, places=0)
        self.assertEqual(characterise.looked_up(self.grid, row, 0.5), 300e6)
        self.assertEqual(characterise.looked_up(self.grid, row, 1.5), 620e6)

    def test_a_stalled_end_stalls_its_segment(self):
        row = [0.0, 470e6, 620e6]
        self.assertEqual(characterise.looked_up(self.grid, row, 0.96), 0.0)
        self.assertAlmostEqual(characterise.looked_up(self.grid, row, 1.0), 500e6, places=0)

    def test_garbled_table_raises(self):
        with self.assertRaises(wave.MeasurementError):
            characterise.looked_up([1.0, 0.9], [1e6, 2e6], 0.95)
        with self.assertRaises(wave.MeasurementError):
            characterise.looked_up([0.9, 1.0], [1e6], 0.95)


class SwappedSensitivity(unittest.TestCase):
    # 0.15 ps/mV: each buffer is 6 ps slower on vdd - 20 mV than on vdd + 20 mV
    SLOPE = -0.15e-12 / 1e-3

    def runs(self, slope=SLOPE):
        """Eight phases, each with its own offset and its own self-bias drift, the drift the
        same in both runs, as when the supplies are swapped between two runs."""
        t = numpy.linspace(8e-9, 18e-9, 7)
        high, low = {}, {}
        for k in range(8):
            drift = (-1) ** k * 20e-12 * numpy.exp(-t / 14e-9) + k * 1e-12
            base = 120e-12 + drift
            high[k] = base + slope * characterise.DELTA
            low[k] = base - slope * characterise.DELTA
        return high, low

    def test_known_slope_and_delay(self):
        high, low = self.runs()
        delay, slope = characterise.swapped_sensitivity(high, low)
        self.assertAlmostEqual(slope * 1e9, -0.15, places=9)
        expected = numpy.mean([numpy.mean(v) for v in (*high.values(), *low.values())])
        self.assertAlmostEqual(delay, expected, places=18)

    def test_runs_in_the_wrong_order_flip_the_sign(self):
        high, low = self.runs()
        _, slope = characterise.swapped_sensitivity(low, high)
        self.assertAlmostEqual(slope * 1e9, 0.15, places=9)

    def test_rising_delay_gives_a_positive_slope(self):
        high, low = self.runs(slope=0.4e-12 / 1e-3)
        _, slope = characterise.swapped_sensitivity(high, low)
        self.assertAlmostEqual(slope * 1e9, 0.4, places=9)

    def test_every_phase_sits_once_on_each_supply_across_the_two_runs(self):
        for k in range(8):
            self.assertEqual({characterise.buffer_supply(k), characterise.buffer_supply(k, True)},
                             {"high", "low"})
        self.assertEqual([characterise.buffer_supply(k) for k in range(8)].count("high"), 4)

    def test_missing_phase_few_edges_or_garbled_delays_raise(self):
        high, low = self.runs()
        del low[5]
        with self.assertRaises(wave.MeasurementError):
            characterise.swapped_sensitivity(high, low)
        high, low = self.runs()
        high[2] = high[2][:2]
        with self.assertRaises(wave.MeasurementError):
            characterise.swapped_sensitivity(high, low)
        high, low = self.runs()
        low[7] = low[7].copy()
        low[7][3] = float("nan")
        with self.assertRaises(wave.MeasurementError):
            characterise.swapped_sensitivity(high, low)
        with self.assertRaises(wave.MeasurementError):
            characterise.swapped_sensitivity({}, {})


class Delays(unittest.TestCase):
    period = 1 / 640e6

    def clock(self, t, shift=0.0, invert=False):
        v = (numpy.sin(2 * math.pi * (t - shift) / self.period) > 0) * VDD
        return VDD - v if invert else v

    def setUp(self):
        self.t = numpy.arange(0, 20001) * 1e-12

    def test_inverting_and_plain_stages(self):
        source = self.clock(self.t)
        for invert in (False, True):
            output = self.clock(self.t, 120e-12, invert)
            times, delays = characterise.stage_delays(self.t, source, output, VDD / 2, VDD / 2, 2e-9, self.period)
            self.assertTrue(numpy.all(times >= 2e-9))
            numpy.testing.assert_allclose(delays, 120e-12, atol=2e-12)

    def test_edges_of_both_senses_raise(self):
        source = self.clock(self.t)
        output = self.clock(self.t, 120e-12, True)
        # one output edge moved to follow a rising source edge
        output[(self.t > 3.2 * self.period) & (self.t < 3.5 * self.period)] = VDD
        with self.assertRaises(wave.MeasurementError):
            characterise.stage_delays(self.t, source, output, VDD / 2, VDD / 2, 2e-9, self.period)

    def test_chain_through_the_prescaler(self):
        clock = self.clock(self.t)
        prescaled = ramp(self.t, [(k * 4 * self.period + 150e-12, (k * 4 + 2) * self.period + 150e-12)
                                  for k in range(4)], edge=1e-12)
        fb = ramp(self.t, [(8 * self.period + 450e-12, 14 * self.period)], edge=1e-12)
        delay = characterise.chain_delay(self.t, clock, prescaled, fb, VDD / 2, VDD / 2, 1e-9, self.period)
        self.assertAlmostEqual(delay * 1e12, 450, delta=2)

    def test_chain_without_fb_raises(self):
        clock = self.clock(self.t)
        with self.assertRaises(wave.MeasurementError):
            characterise.chain_delay(self.t, clock, clock, numpy.zeros_like(self.t), VDD / 2, VDD / 2,
                                     1e-9, self.period)



class RingLoad(unittest.TestCase):
    def test_known_parts_either_sign(self):
        elapsed = numpy.linspace(1e-9, 250e-9, 200)
        for prompt, late in ((-30e-6, 12e-6), (5e-6, -40e-6)):
            shift = (characterise.load_shift(elapsed, prompt, 0)
                     + characterise.load_shift(elapsed, late, characterise.LOAD_SLOW))
            found = characterise.fit_parts(elapsed, shift, characterise.load_shift)
            numpy.testing.assert_allclose(found, (prompt, late), rtol=1e-6)

    def test_shift_of_a_slower_ring_grows_late(self):
        # A longer period puts the edges later, by the ratio times the time once settled.
        shift = characterise.load_shift(numpy.array([1e-6]), 1e-4, 10e-9)
        self.assertAlmostEqual(shift[0] / (1e-4 * (1e-6 - 10e-9)), 1, places=9)

    def test_bad_input_fails(self):
        elapsed = numpy.linspace(1e-9, 2.5e-7, 50)
        with self.assertRaises(wave.MeasurementError):
            characterise.fit_parts(elapsed[:3], elapsed[:3], characterise.load_shift)
        with self.assertRaises(wave.MeasurementError):
            characterise.fit_parts(elapsed, numpy.full(50, numpy.nan), characterise.load_shift)
        with self.assertRaises(wave.MeasurementError):
            characterise.fit_parts(elapsed[::-1], elapsed, characterise.load_shift)
        with self.assertRaises(wave.MeasurementError):
            # too short a run for the slow part
            characterise.fit_parts(elapsed[:20], elapsed[:20], characterise.load_shift)


class CurrentRise(unittest.TestCase):
    def test_known_rise_either_sign(self):
        elapsed = numpy.linspace(2e-9, 250e-9, 150)
        for prompt, late in ((1.8e-6, 1.5e-6), (-1e-6, 0.4e-6)):
            values = characterise.rise(elapsed, prompt, 0) + characterise.rise(elapsed, late, characterise.LOAD_SLOW)
            found = characterise.fit_parts(elapsed, values, characterise.rise)
            numpy.testing.assert_allclose(found, (prompt, late), rtol=1e-6)

    def test_cycle_means(self):
        t = numpy.linspace(0, 10e-9, 10001)
        value = 1e-3 + 2e-4 * numpy.sin(2 * numpy.pi * t / 1e-9)
        means = characterise.cycle_means(t, value, numpy.array([1e-9, 2e-9, 4e-9]))
        numpy.testing.assert_allclose(means, [1e-3, 1e-3], rtol=1e-6)
        ramp = characterise.cycle_means(t, t, numpy.array([0.0, 2e-9, 6e-9]))
        numpy.testing.assert_allclose(ramp, [1e-9, 4e-9], rtol=1e-9)


if __name__ == "__main__":
    unittest.main()
