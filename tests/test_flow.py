import unittest

from tests import context  # noqa: F401
import flow

RULE = "=" * 74
DASHES = "-" * 74


def titled(title, body):
    return f"\n{RULE}\n{title}\n{DASHES}\n{body}\n"


# PATH LISTINGS
# Shortened paths of report_checks -format full_clock_expanded, as the corners
# script writes them into reports/.../6_corners.rpt.

def setup_path(corner, slack, verdict="MET", start="registers.m4$_DFF_PN1_", end="rdata[2]"):
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.3294    0.3294 ^ clkbuf_0_clk/X (sky130_fd_sc_hd__clkbuf_16)
   0.8102    1.1396 v {start}/Q (sky130_fd_sc_hd__dfstp_1)
   0.5904    1.7300 v output26/X (sky130_fd_sc_hd__clkdlybuf4s15_1)
             1.7300   data arrival time

  25.0000   25.0000   clock clk (rise edge)
  -0.2000   24.8000   clock uncertainty
  -5.0000   19.8000   output external delay
            19.8000   data required time
-------------------------------------------------------------
            19.8000   data required time
            -1.7300   data arrival time
-------------------------------------------------------------
{slack:>19}   slack ({verdict})

"""


def hold_path(corner, slack, verdict="MET"):
    return f"""Startpoint: _826_ (rising edge-triggered flip-flop clocked by fb)
Endpoint: fb_counter.gray[0]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by fb)
Path Group: fb
Path Type: min
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock fb (rise edge)
   0.1786    0.1786 ^ _826_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.2350    0.4136 ^ _826_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.0524    0.4660 v fb_counter.gray[0]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
             0.4660   data arrival time

   0.1974    0.1974 ^ fb_counter.gray[0]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.2000    0.3974   clock uncertainty
  -0.0330    0.3455   library hold time
             0.3455   data required time
-------------------------------------------------------------
             0.3455   data required time
            -0.4660   data arrival time
-------------------------------------------------------------
{slack:>19}   slack ({verdict})

"""


def corners_report(slow_max="20.1128", fast_max="22.6069", slow_min="0.3830", fast_min="0.1205",
                   skip=()):
    parts = {"slow max": setup_path("slow", slow_max) + setup_path("slow", "12.0708", end="pd"),
             "slow min": hold_path("slow", slow_min),
             "fast max": setup_path("fast", fast_max),
             "fast min": hold_path("fast", fast_min)}
    return "".join(titled(title, body) for title, body in parts.items() if title not in skip)


class Slack(unittest.TestCase):
    def test_known_slack_read_exactly(self):
        self.assertEqual(flow.worst_slack(corners_report(), "max"), 12.0708)
        self.assertEqual(flow.worst_slack(corners_report(), "min"), 0.1205)

    def test_worst_corner_in_both_orders(self):
        self.assertEqual(flow.worst_slack(corners_report(slow_min="0.0500"), "min"), 0.05)
        self.assertEqual(flow.worst_slack(corners_report(fast_min="0.0400"), "min"), 0.04)
        self.assertEqual(flow.worst_slack(corners_report(fast_max="3.5000"), "max"), 3.5)

    def test_negative_slack_stays_negative(self):
        report = corners_report(fast_min="-0.0731")
        report = report.replace("-0.0731   slack (MET)", "-0.0731   slack (VIOLATED)")
        self.assertEqual(flow.worst_slack(report, "min"), -0.0731)

    def test_missing_section_fails(self):
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(corners_report(skip=("fast min",)), "min")
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(corners_report(skip=("slow max",)), "max")

    def test_garbled_slack_fails(self):
        for bad in ("0.12x5", "nan", "", "0.1205 ns"):
            with self.subTest(bad=bad), self.assertRaises(flow.BenchError):
                flow.worst_slack(corners_report(fast_min=bad), "min")

    def test_verdict_must_match_sign(self):
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(corners_report(fast_min="-0.0731"), "min")

    def test_path_of_another_corner_fails(self):
        report = corners_report().replace("Corner: fast", "Corner: slow")
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(report, "max")

    def test_no_paths_fails(self):
        report = corners_report(skip=("fast max",)) + titled("fast max", "No paths found.")
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(report, "max")


# DERATE PROBES
# Paths of report_checks -format full -digits 6, as the corners script writes them
# with the derate ("derated") and again without it ("plain").

def probe(corner, delay, arrival, end="registers.div_error$_DFFE_PN0P_"):
    return f"""Startpoint: reset_sync.rst_sync_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end}
          (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: {delay}
Corner: {corner}

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.574100    0.574100   clock network delay (propagated)
   0.000000    0.574100 ^ reset_sync.rst_sync_n$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_4)
{arrival:>26}   data arrival time

  25.000000   25.000000   clock clk (rise edge)
             25.366800   data required time
