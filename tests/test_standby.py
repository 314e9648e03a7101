import unittest

import numpy

from tests import context  # noqa: F401
import standby
from benchlib.wave import MeasurementError

PERIOD = 25e-9


def pulses(t, charge, period=PERIOD, width=0.5e-9):
    """A current of one raised-cosine pulse a period, each carrying charge."""
    phase = numpy.mod(t, period) - 12.5e-9
    inside = (phase >= 0) & (phase < width)
    return numpy.where(inside, charge / width * (1 - numpy.cos(2 * numpy.pi * phase / width)), 0.0)


class SettledMean(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0.0, 2e-6, 400001)

    def test_steady_pulses_give_their_mean(self):
        current = 0.1e-6 + pulses(self.t, 20e-15)  # 0.1 uA plus 0.8 uA of pulses
        mean = standby.settled_mean(self.t, current, 0.25e-6, 1.25e-6, 0.01)
        self.assertAlmostEqual(mean / 0.9e-6, 1.0, places=4)

    def test_falling_tail_fails_then_passes_later(self):
        # 1 uA plus a tail of 2 uA at 1 us falling as 1/t: the halves of 0.2 to 0.4 us
        # differ by 1.94 uA, those of 1.2 to 2.0 us by 0.25 uA, within 20 % of 2.58 uA
        tail = 2e-6 * 1e-6 / numpy.maximum(self.t, 1e-9)
        current = 1e-6 + tail
        with self.assertRaises(MeasurementError):
            standby.settled_mean(self.t, current, 0.2e-6, 0.4e-6, 0.2)
        mean = standby.settled_mean(self.t, current, 1.2e-6, 2.0e-6, 0.2)
        expected = 1e-6 + 2e-12 * numpy.log(2.0 / 1.2) / 0.8e-6
        self.assertAlmostEqual(mean / expected, 1.0, places=4)
        with self.assertRaises(MeasurementError):
            standby.settled_mean(self.t, current, 1.2e-6, 2.0e-6, 0.05)

    def test_rising_current_fails_as_a_falling_one(self):
        for sign in (1.0, -1.0):
            current = 1e-6 + sign * 0.1e-6 * self.t / 2e-6
            with self.assertRaises(MeasurementError):
                standby.settled_mean(self.t, current, 0.0, 2e-6, 0.02)
            self.assertAlmostEqual(standby.settled_mean(self.t, current, 0.0, 2e-6, 0.06) / 1e-6,
                                   1.0 + sign * 0.05, places=6)

    def test_scale_sets_the_limit(self):
        # a 10 nA current that doubles passes against 1 uA and fails against itself
        current = numpy.where(self.t < 1e-6, 10e-9, 20e-9)
        self.assertAlmostEqual(standby.settled_mean(self.t, current, 0.0, 2e-6, 0.02, scale=1e-6),
                               15e-9, delta=1e-13)
        with self.assertRaises(MeasurementError):
            standby.settled_mean(self.t, current, 0.0, 2e-6, 0.02)

    def test_bad_input_raises(self):
        current = numpy.full_like(self.t, 1e-6)
        for args in ((self.t, current[:-1], 0.0, 1e-6, 0.01),
                     (self.t[::-1], current, 0.0, 1e-6, 0.01),
                     (self.t, current, 1e-6, 3e-6, 0.01),
                     (self.t, current, 1e-6, 0.5e-6, 0.01),
                     (self.t, current, 0.0, 1e-6, 0.0),
                     (self.t, current, 0.0, 1e-6, numpy.nan),
                     (self.t[:2], current[:2], 0.0, 1e-6, 0.01)):
            with self.assertRaises(MeasurementError):
                standby.settled_mean(*args)
        broken = current.copy()
        broken[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            standby.settled_mean(self.t, broken, 0.0, 1e-6, 0.01)


class StandbyCurrents(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0.0, 1e-6, 100001)
        flat = numpy.ones_like(self.t)
        self.currents = {"bias": 1e-9 * flat, "pfd": 0.1e-6 + pulses(self.t, 20e-15),
                         "pump": 2e-9 * flat, "regulator": 40e-9 * flat, "buffers": 20e-9 * flat,
                         "divider": 5e-9 * flat, "span_monitor": 1e-9 * flat,
                         "samplers": 17e-6 * flat}

    def test_ip_leaves_out_the_samplers(self):
        means = standby.standby_currents(self.t, self.currents, 0.0, 1e-6)
        self.assertAlmostEqual(means["ip"] / 0.969e-6, 1.0, places=4)
        self.assertAlmostEqual(means["samplers"], 17e-6, delta=1e-12)
        self.assertAlmostEqual(means["regulator"], 40e-9, delta=1e-15)

    def test_each_group_is_held_to_the_share_of_the_ip(self):
        # the divider doubles in the second half: 5 nA is 0.5 % of the IP, 40 nA is 4 %
        for step, fails in ((5e-9, False), (40e-9, True)):
            currents = dict(self.currents)
            currents["divider"] = 5e-9 + numpy.where(self.t < 0.5e-6, 0.0, step)
            currents["samplers"] = 17e-6 - numpy.where(self.t < 0.5e-6, 0.0, step)
            if fails:
                with self.assertRaises(MeasurementError):
                    standby.standby_currents(self.t, currents, 0.0, 1e-6)
            else:
                standby.standby_currents(self.t, currents, 0.0, 1e-6)

    def test_missing_group_raises(self):
        del self.currents["pump"]
        with self.assertRaises(MeasurementError):
            standby.standby_currents(self.t, self.currents, 0.0, 1e-6)


class SameStart(unittest.TestCase):
    def test_worst_difference_in_either_order(self):
        first = {"bias": 1e-9, "divider": 3e-9, "pfd": 5e-9}
        second = {"bias": 1.5e-9, "divider": 5e-9, "pfd": 5e-9}
        self.assertAlmostEqual(standby.same_start(first, second, 9e-9), 2e-9, delta=1e-15)
        self.assertAlmostEqual(standby.same_start(second, first, 9e-9), 2e-9, delta=1e-15)

    def test_gmin_set_node_fails(self):
        first = {"bias": 1e-9, "divider": 3e-9}
        second = {"bias": 1e-9, "divider": 36e-6}
        for a, b in ((first, second), (second, first)):
            with self.assertRaises(MeasurementError):
                standby.same_start(a, b, 9e-9)

    def test_missing_or_garbled_group_raises(self):
        with self.assertRaises(MeasurementError):
            standby.same_start({"bias": 1e-9}, {"bias": 1e-9, "pfd": 1e-9}, 1e-6)
        with self.assertRaises(MeasurementError):
            standby.same_start({}, {}, 1e-6)
        with self.assertRaises(MeasurementError):
            standby.same_start({"bias": numpy.nan}, {"bias": 1e-9}, 1e-6)


class DirectOperatingPoint(unittest.TestCase):
    def test_pseudo_transient_fails(self):
        log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting source stepping\nWarning: source stepping failed\n"
               "Note: Transient op started\nNote: Transient op finished successfully\n")
        with self.assertRaises(MeasurementError):
            standby.direct_operating_point(log)

    def test_gmin_stepping_passes(self):
        standby.direct_operating_point("Note: Starting dynamic gmin stepping\n"
                                       "Note: Dynamic gmin stepping completed\n")


