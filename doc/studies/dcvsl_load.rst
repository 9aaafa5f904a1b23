DCVSL load sweep
================

DCVSLSUM_1 (``doc/studies/dcvslsum.rst``) is the DCVSL sum gate of Problem
Set 2 Solutions, Problem 6 (b) and (c), re-sized for SKY130. Its
cross-coupled pfet loads MPL and MPLN, 0.42 um each, fight the pull-down trees
whenever the gate switches, and Problem 6 (c) shows a gate whose loads are
too wide to switch at all. This page gives the sweep that measures how far
the loads may widen before the gate stops switching, and its figures.

Method
------

``studies/dcvsl_load.py`` reads the cell's netlist, an extracted one or a
CDL schematic, and finds the loads by their structure. A load is a pfet with
one source or drain on VPWR whose other end is the gate of another such pfet,
which in turn is gated by this one's node. Devices with the same node and
gate are fingers of one load, because a load wider than 0.77 um needs two
fingers. A netlist with no such pair or more than one, a line that the
script cannot read, or a missing file stops the study with a message and a
non-zero exit status.

Both loads are scaled by one factor in a copy of the netlist, every finger
alike, in steps of 5 % from the shipped width up to 10.4 times it (48
steps). The drain and source areas scale with the width, and the perimeters
grow by twice the change in width, as for a finger with its own contact. The
extracted wiring capacitance is kept as drawn. A schematic device is given
the diffusion of one contacted end on each side, as in the driver study.

At each width one transient drives the three pairs through the eight input
states in Gray order and back. S toggles at every one of the 16 changes, and
each input changes once with S rising and once with S falling. The inputs
ramp in 0.1 ns, each output carries 4 fF, and each state holds for 10 ns. At
the end of each window S and S_N must each lie within 10 % of VDD of the rail
that the function asks for, the failure criterion of Problem Set 2
Solutions, Problem 1. A width at which any window misses has failed.

A coarse pass every eight steps (a factor of 1.48) finds a failing width
first. The 5 % steps between it and the last coarse width that switched then
run upward until one fails. This assumes that a gate which fails at one
width fails at every wider one. One ngspice session with one thread runs
each corner, with the limits file's ``[spice]`` options and seed 1, and
``alterparam`` sets the factor.

The script prints ``limit_um``, the first failing width, ``shipped_um``, the
width of the wider load with all its fingers, and ``margin``, their ratio,
which is the figure of the locked row ``dcvsl_margin`` (at least 1.5). It
also prints the run time of each corner's sweep. A gate that fails already
at the shipped width gets a margin of 0 and exit status 0. This is a
measured figure that fails the row, so a widened load is caught and not
voided. A gate that still switches at the end of the sweep is a failed
sweep, and the script exits non-zero.

As a sign-off command bench of DCVSLSUM_1, the script reads the netlist in
``SIGNOFF_NETLIST`` and the models in ``SIGNOFF_HEADER``, and works in
``SIGNOFF_DIR``. By hand, ``--schematic CDL`` names the netlist, and the
models are the corner's section of the kit's combined library.

Results
-------

