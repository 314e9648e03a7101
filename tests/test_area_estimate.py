import unittest

from scripts.area_estimate import device_area


class AreaEstimate(unittest.TestCase):
    def test_mim_capacitor(self):
        line = "Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20"
        self.assertAlmostEqual(device_area(line), 11 * 21)

    def test_transistor_fingers(self):
        line = "Xm d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2"
        self.assertAlmostEqual(device_area(line), (2 + 0.6) * (2 * 0.44 + 0.89))

    def test_resistor(self):
        line = "Xr a b vss sky130_fd_pr__res_high_po_0p35 l=10"
        self.assertAlmostEqual(device_area(line), (0.35 + 0.8) * 12)

    def test_every_unit_counts(self):
        cases = [("Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20", 11 * 21),
                 ("Xm d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2", (2 + 0.6) * (2 * 0.44 + 0.89)),
                 ("Xr a b vss sky130_fd_pr__res_high_po_0p35 l=10", (0.35 + 0.8) * 12)]
        for line, one in cases:
            with self.subTest(line=line):
                self.assertAlmostEqual(device_area(line + " m=88 mult=88"), 88 * one)
                self.assertAlmostEqual(device_area(line + " m=3"), 3 * one)

    def test_comment_is_not_read(self):
        line = "Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20 $ m=4 in a comment"
        self.assertAlmostEqual(device_area(line), 11 * 21)

    def test_disagreeing_or_partial_units_fail(self):
        with self.assertRaises(ValueError):
            device_area("Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=2 mult=4")
        with self.assertRaises(ValueError):
            device_area("Xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=1.5 mult=1.5")

    def test_unknown_device_fails(self):
        with self.assertRaises(ValueError):
            device_area("Xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1")


if __name__ == "__main__":
    unittest.main()
