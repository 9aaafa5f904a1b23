PTNAND2_1 and its restorer
==========================

PTNAND2_1 is the pass-transistor NAND of Problem Set 2 Solutions, Problem 4
(a) to (c), re-sized for SKY130. This page gives the cell, the sign-off
benches that hold its restorer to the specification, and the studies that
chose the restorer.

Cell
----

An nfet pass network sets x = A & B, and an output inverter gives Y = !x.
MPASS passes B to x while A is high, and MLOW pulls x low while A is low,
its gate driven by an inner inverter. A high x reaches only VDD less an nfet
threshold through MPASS, so the output inverter's pfet would conduct. The
restorer MREST, a pfet from VPWR to x gated by Y, lifts x to VDD.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Width (um)
     - Between
     - Gate
   * - MNA, MPA
     - nfet_01v8, pfet_01v8_hvt
     - 0.42, 0.42
     - a_n and VGND, a_n and VPWR
     - A
   * - MPASS
     - nfet_01v8
     - 0.54
     - x and B
     - A
   * - MLOW
     - nfet_01v8
     - 0.54
     - x and VGND
     - a_n
   * - MNY, MPY
     - nfet_01v8, pfet_01v8_hvt
     - 0.54, 0.77
     - Y and VGND, Y and VPWR
     - x
   * - MREST
     - pfet_01v8_hvt
     - 0.42
     - x and VPWR
     - Y

All gates are 0.15 um long. B enters on MPASS's diffusion. The cell is 8
sites wide (3.68 um), an area of 8.7584 um2 against 3.75 um2 for
sky130_fd_sc_hd nand2_1. Its n row holds one diffusion strip for MNA, MLOW
and MPASS and another for MNY, its p row holds MPA, MREST and MPY, and x
crosses to the output inverter's gate on one met1 jumper. Nodes x and a_n
carry labels, so the extracted netlist names them and benches can probe
them.

Benches
-------

Sign-off runs both benches at every CI corner on the extracted netlists.
They hold PTAND3_1's restorer too (``doc/studies/ptand3.rst``), and each
figure that a locked row judges is the worse of the two cells.

``benches/restorer.sp`` holds Y low with a source and lets one pull path at
a time fight the restorer at an operating point: MPASS with B pulled low by
the extracted INV_1, and MLOW alone. PTNAND2_1's ``pass_fraction`` and
``low_fraction`` are x over VDD on each. In a transient A is high, B's INV_1
driver pulls B low, and ``nand_flip_ns`` runs from the driver's input edge
to Y past 90 % of VDD. The figures ``x_fraction`` and ``flip_ns`` take the
worst of both cells.

``benches/static_current.sp`` holds four PTNAND2_1 instances, one for each
input state, each with its own supply and input sources. The inputs that are
high in a state rise at 10 ns, and each source's current is averaged from
0.5 to 1 us after that edge. A state's current counts the supply and every
input source held at VDD, since a source at 0 V delivers no power. With A
low and B high, current flows from B's source into MPASS's diffusion, so a
count of the supply alone misses part of that state's current. The two INV_1
instances, input low and input high, are counted alike. The bench prints
each state's current, and its figure ``ratio`` is the worst state's current
of either cell over the mean of INV_1's two states in the same deck. It also prints
``restored_op_pa``, the current of the state with A and B high at an
operating point, counted in the same way. A transient is needed because at
an operating point the pass nfet's subthreshold current lifts x to VDD and
hides a missing restorer.

The figures below are PTNAND2_1's own, from ``signoff run
signoff/atpex7t.toml`` on the build of this tree. The ratio is its worst
state over INV_1, and the x levels come from the flip transient before and
after B falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Higher of pass_fraction and low_fraction (limit 0.5)
     - nand_flip_ns (limit 1.0)
     - Worst state over INV_1 (limit 10)
     - x high and low (V)
   * - tt, 1.80 V, 25 C
     - 0.121
     - 0.198
     - 5.97
     - 1.80 and 0.00
   * - ss, 1.60 V, 100 C
     - 0.122
     - 0.306
     - 3.31
     - 1.60 and 0.00
   * - fs, 1.80 V, 25 C
     - 0.188
     - 0.214
     - 6.19
     - 1.80 and 0.00

In every case the path through MPASS and the INV_1 driver is the worse one.
The worst static-current state is A high and B low at tt and fs, and A low
and B high at ss. ``ptnand2_no_restorer`` in ``tests/faults/`` deletes MREST
from the generator and the schematic, and sign-off's ``faults`` check catches
it through the static-current row, with a ratio of 305,563 at fs.

