DCVSLSUM_1, the dual-rail sum
=============================

DCVSLSUM_1 gives S = A ^ B ^ C and S_N = !S from dual-rail inputs, as the
DCVSL circuit of Problem Set 2 Solutions, Problem 6 (b) and (c): a pull-down
tree for each rail, the two sharing their inner nodes, with cross-coupled
pfet loads. Its B and C levels are transmission gates, so that no inner node
keeps charge from an earlier edge. It is compared with sky130_fd_sc_hd
xor3_1.

Cell
----

The A level connects x1 or x0 to ground, the B level connects y1 to ground
when A ^ B is 1 and y0 when it is 0, and the C level pulls q low when the
sum is 1 and q_n low when it is 0. The loads MPL and MPLN restore the other
node to VDD, and an inverter on each node gives S = !q and S_N = !q_n, so
that each output's delay follows its own load only.

Each nfet of the B and C levels has a pfet beside it with the complementary
gate. In every legal state the inner nodes that are not grounded hang from
the high one of q and q_n through conducting gates, and the pfets carry them
to its full level. The tree still pulls down against the loads as a DCVSL
tree does, and no path leads from VPWR into it but through the loads.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type and width (um)
     - Role
   * - MA1 to MA3, MAN1 to MAN3
     - nfet 0.54 each, three fingers a device
     - A and A_N, from ground to x1 and x0
   * - MB1 to MB4, MPB1 to MPB4
     - nfet 0.47 and pfet_01v8_hvt 0.42 each
     - the B level's transmission gates, from x1 and x0 to y1 and y0
   * - MC1 to MC4, MPC1 to MPC4
     - nfet 0.47 and pfet_01v8_hvt 0.42 each
     - the C level's transmission gates, from y1 and y0 to q and q_n
   * - MPL, MPLN
     - pfet_01v8_hvt 0.42 each
     - the cross-coupled loads on q and q_n
   * - MNS, MPS and MNSN, MPSN
     - nfet 0.54, pfet_01v8_hvt 0.77 each
     - q to S, and q_n to S_N

The levels' two gates in each column cross on poly lanes in the channel of
a crossed pair (``doc/template.rst``, Column types), which leaves 0.89 um of
the row to the two fingers. The pfets take the minimum, 0.42 um, and the
nfets the 0.47 um left. A's and A_N's
third fingers keep the loads' margin at ss above the row's 1.5 once the
cell's wiring is counted (Load sweep and fault).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, A_N, B, B_N, C, C_N
     - input
     - three dual-rail pairs, each pair complementary
   * - S
     - output
     - A ^ B ^ C
   * - S_N
     - output
     - !(A ^ B ^ C)

The cell is only defined for complementary pairs. With both inputs of a
pair high both trees conduct and the supply current flows through them. The
cell table and sign-off therefore carry the legal expression
``(A^A_N) & (B^B_N) & (C^C_N)``. The characteriser switches each pair
together, the Liberty files give leakage for the eight legal states only,
and the Verilog model drives S and S_N to X whenever a pair is not
complementary. In ``block/allcells`` A_N, B_N and C_N come from INV_1
cells on A, B and C.

Layout
------

From left to right the cell holds A_N's three fingers, B's first pad, A's
three fingers, the B level, the junction of B's last and C's first pads, the
C level, and the output block of MPL, S_N's inverter, MPLN and S's inverter.
Each level is two crossed pairs of the kind that ``layout/tgmux.tcl`` draws
for TGMUX2_1: the nfet and pfet of a transmission gate stand in one column
between the same two contacts, every contact column joins its n and p
contacts on li1, and the complementary gates cross on three poly lanes in
the channel. The B level is x1, y1, x0, a middle gap, and x1, y0, x0, and
the C level is q_n, y1, q, a gap, and q_n, y0, q. In the middle gap the gate
that crosses inside each pair (B_N, or C) meets the other pair's on a pad
that is the pin, and the gate that leaves each pair at its ends (B, or C_N)
drops to a pad on the lowest track below it. The C level's last contact is
MPL's drain, so q reaches the loads next to the level. The nets use the
five met1 tracks as follows.

.. list-table::
   :header-rows: 1

   * - Track (y, um)
     - Nets
   * - 0.51
     - x0, then C_N's pads
   * - 0.85
     - x1, then q_n to MPLN's drain
   * - 1.19
     - B's pads, then q to S's inverter
   * - 1.53
     - y1
   * - 1.87
     - y0

``scripts/pin_access.tcl`` counts 3 to 5 access points a pin. The cell is
30 sites (13.80 um) wide, 32.844 um2 against 23.7728 um2 for xor3_1, a
ratio of 1.38. It was 24 sites when its levels were nfets alone, and the
pfets, the crossed lanes and the third fingers took the six sites between.
The extraction of ``make`` on this tree gives 1.7 to 2.7 fF of wiring on
each inner node and 0.5 to 3.0 fF on each input, the most on B and C_N,
whose pads lie at both ends of their level.

