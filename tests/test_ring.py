import unittest

import numpy

from tests import context  # noqa: F401
from tests.test_bands import square
import ring
from benchlib.wave import MeasurementError

TOP = 800e6
START, STOP = 4e-9, 14e-9


def phases(frequency=TOP, stop=STOP + 0.1e-9):
    """Eight phases a sixteenth of a period apart."""
    waves = [square(frequency, stop, delay=k / (16 * frequency)) for k in range(8)]
    return waves[0][0], [v for _, v in waves]


class PhaseFrequencies(unittest.TestCase):
    def test_known_frequency_on_every_phase(self):
        t, signals = phases()
        for found in ring.phase_frequencies(t, signals, 0.9, START, STOP):
            self.assertAlmostEqual(found / TOP, 1, delta=1e-3)

    def test_stuck_phase_reads_zero(self):
        t, signals = phases()
        signals[3] = numpy.full_like(t, 1.5)
        found = ring.phase_frequencies(t, signals, 0.9, START, STOP)
        self.assertEqual(found[3], 0.0)
        self.assertAlmostEqual(found[0] / TOP, 1, delta=1e-3)

    def test_garbled_waveform_raises(self):
        t, signals = phases()
        signals[5][200] = numpy.nan
        with self.assertRaises(MeasurementError):
            ring.phase_frequencies(t, signals, 0.9, START, STOP)
        t, signals = phases()
        signals[2] = signals[2][:-1]
        with self.assertRaises(MeasurementError):
            ring.phase_frequencies(t, signals, 0.9, START, STOP)

    def test_no_phases_raise(self):
        t, _ = phases()
        with self.assertRaises(MeasurementError):
            ring.phase_frequencies(t, [], 0.9, START, STOP)


class CheckPhases(unittest.TestCase):
    def test_equal_phases_pass(self):
        self.assertEqual(ring.check_phases([TOP] * 8), 0.0)

    def test_stalled_phase_fails_wherever_it_sits(self):
        for index in (0, 4, 7):
            frequencies = [TOP] * 8
            frequencies[index] = 0.0
            with self.assertRaises(MeasurementError):
                ring.check_phases(frequencies)

    def test_unequal_phases_fail_in_either_order(self):
        for frequencies in ([TOP, TOP / 2], [TOP / 2, TOP], [TOP, 1.02 * TOP], [1.02 * TOP, TOP]):
            with self.assertRaises(MeasurementError):
                ring.check_phases(frequencies)

    def test_worst_spread_in_either_order(self):
        frequencies = [TOP] * 8
        frequencies[1], frequencies[7] = 1.005 * TOP, 0.998 * TOP
        self.assertAlmostEqual(ring.check_phases(frequencies), 0.005, places=9)
        frequencies[1], frequencies[7] = frequencies[7], frequencies[1]
        self.assertAlmostEqual(ring.check_phases(frequencies), 0.005, places=9)

    def test_bad_values_fail(self):
        for frequencies in ([], [TOP, numpy.nan], [TOP, -TOP], [[TOP, TOP]]):
            with self.assertRaises(MeasurementError):
                ring.check_phases(frequencies)


class Deck(unittest.TestCase):
    def test_band_seven_and_held_supply(self):
        text = ring.deck(1.71, 1.1405)
        self.assertIn("Vband band_source 0 1.71", text)
        for bit in range(3):
            self.assertIn(f"Rband{bit} band_source band{bit} 1k", text)
        self.assertIn("Vs vs 0 1.140500", text)
        self.assertIn("Xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core", text)
        self.assertIn("xprescaler vdd 0 tap0 mc prescaled prescaler", text)
        self.assertIn("xbuffer0 vdd 0 vs 0 p0 out0 tap0 phase_buffer", text)
        instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
        self.assertEqual(instances.count("prescaler_dummy"), 7)
        self.assertEqual(instances.count("phase_buffer"), 8)

    def test_fixtures_from_their_schematics(self):
        includes = [line.split()[1] for line in ring.deck(1.71, 1.1405).splitlines()
                    if line.startswith(".include")]
        self.assertEqual([path.rsplit("/", 1)[1] for path in includes],
                         [cell + ".spice" for cell in ring.FIXTURES])


if __name__ == "__main__":
    unittest.main()
