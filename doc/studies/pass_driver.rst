TGMUX2_1 and the pass-input driver study
========================================

TGMUX2_1 is the transmission-gate multiplexer of Problem Set 2 Solutions,
Problem 4 (d), and the proof adder's carry select. The driver study measures
how far OpenSTA, reading our Liberty, is from ngspice when a real library
output drives a cell's pass inputs.

Cell
----

X = S ? A1 : A0. Inner inverters turn A0, A1 and S into a0_n, a1_n and s_n.
The gate of MN0 (on s_n) and MP0 (on S) passes a0_n onto m while S is low,
and that of MN1 (on S) and MP1 (on s_n) passes a1_n while S is high. The
output inverter gives X = !m, so X is no pass node. Every pin reaches gates
only.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type and width (um)
     - Role
   * - MNA0, MPA0 and MNA1, MPA1
     - nfet 0.54, pfet_01v8_hvt 0.77 each
     - A0 to a0_n and A1 to a1_n
   * - MNS, MPS
     - nfet 0.42, pfet_01v8_hvt 0.42
     - S to s_n
   * - MN0, MP0, MN1, MP1
     - nfet 0.42, pfet_01v8_hvt 0.42 each
     - the two transmission gates onto m
   * - MNX, MPX
     - nfet 0.54, pfet_01v8_hvt 0.77
     - m to X

The first drawing put A0 and A1 on the gates' diffusions, with two inverters
after m. Its select paths missed the ``pass_driver`` row by 13.3 % (tt),
15.3 % (ss) and 13.6 % (fs), because the INV_1 that holds the conducting
gate's data input sits in series with the gate while m swings, and no arc
carries that resistance. The redrawn cell drives each gate from its own
inverter, which the characterisation includes. The inversion moves to the
data inputs, so one output inverter restores X where the first drawing
needed two. This is the smallest structure that keeps the transmission gates
and puts every pin on a gate, 12 devices against 10. A buffer of two
inverters on each data input in front of the first drawing would take 14.
The data inverters have the shared column's widths, as INV_1 does. On the
0.44 um pitch build at commit 6d3bfa1, a make of the cell with minimum
devices there (0.42 um each) gave an A0 to X fall of 252 ps at tt and 433 ps
at ss (0.1 ns, 4 fF), against 190 ps and 304 ps at the widths drawn, for
0.5 fF more on each data pin.

Layout
------

The cell is three diffusion strips, as the first drawing was. The left strip
holds the A0 and S inverters, the middle one the gates as a crossed pair
(``doc/template.rst``, Column types) and the right one the A1 and output
inverters. Each inverter's pad sits in the channel beside a rail contact
column, and two pads in one strip keep 0.48 um of poly spacing between them.
a0_n crosses the left strip on a met1 jumper along the lowest track, s_n
joins the pair's two pads on a second and m reaches the output pad on a
third. a1_n joins the pair's right contacts along both rails. a0_n, s_n, m
and a1_n carry labels.

.. list-table::
   :header-rows: 1

   * - Part
     - Width (um)
   * - Left strip, A0 and S inverters
     - 1.34
   * - Crossed pair
     - 1.09
   * - Right strip, A1 and output inverters
     - 1.76
   * - Two gaps between strips and two edge margins
     - 0.87

The cell is 11 sites wide (5.06 um), 12.0428 um2 against 11.26 um2 for
sky130_fd_sc_hd mux2_1, a ratio of 1.07. The 0.8 target is missed by 0.27,
where the first drawing (9 sites, 0.875) missed it by 0.075. The two data
inverters add a gate column and a pad each, and the output stage loses one
inverter. The output pad must keep the poly spacing to A1's pad and the li1
spacing to the A1 pin, and the X wire beyond it must reach an li1 track, so
the cell needs at least 4.85 um, past the 4.60 um of 10 sites. ``tgmux2_pin_swap`` in ``tests/faults/`` exchanges S and A0 in the
generator's pin labels and the schematic together, and sign-off's ``logic``
check catches it.

Delays from the Liberty files, at a 0.1 ns input slew and a 4 fF load, of
the first drawing (commit 12a639d) and of this tree:

.. list-table::
   :header-rows: 1

   * - Arc
     - tt, first (ps)
     - tt, redrawn (ps)
     - ss, first (ps)
     - ss, redrawn (ps)
   * - S to X with A0 high, X rising
     - 200.1
     - 218.9
     - 312.8
     - 347.9
   * - S to X with A0 high, X falling
     - 166.8
     - 168.4
     - 270.3
     - 280.0
   * - S to X with A1 high, X rising
     - 195.4
     - 125.9
     - 318.4
     - 191.8
   * - S to X with A1 high, X falling
     - 260.2
     - 177.6
     - 427.5
     - 283.9
   * - A0 to X, X rising
     - 155.8
     - 152.7
     - 251.6
     - 238.8
   * - A0 to X, X falling
     - 170.2
     - 188.3
     - 274.3
     - 301.3

