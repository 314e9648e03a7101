#!/usr/bin/env python3
import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from typing import Callable, NamedTuple

from benchlib import linear, svmodel
from benchlib.wave import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "model" / "parameters"
PROBE = ROOT / "benches" / "logic_probe.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "reset_test.py"
CORNERS = ("tt", "ss", "ff")
# Crossings whose parameters the warming cases need; without them those cases fail
CROSSINGS = ("ss_cold", "ss_hot_low_passives")

FREF = 40e6
CYCLE = 1 / FREF
WINDOW = 32
COLD_LIMIT = 15e-6           # lock from pd release, the specification's cold start
ACQUIRE_TIMEOUT = 512        # cycles
SEARCH_CYCLES = 120
PRECHARGE_CYCLES = 60

# States
OFF, POWER, PRECHARGE, SEARCH, ACQUIRE, LOCKED, CAL_FAIL = range(7)

# Registers and CTRL bits
CTRL, DIV, BAND, ICP, STATUS = range(5)
ENABLE, RESTART, OVERRIDE, HOLD_FORCE = 1, 2, 4, 8

BUS_SLACK = 12               # cycles between a bus time and its write seen from pd release

# The ring at vmid reads within this many counts of a window edge only by the sampling phase.
COUNT_MARGIN = 0.05

# The loop's gain window and largest bandwidth at every corner and crossing
GAIN_LOW, GAIN_HIGH = 0.14, 0.30
BANDWIDTH_MAX = 3.6e6
KN_SPAN = 5e-3               # V either side of the lock point for the ring's gain
WARM_DELAY = 2e-6            # from the first lock to the other corner's parameters

# span_monitor's balance points under and over vmid (V), from a slow vctrl ramp on the
# schematic at each corner (see the span monitor's design note)
SPAN_MONITOR = {"tt": (0.0421, 0.1505), "ss": (0.0410, 0.1462), "ff": (0.0439, 0.1570),
                "ss_cold": (0.0369, 0.1315), "ss_hot_low_passives": (0.0399, 0.1427),
                "ff_hot_low": (0.0417, 0.1479)}


class BenchError(RuntimeError):
    pass


def divide_code(n):
    """DIV register value (a, m4) for N."""
    if not 12 <= n <= 16:
        raise BenchError(f"N = {n} is outside 12 to 16")
    m4 = int(n == 16)
    return (n - 4 * (3 + m4)) << 1 | m4


def divide_ratio(m4, a):
    return 4 * (3 + m4) + a


# PARAMETER TABLES

