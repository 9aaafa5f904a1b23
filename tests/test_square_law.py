"""Tests of the square-law fit."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from char import square_law  # noqa: E402

# A device of the square law, and gate voltages with one point saturated.
K, VT, WIDTH, LENGTH, VDS = 100e-6, 0.45, 0.54, 0.15, 0.9
GATES = [1.2, 1.4, 1.6, 1.8]


def law(gates):
    """Drain currents at VDS, linear where the overdrive reaches VDS and saturated below it."""
    currents = []
    for gate in gates:
        overdrive = gate - VT
        if overdrive >= VDS:
            currents.append(K * WIDTH / LENGTH * (overdrive * VDS - VDS * VDS / 2))
        else:
            currents.append(K * WIDTH / LENGTH * overdrive * overdrive / 2)
    return currents


class SquareLawTest(unittest.TestCase):
    def test_fit_recovers_k_and_vt(self):
        gates = GATES[1:]
        fitted_k, fitted_vt = square_law.fit_square_law(gates, law(gates), VDS, WIDTH, LENGTH)
        self.assertAlmostEqual(fitted_k, K, delta=1e-9)
        self.assertAlmostEqual(fitted_vt, VT, places=6)

    def test_saturated_point_dropped(self):
        # At 1.2 V the overdrive is 0.75 V, below Vds, so that point is saturated.
        fitted_k, fitted_vt = square_law.fit_square_law(GATES, law(GATES), VDS, WIDTH, LENGTH)
        self.assertAlmostEqual(fitted_k, K, delta=1e-9)
        self.assertAlmostEqual(fitted_vt, VT, places=6)

    def test_too_few_linear_points(self):
        gates = [1.0, 1.1, 1.2, 1.4]
        with self.assertRaisesRegex(square_law.FitError, "linear-region points at Vt = 0.362 V: 1 of 4"):
            square_law.fit_square_law(gates, law(gates), VDS, WIDTH, LENGTH)

    def test_fit_needs_two_points(self):
        with self.assertRaisesRegex(square_law.FitError, "two points"):
            square_law.fit_square_law([1.8], [1e-4], 0.9, 0.54, 0.15)


if __name__ == "__main__":
    unittest.main()
