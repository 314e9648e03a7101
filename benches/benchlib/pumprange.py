import numpy

from benchlib import spice
from benchlib.wave import MeasurementError

TOLERANCE = 0.1  # share of the current at vmid
STEP = 0.005  # V


class ControlRange(tuple):
    """(low, high) in volts, with the pump currents at vmid as attributes."""

    def __new__(cls, low, high, up, dn, vmid):
        self = super().__new__(cls, (low, high))
        self.low, self.high, self.up, self.dn, self.vmid = low, high, up, dn, vmid
        return self


def range_from_sweep(vctrl, up, dn, vmid, tolerance=TOLERANCE):
    """Span of vctrl around vmid where both currents stay within tolerance.

    up and dn are magnitudes (positive). The edges are found by linear
    interpolation between sweep points. Where a current never leaves the band,
    that side of the range ends at the end of the sweep.
    """
    vctrl, up, dn = (numpy.asarray(x, dtype=float) for x in (vctrl, up, dn))
    if vctrl.ndim != 1 or vctrl.size < 3 or up.shape != vctrl.shape or dn.shape != vctrl.shape:
        raise MeasurementError("vctrl, up and dn must be equal 1-D arrays of three points or more")
    if not (numpy.all(numpy.isfinite(vctrl)) and numpy.all(numpy.isfinite(up))
            and numpy.all(numpy.isfinite(dn)) and numpy.isfinite(vmid)):
        raise MeasurementError("sweep holds a value that is not a number")
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise MeasurementError("vctrl must rise through the sweep")
    if not vctrl[0] < vmid < vctrl[-1]:
        raise MeasurementError(f"vmid {vmid:g} V lies outside the sweep")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance {tolerance:g} must lie between 0 and 1")

    up_mid = numpy.interp(vmid, vctrl, up)
    dn_mid = numpy.interp(vmid, vctrl, dn)
    if up_mid <= 0 or dn_mid <= 0:
        raise MeasurementError("up and dn currents at vmid must be positive")

    # Deviations with vmid inserted as a sweep point
    split = numpy.searchsorted(vctrl, vmid)
    volts = numpy.insert(vctrl, split, vmid)
    ratios = numpy.vstack([numpy.insert(up, split, up_mid) / up_mid,
                           numpy.insert(dn, split, dn_mid) / dn_mid])

    def edge(indices):
        previous = split
        for index in indices:
            outside = numpy.abs(ratios[:, index] - 1) > tolerance
            if outside.any():
                return _crossing(volts, ratios, previous, index, tolerance)
            previous = index
        return volts[previous]

    low = edge(range(split - 1, -1, -1))
    high = edge(range(split + 1, volts.size))
    return ControlRange(float(low), float(high), float(up_mid), float(dn_mid), float(vmid))


def _crossing(volts, ratios, inside, outside, tolerance):
    """Voltage nearest the inside point where either ratio reaches 1 +/- tolerance."""
    share = 1.0
    for start, stop in zip(ratios[:, inside], ratios[:, outside]):
        slope = stop - start
        if slope == 0:
            continue
        for limit in (1 - tolerance, 1 + tolerance):
            candidate = (limit - start) / slope
            if 0 <= candidate <= share:
                share = candidate
    return volts[inside] + share * (volts[outside] - volts[inside])


def control_range(env):
    """DC sweep of bias and pump at env's corner, up held on and then dn held on.

    Returns ControlRange: unpacks as (low, high), and carries .up, .dn (A, at
    vmid) and .vmid (V).
    """
    vdd = env.vdd
    lines = [f"Vdd vdd 0 {vdd}", "Vpd pd 0 0", f"Vhigh high 0 {vdd}", "Vlow low 0 0",
             "Vsweep sweep 0 0", "Vup_meter sweep vctrl_up 0", "Vdn_meter sweep vctrl_dn 0"]
    for name, up, dn in (("up", "high", "low"), ("dn", "low", "high")):
        upb = "low" if up == "high" else "high"
        dnb = "low" if dn == "high" else "high"
        lines += [
            f"* {name.upper()} HELD ON",
            f"Xbias_{name} vdd 0 pd ib_cp_{name} ib_reg_{name} vmid_{name} bias",
            f"Rib_reg_{name} ib_reg_{name} vdd 10k",
            f"Rup_{name} {up} up_{name} 1k",
            f"Rupb_{name} {upb} upb_{name} 1k",
            f"Rdn_{name} {dn} dn_{name} 1k",
            f"Rdnb_{name} {dnb} dnb_{name} 1k",
            f"Ricp0_{name} high icp0_{name} 1k",
            f"Ricp1_{name} low icp1_{name} 1k",
            f"Rhold_{name} low hold_{name} 1k",
            f"Xcp_{name} vdd 0 up_{name} upb_{name} dn_{name} dnb_{name} ib_cp_{name} "
            f"icp0_{name} icp1_{name} hold_{name} vmid_{name} vctrl_{name} c1_{name} cp",
            f"Xlpf_{name} vctrl_{name} c1_{name} 0 lpf",
        ]
    lines.append(f".dc Vsweep 0 {vdd} {STEP}")
    data = spice.run(env, "pumprange", "\n".join(lines),
                     ["i(vup_meter)", "i(vdn_meter)", "v(vmid_up)", "v(vmid_dn)"])

    vctrl = data[next(iter(data))]
    vmid = data["v(vmid_up)"]
    if numpy.ptp(vmid) > 1e-3 or abs(numpy.mean(data["v(vmid_dn)"]) - numpy.mean(vmid)) > 1e-3:
        raise MeasurementError("vmid moved during the sweep")
    # Meter current runs from the sweep source into the pump.
    return range_from_sweep(vctrl, -data["i(vup_meter)"], data["i(vdn_meter)"],
                            float(numpy.mean(vmid)))