Studies
-------

``studies/restorer.py`` works on copies of ``build/extracted/PTNAND2_1.spice``
and, for range and static, of PTAND3_1's netlist (``doc/studies/ptand3.rst``).
It finds MREST by its terminals (``char/devices.py``), sets its width
(scaling its drain and source areas and perimeters as for one finger) or
deletes it, and runs the benches' own circuits in one ngspice session per
corner. sf (fast n, slow p
as measured) is taken at 1.80 V and 25 C as the plan's corner table gives
it.

Width range
~~~~~~~~~~~

``python3 studies/restorer.py range`` sweeps MREST from 0.42 um in 0.05 um
steps and reports the widest width before either restorer row fails. The
table gives PTNAND2_1's part of its output on the build of this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Widths that hold both rows (um)
     - x_fraction at the widest
     - flip_ns at the widest
   * - tt
     - 0.42 to 1.12
     - 0.477
     - 0.513
   * - ss
     - 0.42 to 0.92
     - 0.460
     - 0.737
   * - fs
     - 0.42 to 0.77
     - 0.464
     - 0.368
   * - sf
     - 0.42 to 1.47
     - 0.442
     - 0.621

The study prints no figure past the widest width. One step wider, on the
0.44 um pitch build at commit 6d3bfa1, which gave the same widths, the pull
row failed on the MPASS path at tt, ss and fs, the flip row at ss, and the
flip row alone at sf, where Y took 1.16 ns to rise.
The narrowest pfet, 0.42 um, is shipped. It leaves a width margin of 1.8 at
fs, the tightest corner.

Restorer by hand
~~~~~~~~~~~~~~~~

``python3 studies/restorer.py hand`` fits k' and Vt of the square law to a
DC sweep of the gate from 0.7 VDD to VDD at VDS = VDD/2, for a 0.54 um
nfet_01v8 and a 0.42 um pfet_01v8_hvt. Only points in the linear region, with
an overdrive Vgs - Vt of at least VDS, are fitted. The first fit takes every
point, and each later fit drops the points that the previous fit's Vt puts in
saturation, until every point left is linear. A fit with fewer than two
linear points is refused. With MLOW alone against MREST, both in the linear
region at x = VDD/2, the widest restorer is::

    W_rest = W_low k'n ((VDD - Vtn) VDD/2 - VDD^2/8) / (k'p ((VDD - |Vtp|) VDD/2 - VDD^2/8))

The simulated limit is the width, found by bisection, at which the same
single-nfet case puts x at VDD/2. The table below is the output of
``python3 studies/restorer.py hand`` on the build of this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - k'n (uA/V2)
     - Vtn (V)
     - k'p (uA/V2)
     - Vtp (V)
     - Hand limit (um)
     - Simulated limit (um)
     - Hand over simulated
   * - tt
     - 72.1
     - 0.449
     - 25.6
     - 0.629
     - 1.90
     - 1.90
     - 1.00
   * - ss
     - 60.7
     - 0.503
     - 22.0
     - 0.674
     - 1.97
     - 1.66
     - 1.19
   * - fs
     - 70.1
     - 0.543
     - 29.0
     - 0.533
     - 1.29
     - 1.40
     - 0.92

``tests/test_restorer_study.py`` requires the tt hand limit within a factor
of 1.4 of the simulated one.

Static current with and without the restorer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/restorer.py static`` runs the static-current bench on the
netlist as extracted and on a copy without MREST, and reads the figures that
the bench prints. Currents are the worst state's, INV_1's is the mean of its
two states, and x is the level with A and B high at the end of the run. The
table below is PTNAND2_1's part of the output of that command on the build
of this tree. Its ratio with MREST is PTNAND2_1's in the Benches table.

.. list-table::
   :header-rows: 1

   * - Corner
     - With MREST (pA)
     - Without (pA)
     - INV_1 (pA)
     - Ratio without
     - x with and without (V)
   * - tt
     - 4.58
     - 8,278
     - 0.767
     - 10,794
     - 1.800 and 1.298
   * - ss
     - 7.68
     - 12,089
     - 2.317
     - 5,218
     - 1.600 and 1.155
   * - fs
     - 5.27
     - 261,907
     - 0.851
     - 307,901
     - 1.800 and 1.215

The restored state's transient current, ``state11_pa``, agrees with
``restored_op_pa`` within a factor of 2, and PTAND3_1's ``state_and111_pa``
agrees with ``and_restored_op_pa`` alike, which ``tests/test_restorer_study.py``
checks at tt on the figures that the bench prints. The same file checks at ss
that the state with A low and B high counts more than its supply's current.