-----------------------------------------------------------------
             25.366800   data required time
{'-' + arrival:>26}   data arrival time
-----------------------------------------------------------------
             21.565400   slack (MET)

"""


def derate_report(arrivals=None, ends=None):
    """arrivals[(stage, corner, delay)] overrides the default 5 % probes."""
    values = {}
    for corner in ("slow", "fast"):
        values[("plain", corner, "max")] = "3.620300"
        values[("derated", corner, "max")] = "3.801315"       # 1.05 x
        values[("plain", corner, "min")] = "3.193100"
        values[("derated", corner, "min")] = "3.033445"       # 0.95 x
    values.update(arrivals or {})
    text = ""
    for (stage, corner, delay), arrival in values.items():
        end = (ends or {}).get((stage, corner, delay), "registers.div_error$_DFFE_PN0P_")
        text += titled(f"{stage} {corner} {delay}", probe(corner, delay, arrival, end))
    return text


class Derate(unittest.TestCase):
    def test_five_percent_read_back(self):
        self.assertEqual(flow.derate_pct(derate_report()), 5.0)

    def test_smallest_of_late_and_early(self):
        late = {("derated", "fast", "max"): "3.728909"}         # 1.03 x
        early = {("derated", "slow", "min"): "3.097307"}        # 0.97 x
        self.assertEqual(flow.derate_pct(derate_report(late)), 3.0)
        self.assertEqual(flow.derate_pct(derate_report(early)), 3.0)

    def test_no_derate_reads_zero(self):
        same = {("derated", corner, delay): value for corner in ("slow", "fast")
                for delay, value in (("max", "3.620300"), ("min", "3.193100"))}
        self.assertEqual(flow.derate_pct(derate_report(same)), 0.0)

    def test_inverted_derate_reads_negative(self):
        swapped = {("derated", "slow", "min"): "3.352755"}      # 1.05 x on a min path
        self.assertEqual(flow.derate_pct(derate_report(swapped)), -5.0)

    def test_missing_probe_fails(self):
        text = derate_report().split(RULE)
        kept = [part for part in text if not part.startswith("\nplain fast min")]
        with self.assertRaises(flow.BenchError):
            flow.derate_pct(RULE.join(kept))

    def test_probes_of_different_paths_fail(self):
        ends = {("plain", "slow", "max"): "registers.m4$_DFF_PN1_"}
        with self.assertRaises(flow.BenchError):
            flow.derate_pct(derate_report(ends=ends))

    def test_garbled_or_short_probe_fails(self):
        for bad in ("3.62O300", "0.400000"):
            with self.subTest(bad=bad), self.assertRaises(flow.BenchError):
                flow.derate_pct(derate_report({("plain", "fast", "max"): bad}))


# ROUTING
# Lines of logs/.../5_2_route.log and the router's reports/.../5_route_drc.rpt.

def route_log(counts, antenna="0", complete=True):
    lines = ["detailed_route -output_drc 5_route_drc.rpt -droute_end_iter 64 -verbose 1 -no_pin_access"]
    for k, value in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {k}th optimization iteration.",
                  "    Completing 100% with 98 violations.",
                  f"[INFO DRT-0199]   Number of violations = {value}.",
                  "[INFO DRT-0267] cpu time = 00:00:12, elapsed time = 00:00:12, memory = 585.27 (MB)"]
    if complete:
        lines += ["[INFO DRT-0198] Complete detail routing.", "Total wire length = 9926 um.",
                  "[INFO DRT-0180] Post processing."]
    lines += ["[INFO GRT-0012] Found 0 antenna violations.",
              "[INFO ANT-0002] Found 3 net violations.", "[INFO ANT-0001] Found 3 pin violations.",
              f"[INFO ANT-0002] Found {antenna} net violations.",
              f"[INFO ANT-0001] Found {antenna} pin violations.",
              "Design area 5004 um^2 39% utilization."]
    return "\n".join(lines) + "\n"


def drc_report(markers):
    return "".join("violation type: Metal Spacing\n\tsrcs: net:_143_ \n"
                   f"\tbbox = ( 48.69, {93.895 + k} ) - ( 48.8, {94.125 + k} ) on Layer met1\n"
                   for k in range(markers))


class Routing(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations(route_log([128, 24, 5, 0]), ""), (0, 0))
        self.assertEqual(flow.route_violations(route_log([128, 2], antenna="1"), drc_report(2)), (2, 1))

    def test_log_and_report_must_agree(self):
        with self.assertRaises(flow.BenchError):
            flow.route_violations(route_log([128, 0]), drc_report(1))
        with self.assertRaises(flow.BenchError):
            flow.route_violations(route_log([128, 3]), drc_report(2))

    def test_unfinished_or_garbled_log_fails(self):
        for log in (route_log([128, 0], complete=False), route_log([]), route_log([128, "O"]),
                    route_log([128, 0], antenna="x"), route_log([128, 0]).replace("ANT-0002", "ANT-9999")):
            with self.subTest(log=log[-200:]), self.assertRaises(flow.BenchError):
                flow.route_violations(log, "")


# FINAL REPORT
# Lines of logs/.../6_report.log (report_cell_usage, report_design_area) and the
# report_power section of reports/.../6_finish.rpt.

FINAL_LOG = """Cell type report:                       Count       Area
  Fill cell                              1522    7872.55
  Tap cell                                172     215.21
  Clock buffer                             15     311.55
  Timing Repair Buffer                     44     450.43
  Inverter                                 98     371.61
  Clock inverter                            4      17.52
  Sequential cell                          72    1811.74
  Multi-Input combinational cell          309    1825.50
  Total                                  2236   12876.10
