import math
import unittest

import numpy

from tests import context  # noqa: F401
from scripts import ring_rc
from benchlib.wave import MeasurementError

RESISTIVE = """* NGSPICE file created from ring_core.ext - technology: sky130A

.subckt cell p1 vss vs p0
X0 p0.t1 p1.t0 a_10_20.t0 vss.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 a_10_20.t1 vs.t0 vss.t1 vss.t2 sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 p0.t2 p1.t1 a_30_20.t0 vs.t1 sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X3 a_30_20.t1 vss.t3 vs.t2 vs.t3 sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
R0 vs vs.n0 0.5
R1 vs.n0 vs.t1 1.5
R2 vs.n0 vs.t2 2
R3 vss vss.n0 0.25
R4 vss.n0 vss.t1 1
R5 vss.n0 vss.t3 1
R6 p0 p0.t1 10
C0 p0 p1 2f
C1 p0.t1 vss 2.5f $ **FLOATING
C2 p0.t2 vss 2.5f
C3 p1.t0 vss 3f
C4 a_10_20.t0 vss 1f
C5 a_30_20.t0 vss 1f
C6 vs.n0 vss 4f
.ends
"""

PLAIN = """.subckt cell p1 vss vs p0
C0 p0 vss 3f
C1 p0 p1 2f
C2 p1 vss 1f
C3 a_10_20# vss 0.5f
C4 a_30_20# vss 0.5f
C5 vs vss 4f
.ends
"""

STAGE = [("s1", "p1", "p0")]


def parsed():
    return ring_rc.read_netlist(RESISTIVE), ring_rc.read_netlist(PLAIN)


def totals(capacitors):
    found = {}
    for a, b, farads in capacitors:
        for node in (a, b):
            found[ring_rc.net(node)] = found.get(ring_rc.net(node), 0.0) + farads
    return found


class Netlist(unittest.TestCase):
    def test_values_and_lines(self):
        self.assertAlmostEqual(ring_rc.number("2.5f"), 2.5e-15)
        self.assertAlmostEqual(ring_rc.number("1.5e-3"), 1.5e-3)
        self.assertEqual(ring_rc.number("12"), 12.0)
        with self.assertRaises(MeasurementError):
            ring_rc.number("2.5x")
        netlist, _ = parsed()
        self.assertEqual(netlist["ports"], ["p1", "vss", "vs", "p0"])
        self.assertEqual(len(netlist["devices"]), 4)
        self.assertEqual(netlist["devices"][0][1], ["p0.t1", "p1.t0", "a_10_20.t0", "vss.t0"])
        self.assertEqual(len(netlist["resistors"]), 7)
        self.assertEqual(netlist["resistors"][1], ("vs.n0", "vs.t1", 1.5))
        self.assertAlmostEqual(netlist["capacitors"][1][2], 2.5e-15)

    def test_pieces_name_their_net(self):
        self.assertEqual(ring_rc.net("vs.t12"), "vs")
        self.assertEqual(ring_rc.net("a_n952_5301.n3"), "a_n952_5301")
        self.assertEqual(ring_rc.net("a_n952_5301#"), "a_n952_5301")
        self.assertEqual(ring_rc.net("p0"), "p0")

    def test_garbled_or_cut_netlists_fail(self):
        with self.assertRaises(MeasurementError):
            ring_rc.read_netlist(RESISTIVE.replace("R2 vs.n0 vs.t2 2", "R2 vs.n0 2"))
        with self.assertRaises(MeasurementError):
            ring_rc.read_netlist(RESISTIVE.replace(".ends", ""))
        with self.assertRaises(MeasurementError):
            ring_rc.read_netlist(RESISTIVE.replace("C6 vs.n0 vss 4f", "L6 vs.n0 vss 4n"))
        with self.assertRaises(MeasurementError):
            ring_rc.read_netlist("")

    def test_rails_must_be_split(self):
        netlist, _ = parsed()
        found = ring_rc.rail_split(netlist, least=4)
        self.assertEqual(found["vs"], {"nodes": 4, "resistors": 3})
        self.assertEqual(found["vss"], {"nodes": 4, "resistors": 3})
        with self.assertRaises(MeasurementError):
            ring_rc.rail_split(netlist, least=5)
        unsplit = dict(netlist, resistors=[r for r in netlist["resistors"] if ring_rc.net(r[0]) != "vss"])
        with self.assertRaises(MeasurementError):
            ring_rc.rail_split(unsplit, least=2)
        shorted = dict(netlist, resistors=netlist["resistors"] + [("vs.t2", "vss.t1", 1.0)])
        with self.assertRaises(MeasurementError):
            ring_rc.rail_split(shorted, least=2)


