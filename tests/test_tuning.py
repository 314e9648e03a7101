import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import tuning
from benchlib.wave import MeasurementError


def ring(frequency, stop, step=5e-12, swing=1.0, delay=0.0):
    """Differential ring signal p0 - p4 with smooth edges."""
    t = numpy.arange(0, stop, step)
    return t, swing * numpy.tanh(4 * numpy.sin(2 * numpy.pi * frequency * (t - delay)))


class Edges(unittest.TestCase):
    def test_known_frequency(self):
        t, phase = ring(600e6, 20e-9)
        edges = tuning.rising_edges(t, phase, 0.2)
        self.assertAlmostEqual(1 / numpy.mean(numpy.diff(edges)) / 600e6, 1, delta=1e-6)

    def test_wiggles_round_zero_are_not_edges(self):
        t = numpy.linspace(0, 20e-9, 20001)
        phase = 0.05 * numpy.sin(2 * numpy.pi * 5e9 * t)
        self.assertEqual(tuning.rising_edges(t, phase, 0.2).size, 0)
        ring_phase = numpy.tanh(4 * numpy.sin(2 * numpy.pi * 400e6 * t))
        edges = tuning.rising_edges(t, ring_phase + phase, 0.2)
        self.assertAlmostEqual(1 / numpy.mean(numpy.diff(edges)) / 400e6, 1, delta=2e-3)

    def test_start_low_gives_the_first_edge_at_once(self):
        t, phase = ring(500e6, 10e-9, delay=-0.2e-9)
        self.assertGreater(phase[0], 0.2)
        self.assertGreater(tuning.rising_edges(t, phase, 0.2)[0], 1e-9)
        self.assertEqual(tuning.rising_edges(t, phase, 0.2, low=True)[0], 0.0)

    def test_bad_swing_raises(self):
        t, phase = ring(500e6, 10e-9)
        with self.assertRaises(MeasurementError):
            tuning.rising_edges(t, phase, 0.0)


