import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests import context

RESET_TEST = pathlib.Path("tests") / "rtl" / "reset_test.py"
PATCH = context.ROOT / "tests" / "rtl" / "unreset_icp.patch"

sys.path.insert(0, str(context.ROOT / "tests" / "rtl"))
import icarus  # noqa: E402
import reset_test  # noqa: E402


def copy_tree(destination):
    shutil.copytree(context.ROOT / "rtl", destination / "rtl")
    shutil.copytree(context.ROOT / "tests" / "rtl", destination / "tests" / "rtl",
                    ignore=shutil.ignore_patterns("__pycache__"))


def run_reset_test(root):
    completed = subprocess.run([sys.executable, str(root / RESET_TEST)], capture_output=True, text=True)
    figures = [line for line in completed.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    return completed.returncode, figures, completed.stderr


class ResetTest(unittest.TestCase):
    def test_design_has_no_unknown_output(self):
        code, figures, stderr = run_reset_test(context.ROOT)
        self.assertEqual(code, 0, stderr)
        self.assertEqual(figures, ["unknown_outputs = 0"])

    def test_patch_is_marked_as_a_test_bug(self):
        self.assertTrue(PATCH.read_text().startswith("Deliberate test bug"))

    def test_unreset_register_is_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            copy_tree(root)
            patched = subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(PATCH)],
                                     capture_output=True, text=True)
            self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)
            code, figures, stderr = run_reset_test(root)
        self.assertEqual(code, 0, stderr)
        self.assertEqual(len(figures), 1)
        # icp[1:0] and its read-back, in both instances
        self.assertEqual(figures[0], "unknown_outputs = 8")

    def test_build_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            copy_tree(root)
            with open(root / "rtl" / "bervane_registers.sv", "a") as handle:
                handle.write("module broken (\n")
            code, figures, _ = run_reset_test(root)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, [])

    def test_crash_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            copy_tree(root)
            bench = root / RESET_TEST.with_suffix(".sv")
            text = bench.read_text().replace('$display("end");', '$fatal(1, "stopped");', 1)
            bench.write_text(text)
            code, figures, _ = run_reset_test(root)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, [])

    def test_missing_rtl_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            copy_tree(root)
            shutil.rmtree(root / "rtl")
            code, figures, _ = run_reset_test(root)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, [])


class Parse(unittest.TestCase):
    FINISH = "reset_test.sv:160: $finish called at 1000 (1ps)"

    def test_counts_each_unknown_bit(self):
        lines = ["unknown known icp[0]", "unknown idle pd", "checked known 22", "checked idle 22",
                 "end", self.FINISH]
        self.assertEqual(reset_test.unknown_outputs(lines), ["known icp[0]", "idle pd"])

    def test_clean_output_counts_zero(self):
        lines = ["checked idle 22", "checked known 22", "end", self.FINISH]
        self.assertEqual(reset_test.unknown_outputs(lines), [])

    def test_unparsed_line_fails(self):
        lines = ["checked known 22", "checked idle 22", "unknown known", "end", self.FINISH]
        with self.assertRaises(icarus.BenchError):
            reset_test.unknown_outputs(lines)

    def test_missing_instance_fails(self):
        with self.assertRaises(icarus.BenchError):
            reset_test.unknown_outputs(["checked known 22", "end", self.FINISH])

    def test_truncated_output_fails(self):
        with self.assertRaises(icarus.BenchError):
            reset_test.unknown_outputs(["checked known 22", "checked idle 22"])


if __name__ == "__main__":
    unittest.main()