class Tables:
    """A corner's parameters as the model reads them, with the ring and pump lookups it makes."""

    def __init__(self, parameters):
        try:
            text = svmodel.parameter_text(parameters)
        except svmodel.ModelError as error:
            raise BenchError(f"parameters: {error}") from None
        values = {name: float(value) for name, value in (line.split() for line in text.splitlines())}
        self.corner = parameters.get("corner", "?")
        self.vmid = values["vmid"]
        self.ring_v = [values[f"ring_v_{k}"] for k in range(int(values["ring_count"]))]
        self.ring_f = [[values[f"ring_f_{band}_{k}"] for k in range(len(self.ring_v))]
                       for band in range(8)]
        count = int(values["pump_count"])
        self.pump_v = [values[f"pump_v_{k}"] for k in range(count)]
        self.pump_up = [values[f"pump_up_{k}"] for k in range(count)]
        self.pump_dn = [values[f"pump_dn_{k}"] for k in range(count)]
        self.icp = values["icp_ratio_1"]
        self.r, self.c1, self.c2 = values["lpf_r"], values["lpf_c1"], values["lpf_c2"]
        self.reg_pole = values["reg_pole"]
        self.low, self.high = self.control_range()
        self.ceiling = max(self.high, self.ring_v[-1])

    def frequency(self, band, vctrl, scale=1.0, offset=0.0, cap=0.0, target=0.0):
        """Ring frequency as the model gives it: linear in the table and on from its end
        segments, 0 on a stalled segment, held above the top of the control range."""
        grid, row = self.ring_v, self.ring_f[band]
        v = min(vctrl + offset, self.ceiling)
        if v <= grid[0]:
            k = 0
        elif v >= grid[-1]:
            k = len(grid) - 2
        else:
            k = max(i for i in range(len(grid) - 1) if grid[i] <= v)
        if row[k] <= 0 or row[k + 1] <= 0:
            f = 0.0
        else:
            f = row[k] + (row[k + 1] - row[k]) * (v - grid[k]) / (grid[k + 1] - grid[k])
        f = max(f, 0.0) * scale
        if cap > 0 and f > cap * target:
            f = cap * target
        return f

    def top(self, band):
        return self.frequency(band, self.ceiling)

    def loop_gain(self, band, vctrl, n):
        """G = Icp R Kn and the bandwidth (Hz) of the linear loop locked at N fref with the
        ring at vctrl in band: Kn is the table's slope there over N fref, and Icp the mean of
        up and dn at the reset code, as the model bench takes them."""
        f = self.frequency(band, vctrl)
        slope = (self.frequency(band, vctrl + KN_SPAN)
                 - self.frequency(band, vctrl - KN_SPAN)) / (2 * KN_SPAN)
        if not f > 0 or not slope > 0:
            raise BenchError(f"{self.corner}: band {band} gives no ring gain at {vctrl:.3f} V")
        icp = self.icp * sum(self.pump(vctrl)) / 2
        try:
            loop = linear.Loop(icp, self.r, self.c1, self.c2, slope, self.reg_pole, n, FREF)
            bandwidth, _ = linear.bandwidth(loop)
        except MeasurementError as error:
            raise BenchError(f"{self.corner}: {error}") from None
        return loop.gain, bandwidth

    def lock_point(self, band, target, scale=1.0, offset=0.0):
        """vctrl at which band runs at target, nearest vmid, or None. The end segments go on
        beyond the grid as the model's do, up to the top of the control range."""
        best = None
        last = len(self.ring_v) - 2
        for k in range(last + 1):
            low, high = self.ring_f[band][k] * scale, self.ring_f[band][k + 1] * scale
            if low <= 0 or high <= 0 or low == high:
                continue
            v = self.ring_v[k] + (target - low) * (self.ring_v[k + 1] - self.ring_v[k]) / (high - low)
            start = -math.inf if k == 0 else self.ring_v[k]
            stop = self.ceiling if k == last else self.ring_v[k + 1]
            if not start <= v <= stop:
                continue
            v -= offset
            if best is None or abs(v - self.vmid) < abs(best - self.vmid):
                best = v
        return best

    def search(self, target, scale=1.0, offset=0.0, cap=0.0):
        """Every band that the binary search at vmid can end in.

        A count that lies within a window edge's reach of 32 can read either way, so both
        branches are followed there.
        """
        outcomes = set()

        def step(band, index):
            trial = 4 >> index
            count = WINDOW * self.frequency(band, self.vmid, scale, offset, cap, target) / target
            keeps = []
            if count < WINDOW + COUNT_MARGIN:
                keeps.append(True)
            if count > WINDOW - 1 - COUNT_MARGIN:
                keeps.append(False)
            for keep in keeps:
                chosen = band if keep else band & ~trial
                if index == 2:
                    outcomes.add(chosen)
                else:
                    step(chosen | trial >> 1, index + 1)

        step(4, 0)
        return sorted(outcomes)

    def pump(self, vctrl):
        up = _interpolate(self.pump_v, self.pump_up, vctrl)
        dn = _interpolate(self.pump_v, self.pump_dn, vctrl)
        return up, dn

    def control_range(self):
        """vctrl span around vmid where up and dn stay within 10% of their vmid values,
        in 1 mV steps as the model finds it."""
        up_mid, dn_mid = self.pump(self.vmid)

        def inside(v):
            up, dn = self.pump(v)
            return abs(up - up_mid) <= 0.1 * up_mid and abs(dn - dn_mid) <= 0.1 * dn_mid

        low = high = self.vmid
        while low > self.pump_v[0] and inside(low - 1e-3):
            low -= 1e-3
        while high < self.pump_v[-1] and inside(high + 1e-3):
            high += 1e-3
        return low, high


def _interpolate(grid, column, x):
    if x <= grid[0]:
        return column[0]
    if x >= grid[-1]:
        return column[-1]
    k = max(i for i in range(len(grid) - 1) if grid[i] <= x)
    return column[k] + (column[k + 1] - column[k]) * (x - grid[k]) / (grid[k + 1] - grid[k])


# PROBE TRACE

class Sample(NamedTuple):
    time: float
    state: int
    band: int
    locked: int
    cal_fail: int
    lol: int
    div_error: int
    span_exit: int
    m4: int
    a: int
    icp: int
    pump_icp: int
    addr: int
    we: int
    rdata: int
    vctrl: float


class Trace:
    """The probe's samples, taken at reference edges whenever a logged value changed, with
    times from pd release."""

    def __init__(self, samples, end, pauses=()):
        self.samples = samples
        self.end = end
        self.pauses = list(pauses)

    def intervals(self):
        """(state, start, stop) for each stay in a state."""
        result = []
        for sample, after in zip(self.samples, self.samples[1:] + [None]):
            stop = after.time if after is not None else self.end
            if result and result[-1][0] == sample.state:
                result[-1] = (sample.state, result[-1][1], stop)
            else:
                result.append((sample.state, sample.time, stop))
        return result

    def entries(self, state, after=-math.inf):
        return [start for code, start, _ in self.intervals() if code == state and start >= after]

    def at(self, time):
        chosen = None
        for sample in self.samples:
            if sample.time > time:
                break
            chosen = sample
        if chosen is None:
            raise BenchError(f"no probe sample at {time:g} s")
        return chosen

    def rises(self, name, after=-math.inf, before=math.inf):
        times = []
        previous = 0
        for sample in self.samples:
            value = getattr(sample, name)
            if value and not previous and after <= sample.time < before:
                times.append(sample.time)
            previous = value
        return times

    def ever(self, name, after=-math.inf, before=math.inf):
        return any(getattr(sample, name) for sample in self.samples if after <= sample.time < before)

    def writes(self, address):
        return [sample for sample in self.samples if sample.we and sample.addr == address]

    def write_near(self, address, time):
        """The write to address nearest a bus time, or None. Bus times count from just before
        pd release, so the match allows a few cycles either way."""
        near = [sample for sample in self.writes(address) if abs(sample.time - time) <= BUS_SLACK * CYCLE]
        return min(near, key=lambda sample: abs(sample.time - time)) if near else None

    def final(self):
        return self.samples[-1]