The slowest select arc is 16 % faster at tt and 19 % faster at ss. The A0
fall arc is 11 % slower at tt and 10 % slower at ss, because its path now
holds the data inverter, which the first drawing left to the driver outside
the cell. A0's capacitance falls from 4.50 fF to 2.07 fF at tt.

Driver study
------------

``studies/pass_driver.py`` runs as the sign-off bench ``pass_driver`` at
each CI corner. For every cell with pass inputs it builds one netlist of
paths, times each path in OpenSTA on the corner's committed Liberty and
simulates the same paths in ngspice on the extracted cells, with a 0.1 ns
input ramp and a 4 fF load on the output. Since the redraw the pass inputs
of the library are PTNAND2_1's B and PTAND3_1's C. The bench names
PTNAND2_1, whose netlist sign-off hands over, and takes PTAND3_1's from
``build/extracted``. The study stops with an error when no cell of the table
has a pass input.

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

``--hold CELL=PIN,PIN`` times one cell alone, with INV_1 driving the named
inputs as if they were its pass inputs. The output then calls their paths
pass paths. This runs the gate-path method on a cell that has no pass input
left. With ``--schematic CDL`` as well, the held cell is that schematic,
each device given the diffusion area and perimeter of one contacted end
(0.26 um long, as Magic extracts it at the contacted pitch of
``doc/template.rst``), characterised at the corner with INV_1 into a Liberty
file of the run's own, so that a cell's inputs can be judged before it is
drawn (``doc/studies/tgsum3.rst``). The runs before drawing that
``doc/studies/tgsum3.rst`` and ``doc/studies/ptand3.rst`` quote took 0.29 um,
Magic's length at the 0.44 um pitch.

Results
-------

The bench figures are those of ``signoff run signoff/atpex7t.toml`` on this
tree. PTAND3_1's worst path sets ``error_pct`` at every corner, and
PTNAND2_1's worst path is given beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - Worst path
     - PTNAND2_1's worst path
   * - tt
     - 7.46
     - B to X of PTAND3_1 with A high and C held high, input rising:
       OpenSTA 514.5 ps, ngspice 556.0 ps
     - B to Y with A high, input rising, 3.03 %
   * - ss
     - 4.23
     - B to X of PTAND3_1 with A high and C held high, input rising:
       OpenSTA 1392.5 ps, ngspice 1454.0 ps
     - B to Y with A high, input rising, 3.38 %
   * - fs
     - 2.98
     - B to X of PTAND3_1 with A high and C held high, input rising:
       OpenSTA 1317.5 ps, ngspice 1357.9 ps
     - A to Y with B high, input rising, 1.52 %

The bench no longer times a select path, so the gate-path method ran once by
hand on each drawing, with S switching and INV_1 holding A0 and A1: ``python3
studies/pass_driver.py --corner CORNER --hold TGMUX2_1=A0,A1`` on the build
of this tree, and ``python3 studies/pass_driver.py --corner CORNER`` on a
build of commit 12a639d, where A0 and A1 were pass inputs. The
table gives the worst select path of each.

.. list-table::
   :header-rows: 1

   * - Corner
     - First drawing: path, OpenSTA, ngspice, error
     - Redrawn: path, OpenSTA, ngspice, error
   * - tt
     - A1 high, S rising: 195.4 ps, 225.2 ps, 13.25 %
     - A1 high, S falling: 177.6 ps, 177.1 ps, 0.24 %
   * - ss
     - A0 high, S falling: 312.9 ps, 369.3 ps, 15.27 %
     - A0 high, S rising: 280.0 ps, 281.6 ps, 0.59 %
   * - fs
     - A0 high, S falling: 182.7 ps, 211.4 ps, 13.59 %
     - A0 high, S rising: 180.3 ps, 180.8 ps, 0.30 %

In the same runs the paths in which INV_1 drives A0 or A1 of the redrawn
cell stayed within 0.47 % (tt), 1.21 % (ss) and 1.00 % (fs).

Checks of the study
-------------------

``tests/test_pass_driver.py`` compares one path's OpenSTA delay, INV_1 into
PTNAND2_1's B, with the sum of the two Liberty lookups made by hand within
0.5 %, and reruns ngspice with half the time step, requiring each delay
within 1 % or 0.5 ps. It also holds a path that OpenSTA cannot time, a
missing Liberty, a garbled OpenSTA line, a garbled ngspice value and a table
with no pass input, each of which stops the study, a ``--hold`` that names
an unknown cell, a pin that is not an input or no pin list, and a schematic
that is missing, lacks the subcircuit or holds a device line it cannot read,
each of which fails. One test checks a converted device against Magic's
extraction of INV_1 at the 0.44 um pitch.