class SplitCore(unittest.TestCase):
    CORE = "\n".join([
        ".subckt bervane_core vdd vss ref pd",
        "+ out0",
        "* BIAS",
        "xbias vdd vss pd ib bias $ comment with vdd",
        "xlpf vctrl vss lpf",
        "xpfd vdd vss ref up pfd",
        "xcp vdd vss up ib vctrl cp",
        "xregulator vdd vss pd ib vctrl vs regulator",
        "xbuffer0 vdd vss vs pd p0 out0 tap0 phase_buffer",
        "xprescaler vdd vss tap0 mc out prescaler",
        "xsampler0 vdd vss out0 sampler_load",
        "xspan vdd vss pd vctrl vmid span_low span_high span_monitor",
        "Cw_out0 out0 vss 10f",
        ".ends bervane_core",
    ])

    def test_each_group_gets_its_own_supply(self):
        text, ports = standby.split_core(self.CORE)
        lines = text.splitlines()
        self.assertEqual(ports, ["vdd_bias", "vdd_pfd", "vdd_pump", "vdd_regulator", "vdd_buffers",
                                 "vdd_divider", "vdd_span_monitor", "vdd_samplers", "vss", "ref",
                                 "pd", "out0"])
        self.assertEqual(lines[0], ".subckt bervane_core_split " + " ".join(ports))
        self.assertIn("xbias vdd_bias vss pd ib bias", lines)
        self.assertIn("xbuffer0 vdd_buffers vss vs pd p0 out0 tap0 phase_buffer", lines)
        self.assertIn("xsampler0 vdd_samplers vss out0 sampler_load", lines)
        self.assertIn("xlpf vctrl vss lpf", lines)
        self.assertIn("Cw_out0 out0 vss 10f", lines)
        self.assertEqual(lines[-1], ".ends bervane_core_split")
        self.assertNotIn(" vdd ", text.replace("\n", " ") + " ")

    def test_the_core_on_file_splits(self):
        text, ports = standby.split_core((context.ROOT / "circuits" / "bervane_core.spice").read_text())
        self.assertEqual(ports[:9], [f"vdd_{group}" for group, _ in standby.GROUPS] + ["vss"])
        self.assertEqual(ports[-2:], ["span_low", "span_high"])
        self.assertEqual(text.count("vdd_buffers vss vs pd"), 8)
        self.assertEqual(text.count("vdd_samplers"), 9)

    def test_element_on_vdd_outside_the_groups_raises(self):
        core = self.CORE.replace("Cw_out0 out0 vss 10f", "Cdecap vdd vss 1p")
        with self.assertRaises(MeasurementError):
            standby.split_core(core)

    def test_group_with_no_instance_raises(self):
        core = self.CORE.replace("xprescaler vdd vss tap0 mc out prescaler\n", "")
        with self.assertRaises(MeasurementError):
            standby.split_core(core)

    def test_missing_or_garbled_core_raises(self):
        for core in ("", self.CORE.replace("bervane_core", "other_core"),
                     self.CORE.replace(".ends bervane_core", ""),
                     self.CORE.replace(" vdd vss ref", " vss ref", 1),
                     self.CORE + "\n" + self.CORE):
            with self.assertRaises(MeasurementError):
                standby.split_core(core)


