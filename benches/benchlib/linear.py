import math

import numpy

from benchlib.wave import MeasurementError


class Loop:
    """Linear phase-domain loop at one lock point, with s = j 2 pi f throughout.

    icp: pump current (A); r, c1, c2: filter; kvco: ring frequency per volt of vctrl at the
    lock point (Hz/V, regulator included); reg_pole: vctrl-to-vs pole (Hz); n: divide ratio;
    fref: reference (Hz); delay: loop delay (s), the reference sampling delay of half a
    reference period unless given.
    """

    def __init__(self, icp, r, c1, c2, kvco, reg_pole, n, fref, delay=None):
        values = [icp, r, c1, c2, kvco, reg_pole, n, fref]
        if not all(numpy.isfinite(v) and v > 0 for v in values):
            raise MeasurementError(f"loop parameters must be positive numbers: {values}")
        self.icp, self.r, self.c1, self.c2 = icp, r, c1, c2
        self.kvco, self.reg_pole, self.n, self.fref = kvco, reg_pole, n, fref
        self.delay = 0.5 / fref if delay is None else delay
        if not (numpy.isfinite(self.delay) and self.delay >= 0):
            raise MeasurementError(f"loop delay {self.delay!r} must be a non-negative number")

    @staticmethod
    def _s(frequency):
        frequency = numpy.asarray(frequency, dtype=float)
        if numpy.any(frequency <= 0) or not numpy.all(numpy.isfinite(frequency)):
            raise MeasurementError("frequencies must be positive numbers")
        return 2j * math.pi * frequency

    @property
    def gain(self):
        """Icp R Kn, the loop's normalised gain (Kn = Kvco over the output frequency)."""
        return self.icp * self.r * self.kvco / (self.n * self.fref)

    def impedance(self, frequency):
        """Filter impedance at vctrl (V/A): R in series with C1, C2 across both."""
        s = self._s(frequency)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))

    def regulator(self, frequency):
        """vs over vctrl, normalised to 1 at DC."""
        return 1 / (1 + self._s(frequency) / (2 * math.pi * self.reg_pole))

    def ring(self, frequency):
        """Output phase (rad) per volt of vctrl."""
        s = self._s(frequency)
        return 2 * math.pi * self.kvco * self.regulator(frequency) / s

    def open_loop(self, frequency):
        s = self._s(frequency)
        return (self.icp / (2 * math.pi) * self.impedance(frequency) * self.ring(frequency)
                / self.n * numpy.exp(-s * self.delay))

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N: 1 at DC."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """Output phase over a phase disturbance inside the loop (ring, buffers' input)."""
        return 1 / (1 + self.open_loop(frequency))

    def from_pump(self, frequency):
        """Output phase (rad) per ampere of current into the filter."""
        return self.impedance(frequency) * self.ring(frequency) * self.error(frequency)

    def from_vctrl(self, frequency):
        """Output phase (rad) per volt of disturbance at vctrl."""
        return self.ring(frequency) * self.error(frequency)

    def from_resistor(self, frequency):
        """Output phase (rad) per volt of noise in series with R."""
        s = self._s(frequency)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        divider = self.c1 / total / (1 + s * self.r * series)
        return divider * self.from_vctrl(frequency)

    def from_vs(self, frequency, kvs):
        """Output phase (rad) per volt of disturbance on vs, with kvs in Hz/V."""
        return 2 * math.pi * kvs / self._s(frequency) * self.error(frequency)
