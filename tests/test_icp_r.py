import unittest

from tests import context  # noqa: F401
from benchlib import characterise, wave


class IcpR(unittest.TestCase):
    def currents(self, up=20e-6, dn=21e-6):
        return {"code0": (15e-6, 15.75e-6), "code1": (up, dn), "code2": (25e-6, 26.25e-6)}

    def test_mean_of_up_and_dn_at_the_reset_code_times_r(self):
        self.assertAlmostEqual(characterise.icp_r(self.currents(), 3775.0), 20.5e-6 * 3775.0, places=12)

    def test_up_and_dn_in_either_order(self):
        first = characterise.icp_r(self.currents(20e-6, 21e-6), 3775.0)
        second = characterise.icp_r(self.currents(21e-6, 20e-6), 3775.0)
        self.assertAlmostEqual(first, second, places=12)

    def test_scales_with_r_not_its_inverse(self):
        low = characterise.icp_r(self.currents(), 2000.0)
        high = characterise.icp_r(self.currents(), 4000.0)
        self.assertAlmostEqual(high / low, 2.0, places=9)

    def test_other_codes_are_not_read(self):
        currents = self.currents()
        currents["code0"] = (1.0, 1.0)
        self.assertAlmostEqual(characterise.icp_r(currents, 1000.0), 20.5e-3, places=12)

    def test_missing_dead_or_garbled_input_raises(self):
        missing = self.currents()
        del missing["code1"]
        cases = [(missing, 3775.0), (self.currents(0.0, 21e-6), 3775.0),
                 (self.currents(20e-6, -21e-6), 3775.0), (self.currents(float("nan"), 21e-6), 3775.0),
                 (self.currents(), 0.0), (self.currents(), float("inf")),
                 ({"code1": (20e-6,)}, 3775.0)]
        for currents, r in cases:
            with self.subTest(currents=currents, r=r):
                with self.assertRaises(wave.MeasurementError):
                    characterise.icp_r(currents, r)


if __name__ == "__main__":
    unittest.main()