def parse_probe(text, release, end):
    samples = []
    pauses = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "pause" and len(words) == 3:
                pause = (float(words[1]) - release, float(words[2]))
                if not all(math.isfinite(value) for value in pause):
                    raise ValueError
                pauses.append(pause)
                continue
            if len(words) != len(Sample._fields):
                raise ValueError
            values = [float(words[0]) - release] + [int(word) for word in words[1:-1]]
            values.append(float(words[-1]))
        except ValueError:
            raise BenchError(f"unparsed probe line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"not a number in probe line: {line}")
        sample = Sample(*values)
        if samples and sample.time <= samples[-1].time:
            raise BenchError(f"probe time does not rise at: {line}")
        samples.append(sample)
    if not samples:
        raise BenchError("the probe wrote no sample")
    return Trace(samples, end - release, pauses)


# CASES

class Verdict(NamedTuple):
    passed: bool
    figures: dict
    reason: str = ""


@dataclass
class Run:
    release: float
    lock_time: float | None      # phase error last enters 100 ps, from pd release
    band: int | None
    trace: Trace
    warm: float | None = None    # when the second parameter file was loaded


@dataclass
class Case:
    name: str
    corner: str
    n: int
    length: float                 # s after pd release
    judge: Callable
    bus: list = field(default_factory=lambda: [(0.0, CTRL, ENABLE)])
    hooks: dict = field(default_factory=dict)
    unreachable: bool = False
    problem: str = ""             # why the parameters can't give this case


def check(figures, **tests):
    """A verdict from named conditions, the failed ones named in its reason."""
    failed = [name for name, passed in tests.items() if not passed]
    return Verdict(not failed, figures, ", ".join(failed))


def us(seconds):
    return None if seconds is None else round(seconds * 1e6, 3)


def cycles(seconds):
    return round(seconds / CYCLE)


def judge_cold(expected, n, limit=COLD_LIMIT):
    def judge(run, results):
        trace = run.trace
        flags = trace.rises("locked")
        final = trace.final()
        figures = {"lock_us": us(run.lock_time), "limit_us": us(limit), "band": run.band,
                   "expected": expected, "flag_us": us(flags[0]) if flags else None,
                   "n": divide_ratio(final.m4, final.a)}
        return check(figures,
                     divide=divide_ratio(final.m4, final.a) == n,
                     locked=bool(flags) and run.lock_time is not None,
                     in_time=run.lock_time is not None and run.lock_time <= limit,
                     band=run.band in expected,
                     held=len(flags) == 1 and final.locked == 1,
                     no_lol=not trace.ever("lol"),
                     no_cal_fail=not trace.ever("cal_fail"))
    return judge


def judge_offset(vmid, travel):
    def judge(run, results):
        trace = run.trace
        acquire = trace.entries(ACQUIRE)
        flags = trace.rises("locked")
        if not acquire or not flags:
            return Verdict(False, {"acquired": bool(acquire), "locked": bool(flags)}, "locked")
        taken = flags[0] - acquire[0]
        shift = trace.at(flags[0]).vctrl - vmid
        figures = {"acquire_cycles": cycles(taken), "limit_cycles": ACQUIRE_TIMEOUT,
                   "vctrl_shift_v": round(shift, 3), "planned_v": travel}
        return check(figures,
                     in_time=taken < ACQUIRE_TIMEOUT * CYCLE,
                     one_search=not [start for start in trace.entries(PRECHARGE) if start < flags[0]],
                     travelled=abs(shift) >= 0.8 * abs(travel) and shift * travel > 0,
                     held=trace.final().locked == 1)
    return judge


def judge_cal_fail(limit, band=None, locks_allowed=False):
    """CAL_FAIL within limit cycles of pd release, never locked unless allowed, and locked = 0
    with cal_fail set from then to the end."""
    def judge(run, results):
        trace = run.trace
        entries = trace.entries(CAL_FAIL)
        flags = trace.rises("locked")
        final = trace.final()
        figures = {"cal_fail_us": us(entries[0]) if entries else None,
                   "limit_us": us(limit * CYCLE), "locks_declared": len(flags),
                   "lol": final.lol, "band": final.band}
        tests = {"cal_fail": bool(entries) and entries[0] <= limit * CYCLE,
                 "stays": bool(entries) and not trace.ever("locked", after=entries[0])
                 and final.cal_fail == 1,
                 "never_locked": locks_allowed or not flags}
        if band is not None:
            tests["band_kept"] = all(sample.band == band for sample in trace.samples
                                     if sample.state in (ACQUIRE, CAL_FAIL))
        return check(figures, **tests)
    return judge


def judge_held(limit, restart_at):
    def judge(run, results):
        trace = run.trace
        restart = trace.write_near(CTRL, restart_at)
        entries = trace.entries(CAL_FAIL)
        if restart is None:
            return Verdict(False, {"restart": None}, "restart")
        early = trace.rises("locked", before=restart.time)
        later = trace.rises("locked", after=restart.time)
        figures = {"cal_fail_us": us(entries[0]) if entries else None,
                   "limit_us": us(limit * CYCLE), "locks_held": len(early),
                   "relock_cycles": cycles(later[0] - restart.time) if later else None}
        return check(figures,
                     never_locked=not early,
                     cal_fail=bool(entries) and entries[0] <= limit * CYCLE,
                     locks_released=bool(later)
                     and later[0] - restart.time <= (PRECHARGE_CYCLES + 1 + ACQUIRE_TIMEOUT) * CYCLE)
    return judge


def judge_drift(limit, drift):
    def judge(run, results):
        trace = run.trace
        flags = trace.rises("locked")
        if not flags:
            return Verdict(False, {"locked": False}, "locked")
        lost = trace.rises("lol", after=flags[0])
        taken = lost[0] - flags[0] if lost else None
        figures = {"drift_pct_per_us": round(drift * 1e-4, 2), "lol_after_us": us(taken),
                   "limit_us": us(limit)}
        return check(figures,
                     lol=taken is not None and taken <= limit,
                     unlocked=bool(lost) and trace.at(lost[0] + CYCLE).locked == 0)
    return judge


def judge_hold_force(limit, write_at):
    def judge(run, results):
        trace = run.trace
        write = trace.write_near(CTRL, write_at)
        entries = trace.entries(CAL_FAIL)
        figures = {"write_state": write.state if write else None,
                   "cal_fail_us": us(entries[0]) if entries else None,
                   "limit_us": us(limit * CYCLE), "locks": len(trace.rises("locked"))}
        return check(figures,
                     written_in_acquire=write is not None and write.state == ACQUIRE,
                     never_locked=not trace.ever("locked"),
                     cal_fail=bool(entries) and entries[0] <= limit * CYCLE)
    return judge


def judge_unreachable_n(limit, write_at, expected, n_after):
    def judge(run, results):
        trace = run.trace
        write = trace.write_near(DIV, write_at)
        if write is None:
            return Verdict(False, {"div_write": None}, "div_write")
        entries = trace.entries(CAL_FAIL)
        flags = trace.rises("locked", after=write.time)
        limit_after = (PRECHARGE_CYCLES + SEARCH_CYCLES + ACQUIRE_TIMEOUT) * CYCLE
        band = trace.at(flags[0]).band if flags else None
        final = trace.final()
        figures = {"cal_fail_us": us(entries[0]) if entries else None,
                   "limit_us": us(limit * CYCLE),
                   "relock_cycles": cycles(flags[0] - write.time) if flags else None,
                   "band": band, "expected": expected}
        return check(figures,
                     cal_fail=bool(entries) and entries[0] <= limit * CYCLE,
                     never_locked_before=not trace.ever("locked", before=write.time),
                     written_in_cal_fail=write.state == CAL_FAIL,
                     searched=bool(trace.entries(SEARCH, after=write.time)),
                     relocked=bool(flags) and flags[0] - write.time <= limit_after,
                     band=band in expected,
                     divide=divide_ratio(final.m4, final.a) == n_after)
    return judge


def judge_refused(n, writes_at):
    def judge(run, results):
        trace = run.trace
        writes = [trace.write_near(DIV, time) for time in writes_at]
        if None in writes:
            return Verdict(False, {"writes": sum(write is not None for write in writes)}, "writes")
        flags = trace.rises("locked")
        after = [sample for sample in trace.samples if sample.time > writes[0].time]
        reads = [sample.rdata for sample in after if sample.addr == DIV and not sample.we]
        final = trace.final()
        figures = {"writes": len(writes), "div_error": final.div_error,
                   "n": divide_ratio(final.m4, final.a), "read_back": reads[-1] if reads else None}
        return check(figures,
                     locked_at_writes=all(write.state == LOCKED for write in writes),
                     div_error=trace.at(writes[0].time + CYCLE).div_error == 1
                     and final.div_error == 1,
                     n_unchanged=all(divide_ratio(sample.m4, sample.a) == n
                                     for sample in trace.samples if sample.time >= 0),
                     read_back=bool(reads) and reads[-1] == divide_code(n),
                     lock_kept=len(flags) == 1 and all(sample.state == LOCKED for sample in after)
                     and final.locked == 1,
                     no_lol=not trace.ever("lol"))
    return judge


def judge_warming(n, after):
    """After the first lock the die moves to the corner of the tables after. The loop must
    end locked, with G and the bandwidth there inside their limits, or span_exit set in
    lock so that the receiver can ask for a new search."""
    def judge(run, results):
        trace = run.trace
        if run.warm is None:
            return Verdict(False, {"warmed": False}, "warmed")
        final = trace.final()
        exits = trace.rises("span_exit")
        figures = {"band_searched": trace.at(run.warm).band, "band": final.band,
                   "vctrl_v": round(final.vctrl, 3), "g": None, "bw_mhz": None,
                   "span_exit_us": us(exits[0]) if exits else None, "warm_us": us(run.warm),
                   "searches": len(trace.entries(SEARCH))}
        if final.locked:
            gain, bandwidth = after.loop_gain(final.band, final.vctrl, n)
            figures.update(g=round(gain, 3), bw_mhz=round(bandwidth / 1e6, 2))
            inside = GAIN_LOW <= gain <= GAIN_HIGH and bandwidth <= BANDWIDTH_MAX
        else:
            inside = False
        flagged = any(trace.at(time).locked for time in exits)
        return check(figures,
                     divide=divide_ratio(final.m4, final.a) == n,
                     locked=final.locked == 1,
                     inside_or_flagged=inside or flagged)
    return judge


def same_search(band, cold_band, possible):
    """A later search agrees with the cold start when it picks the same band, or when the
    ring at vmid lies so near a window edge that the search can pick either of the two."""
    return band is not None and (band == cold_band or (band in possible and cold_band in possible))


def research(trace, leave_after):
    """For the first stay in LOCKED left after leave_after: the edge that left it, vctrl just
    before, the state it went to, the band of the first search of the run and the band of
    the search that followed."""
    acquires = trace.entries(ACQUIRE)
    first = trace.at(acquires[0]).band if acquires else None
    exits = [stop for state, _, stop in trace.intervals()
             if state == LOCKED and leave_after <= stop < trace.end]
    if not exits:
        return {"cold_band": first}
    exit = exits[0]
    later = trace.entries(ACQUIRE, after=exit)
    searches = trace.entries(SEARCH, after=exit)
    return {"cold_band": first, "exit": exit, "vctrl_exit": trace.at(exit - CYCLE).vctrl,
            "next": trace.at(exit).state, "band": trace.at(later[0]).band if later else None,
            "vctrl_search": trace.at(searches[0]).vctrl if searches else None,
            "relocked": bool(trace.rises("locked", after=exit))}


def rail_verdict(found, railed, possible, extra):
    figures = dict(extra)
    figures.update({"vctrl_exit_v": _round(found.get("vctrl_exit")), "cold_band": found.get("cold_band"),
                    "band": found.get("band"), "possible": possible,
                    "vctrl_search_v": _round(found.get("vctrl_search"))})
    return check(figures,
                 left_locked="exit" in found,
                 railed="exit" in found and railed(found["vctrl_exit"]),
                 precharged=found.get("next") == PRECHARGE,
                 band=same_search(found.get("band"), found["cold_band"], possible),
                 relocked=found.get("relocked", False))


def _round(value, digits=3):
    return None if value is None else round(value, digits)


def judge_rail_low(bound, possible):
    def judge(run, results):
        trace = run.trace
        if not trace.pauses:
            return Verdict(False, {"paused": False}, "paused")
        pause_at, length = trace.pauses[0]
        returned = [sample for sample in trace.samples if sample.time > pause_at + length]
        vctrl = returned[0].vctrl if returned else None
        found = research(trace, pause_at)
        verdict = rail_verdict(found, lambda _: vctrl is not None and vctrl <= bound, possible,
                               {"pause_us": us(length), "vctrl_return_v": _round(vctrl),
                                "bound_v": round(bound, 3)})
        if not trace.ever("lol", after=pause_at):
            return Verdict(False, verdict.figures, ", ".join(filter(None, [verdict.reason, "lol"])))
        return verdict
    return judge


def judge_rail_high(bound, restart_at, possible):
    def judge(run, results):
        trace = run.trace
        restart = trace.write_near(CTRL, restart_at)
        if restart is None:
            return Verdict(False, {"restart": None}, "restart")
        found = research(trace, restart.time)
        return rail_verdict(found, lambda vctrl: vctrl >= bound, possible, {"bound_v": round(bound, 3)})
    return judge


def judge_steps(steps, expected, reference):
    """N written in lock at each (time, N): every write starts a new search, the loop locks
    again before the next write, and N = 16 ends in the cold-start band."""
    def judge(run, results):
        trace = run.trace
        cold = results.get(reference)
        bands = []
        problems = []
        writes = [trace.write_near(DIV, time) for time, _ in steps]
        stops = [write.time if write else None for write in writes[1:]] + [trace.end]
        for (_, n), write, stop in zip(steps, writes, stops):
            if write is None or stop is None:
                problems.append(f"n{n}_write")
                bands.append(None)
                continue
            if write.state != LOCKED:
                problems.append(f"n{n}_written_in_lock")
            stays = [(state, start, end) for state, start, end in trace.intervals()
                     if write.time < start <= write.time + 2 * CYCLE]
            if not stays or stays[0][0] != PRECHARGE:
                problems.append(f"n{n}_precharge")
            searches = [end - start for state, start, end in trace.intervals()
                        if state == SEARCH and write.time < start < stop]
            if not searches or cycles(searches[0]) != SEARCH_CYCLES:
                problems.append(f"n{n}_search")
            flags = trace.rises("locked", after=write.time, before=stop)
            band = trace.at(flags[0]).band if flags else None
            bands.append(band)
            if band not in expected[n]:
                problems.append(f"n{n}_band")
        figures = {"bands": "/".join(str(band) for band in bands),
                   "expected": "/".join("|".join(map(str, expected[n])) for _, n in steps),
                   "cold_band_16": cold.band if cold else None}
        if cold is None or not same_search(bands[-1], cold.band, expected[steps[-1][1]]):
            problems.append("band_16_as_cold")
        return Verdict(not problems, figures, ", ".join(problems))
    return judge


def judge_icp(write_at, code):
    def judge(run, results):
        trace = run.trace
        write = trace.write_near(ICP, write_at)
        reads = [sample for sample in trace.samples if sample.addr == ICP]
        flags = trace.rises("locked")
        if write is None or not flags:
            return Verdict(False, {"write": write is not None, "locked": bool(flags)}, "write, locked")
        before = [sample for sample in trace.samples if 0 <= sample.time <= write.time]
        after = [sample for sample in trace.samples if sample.time > write.time]
        figures = {"read": reads[0].rdata if reads else None,
                   "pump_code_at_lock": trace.at(flags[0]).pump_icp,
                   "pump_code_after": trace.final().pump_icp}
        return check(figures,
                     reads_1=bool(reads) and reads[0].rdata == 1,
                     reset_code=all(sample.icp == 1 for sample in before),
                     pump_follows=all(sample.pump_icp == sample.icp for sample in trace.samples),
                     locked_at_1=flags[0] < write.time and trace.at(flags[0]).pump_icp == 1,
                     written=bool(after) and all(sample.icp == code for sample in after),
                     held=trace.final().locked == 1)
    return judge


def positive(value, what):
    if value is None or not value > 0:
        raise BenchError(f"no {what} in these parameters")
    return value


def lock_point(tables, band, target, **options):
    point = tables.lock_point(band, target, **options)
    if point is None:
        raise BenchError(f"band {band} never runs at {target / 1e6:g} MHz")
    return point


def planned(name, make):
    """The case that make builds, or one that fails at once when the parameters can't give it."""
    try:
        return make()
    except BenchError as error:
        return Case(name, "tt", 16, 0.0, None, problem=str(error))


def warming_cases(tables, files):
    """Search on one corner's parameters and lock, then the other's: the die warming after
    the search, and cooling."""
    label = {"ss_cold": "cold", "ss": "ss", "ss_hot_low_passives": "hot"}
    result = []
    for before, after in (("ss_cold", "ss"), ("ss_cold", "ss_hot_low_passives"),
                          ("ss_hot_low_passives", "ss_cold")):
        for n in range(12, 17):
            name = f"warm_{label[before]}_to_{label[after]}_n{n}"
            missing = [corner for corner in (before, after) if corner not in tables]
            if missing:
                result.append(Case(name, before, n, 0.0, None,
                                   problem="no parameters of " + " and ".join(missing)))
                continue
            result.append(Case(name, before, n, 45e-6, judge_warming(n, tables[after]),
                               hooks={"warm": files[after], "warm_delay": WARM_DELAY}))
    return result


def cases(tables):
    tt = tables["tt"]
    target = 16 * FREF
    cold_band = tt.search(target)[0]
    result = []

    # COLD STARTS
    for n in range(12, 17):
        result.append(Case(f"cold_n{n}", "tt", n, 20e-6, judge_cold(tt.search(n * FREF), n)))
    for corner, n in (("ss", 16), ("ff", 12)):
        expected = tables[corner].search(n * FREF)
        result.append(Case(f"cold_{corner}_n{n}", corner, n, 20e-6, judge_cold(expected, n)))

    # RING 0.3 V FROM VMID AFTER THE SEARCH
    # The band is forced to the one the search picks, and the offset moves its lock point.
    for name, travel in (("ring_offset_up", 0.3), ("ring_offset_down", -0.3)):
        result.append(planned(name, lambda name=name, travel=travel: Case(
            name, "tt", 16, 20e-6, judge_offset(tt.vmid, travel),
            bus=[(0.0, BAND, cold_band), (0.0, CTRL, ENABLE | OVERRIDE)],
            hooks={"ring_offset": lock_point(tt, cold_band, target) - (tt.vmid + travel)})))

    # HELD RING 0.5% FAST
    restart = 30e-6
    result.append(planned("hold_force_near", lambda: Case(
        "hold_force_near", "tt", 16, 45e-6, judge_held(1160, restart),
        bus=[(0.0, BAND, cold_band), (0.0, CTRL, ENABLE | OVERRIDE | HOLD_FORCE),
             (restart, CTRL, ENABLE | OVERRIDE | RESTART)],
        hooks={"ring_scale": 1.005 * target / positive(tt.frequency(cold_band, tt.vmid),
                                                        f"running band {cold_band} at vmid")},
        unreachable=True)))

    # CAPPED RING
    # At 1.5% low four windows can pass with a slip of 1 at some phases, so a lock that is
    # lost again is allowed there. At 2.5% the slip count reaches 2 within three windows
    # at any phase, and at 5% the window count alone is out of range.
    for name, cap, allowed in (("capped_1p5", 0.985, True), ("capped_2p5", 0.975, False),
                               ("capped_5", 0.95, False)):
        result.append(Case(name, "tt", 16, 42e-6, judge_cal_fail(1600, locks_allowed=allowed),
                           hooks={"ring_cap": cap}, unreachable=True))

    # DRIFT AFTER LOCK
    # The ring speeds up eight times faster than the pump can pull it back at the lock
    # point, and is capped at 1.25 N fref, so that the error lasts.
    def drift_case():
        lock = lock_point(tt, cold_band, target)
        gain = (tt.frequency(cold_band, lock + 0.01) - tt.frequency(cold_band, lock - 0.01)) / 0.02
        slew = tt.icp * min(tt.pump(lock)) / (tt.c1 + tt.c2)
        drift = 8 * positive(slew * gain, "pump slew or ring gain at the lock point") / target
        return Case("drift", "tt", 16, 20e-6, judge_drift(3e-6, drift),
                    hooks={"ring_drift": drift, "ring_cap": 1.25})
    result.append(planned("drift", drift_case))

    # UNREACHABLE OVERRIDE BAND
    result.append(planned("override_unreachable", lambda: Case(
        "override_unreachable", "tt", 16, 31e-6, judge_cal_fail(1160, band=0),
        bus=[(0.0, BAND, 0), (0.0, CTRL, ENABLE | OVERRIDE)],
        hooks={"ring_scale": 0.95 * target / positive(tt.top(0), "running band 0")},
        unreachable=True)))

    # HOLD_FORCE IN ACQUIRE
    write = (PRECHARGE_CYCLES + SEARCH_CYCLES + 40) * CYCLE
    result.append(Case("hold_force_acquire", "tt", 16, 37e-6, judge_hold_force(1400, write),
                       bus=[(0.0, CTRL, ENABLE), (write, CTRL, ENABLE | HOLD_FORCE)],
                       unreachable=True))

    # UNREACHABLE N, THEN A REACHABLE ONE
    # The ring is slowed until no band reaches 640 MHz, which leaves N = 12 in reach.
    def unreachable_n():
        scale = 0.95 * target / positive(max(tt.top(band) for band in range(8)), "running band")
        expected = tt.search(12 * FREF, scale=scale)
        lock = lock_point(tt, expected[0], 12 * FREF, scale=scale)
        if not tt.low < lock < tt.high:
            raise BenchError(f"N = 12 locks at {lock:.3f} V with the ring slowed, outside the control range")
        write = 36e-6
        return Case("unreachable_n", "tt", 16, 56e-6,
                    judge_unreachable_n(1400, write, expected, 12),
                    bus=[(0.0, CTRL, ENABLE), (write, DIV, divide_code(12))],
                    hooks={"ring_scale": scale}, unreachable=True)
    result.append(planned("unreachable_n", unreachable_n))

    # REFUSED DIV WRITES IN LOCK
    writes = [(16e-6, 0b011), (17e-6, 0b111)]      # N = 17 and 19
    result.append(Case("div_refused", "tt", 16, 22e-6, judge_refused(16, [time for time, _ in writes]),
                       bus=[(0.0, CTRL, ENABLE)] + [(time, DIV, code) for time, code in writes]))

    # SEARCH AGAIN FROM LOCKED NEAR A RAIL
    # A reference pause leaves the pump's dn on, and the logic sees nothing until the reference
    # returns. The pause is sized to end just inside the control range, because the model
    # asserts that vctrl lies there while locked is high.
    def rail_low():
        lock = lock_point(tt, tt.search(12 * FREF)[0], 12 * FREF)
        current = positive(tt.pump(lock)[1] * tt.icp, "dn current at the lock point")
        total = tt.c1 + tt.c2
        pause = (lock - (tt.low + 0.1) - current * tt.r * tt.c1 / total) * total / current
        return Case("rail_low", "tt", 12, 36e-6, judge_rail_low(tt.low + 0.15, tt.search(12 * FREF)),
                    hooks={"pause_delay": 4e-6, "pause_length": positive(pause, "pause")})
    result.append(planned("rail_low", rail_low))

    # The top: band 0 is forced with the ring offset so that it locks near the top of the
    # control range, and a restart without the override then searches from there.
    def rail_high():
        offset = lock_point(tt, 0, 12 * FREF) - (tt.high - 0.1)
        first, second = 14e-6, 30e-6
        return Case("rail_high", "tt", 12, 42e-6,
                    judge_rail_high(tt.high - 0.15, second, tt.search(12 * FREF, offset=offset)),
                    bus=[(0.0, CTRL, ENABLE), (first, BAND, 0),
                         (first, CTRL, ENABLE | OVERRIDE | RESTART), (second, CTRL, ENABLE | RESTART)],
                    hooks={"ring_offset": offset})
    result.append(planned("rail_high", rail_high))

    # N STEPPED IN LOCK
    steps = [(12e-6 * k, n) for k, n in enumerate(range(13, 17), start=1)]
    expected = {n: tt.search(n * FREF) for n in range(12, 17)}
    result.append(Case("div_steps", "tt", 12, 60e-6, judge_steps(steps, expected, "cold_n16"),
                       bus=[(0.0, CTRL, ENABLE)] + [(time, DIV, divide_code(n)) for time, n in steps]))

    # ICP AFTER RESET
    # Writing the reset code parks the bus on ICP, and the rdata sampled at that write's
    # edge is the register before the write.
    write = 16e-6
    result.append(Case("icp_reset", "tt", 16, 20e-6, judge_icp(write, 2),
                       bus=[(0.0, ICP, 1), (0.0, CTRL, ENABLE), (write, ICP, 2)]))
    return result


# RUNS

def run_case(model, folder, parameter_file, case):
    bus = folder / f"{case.name}.bus"
    bus.write_text("".join(f"{time!r} {address} {data}\n" for time, address, data in case.bus))
    probe = folder / f"{case.name}.probe"
    probe.unlink(missing_ok=True)
    lines = model.run("cold", parameter_file, case.name, n=case.n, length=float(case.length),
                      timeout=float(case.length + 20e-6), bus=bus, probe=probe, **case.hooks)
    release = [values[0] for kind, values in lines if kind == "release"]
    end = [values[0] for kind, values in lines if kind == "end"]
    if len(release) != 1 or len(end) != 1:
        raise BenchError(f"{case.name}: no release or end in the model's output")
    lock_time, band = None, None
    for kind, values in lines:
        if kind == "cold":
            lock_time, band = values[0], int(values[2])
    if not probe.is_file():
        raise BenchError(f"{case.name}: the probe wrote no file")
    trace = parse_probe(probe.read_text(), release[0], end[0])
    warm = [values[0] - release[0] for kind, values in lines if kind == "warm"]
    if len(warm) > 1:
        raise BenchError(f"{case.name}: {len(warm)} parameter loads after the first")
    return Run(release[0], lock_time, band, trace, warm[0] if warm else None)


def judge_case(case, run, results):
    try:
        return case.judge(run, results)
    except BenchError as error:
        return Verdict(False, {}, str(error))


def case_line(name, verdict):
    words = [f"case {name}", "pass" if verdict.passed else "fail"]
    for key, value in verdict.figures.items():
        if isinstance(value, (list, tuple)):
            value = "|".join(map(str, value))
        words.append(f"{key}={value}")
    if verdict.reason:
        words.append(f"failed: {verdict.reason}")
    return " ".join(words)


def summary(names, verdicts, unreachable):
    """failures and unreachable_cases; a case without a verdict stops the bench."""
    missing = [name for name in names if name not in verdicts]
    extra = [name for name in verdicts if name not in names]
    if missing or extra:
        raise BenchError(f"cases missing: {missing}, unknown: {extra}")
    failures = sum(not verdicts[name].passed for name in names)
    reached = sum(verdicts[name].passed for name in names if name in unreachable)
    return failures, reached


def parse_reset(text):
    figures = [line for line in text.splitlines() if line.startswith("unknown_outputs")]
    if len(figures) != 1:
        raise BenchError("the reset test printed no single unknown_outputs line")
    words = figures[0].split()
    if len(words) != 3 or words[1] != "=" or not words[2].isdigit():
        raise BenchError(f"unparsed reset test line: {figures[0]}")
    return int(words[2])


def reset_test():
    completed = subprocess.run([sys.executable, str(RESET_TEST)], capture_output=True, text=True)
    if completed.returncode != 0:
        raise BenchError(f"reset test failed: {completed.stderr.strip()}")
    for line in completed.stderr.splitlines():
        print(line)
    return parse_reset(completed.stdout)


def load_parameters(corner):
    path = PARAMETERS / f"{corner}.json"
    try:
        parameters = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"parameters of {corner}: {error}") from None
    if parameters.get("corner") != corner:
        raise BenchError(f"{path} holds corner {parameters.get('corner')!r}")
    origin = parameters.get("made_by")
    if not isinstance(origin, dict) or not origin.get("script") or not origin.get("run"):
        raise BenchError(f"{path} does not say which script made it from which run")
    return parameters