class Capacitance(unittest.TestCase):
    def test_each_net_keeps_its_total_and_couplings(self):
        resistive, plain = parsed()
        matched = ring_rc.matched_capacitors(resistive, plain)
        found = totals(matched)
        # p0: 5 fF in all, of it 2 fF to p1, so its pieces keep 3 of their 5 fF
        self.assertAlmostEqual(found["p0"], 5e-15)
        self.assertAlmostEqual(found["p1"], 3e-15)
        self.assertAlmostEqual(found["a_10_20"], 0.5e-15)
        self.assertAlmostEqual(found["vs"], 4e-15)
        self.assertAlmostEqual(dict(((a, b), f) for a, b, f in matched)["p0.t1", "vss"], 1.5e-15)
        self.assertAlmostEqual(dict(((a, b), f) for a, b, f in matched)["p0", "p1"], 2e-15)

    def test_mismatched_extractions_fail(self):
        resistive, plain = parsed()
        with self.assertRaises(MeasurementError):
            ring_rc.matched_capacitors(resistive, dict(plain, capacitors=plain["capacitors"][:-1]))
        coupled = dict(resistive, capacitors=resistive["capacitors"] + [("p1.t0", "a_30_20.t0", 2e-15)])
        with self.assertRaises(MeasurementError):
            ring_rc.matched_capacitors(coupled, plain)


class Subcircuit(unittest.TestCase):
    def test_ports_follow_the_schematic(self):
        resistive, plain = parsed()
        text = ring_rc.subcircuit(resistive, ring_rc.matched_capacitors(resistive, plain),
                                  ports=["vs", "vss", "p0", "p1"], name="cell")
        self.assertTrue(text.startswith(".subckt cell vs vss p0 p1\n"))
        self.assertIn("R0 p0 p0.t1 10\n", text)
        self.assertTrue(text.endswith(".ends cell\n"))
        # Magic's order of capacitors varies from run to run; the text must not
        turned = dict(resistive, capacitors=resistive["capacitors"][::-1], resistors=resistive["resistors"][::-1])
        self.assertEqual(ring_rc.subcircuit(turned, ring_rc.matched_capacitors(turned, plain),
                                            ports=["vs", "vss", "p0", "p1"], name="cell"), text)
        with self.assertRaises(MeasurementError):
            ring_rc.subcircuit(resistive, [], ports=["vs", "vss", "p0"], name="cell")

    def test_swap_replaces_one_subcircuit(self):
        cells = ".subckt bias vdd vss\nR1 vdd vss 1k\n.ends\n.subckt ring_core vs vss\nC1 vs vss 1f\n.ends\n" \
                ".subckt phase_buffer vdd vss\n.ends\n"
        result = ring_rc.swapped(cells, ".subckt ring_core vs vss\nR9 vs vss 2\n.ends ring_core\n")
        self.assertIn("R9 vs vss 2", result)
        self.assertNotIn("C1 vs vss 1f", result)
        self.assertIn(".subckt bias", result)
        self.assertIn(".subckt phase_buffer", result)
        self.assertEqual(ring_rc.block(cells, "bias")[1], ".subckt bias vdd vss\nR1 vdd vss 1k\n.ends\n")
        with self.assertRaises(MeasurementError):
            ring_rc.block(cells, "sampler_load")
        with self.assertRaises(MeasurementError):
            ring_rc.swapped(cells.replace("ring_core", "ring"), "")
        with self.assertRaises(MeasurementError):
            ring_rc.swapped(cells + cells, "")

    def test_joined_pieces_keep_the_rails(self):
        resistive, plain = parsed()
        netlist, capacitors = ring_rc.shorted(resistive, ring_rc.matched_capacitors(resistive, plain), {"vs", "vss"})
        self.assertEqual(len(netlist["resistors"]), 6)
        self.assertEqual(netlist["devices"][0][1], ["p0", "p1", "a_10_20", "vss.t0"])
        self.assertTrue(netlist["devices"][0][0].startswith("X0 p0 p1 a_10_20 vss.t0 sky130_fd_pr__nfet_01v8_lvt "))
        self.assertAlmostEqual(totals(capacitors)["p0"], 5e-15)


