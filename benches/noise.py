#!/usr/bin/env python3
import math
import resource
import sys

import numpy

import psr
from benchlib import linear, noise, pumprange, spice, wave
from benchlib.wave import MeasurementError

FREF = 40e6
N = 16
TARGET = N * FREF
EDGE = 100e-12           # reference and feedback edges, through 200 ohm
ALIGNED_AT = (0.5e-9, 3e-9)   # the first pair clears whatever state the operating point left
PFD_STOP = 5.5e-9
PFD_STEP = 5e-12
FILTER_FREQUENCY = 1e6   # first .ac point for the filter's R, C1 and C2


# MEASUREMENT

def slopes(points, lock):
    """df/dvctrl and df/dvs from the ring point nearest the lock point in vctrl."""
    others = [p for p in points if abs(p["vctrl"] - lock["vctrl"]) > 1e-4 and p["frequency"] > 0]
    if not others:
        raise MeasurementError("no second ring point in the lock band")
    other = min(others, key=lambda p: abs(p["vctrl"] - lock["vctrl"]))
    rise = other["frequency"] - lock["frequency"]
    if other["vs"] == lock["vs"]:
        raise MeasurementError("vs did not move between the ring points")
    return rise / (other["vctrl"] - lock["vctrl"]), rise / (other["vs"] - lock["vs"])


def overlap(time, upb, dn, vdd, start):
    """Time after start that the up switch (upb low) and the dn switch (dn high) are both on."""
    time, upb, dn = (numpy.asarray(x, dtype=float) for x in (time, upb, dn))
    if time.shape != upb.shape or time.shape != dn.shape or time.size < 2:
        raise MeasurementError("time, upb and dn must be equal arrays")
    grid = numpy.linspace(start, time[-1], 20001)
    both = (numpy.interp(grid, time, upb) < vdd / 2) & (numpy.interp(grid, time, dn) > vdd / 2)
    if not both.any():
        raise MeasurementError("up and dn never overlap")
    if both[0] or both[-1]:
        raise MeasurementError("up and dn are both on at an end of the window")
    if numpy.count_nonzero(numpy.diff(both.astype(int)) != 0) != 2:
        raise MeasurementError("up and dn overlap more than once")
    return numpy.count_nonzero(both) * (grid[1] - grid[0])


# RUNS

def pfd_reset(env, vctrl):
    """Overlap of the pump's up and dn switches with aligned reference and feedback edges."""
    vdd = env.vdd
    levels = {"pd": 0, "hold": 0, "icp0": vdd, "icp1": 0}
    lines = [f"vvdd vdd 0 {vdd}", "xbias vdd 0 pd ib_cp ib_reg vmid bias", "rib_reg ib_reg vdd 10k"]
    for node, level in levels.items():
        lines += [f"v{node} {node}_src 0 {level}", f"r{node} {node}_src {node} 1k"]
    pulses = [f"{t:.4e} 0 {t + EDGE:.4e} {vdd} {t + 1e-9:.4e} {vdd} {t + 1e-9 + EDGE:.4e} 0"
              for t in ALIGNED_AT]
    edge = "pwl(0 0 " + " ".join(pulses) + ")"
    lines += [f"vref ref_src 0 {edge}", "rref ref_src ref 200",
              f"vfb fb_src 0 {edge}", "rfb fb_src fb 200",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
              "xlpf vctrl c1 0 lpf",
              f"vvctrl vctrl 0 {vctrl}",
              ".options method=trap",
              f".tran 1p {PFD_STOP} 0 {PFD_STEP}"]
    data = spice.run(env, "pfd_reset", "\n".join(lines), ["v(upb)", "v(dn)"])
    wave.written_end(data["time"], PFD_STOP)
    return overlap(data["time"], data["v(upb)"], data["v(dn)"], vdd, ALIGNED_AT[-1])


def filter_values(env):
    """R, C1 and C2 of the filter cell at the corner, from one .ac point on two copies: one
    driven at vctrl with c1 held, the other driven at c1 with vctrl held."""
    body = "\n".join(["vtop top 0 dc 0 ac 1", "vtop_hold top_c1 0 dc 0", "xtop top top_c1 0 lpf",
                      "vbottom bottom_c1 0 dc 0 ac 1", "vbottom_hold bottom 0 dc 0",
                      "xbottom bottom bottom_c1 0 lpf",
                      f".ac dec 10 {FILTER_FREQUENCY} {2 * FILTER_FREQUENCY}"])
    data = spice.run(env, "filter", body, ["real(i(vtop))", "imag(i(vtop))", "imag(i(vbottom))"])
    omega = 2 * math.pi * FILTER_FREQUENCY
    # A source's current runs into its positive node, so the load draws its negative.
    values = (-1 / float(data["real(i(vtop))"][0]), -float(data["imag(i(vbottom))"][0]) / omega,
              -float(data["imag(i(vtop))"][0]) / omega)
    if not all(v > 0 for v in values):
        raise MeasurementError(f"filter values are not positive: {values}")
    return values


def main():
    env = spice.Environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Lock point at N = 16, as the loop reaches it from the searched band
    rings = psr.Ring(env)
    band, start = rings.searched_band(TARGET)
    point = rings.operating_point(TARGET, band, start)
    kvco, kvs = slopes([p for p in rings.points.values() if p["band"] == band], point)
    miss = TARGET - point["frequency"]
    params = {"band": band, "vctrl": point["vctrl"] + miss / kvco, "vs": point["vs"] + miss / kvs,
              "kvs": kvs}
    params["pfd_reset"] = pfd_reset(env, params["vctrl"])

    # Loop at that point
    pump = pumprange.control_range(env)
    icp = 0.5 * (pump.up + pump.dn)
    r, c1, c2 = filter_values(env)
    size = psr.size_load(point, rings.calibration)
    pole = psr.output_pole(env, "pole", point, size)
    loop = linear.Loop(icp, r, c1, c2, kvco, pole, N, FREF)

    result = noise.budget(env, params, loop)
    print(f"# {result['basis']}")
    for name, value in result["figures"].items():
        spice.figure(name, value)
    for name in result["over_share"]:
        print(f"# {name} is over its share of {result['shares_ps'][name]:g} ps rms")
    spice.figure("band", band)
    spice.figure("vctrl", params["vctrl"])
    spice.figure("vs", params["vs"])
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("kvs_mhz_per_v", kvs / 1e6)
    spice.figure("pfd_reset_ps", params["pfd_reset"] * 1e12)
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("r_kohm", r / 1e3)
    spice.figure("c1_pf", c1 * 1e12)
    spice.figure("c2_pf", c2 * 1e12)
    spice.figure("pole_mhz", pole / 1e6)
    spice.figure("loop_gain", loop.gain)
    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)


if __name__ == "__main__":
    sys.exit(main())