class Cycles(unittest.TestCase):
    def test_means_over_each_cycle(self):
        t, phase = ring(500e6, 12e-9, delay=0.1e-9)
        vs = 1.0 + 0.01 * numpy.sin(2 * numpy.pi * 500e6 * t) + 1e6 * t * 1e-3
        current = numpy.full_like(t, 2e-3)
        table = tuning.cycles(t, phase, vs, current, 0.2)
        self.assertEqual(len(table), 5)
        for start, stop, level, drawn in table:
            self.assertAlmostEqual(stop - start, 2e-9, delta=1e-14)
            self.assertAlmostEqual(level, 1.0 + 1e3 * (start + stop) / 2, delta=1e-7)
            self.assertAlmostEqual(drawn, 2e-3, delta=1e-12)

    def test_garbled_waveforms_raise(self):
        t, phase = ring(500e6, 12e-9)
        vs = numpy.ones_like(t)
        with self.assertRaises(MeasurementError):
            tuning.cycles(t, phase, vs[:-1], vs, 0.2)
        phase[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            tuning.cycles(t, phase, vs, vs, 0.2)


class Settling(unittest.TestCase):
    def test_geometric_decay_is_carried_to_its_end(self):
        level, ratio = tuning.settling(1.0 + 5e-3 * 0.6 ** numpy.arange(6))
        self.assertAlmostEqual(level, 1.0, places=12)
        self.assertAlmostEqual(ratio, 0.6, places=9)
        level, ratio = tuning.settling(1.0 - 5e-3 * 0.3 ** numpy.arange(6))
        self.assertAlmostEqual(level, 1.0, places=12)
        self.assertAlmostEqual(ratio, 0.3, places=9)

    def test_settled_run_gives_its_last_level(self):
        self.assertEqual(tuning.settling([1.0, 1.00001, 0.99999, 1.000005]), (1.000005, 0.0))

    def test_growing_ringing_or_slow_steps_give_none(self):
        for ratio in (1.2, -0.5, 0.95):
            self.assertEqual(tuning.settling(1.0 + 1e-3 * ratio ** numpy.arange(5)), (None, None))

    def test_garbled_levels_raise(self):
        with self.assertRaises(MeasurementError):
            tuning.settling([1.0, 1.1])
        with self.assertRaises(MeasurementError):
            tuning.settling([1.0, numpy.nan, 1.1])

    def test_lift_cancels_the_decay(self):
        # started at 1.000 V, the ring's first cycle pulls vs 3 mV down, and the
        # offset then decays by 0.7 a cycle towards 1.002 V
        ratio, start, settled = 0.7, 1.000, 1.002
        levels = settled + (start - 3e-3 - settled) * ratio ** (numpy.arange(8) + 0.5)
        lift = tuning.start_lift(levels, start, settled, ratio)
        self.assertAlmostEqual(lift, 3e-3, places=9)
        # a settled start needs no lift
        self.assertEqual(tuning.start_lift([1.0] * 5, 1.0, 1.0, 0.0), 0.0)

    def test_lift_is_bounded(self):
        levels = 1.0 - 0.5 * 0.8 ** (numpy.arange(6) + 0.5)
        self.assertEqual(tuning.start_lift(levels, 1.0, 1.0, 0.8), tuning.LIFT_LIMIT)


class Window(unittest.TestCase):
    def table(self, periods, levels):
        edges = numpy.concatenate([[0.0], numpy.cumsum(periods)])
        return [(a, b, level, 1e-3 * level) for a, b, level in zip(edges[:-1], edges[1:], levels)]

    def test_frequency_over_the_timed_cycles(self):
        table = self.table([3e-9, 2.5e-9, 2e-9, 2e-9, 2e-9, 2e-9], [1.05, 1.02, 1.0, 1.0, 1.0, 1.0])
        found = tuning.window(table, settle=2, least=3)
        self.assertAlmostEqual(found["frequency"], 500e6, delta=1e-3)
        self.assertAlmostEqual(found["vs"], 1.0, places=12)
        self.assertAlmostEqual(found["current"], 1e-3, places=15)

    def test_means_are_weighted_by_cycle_length(self):
        table = self.table([1e-9, 1e-9, 1e-9, 3e-9], [0.0, 0.0, 1.0, 2.0])
        found = tuning.window(table, settle=2, least=2)
        self.assertAlmostEqual(found["vs"], (1.0 * 1 + 2.0 * 3) / 4, places=12)
        self.assertAlmostEqual(found["frequency"], 2 / 4e-9, delta=1e-3)

    def test_too_few_cycles_give_none(self):
        self.assertIsNone(tuning.window(self.table([2e-9] * 4, [1.0] * 4), settle=2, least=3))


class Prediction(unittest.TestCase):
    def sweep(self, points):
        sweep = tuning.Sweep(env=None)
        for band, vctrl, frequency, settled in points:
            sweep.done.append(tuning.Sweep.result(band, vctrl, frequency, settled, 1e-3, settled, 1e-3,
                                                  3, [0.5] * 8))
        return sweep

    def test_nothing_known_gives_the_first_guess(self):
        self.assertEqual(self.sweep([]).predict(0, 1.0)[:2], (tuning.FIRST_GUESS, 1.0))

    def test_curve_and_offset_carried_along_the_band(self):
        curve = lambda v: 1e8 * numpy.exp(2 * v + 0.3 * v ** 2)
        offset = lambda v: 0.01 - 0.05 * v
        sweep = self.sweep([(3, v, curve(v), v + offset(v)) for v in (0.9, 1.0, 1.1)]
                           + [(5, 1.2, 9e8, 1.19)])
        frequency, vs, slope, settle, snapshot = sweep.predict(3, 1.2)
        self.assertAlmostEqual(frequency / curve(1.2), 1, delta=1e-9)
        self.assertAlmostEqual(vs, 1.2 + offset(1.2) + 1e-3, places=9)
        self.assertAlmostEqual(slope, 2 + 0.6 * 1.2, places=6)
        self.assertEqual((settle, snapshot), (3, [0.5] * 8))

    def test_first_point_of_a_band_scales_a_neighbour(self):
        sweep = self.sweep([(2, 1.0, 500e6, 0.99)])
        frequency, vs, _, _, snapshot = sweep.predict(4, 1.0)
        self.assertAlmostEqual(frequency, 500e6 * tuning.BAND_STEP ** 2, delta=1.0)
        self.assertAlmostEqual(vs, 0.991, places=12)
        self.assertIsNone(snapshot)

    def test_first_point_of_a_band_follows_two_others(self):
        sweep = self.sweep([(0, 1.0, 400e6, 0.985), (1, 1.0, 440e6, 0.987)])
        frequency, vs, _, _, _ = sweep.predict(3, 1.0)
        self.assertAlmostEqual(frequency / (400e6 * 1.1 ** 3), 1, delta=1e-9)
        self.assertAlmostEqual(vs, 0.991 + 1e-3, places=9)

    def test_another_band_lends_its_shape(self):
        curve = lambda v: 1e8 * numpy.exp(2 * v + 0.3 * v ** 2)
        sweep = self.sweep([(0, v, curve(v), v - 0.01 + 0.02 * (v - 1)) for v in (0.9, 1.0, 1.1)]
                           + [(4, 1.0, 1.5 * curve(1.0), 0.995)])
        frequency, vs, slope, _, _ = sweep.predict(4, 0.9)
        self.assertAlmostEqual(frequency / (1.5 * curve(0.9)), 1, delta=1e-9)
        self.assertAlmostEqual(vs, 0.9 - 0.005 - 0.002 + 1e-3, places=9)
        self.assertAlmostEqual(slope, numpy.log(curve(1.0) / curve(0.9)) / 0.1, places=6)

    def test_stalled_points_are_not_used(self):
        sweep = self.sweep([(1, 0.5, 0.0, 0.52), (1, 1.0, 500e6, 0.99)])
        frequency, _, slope, _, _ = sweep.predict(1, 1.1)
        self.assertAlmostEqual(frequency, 500e6 * numpy.exp(0.1 * tuning.FIRST_GAIN), delta=1.0)
        self.assertEqual(slope, tuning.FIRST_GAIN)


class Order(unittest.TestCase):
    def test_up_from_the_middle_then_down(self):
        self.assertEqual(tuning.order([0.6, 1.3, 0.9, 1.0, 1.1], 0.98), [1.0, 1.1, 1.3, 0.9, 0.6])
        self.assertEqual(tuning.order([], 1.0), [])


class Deck(unittest.TestCase):
    class Corner:
        vdd = 1.8

    def test_band_bits_and_start(self):
        body = tuning.deck(self.Corner, 5, 1.0, 0.99, 20e-12, 6e-9)
        self.assertIn("Vband0 band0_source 0 1.8", body)
        self.assertIn("Vband1 band1_source 0 0", body)
        self.assertIn("Vband2 band2_source 0 1.8", body)
        self.assertIn(".ic v(vs)=0.99000\n", body)
        self.assertIn("Vkick kick_source 0 pwl(0 1.8 20p 0)", body)

    def test_snapshot_start_drops_the_kick(self):
        shares = [0.1 * k for k in range(8)]
        body = tuning.deck(self.Corner, 7, 1.5, 1.4, 20e-12, 6e-9, shares)
        self.assertIn("Vkick kick_source 0 0\n", body)
        self.assertIn("v(p7)=0.98000", body)


class OperatingPoint(unittest.TestCase):
    LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xregulator.vg                          1.09968
vs                                      0.9777
vring#branch                        0.00168819

 Reference value :  0.00000e+00
No. of Data Rows : 321
"""

    def test_nodes_are_read_and_branches_left_out(self):
        self.assertEqual(tuning.operating_point(self.LOG),
                         {"vdd": 1.8, "xregulator.vg": 1.09968, "vs": 0.9777})

    def test_log_without_a_solution_gives_nothing(self):
        self.assertEqual(tuning.operating_point("Note: Simulation executed\n"), {})

    def test_nodeset_leaves_out_the_set_nodes(self):
        lines = tuning.nodeset(tuning.operating_point(self.LOG), {"vs"})
        self.assertEqual(lines, [".nodeset v(vdd)=1.8 v(xregulator.vg)=1.09968"])
        self.assertEqual(tuning.nodeset(None, {"vs"}), [])
        many = {f"n{k:02d}": 0.1 * k for k in range(20)}
        self.assertEqual(len(tuning.nodeset(many, set())), 3)


class Resistance(unittest.TestCase):
    def test_known_resistor(self):
        current = numpy.linspace(-20e-6, 20e-6, 5)
        self.assertAlmostEqual(tuning.resistance(4700 * current + 1e-3, current), 4700, places=6)
        self.assertAlmostEqual(tuning.resistance(4700 * current[::-1], current[::-1]), 4700, places=6)

    def test_garbled_sweeps_raise(self):
        current = numpy.linspace(-20e-6, 20e-6, 5)
        for voltage, drawn in [(4700 * current[:2], current[:2]), (-4700 * current, current),
                               (numpy.zeros(5), numpy.zeros(5)), (4700 * current, current[:-1]),
                               (numpy.r_[0.0, numpy.nan, 0.0, 0.0, 0.1], current)]:
            with self.assertRaises(MeasurementError):
                tuning.resistance(voltage, drawn)


if __name__ == "__main__":
    unittest.main()