class Stages(unittest.TestCase):
    def test_sources_found_through_the_legs(self):
        resistive, _ = parsed()
        nodes = ring_rc.stage_nodes(resistive["devices"], STAGE)
        # The NMOS switch's gate sits on vs.t0 and is no source
        self.assertEqual(nodes, {"s1": {"vs": ["vs.t2"], "vss": ["vss.t1"]}})
        self.assertEqual(ring_rc.probes(nodes), {"vs.t2": "v(xring.vs.t2)", "vss.t1": "v(xring.vss.t1)"})

    def test_stage_without_a_rail_fails(self):
        resistive, _ = parsed()
        with self.assertRaises(MeasurementError):
            ring_rc.stage_nodes(resistive["devices"][:3], STAGE)
        with self.assertRaises(MeasurementError):
            ring_rc.stage_nodes(resistive["devices"], [("s2", "p0", "p1")])

    def test_supplies_are_means_over_the_window(self):
        t = numpy.linspace(0, 10e-9, 2001)
        ripple = 0.01 * numpy.sin(2 * math.pi * t / 1e-9)
        voltages = {"vs.t1": 1.2 + ripple, "vs.t2": 1.196 + 0 * t, "vss.t1": 0.002 - ripple,
                    "vs.t3": 1.19 + 0 * t, "vss.t2": 0.001 + 0 * t}
        nodes = {"a": {"vs": ["vs.t1", "vs.t2"], "vss": ["vss.t1"]},
                 "b": {"vs": ["vs.t3"], "vss": ["vss.t2"]}}
        supplies = ring_rc.stage_supplies(t, voltages, nodes, 2e-9, 8e-9)
        self.assertAlmostEqual(supplies["a"], 1.198 - 0.002, places=6)
        self.assertAlmostEqual(supplies["b"], 1.189, places=9)
        with self.assertRaises(MeasurementError):
            ring_rc.stage_supplies(t, {k: v for k, v in voltages.items() if k != "vs.t3"}, nodes, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            ring_rc.stage_supplies(t, voltages, {"a": {"vs": [], "vss": ["vss.t1"]}}, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            ring_rc.stage_supplies(t, voltages, nodes, 2e-9, 12e-9)

    def test_spread_and_drop_pick_the_extremes_in_either_order(self):
        supplies = {"x1": 1.1850, "x2": 1.1840, "y4": 1.1862}
        self.assertEqual(ring_rc.spread(supplies), (ring_rc.spread(supplies)[0], "y4", "x2"))
        self.assertAlmostEqual(ring_rc.spread(supplies)[0], 2.2e-3)
        swapped = {"x1": 1.1850, "x2": 1.1862, "y4": 1.1840}
        self.assertEqual(ring_rc.spread(swapped)[1:], ("x2", "y4"))
        self.assertAlmostEqual(ring_rc.spread(swapped)[0], 2.2e-3)
        drop, stage = ring_rc.pin_drop(1.19, supplies)
        self.assertAlmostEqual(drop, 6e-3)
        self.assertEqual(stage, "x2")
        with self.assertRaises(MeasurementError):
            ring_rc.spread({"x1": 1.0})
        with self.assertRaises(MeasurementError):
            ring_rc.spread({"x1": 1.0, "x2": float("nan")})
        with self.assertRaises(MeasurementError):
            ring_rc.pin_drop(1.19, {})


class Runs(unittest.TestCase):
    def test_whole_cycles(self):
        t = numpy.linspace(0, 10e-9, 10001)
        v = 0.6 + 0.6 * numpy.sin(2 * math.pi * 1e9 * t - 0.3)
        first, last, cycles = ring_rc.cycle_window(t, v, 0.6, 2e-9)
        self.assertEqual(cycles, 7)
        self.assertAlmostEqual((last - first) / cycles, 1e-9, delta=1e-13)
        self.assertGreaterEqual(first, 2e-9)
        with self.assertRaises(MeasurementError):
            ring_rc.cycle_window(t, v, 0.6, 8e-9)
        with self.assertRaises(MeasurementError):
            ring_rc.cycle_window(t, 0 * t, 0.6, 2e-9)

    def test_corner_supply_from_the_header(self):
        self.assertEqual(ring_rc.header_vdd("* ff\n.option seed=1\n.temp -40\n.param vdd=1.89\n"), 1.89)
        with self.assertRaises(MeasurementError):
            ring_rc.header_vdd("* ff\n.temp -40\n")
        with self.assertRaises(MeasurementError):
            ring_rc.header_vdd(".param vdd=1.8\n.param vdd=1.9\n")


if __name__ == "__main__":
    unittest.main()
