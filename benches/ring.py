#!/usr/bin/env python3
import pathlib
import resource

import numpy

import bands
from benchlib import spice, wave
from benchlib.wave import MeasurementError

VS_SHARE, VS_OFFSET = 0.55, 0.2   # vs = 0.55 vdd + 0.2 V
STEP = 20e-12                     # 50 points a cycle at 1 GHz
SETTLE = 4e-9
STOP = 14e-9
AGREEMENT = 0.01                  # largest share by which a phase may differ from p0
PHASES = [f"v(p{k})" for k in range(8)]

# The buffers and their loads are the row's fixture. They are not drawn, so the
# deck takes them from their schematics and signoff hands it the ring alone.
FIXTURES = ["phase_buffer", "sampler_load", "prescaler", "prescaler_dummy"]


# MEASUREMENT

def phase_frequencies(t, phases, level, start, stop):
    """Frequency of every phase over [start, stop], 0 for a phase that does not run."""
    if len(phases) == 0:
        raise MeasurementError("no phases")
    return [bands.ring_frequency(t, v, level, start, stop) for v in phases]


def check_phases(frequencies, agreement=AGREEMENT):
    """Largest share by which a phase's frequency differs from the first phase's.

    Raises when a phase does not run or runs at another frequency, which a ring
    with a stuck or split stage would show.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasurementError("phase frequencies must be a 1-D list")
    if not numpy.all(numpy.isfinite(frequencies)):
        raise MeasurementError("a phase frequency is not a number")
    stalled = numpy.nonzero(frequencies <= 0)[0]
    if stalled.size:
        raise MeasurementError("no oscillation on " + ", ".join(f"p{k}" for k in stalled))
    spread = numpy.abs(frequencies / frequencies[0] - 1)
    worst = int(numpy.argmax(spread))
    if spread[worst] > agreement:
        raise MeasurementError(f"p{worst} runs at {frequencies[worst] / 1e6:.2f} MHz "
                               f"against {frequencies[0] / 1e6:.2f} MHz on p0")
    return float(spread[worst])


# DECK

def deck(vdd, vs, circuits=pathlib.Path("circuits")):
    ties = "\n".join(f"Rband{bit} band_source band{bit} 1k" for bit in range(3))
    saved = " ".join(PHASES)
    fixtures = "\n".join(f".include {(circuits / (cell + '.spice')).resolve()}" for cell in FIXTURES)
    return f"""
* FIXTURE CELLS
{fixtures}
* SUPPLY, HELD VS AND BAND 7
Vdd vdd 0 {vdd}
Vs vs 0 {vs:.6f}
Vband band_source 0 {vdd}
{ties}

* KICK AND DIVIDER MODE
Vkick kick_source 0 pwl(0 {vdd} 20p 0)
Rkick kick_source kick 1k
Rmc 0 mc 1k

* RING
Xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core

* BUFFERS, SAMPLERS AND DIVIDER INPUTS
{spice.loaded_outputs()}
Cw_prescaled prescaled 0 2f

* The prescaler's dynamic nodes float at the operating point. A 10 Gohm shunt
* on every node lets it converge.
.options method=trap klu rshunt=1e10
.tran {STEP:g} {STOP:g} 0 {STEP:g}
.save {saved}
"""


# BENCH

def main():
    env = spice.Environment()
    vs = VS_SHARE * env.vdd + VS_OFFSET
    data = spice.run(env, "ring", deck(env.vdd, vs), PHASES, core=False)
    t = data["time"]
    end = wave.written_end(t, STOP)

    frequencies = phase_frequencies(t, [data[name] for name in PHASES], vs / 2, SETTLE, end)
    spread = check_phases(frequencies)
    spice.figure("top_mhz", frequencies[0] / 1e6)
    spice.figure("phase_spread_pct", 100 * spread)
    spice.figure("vs_v", vs)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    main()
