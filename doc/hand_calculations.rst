Hand calculations
=================

``tests/test_hand.py`` checks two figures of INV_1 at tt by hand against the
committed tt Liberty, which ``python3 -m char liberty tt`` wrote from the
extracted netlist. A test passes when the hand figure lies within 35 % of the
characterised one, so that a factor of 2 in either fails.

The input capacitance is each device's gate area times Cox, plus cgso and cgdo
times W, plus the extracted wiring capacitance on A.

The fall energy is taken at the fastest input slew (0.012 ns) into 0.01008 pF.
The rising input returns charge to VPWR and VPB through the wiring from A, the
pfet's gate-source overlap and half of the pfet's inversion charge, with a
threshold of 0.84 V. The falling output then draws charge from them into the
wiring from Y and into the pfet's drain junction, whose depletion charge is
integrated over the reverse bias from area and perimeter as in Design Problem
1. The test file states every assumption.

=========================  ======  =============  =====
Figure                     Hand    Characterised  Ratio
=========================  ======  =============  =====
Pin A capacitance (fF)     2.49    2.21           1.13
fall_power (fJ)            -0.512  -0.577         0.89
=========================  ======  =============  =====

Subtracting the load's CV squared on this falling edge as well would give
-33.2 fJ, about 65 times the hand figure, which is the error that DR8 removed.
