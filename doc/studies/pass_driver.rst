TGMUX2_1 and the pass-input driver study
========================================

TGMUX2_1 is the transmission-gate multiplexer of Problem Set 2 Solutions,
Problem 4 (d), and the proof adder's carry select. The driver study measures
how far OpenSTA, reading our Liberty, is from ngspice when a real library
output drives a cell's pass inputs.

Cell
----

X = S ? A1 : A0. An inner inverter gives s_n. The gate of MN0 (on s_n) and
MP0 (on S) passes A0 onto m while S is low, and that of MN1 (on S) and MP1
(on s_n) passes A1 while S is high. Two inverters buffer m, so that X is no
pass node. A0 and A1 enter on the gates' diffusions.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type and width (um)
     - Role
   * - MNS, MPS
     - nfet 0.42, pfet_01v8_hvt 0.42
     - S to s_n
   * - MN0, MP0, MN1, MP1
     - nfet 0.42, pfet_01v8_hvt 0.42 each
     - the two transmission gates onto m
   * - MNM, MPM
     - nfet 0.42, pfet_01v8_hvt 0.42
     - m to m_n
   * - MNX, MPX
     - nfet 0.54, pfet_01v8_hvt 0.77
     - m_n to X

The cell is 9 sites wide (4.14 um), 9.8532 um2 against 11.26 um2 for
sky130_fd_sc_hd mux2_1, a ratio of 0.875 where the target was 0.8. Each row
needs three diffusion strips, and at the generator's contact pitch they fill
3.88 um, more than the 3.68 um of 8 sites. The gates are the library's first
crossed pair (``doc/template.rst``, Column types). m, s_n and m_n carry
labels. ``tgmux2_pin_swap`` in ``tests/faults/`` exchanges S and A0 in the
generator's pin labels and the schematic together, and sign-off's ``logic``
check catches it.

Driver study
------------

``studies/pass_driver.py`` runs as the sign-off bench ``pass_driver`` at
each CI corner. For every cell with pass inputs it builds one netlist of
paths, times each path in OpenSTA on the corner's committed Liberty and
simulates the same paths in ngspice on the extracted cells, with a 0.1 ns
input ramp and a 4 fF load on the output.

.. list-table::
   :header-rows: 1

   * - Path
     - Start
     - Other inputs
   * - Pass path
     - an ideal ramp into an INV_1 that drives the pass input
     - the other pass inputs from INV_1s with held inputs, gate inputs from
       sources, in each side state that lets the input move the output
   * - Gate path
     - an ideal ramp on the gate input
     - every pass input from an INV_1 with a held input, in each side state

Both edges of each path count. The figure ``error_pct`` is the worst
relative error of OpenSTA's path delay against ngspice's, and the study
names the pass inputs that a path over the row's 10 % blames: a pass path
its own input, and a gate path the pass inputs held while it switched.

Results
-------

The worst paths below are those of ``signoff run signoff/atpex7t.toml`` on
this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - Worst path
     - Worst pass path
   * - tt
     - 13.3
     - S to X, A1 high, S rising: OpenSTA 195.4 ps, ngspice 225.2 ps
     - A0 to X, input falling: 3.6 %
   * - ss
     - 15.3
     - S to X, A0 high, S falling: OpenSTA 312.9 ps, ngspice 369.3 ps
     - B of PTNAND2_1, input rising: 3.4 %
   * - fs
     - 13.6
     - S to X, A0 high, S falling: OpenSTA 182.7 ps, ngspice 211.4 ps
     - A0 to X, input rising: 1.8 %

Every pass path stays within 4 %, and PTNAND2_1's gate path within 2 %.
TGMUX2_1's select paths miss the row at every corner. Its S arcs were
characterised with ideal sources on A0 and A1, but in a block the INV_1 that
drives the conducting gate's data input sits in series with it while m
swings, and OpenSTA has no arc that carries that resistance. This is the
second review's case 4. The plan's remedy is a buffer on A0 and A1 inside
the cell, which makes them gate inputs and grows the cell. That variant is
not drawn yet, so the row ``atpex7t:spec:pass_driver`` stays pending with
these figures.

Checks of the study
-------------------

``tests/test_pass_driver.py`` compares one path's OpenSTA delay, INV_1 into
PTNAND2_1's B, with the sum of the two Liberty lookups made by hand within
0.5 %, and reruns ngspice with half the time step, requiring each delay
within 1 % or 0.5 ps. It also holds a path that OpenSTA cannot time, a
missing Liberty, a garbled OpenSTA line and a garbled ngspice value, each of
which stops the study.