class CountRises(unittest.TestCase):
    def test_known_count(self):
        t = numpy.linspace(0.0, 100e-9, 100001)
        v = numpy.sin(2 * numpy.pi * 400e6 * t - 0.5)
        self.assertEqual(standby.count_rises(t, v, 0.0, 20e-9, 60e-9), 16)
        self.assertEqual(standby.count_rises(t, numpy.zeros_like(t), 0.0, 20e-9, 60e-9), 0)
        with self.assertRaises(MeasurementError):
            standby.count_rises(t, v, 0.0, 20e-9, 200e-9)


class Levels(unittest.TestCase):
    @staticmethod
    def sources(text):
        return {line.split()[0][1:]: " ".join(line.split()[3:]) for line in text.splitlines()
                if line.startswith("v")}

    def test_reset_levels(self):
        sources = self.sources(standby.levels(1.8, running=False))
        expected = {"hold": 1.8, "band0": 0, "band1": 0, "band2": 0, "icp0": 1.8, "icp1": 0,
                    "m4": 1.8, "a0": 0, "a1": 0, "pd": 1.8, "kick": 1.8}
        self.assertEqual({name: float(sources[name]) for name in expected}, expected)
        for name in expected:
            self.assertIn(f"r{name} {name}_src {name} 1k", standby.levels(1.8, running=False))

    def test_reset_raises_pd_and_kick_together(self):
        sources = self.sources(standby.levels(1.8, running=True))
        self.assertEqual(sources["pd"], f"pwl(0 0 {standby.RESET} 0 {standby.RESET + standby.EDGE} 1.8)")
        self.assertTrue(sources["kick"].endswith(f"{standby.RESET} 0 {standby.RESET + standby.EDGE} 1.8)"))
        self.assertEqual(float(sources["icp0"]), 1.8)


class SupplyCurrents(unittest.TestCase):
    def test_sign_is_current_into_the_core(self):
        data = {f"i(vdd_{group})": numpy.array([-2e-6, -1e-6]) for group, _ in standby.GROUPS}
        data["i(vdd_pump)"] = numpy.array([1e-9, 1e-9])
        currents = standby.supply_currents(data)
        numpy.testing.assert_allclose(currents["bias"], [2e-6, 1e-6])
        numpy.testing.assert_allclose(currents["pump"], [-1e-9, -1e-9])

    def test_missing_supply_raises(self):
        with self.assertRaises(KeyError):
            standby.supply_currents({"i(vdd_bias)": numpy.zeros(2)})


class Reference(unittest.TestCase):
    def test_edges_and_levels(self):
        lines = standby.reference(1.8, 1e-6).splitlines()
        self.assertEqual(lines[1], "rref ref_src ref 200")
        values = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
        times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
        self.assertTrue(numpy.all(numpy.diff(times) > 0))
        self.assertEqual(set(levels), {0.0, 1.8})
        rises = times[1:][(levels[1:] == 1.8) & (levels[:-1] == 0.0)] - standby.EDGE
        self.assertAlmostEqual(rises[0], PERIOD / 2, delta=1e-15)
        numpy.testing.assert_allclose(numpy.diff(rises), PERIOD, rtol=1e-9)
        self.assertGreaterEqual(rises[-1] + PERIOD / 2, 1e-6)


if __name__ == "__main__":
    unittest.main()
