import importlib.util
import unittest

from tests import context

spec = importlib.util.spec_from_file_location("crossings", context.ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """hold ss_cold: error_mv=9.5771, c1_error_mv=10.949
row hold_settling, missed on the schematic: 12.5 mV (at most 10) at ss_cold
row divider_margin, met on the schematic: 2 (at least 1.1) at ss_cold
Not a sign-off.
"""


class Parse(unittest.TestCase):
    def test_figures_and_rows(self):
        figures, rows = crossings.parse(OUTPUT, "hold", "ss_cold")
        self.assertEqual(figures, {"error_mv": "9.5771", "c1_error_mv": "10.949"})
        self.assertEqual(rows[0], {"row": "hold_settling", "status": "missed", "value": "12.5",
                                   "unit": "mV", "limit": "at most 10"})
        self.assertEqual(rows[1]["value"], "2")
        self.assertEqual(rows[1]["unit"], "")
        self.assertEqual(rows[1]["status"], "met")

    def test_other_corner_or_bench_is_missing(self):
        with self.assertRaises(ValueError):
            crossings.parse(OUTPUT, "hold", "ff_hot_low")
        with self.assertRaises(ValueError):
            crossings.parse(OUTPUT, "psr", "ss_cold")

    def test_garbled_figure(self):
        with self.assertRaises(ValueError):
            crossings.parse("hold ss_cold: error_mv 9.5\n", "hold", "ss_cold")

    def test_failed_run_is_listed(self):
        text = crossings.table([{"bench": "hold", "corner": "ff_high_passives", "error": "no figures"}], "x")
        self.assertIn("hold: did not finish (no figures)", text)


class Logged(unittest.TestCase):
    def test_log_is_read_and_a_missing_log_fails(self):
        import pathlib
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "ss_cold.hold.log").write_text(OUTPUT)
            result = crossings.logged("hold", "ss_cold", folder)
            self.assertEqual(result["figures"]["error_mv"], "9.5771")
            self.assertEqual(result["rows"][0]["status"], "missed")
            with self.assertRaises(SystemExit):
                crossings.logged("psr", "ss_cold", folder)

    def test_garbled_log_is_an_error_row(self):
        import pathlib
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "ss_cold.hold.log").write_text("hold ss_cold: error_mv 9.5\n")
            self.assertIn("error", crossings.logged("hold", "ss_cold", folder))
