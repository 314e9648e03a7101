#!/usr/bin/env python3
import resource

import numpy

from benchlib import spice
from benchlib.wave import MeasurementError

COUNT_START = 1.7e-6  # 60 power-up cycles and 8 settling cycles at 40 MHz
STOP = 1.75e-6


def error_at(t, signal, reference, time):
    """|signal - reference| at time, in mV, by linear interpolation."""
    t, signal, reference = (numpy.asarray(x, dtype=float) for x in (t, signal, reference))
    if t.ndim != 1 or t.size < 2 or signal.shape != t.shape or reference.shape != t.shape:
        raise MeasurementError("time, signal and reference must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(signal))
            and numpy.all(numpy.isfinite(reference))):
        raise MeasurementError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time must not fall")
    if not t[0] <= time <= t[-1]:
        raise MeasurementError(f"{time:g} s lies outside the run")
    return 1e3 * abs(numpy.interp(time, t, signal) - numpy.interp(time, t, reference))


def deck(vdd):
    return f"""
* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vpd pd_source 0 pwl(0 {vdd} 10p {vdd} 110p 0)
Rpd pd_source pd 1k
Vhigh high 0 {vdd}
Rhold high hold 1k
Ricp0 high icp0 1k
Ricp1 0 icp1 1k
Rref 0 ref 1k
Rfb 0 fb 1k
Rband0 0 band0 1k
Rband1 0 band1 1k
Rband2 0 band2 1k

* BIAS, DETECTOR, PUMP AND FILTER
Xbias vdd 0 pd ib_cp ib_reg vmid bias
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp
Xlpf vctrl c1 0 lpf

* REGULATOR INPUT ON VCTRL
Xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator
Cw_vctrl vctrl 0 15f

* Every node starts at 0 V.
.tran 2n {STOP} uic
"""


def main():
    env = spice.Environment()
    data = spice.run(env, "hold", deck(env.vdd),
                     ["v(vctrl)", "v(c1)", "v(vmid)"])
    t = data["time"]
    spice.figure("error_mv", error_at(t, data["v(vctrl)"], data["v(vmid)"], COUNT_START))
    spice.figure("c1_error_mv", error_at(t, data["v(c1)"], data["v(vmid)"], COUNT_START))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    main()
