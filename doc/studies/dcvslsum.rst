DCVSLSUM_1, the dual-rail sum
=============================

DCVSLSUM_1 gives S = A ^ B ^ C and S_N = !S from dual-rail inputs, as the
DCVSL circuit of Problem Set 2 Solutions, Problem 6 (b) and (c): an nfet
tree for each rail, the two sharing their inner nodes, with cross-coupled
pfet loads. It is compared with sky130_fd_sc_hd xor3_1.

Cell
----

The A level connects x1 or x0 to ground, the B level connects y1 to ground
when A ^ B is 1 and y0 when it is 0, and the C level pulls q low when the
sum is 1 and q_n low when it is 0. The loads MPL and MPLN restore the other
node to VDD, and an inverter on each node gives S = !q and S_N = !q_n, so
that each output's delay follows its own load only.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type and width (um)
     - Role
   * - MA, MAN
     - nfet 0.54 each
     - A and A_N, from ground to x1 and x0
   * - MB1 to MB4
     - nfet 0.54 each
     - B and B_N, from x1 and x0 to y1 and y0
   * - MC1 to MC4
     - nfet 0.54 each
     - C and C_N, from y1 and y0 to q and q_n
   * - MPL, MPLN
     - pfet_01v8_hvt 0.42 each
     - the cross-coupled loads on q and q_n
   * - MNS, MPS and MNSN, MPSN
     - nfet 0.54, pfet_01v8_hvt 0.77 each
     - q to S, and q_n to S_N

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
pair high both trees conduct, and the schematic draws 59 to 83 uA from the
supply. The cell table and sign-off therefore carry the legal expression
``(A^A_N) & (B^B_N) & (C^C_N)``. The characteriser switches each pair
together, the Liberty files give leakage for the eight legal states only,
and the Verilog model drives S and S_N to X whenever a pair is not
complementary. In ``block/allcells`` A_N, B_N and C_N come from INV_1
cells on A, B and C.

Layout
------

The n row holds the tree as two diffusion strips and then the two inverter
nfets. The first strip is the A and B levels, in the order x1, A, ground,
A_N, x0, B_N, y0, B, x1, B_N, y1, B, x0. The second is the C level, q, C,
y0, C_N, q_n, C, y1, C_N, q, so that both ends of q and the strip's q_n lie
next to the loads. The p row is empty over the tree. MPL stands over the
strip's last q contact beside MPSN, and MPLN beside MPS, each load sharing
its supply contact with the inverter pfet next to it.

Every gate that needs a pad gets one in the channel at INV_1's level. A
contact whose net rises to a met1 track keeps li1 spacing to the pads on
both sides, which sets the gates beside such a contact further apart than
the 0.42 um contacted pitch. B_N's two gates and C's two gates join on a
poly bar above the pads between them, and B's and C_N's on met1. The nets
use the five met1 tracks as follows.

.. list-table::
   :header-rows: 1

   * - Track (y, um)
     - Nets
   * - 0.51
     - x1, then q from the C strip to MPLN's and MPS's pad
   * - 0.85
     - y1 between the strips
   * - 1.19
     - x0, then q_n from the C strip to MPL's and MPSN's pad and MPLN's drain
   * - 1.53
     - B
   * - 1.87
     - y0 between the strips, then C_N

Each input pin stands on an li1 track over its gate or pad and reaches the
tracks that its column leaves free. ``scripts/pin_access.tcl`` counts 2 to
4 access points a pin.

The cell is 24 sites (11.04 um) wide, 26.2752 um2 against 23.7728 um2 for
xor3_1, a ratio of 1.11. The tree's two strips span 7.17 um from the first
contact to the last, where one strip of ten gates at the generator's pitch
would span 4.20 um, because of the risers' pitch and the gap between the
strips.

Characterisation
----------------

Each input pair switches together, and the arcs of A_N, B_N and C_N are
copied from those of A, B and C, whose edges they are. S and S_N move on the
same edges and share each transient, both at the grid load
(``doc/characterisation.rst``, Measurements). The Liberty files give leakage
for the eight legal states only, and the writer refuses any other.

The tree's inner nodes that no device drives make the delay depend on how
long the inputs have been still, by up to 8 % in the run that
``doc/characterisation.rst`` gives. Every edge is therefore timed from the
operating point of its first state, and the tables give the delay after a
long idle time.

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
     - 327.4
     - 596.7
   * - S fall delay (ps), from A
     - 605.2
     - 1103.7
   * - S_N rise delay (ps), from A
     - 309.7
     - 553.5
   * - S_N fall delay (ps), from A
     - 602.7
     - 1117.6
   * - S rise transition (ps), from A
     - 243.0
     - 418.8
   * - S fall transition (ps), from B
     - 100.1
     - 149.9
   * - Input capacitance, A, A_N, B, B_N, C, C_N (fF)
     - 1.21, 1.25, 2.38, 2.18, 2.00, 2.23
     - 1.18, 1.21, 2.27, 2.10, 1.98, 2.21
   * - Mean leakage over the legal states (pW)
     - 7.35
     - 31.6

An output falls in two steps. The tree first pulls the other node down
against its load, and only then does that node's load pull this output's
node up, so the fall is about twice the rise, which needs the first step
alone. A's paths are the slowest, through the three-nfet stack from ground.
The output's rise transition is the slow node's fall seen through the
inverter, since the tree pulls the node down against the load that is still
on.