The shipped figures come from the extracted cell, in the ``dcvsl_load``
bench of ``signoff run signoff/atpex7t.toml`` on the build of this tree. The
limit is the first width of the 5 % steps that fails, so the true limit lies
in the step below it. The hand limits are those of the section below, from
``--hand`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit (um)
     - Shipped (um)
     - Margin
     - Widths simulated
     - Run time (s)
     - Hand limit, load linear (um)
   * - tt, 1.80 V, 25 C
     - 0.8731
     - 0.42
     - 2.079
     - 10
     - 38.5
     - 0.971
   * - ss, 1.60 V, 100 C
     - 0.6516
     - 0.42
     - 1.551
     - 4
     - 16.0
     - 0.802
   * - fs (slow n, fast p), 1.80 V, 25 C
     - 0.7183
     - 0.42
     - 1.710
     - 6
     - 20.6
     - 0.726

The margin holds the row's 1.5 at every corner, with least room at ss. The
run times are those of the sign-off run, with other checks beside it on the
machine. Extraction moves the limits below those of the schematic, given
next from one run per corner of ``python3 studies/dcvsl_load.py --corner
CORNER --schematic cells/DCVSLSUM_1/DCVSLSUM_1.cdl --hand``, the three side
by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit (um)
     - Margin
     - Widths simulated
     - Run time (s)
     - Hand limit, load linear (um)
     - Hand limit, load saturated (um)
   * - tt, 1.80 V, 25 C
     - 1.0108
     - 2.407
     - 6
     - 10.0
     - 0.971
     - 0.764
   * - ss, 1.60 V, 100 C
     - 0.7920
     - 1.886
     - 8
     - 9.4
     - 0.802
     - 0.743
   * - fs (slow n, fast p), 1.80 V, 25 C
     - 0.8316
     - 1.980
     - 9
     - 14.5
     - 0.726
     - 0.483

At the schematic's limit, in every corner, the windows that miss are the
four that follow a change of A, two with S rising and two with S falling. At
the extracted limit all four miss at tt, and at ss and fs the first three,
after the changes to A B C = 000, 110 and 010.

Hand calculation
----------------

When S falls, q_n must fall from VDD through one path of the tree, A's
three 0.54 um fingers and then one 0.47 um nfet of each transmission-gate
level, while MPLN, its gate on q still at ground, holds q_n up. The latch
turns once q_n reaches V = VDD - \|Vtp\|, where MPL starts to conduct and
lifts q. We take the path as one nfet as strong as its nfets in series,
W_n = 1 / (1/1.62 + 2/0.47) = 0.205 um, in its linear region with its gate at
VDD, and leave out the levels' pfets, which pass a falling node poorly. At that node MPLN has only \|Vtp\| across it
against an overdrive of VDD - \|Vtp\|, so the square law puts it in its
linear region too. The widest load that the path still pulls down to V is::

    W_load = W_n k'n ((VDD - Vtn) V - V^2/2) / (k'p ((VDD - |Vtp|) |Vtp| - |Vtp|^2/2))

With the load taken in saturation instead, the denominator is k'p (VDD -
\|Vtp\|)^2 / 2. That rougher estimate, in the last column of the schematic
table, lies further below the simulated limit at every corner. k' and Vt
come from the restorer study's fit (``doc/studies/restorer.rst``, Restorer
by hand), a DC sweep of a 0.47 um nfet and a load-width pfet at VDS = VDD/2
fitted in the linear region.

The reference's gate does not switch with loads of 2 um against nfets of
0.5 um, both 0.25 um long, and its solution resizes the loads to about
0.5 um. Its ratio of load to nfet width is set beside ours below, where
our nfet width is that of a path of three equal nfets as strong as ours,
3 W_n = 0.616 um.

.. list-table::
   :header-rows: 1

   * - Case
     - Load width over nfet width
   * - Problem 6 (c), does not switch
     - 4.00
   * - DCVSLSUM_1 limit at tt, extracted
     - 1.42
   * - DCVSLSUM_1 limit at ss, extracted
     - 1.06
   * - DCVSLSUM_1 limit at fs, extracted
     - 1.17
   * - DCVSLSUM_1 as shipped
     - 0.68

Checks of the study
-------------------

``tests/test_dcvsl_load.py`` finds both loads of a two-finger netlist in the
form of a Magic extraction (``tests/cases/DCVSLSUM_1_two_finger_load.spice``,
two fingers of 0.6 um each) and checks that all four fingers are scaled. A
netlist with no cross-coupled pair, one with two pairs, a garbled device line
and a missing file each fail. The switch judge is tried just inside and just
outside its 10 % bound for both outputs at both rails. A sweep whose gate
never fails raises, and the first failing width is picked from the same
outcomes in both orders. One ngspice run of the schematic at tt must give a
margin between 1 and 5, with the hand limit (load linear) within a factor of
1.4 of the simulated one, and a run of the two-finger netlist at tt must
give a margin of 0 with exit status 0.
