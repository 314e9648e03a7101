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


# CLOSED-LOOP FIGURES

def sweep(start, stop, per_decade):
    """Log-spaced frequencies from start to stop, both ends included."""
    if not (numpy.isfinite(start) and numpy.isfinite(stop) and 0 < start < stop):
        raise MeasurementError(f"sweep {start!r} to {stop!r} is empty")
    if per_decade < 1:
        raise MeasurementError("a sweep needs one point a decade or more")
    count = int(math.ceil(math.log10(stop / start) * per_decade)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def bandwidth(loop, start=1e3, stop=1e9, per_decade=400):
    """-3 dB frequency of the closed loop (Hz) and its peaking (dB, 0 when it has none).

    The -3 dB point is the first fall through half power after the peak, refined by bisection.
    """
    half = -10 * math.log10(2)
    frequency = sweep(start, stop, per_decade)

    def level(f):
        return 20 * numpy.log10(numpy.abs(loop.closed_loop(f)))

    db = level(frequency)
    if not numpy.all(numpy.isfinite(db)):
        raise MeasurementError("closed loop is not finite over the sweep")
    if abs(db[0]) > 0.1:
        raise MeasurementError(f"closed loop is {db[0]:.3g} dB at {start:g} Hz, not flat")
    peak = int(numpy.argmax(db))
    below = numpy.nonzero(db[peak:] < half)[0]
    if below.size == 0:
        raise MeasurementError("closed loop never falls 3 dB inside the sweep")
    high = peak + below[0]
    low_f, high_f = frequency[high - 1], frequency[high]
    for _ in range(60):
        middle = math.sqrt(low_f * high_f)
        if level(middle) < half:
            high_f = middle
        else:
            low_f = middle
    return math.sqrt(low_f * high_f), max(float(db[peak]), 0.0)


def step_error(loop, step, times, span=None, points=1 << 18):
    """fb minus reference (s) at times after the reference moves later by step at t = 0.

    The closed loop's impulse response comes from an inverse FFT over span (at least ten
    times the latest time asked for), so the error is step times (H step response - 1).
    """
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not numpy.all(numpy.isfinite(times)) or numpy.any(times < 0):
        raise MeasurementError("times must be non-negative numbers")
    if not numpy.isfinite(step):
        raise MeasurementError("step must be a number")
    span = span or 10 * max(times.max(), 1 / loop.fref)
    if span <= times.max():
        raise MeasurementError("span must cover the times asked for")
    interval = span / points
    frequency = numpy.fft.rfftfreq(points, interval)
    response = numpy.empty(frequency.size, dtype=complex)
    response[0] = 1.0
    response[1:] = loop.closed_loop(frequency[1:])
    impulse = numpy.fft.irfft(response, points) / interval
    rise = numpy.concatenate(([0.0], numpy.cumsum((impulse[1:] + impulse[:-1]) / 2) * interval))
    clock = numpy.arange(points) * interval
    return step * (numpy.interp(times, clock, rise) - 1)


# SUPPLY RIPPLE

PATHS = ("ring", "load", "vctrl", "buffers", "divider", "pfd", "pump")


def fold(frequency, fref):
    """Frequency that a tone at frequency shows when sampled at fref."""
    frequency = numpy.asarray(frequency, dtype=float)
    remainder = numpy.mod(frequency, fref)
    return numpy.minimum(remainder, fref - remainder)


class Ripple:
    """Output timing deviation at the loop's output frequency from a sine on vdd.

    Each path gives a direct deviation of the output edges and a deviation seen by the
    detector at fb. kvs: ring frequency per volt of vs (Hz/V); kvdd and kvdd_slow: ring
    frequency per volt of vdd at a held vs (Hz/V), at once and through one pole at
    kvdd_pole (Hz); buf_sens: phase buffer
    delay per volt (s/V); div_sens: out0-to-fb delay per volt; pfd_sens: fb path minus
    reference path delay of the detector per volt; pump_sens: pump charge mismatch per
    volt over Icp (s/V), a timing offset seen by the detector. Deviations are in seconds,
    positive where the output edges come later.
    """

    def __init__(self, loop, kvs, buf_sens, div_sens, pfd_sens, pump_sens, amplitude=20e-3,
                 kvdd=0.0, kvdd_slow=0.0, kvdd_pole=math.inf):
        values = [kvs, buf_sens, div_sens, pfd_sens, pump_sens, amplitude, kvdd, kvdd_slow]
        if not all(numpy.isfinite(v) for v in values) or not amplitude > 0:
            raise MeasurementError(f"ripple parameters must be numbers: {values}")
        if not kvdd_pole > 0:
            raise MeasurementError(f"ring load pole {kvdd_pole!r} must be positive")
        self.loop = loop
        self.kvs, self.buf_sens, self.div_sens = kvs, buf_sens, div_sens
        self.pfd_sens, self.pump_sens, self.amplitude = pfd_sens, pump_sens, amplitude
        self.kvdd, self.kvdd_slow, self.kvdd_pole = kvdd, kvdd_slow, kvdd_pole

    def terms(self, frequency, rejection, coupling=None):
        """Direct and detected deviation of every path, as complex amplitudes.

        rejection is vs over vdd (complex) at each frequency with vctrl held; coupling is
        vctrl over vdd with the pump off and the filter on vctrl, none where it was not
        measured.
        """
        frequency = numpy.asarray(frequency, dtype=float)
        rejection = numpy.asarray(rejection, dtype=complex)
        coupling = numpy.zeros(frequency.shape, dtype=complex) if coupling is None else \
            numpy.asarray(coupling, dtype=complex)
        if not (frequency.shape == rejection.shape == coupling.shape) or frequency.ndim != 1 \
                or frequency.size == 0:
            raise MeasurementError("frequency, rejection and coupling must be equal 1-D arrays")
        if not (numpy.all(numpy.isfinite(rejection)) and numpy.all(numpy.isfinite(coupling))):
            raise MeasurementError("rejection or coupling holds a value that is not a number")
        s = self.loop._s(frequency)
        output = self.loop.n * self.loop.fref
        v = self.amplitude
        # A faster ring advances the edges: the phase in cycles is the integral of its
        # frequency change.
        ring = -self.kvs * rejection * v / (s * output)
        load = -(self.kvdd + self.kvdd_slow / (1 + s / (2 * math.pi * self.kvdd_pole))) * v / (s * output)
        vctrl = -self.loop.kvco * self.loop.regulator(frequency) * coupling * v / (s * output)
        zero = numpy.zeros(frequency.size, dtype=complex)
        buffers = numpy.full(frequency.size, self.buf_sens * v, dtype=complex)
        return {"ring": (ring, ring),
                "load": (load, load),
                "vctrl": (vctrl, vctrl),
                "buffers": (buffers, buffers),
                "divider": (zero, numpy.full(frequency.size, self.div_sens * v, dtype=complex)),
                "pfd": (zero, numpy.full(frequency.size, self.pfd_sens * v, dtype=complex)),
                "pump": (zero, numpy.full(frequency.size, self.pump_sens * v, dtype=complex))}

    def peak_to_peak(self, frequency, direct, seen):
        """Peak-to-peak output deviation from direct and detected parts.

        Below fref/2 the loop's correction is coherent with the ripple. Above it the detector
        samples the ripple down to the folded frequency, where the loop follows it, and the
        two parts beat, so their amplitudes add.
        """
        frequency = numpy.asarray(frequency, dtype=float)
        direct = numpy.asarray(direct, dtype=complex)
        seen = numpy.asarray(seen, dtype=complex)
        if not (frequency.shape == direct.shape == seen.shape):
            raise MeasurementError("frequency and deviations must be equal arrays")
        fref = self.loop.fref
        coherent = frequency <= fref / 2
        result = numpy.empty(frequency.size)
        if coherent.any():
            f = frequency[coherent]
            result[coherent] = 2 * numpy.abs(direct[coherent] - self.loop.closed_loop(f) * seen[coherent])
        folded = ~coherent
        if folded.any():
            alias = fold(frequency[folded], fref)
            follow = numpy.zeros(alias.size)
            moving = alias > 0
            follow[moving] = numpy.abs(self.loop.closed_loop(alias[moving]))
            result[folded] = 2 * (numpy.abs(direct[folded]) + follow * numpy.abs(seen[folded]))
        return result

    def sweep(self, frequency, rejection, coupling=None):
        """Peak-to-peak deviation of the complex sum of every path, and of each path alone."""
        terms = self.terms(frequency, rejection, coupling)
        direct = sum(part[0] for part in terms.values())
        seen = sum(part[1] for part in terms.values())
        shares = {name: self.peak_to_peak(frequency, *terms[name]) for name in PATHS}
        return self.peak_to_peak(frequency, direct, seen), shares


def worst(frequency, values):
    """Largest value and the frequency where it falls."""
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size == 0:
        raise MeasurementError("frequency and values must be equal non-empty arrays")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("values hold something that is not a number")
    index = int(numpy.argmax(values))
    return float(values[index]), float(frequency[index])