def with_monitor(parameters, corner):
    """The parameters with the span monitor's thresholds at the corner, unless they give
    their own."""
    if "span_below" in parameters or "span_above" in parameters:
        return parameters
    if corner not in SPAN_MONITOR:
        raise BenchError(f"no span monitor thresholds for corner {corner}")
    below, above = SPAN_MONITOR[corner]
    return {**parameters, "span_below": below, "span_above": above}


def cpu():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")

    parameters = {corner: load_parameters(corner) for corner in CORNERS}
    for corner in CROSSINGS:
        try:
            parameters[corner] = load_parameters(corner)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
    tables = {corner: Tables(values) for corner, values in parameters.items()}
    files = {corner: svmodel.write_parameters(with_monitor(values, corner),
                                              folder / f"parameters_{corner}.txt")
             for corner, values in parameters.items()}

    # BUILD
    # The RTL is copied unchanged beside the probe, which binds itself into the model.
    sources = folder / "sources"
    shutil.rmtree(sources, ignore_errors=True)
    sources.mkdir()
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy(path, sources / path.name)
    shutil.copy(PROBE, sources / PROBE.name)
    model = svmodel.Model(folder / "model", logic=True, rtl=sources)
    print(f"model build: {model.build_cpu:.1f} s CPU")

    # CASES
    plan = cases(tables) + warming_cases(tables, files)
    runs = {}
    verdicts = {}
    for case in plan:
        if case.problem:
            verdicts[case.name] = Verdict(False, {}, f"setup: {case.problem}")
            print(case_line(case.name, verdicts[case.name]), flush=True)
            continue
        try:
            run = run_case(model, folder / "model", files[case.corner], case)
        except svmodel.ModelError as error:
            if "Assertion failed" not in str(error):
                raise
            verdicts[case.name] = Verdict(False, {}, f"model assertion: {error}")
        else:
            runs[case.name] = run
            verdicts[case.name] = judge_case(case, run, runs)
        print(case_line(case.name, verdicts[case.name]), flush=True)

    unknown = reset_test()
    failures, reached = summary([case.name for case in plan], verdicts,
                                {case.name for case in plan if case.unreachable})
    print(f"failures = {failures}")
    print(f"unreachable_cases = {reached}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, svmodel.ModelError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
