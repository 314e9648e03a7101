import unittest

from scripts.merge_fingers import merge

NETLIST = """.subckt cell a b c vss
X0 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=1.2 l=0.25
X1 s g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.4 ps=4 w=1.2 l=0.25
X2 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.6 ps=6 w=1.2 l=0.15
X3 a h s vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=7 as=0.8 ps=8 w=2.4 l=0.25
C0 a vss 1.5e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


class MergeFingers(unittest.TestCase):
    def test_fingers_with_swapped_ends_join(self):
        found = devices(merge(NETLIST.splitlines(keepends=True)))
        nodes, values = found["X0"]
        self.assertEqual(nodes, ["a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt"])
        self.assertAlmostEqual(float(values["w"]), 2.4)
        self.assertEqual(values["nf"], "2")
        # X1's drain is X0's source, so its areas go to the other side
        self.assertAlmostEqual(float(values["ad"]), 0.1 + 0.4)
        self.assertAlmostEqual(float(values["as"]), 0.2 + 0.3)
        self.assertAlmostEqual(float(values["pd"]), 1 + 4)
        self.assertAlmostEqual(float(values["ps"]), 2 + 3)
        self.assertNotIn("X1", found)

    def test_other_length_or_gate_stays_apart(self):
        found = devices(merge(NETLIST.splitlines(keepends=True)))
        self.assertEqual(sorted(found), ["X0", "X2", "X3"])
        self.assertAlmostEqual(float(found["X2"][1]["w"]), 1.2)
        self.assertEqual(found["X3"][0][1], "h")

    def test_capacitors_and_other_lines_kept(self):
        lines = merge(NETLIST.splitlines(keepends=True))
        self.assertIn("C0 a vss 1.5e-15\n", lines)
        self.assertEqual(lines[0], ".subckt cell a b c vss\n")
        self.assertEqual(lines[-1], ".ends cell\n")

    def test_device_without_width_fails(self):
        broken = NETLIST.replace(" w=2.4", "")
        with self.assertRaises(ValueError):
            merge(broken.splitlines(keepends=True))


if __name__ == "__main__":
    unittest.main()