Report metrics stage 6, finish...

==========================================================================
finish report_design_area
--------------------------------------------------------------------------
Design area 5004 um^2 39% utilization.
source /work/main/flow/corners.tcl
"""

POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.92e-05   8.38e-06   1.35e-06   1.09e-04  40.9%
Combinational          1.88e-05   2.88e-05   1.57e-06   4.91e-05  18.4%
Clock                  7.03e-05   3.80e-05   2.59e-07   1.09e-04  40.7%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.88e-04   7.52e-05   3.18e-06   2.67e-04 100.0%
                          70.6%      28.2%       1.2%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.49e-04   1.24e-05   1.49e-07   1.62e-04  42.0%
Combinational          2.58e-05   4.28e-05   2.57e-09   6.86e-05  17.8%
Clock                  9.84e-05   5.64e-05   7.89e-10   1.55e-04  40.2%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.74e-04   1.12e-04   1.52e-07   3.85e-04 100.0%
                          71.0%      29.0%       0.0%
"""


class FinalReport(unittest.TestCase):
    def test_area_and_cells(self):
        self.assertEqual(flow.design_area(FINAL_LOG), 5004.0)
        self.assertEqual(flow.cell_count(FINAL_LOG), 2236 - 1522 - 172)

    def test_area_missing_or_garbled_fails(self):
        for log in (FINAL_LOG.replace("Design area 5004", "Design area 5O04"),
                    FINAL_LOG.replace("Design area", "Area"), FINAL_LOG + "Design area 12 um^2 1% utilization.\n"):
            with self.subTest(log=log[-120:]), self.assertRaises(flow.BenchError):
                flow.design_area(log)

    def test_cell_rows_must_add_up(self):
        for log in (FINAL_LOG.replace("2236", "2237"), FINAL_LOG.replace("  Total", "  Sum"),
                    FINAL_LOG.replace("   98", "   9x")):
            with self.subTest(log=log[:200]), self.assertRaises(flow.BenchError):
                flow.cell_count(log)

    def test_power_by_corner_in_microwatts(self):
        self.assertAlmostEqual(flow.total_power_uw(POWER, "fast"), 385.0, places=6)
        self.assertAlmostEqual(flow.total_power_uw(POWER, "slow"), 267.0, places=6)

    def test_power_missing_or_garbled_fails(self):
        bad = (POWER.replace("Corner: fast", "Corner: typical"),
               POWER.replace("finish report_power", "finish report_energy"),
               POWER.replace("2.74e-04   1.12e-04", "2.74e-04   1.12e-03"),
               POWER.replace("3.85e-04 100.0%", "3.85e-O4 100.0%"))
        for text in bad:
            with self.subTest(text=text[:80]), self.assertRaises(flow.BenchError):
                flow.total_power_uw(text, "fast")


if __name__ == "__main__":
    unittest.main()