Characterisation
----------------

Each input pair switches together, and the arcs of A_N, B_N and C_N are
copied from those of A, B and C, whose edges they are. S and S_N move on the
same edges and share each transient, both at the grid load
(``doc/characterisation.rst``, Measurements). The Liberty files give leakage
for the eight legal states only, and the writer refuses any other.

Input history
-------------

The tables hold an edge from rest and any edge 3 ns or more after the
opposite edge of the same input, within the arcs bar of 5 % or 2 ps. With
nfets alone in the B and C levels, the node that the tree leaves hanging
from the high output would sit a threshold below VDD after an edge and rise
by leakage over microseconds, and the next edge's delay would follow how
long ago the last one came. The levels' pfets take that node to the full
level instead, through two gates in series from q or q_n behind a 0.42 um
load, within about 3 ns of an edge at ss, later than the outputs settle.
The characteriser therefore waits at least 5 ns before an arc's second edge
(``char/measure.py``, ``SETTLE_LEAST``).

``make history`` runs ``studies/history.py`` at every grid point and corner
(``doc/characterisation.rst``). The table gives its worst figure of the
slowest side state against the tables for each wait after the opposite
edge, from the run on this tree.

.. list-table::
   :header-rows: 1

   * - Wait after the opposite edge
     - tt delay (%)
     - tt transition (%)
     - ss delay (%)
     - ss transition (%)
     - fs delay (%)
     - fs transition (%)
   * - none, from rest
     - -0.0
     - -0.2
     - +0.1
     - +0.3
     - +0.2
     - -0.2
   * - 2 ns, not judged
     - -0.2
     - +0.2
     - -12.4
     - -12.7
     - -0.4
     - -0.6
   * - 3 ns
     - -0.0
     - -0.2
     - -1.2
     - -1.4
     - +0.1
     - -0.3
   * - 10 ns
     - +0.0
     - +0.3
     - -0.0
     - -0.3
     - -0.1
     - -0.3
   * - 100 ns
     - -0.0
     - -0.2
     - +0.1
     - +0.2
     - +0.1
     - +0.2
   * - 1 us
     - -0.0
     - +0.3
     - +0.1
     - -0.3
     - +0.1
     - -0.3

Every judged figure lies within 1.4 % of its table, and the study found no
miss. 2 ns after A's opposite edge at ss, with the lightest loads, x0 and x1
are still rising, and the edge is up to 12.4 % faster than the table and
its transition 12.7 % shorter. At tt and fs every figure at 2 ns lies within
0.6 %. The three corners took 361 s, 247 s and 171 s of wall time on eight
workers.

``tests/test_history.py`` times eight of these edges in CI against the
committed tables, the first of them C falling to S at tt, 0.1342 ns and
4 fF, 10 ns after C rose, and shows at ss that an edge 1 ns after the
opposite one is more than 5 % off while the characteriser's own wait holds
the table.

Load sweep and fault
--------------------

The sweep of ``doc/studies/dcvsl_load.rst`` finds the load width at which the
gate stops switching and sign-off holds the shipped width to a margin of at
least 1.5 from it. ``dcvsl_wide_load`` in ``tests/faults/`` widens both loads
to 0.77 um in the generator and the schematic, the widest single finger of
the row, and sign-off's ``spec:dcvsl_margin`` catches it.

Results
-------

The figures are interpolated in the committed Liberty files at an input
slew of 0.1 ns and a load of 4 fF. Each delay and transition is the worst
over the arcs from all six inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
   * - S rise delay (ps), from A
     - 320.1
     - 655.0
   * - S fall delay (ps), from A_N at tt and A at ss
     - 765.6
     - 1532.4
   * - S_N rise delay (ps), from A at tt and A_N at ss
     - 335.1
     - 690.2
   * - S_N fall delay (ps), from A
     - 767.9
     - 1526.4
   * - S rise transition (ps), from A_N at tt and A at ss
     - 253.9
     - 500.1
   * - S fall transition (ps), from B_N at tt and B at ss
     - 119.4
     - 179.3
   * - Input capacitance, A, A_N, B, B_N, C, C_N (fF)
     - 3.19, 2.98, 5.21, 3.33, 3.27, 5.09
     - 3.10, 2.89, 5.16, 3.28, 3.22, 5.05
   * - Mean leakage over the legal states (pW)
     - 23.8
     - 42.6

An output falls in two steps. The tree first pulls the other node down
against its load, and only then does that node's load pull this output's
node up, so the fall is about twice the rise, which needs the first step
alone. A's paths are the slowest, through the longest stack from ground.
The output's rise transition is the slow node's fall seen through the
inverter, since the tree pulls the node down against the load that is still
on. Against the cell with nfet levels alone, at 24 sites, the fall at tt
and 4 fF is 765.6 ps against 605.2 ps from rest, and the inputs carry 3.0 to
5.2 fF against 1.2 to 2.4 fF, because every inner node now swings fully
and the levels' pfets and their lanes add capacitance.
