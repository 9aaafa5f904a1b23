Swing of labelled internal nodes
================================

A pass network can leave an inner node a threshold short of a rail, and the
stage that the node drives then conducts in both its devices and loses noise
margin. The swing study ``studies/swing.py`` gives the highest low and the
lowest high level of every labelled internal node and every output of every
cell in ``cells/cells.tcl``, at tt, ss and fs on the netlists that
``signoff extract`` writes into ``build/extracted``. A cell added to the
table joins the study without a change to it.

Method
------

A labelled node is a net of the extracted subcircuit that is neither a port
nor a name that no label gave. Magic names an unlabelled node after a point
on it, as ``a_120_n34#``, and ``signoff extract`` writes such a node as
``net_1_23_n0_45`` or ``well_n0_5_2_1`` and an untied substrate as
``untied_substrate``. It writes a piece of a port's label that is not joined
to the port as the port's name with a trailing underscore, as FILL_1's
``vnb_`` and ``vpb_``, and that piece is the port's. The study leaves all
these out. The generators label nodes with ``draw::net_label``, and the
study finds exactly those: x and a_n in PTNAND2_1, a0_n, a1_n, s_n and m
in TGMUX2_1, a_n, b_n, b_buf, m1, p, p_n, c_n, c_buf and m2 in TGSUM3_1,
and q, q_n, x0, x1, y0 and y1 in DCVSLSUM_1, and a_n, b_n, bc, abc and abc_n
in PTAND3_1. A cell with no labelled node contributes its outputs, and TAP
and FILL_1, which have neither, contribute no row.

Each corner runs one ngspice session, with the corner's model section, its
temperature and the options of ``[spice] options`` and the characteriser's
transient options, as the characteriser sets them. Each cell runs one
transient. Ideal sources apply every legal input vector in Gray order of
the inputs, the first input the most significant, with 0.1 ns ramps, and
hold each vector for 10 ns. The slowest 50 % delay of the library at 4 fF is
DCVSLSUM_1's fall at ss, 1.53 ns, so each node has had over six times that
to settle. Each output carries 4 fF. The print step and the largest time step
are the characteriser's for that wait, 0.01 ns and 0.1 ns.

Every labelled node and every output is sampled at the end of each vector's
window. A node is low in a vector when it lies below VDD/2 and high
otherwise, and its highest low and lowest high are taken over the vectors.
An output must lie within 10 % of VDD of the rail that the cell's function
gives in every vector, the failure criterion of Problem Set 2 Solutions,
Problem 1, which sign-off's ``logic`` check also enforces. An output past
that stops the study with the cell, corner, vector and level named. An
internal node whose highest low is above 10 % of VDD, or whose lowest high
is below 90 %, is marked as a reduced swing, which is a finding and not an
error. A node that is never low or never high is printed as such.

A missing netlist, a node or output that no element of the netlist names,
an ngspice error, a value that does not read as a number and an output past
10 % each stop the study with exit status 1.

Results
-------

The table is the output of ``python3 studies/swing.py`` on the build of this
tree. Levels are in volts and shares in percent of VDD.

==========  =====  ======  ======  ===========  =====  ===========  ======  =======
Cell        Node   Kind    Corner  Highest low  Share  Lowest high  Share   Mark
==========  =====  ======  ======  ===========  =====  ===========  ======  =======
INV_1       Y      output  tt      0.0000       0.00   1.8000       100.00  full
INV_1       Y      output  ss      0.0000       0.00   1.6000       100.00  full
INV_1       Y      output  fs      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   a_n    inner   tt      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   a_n    inner   ss      0.0000       0.00   1.6000       100.00  full
PTNAND2_1   a_n    inner   fs      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   x      inner   tt      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   x      inner   ss      0.0000       0.00   1.6000       100.00  full
PTNAND2_1   x      inner   fs      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   Y      output  tt      0.0000       0.00   1.8000       100.00  full
PTNAND2_1   Y      output  ss      0.0000       0.00   1.6000       100.00  full
PTNAND2_1   Y      output  fs      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    a0_n   inner   tt      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    a0_n   inner   ss      0.0000       0.00   1.6000       100.00  full
TGMUX2_1    a0_n   inner   fs      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    a1_n   inner   tt      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    a1_n   inner   ss      0.0000       0.00   1.6000       100.00  full
TGMUX2_1    a1_n   inner   fs      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    m      inner   tt      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    m      inner   ss      0.0000       0.00   1.6000       100.00  full
TGMUX2_1    m      inner   fs      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    s_n    inner   tt      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    s_n    inner   ss      0.0000       0.00   1.6000       100.00  full
TGMUX2_1    s_n    inner   fs      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    X      output  tt      0.0000       0.00   1.8000       100.00  full
TGMUX2_1    X      output  ss      0.0000       0.00   1.6000       100.00  full
TGMUX2_1    X      output  fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    a_n    inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    a_n    inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    a_n    inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    b_buf  inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    b_buf  inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    b_buf  inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    b_n    inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    b_n    inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    b_n    inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    c_buf  inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    c_buf  inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    c_buf  inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    c_n    inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    c_n    inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    c_n    inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    m1     inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    m1     inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    m1     inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    m2     inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    m2     inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    m2     inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    p      inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    p      inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    p      inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    p_n    inner   tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    p_n    inner   ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    p_n    inner   fs      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    X      output  tt      0.0000       0.00   1.8000       100.00  full
TGSUM3_1    X      output  ss      0.0000       0.00   1.6000       100.00  full
TGSUM3_1    X      output  fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  q      inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  q      inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  q      inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  q_n    inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  q_n    inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  q_n    inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  x0     inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  x0     inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  x0     inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  x1     inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  x1     inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  x1     inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  y0     inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  y0     inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  y0     inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  y1     inner   tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  y1     inner   ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  y1     inner   fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  S      output  tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  S      output  ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  S      output  fs      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  S_N    output  tt      0.0000       0.00   1.8000       100.00  full
DCVSLSUM_1  S_N    output  ss      0.0000       0.00   1.6000       100.00  full
DCVSLSUM_1  S_N    output  fs      0.0000       0.00   1.8000       100.00  full
INV_2       Y      output  tt      0.0000       0.00   1.8000       100.00  full
INV_2       Y      output  ss      0.0000       0.00   1.6000       100.00  full
INV_2       Y      output  fs      0.0000       0.00   1.8000       100.00  full
BUF_2       a_n    inner   tt      0.0000       0.00   1.8000       100.00  full
BUF_2       a_n    inner   ss      0.0000       0.00   1.6000       100.00  full
BUF_2       a_n    inner   fs      0.0000       0.00   1.8000       100.00  full
BUF_2       X      output  tt      0.0000       0.00   1.8000       100.00  full
BUF_2       X      output  ss      0.0000       0.00   1.6000       100.00  full
BUF_2       X      output  fs      0.0000       0.00   1.8000       100.00  full
CONB        HI     output  tt      never low    -      1.8000       100.00  full
CONB        HI     output  ss      never low    -      1.6000       100.00  full
CONB        HI     output  fs      never low    -      1.8000       100.00  full
CONB        LO     output  tt      0.0000       0.00   never high   -       full
CONB        LO     output  ss      0.0000       0.00   never high   -       full
CONB        LO     output  fs      -0.0000      -0.00  never high   -       full
PTAND3_1    a_n    inner   tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    a_n    inner   ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    a_n    inner   fs      0.0000       0.00   1.8000       100.00  full
PTAND3_1    abc    inner   tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    abc    inner   ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    abc    inner   fs      0.0000       0.00   1.8000       100.00  full
PTAND3_1    abc_n  inner   tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    abc_n  inner   ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    abc_n  inner   fs      0.0000       0.00   1.8000       100.00  full
PTAND3_1    b_n    inner   tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    b_n    inner   ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    b_n    inner   fs      0.0000       0.00   1.8000       100.00  full
PTAND3_1    bc     inner   tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    bc     inner   ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    bc     inner   fs      0.0000       0.00   1.8000       100.00  full
PTAND3_1    X      output  tt      0.0000       0.00   1.8000       100.00  full
PTAND3_1    X      output  ss      0.0000       0.00   1.6000       100.00  full
PTAND3_1    X      output  fs      0.0000       0.00   1.8000       100.00  full
==========  =====  ======  ======  ===========  =====  ===========  ======  =======

PTNAND2_1's restorer lifts x to VDD and PTAND3_1's lifts abc, the
transmission gates of TGMUX2_1 and TGSUM3_1 pass both levels onto m, m1 and
m2, and PTAND3_1's first-stage transmission gate passes both onto bc. In
DCVSLSUM_1 the loads pull q and q_n to VDD, and the transmission gates of
its tree pass that level onto x0, x1, y0 and y1. No node of the library has
a reduced swing. Each corner took 4.4 to 5.5 s of wall time.

Hand calculation
----------------

The hand calculation takes a node that a single nfet pulls high with
nothing to restore it, PTNAND2_1's x with its restorer MREST removed from a
copy of the netlist (``remove_restorer`` of ``char/devices.py``).
With A and B high, MPASS charges x from B, and x stops near VDD less MPASS's
threshold. The study's own transient gives x at the end of the vector A = 1,
B = 1, which follows A = 0, B = 1, where MLOW holds x low.

The hand figure solves x = VDD - Vt(x), with::

    Vt = Vt0 + gamma (sqrt(2 phi + Vsb) - sqrt(2 phi))

and Vsb = x, since MPASS's body is on VGND. Vt0 and gamma come from a DC fit
at tt. A diode-connected nfet_01v8 of MPASS's size, 0.54 um by 0.15 um, has
its body held at 0, 0.3, 0.6, 0.9 and 1.2 V below its source while the gate
sweeps from 0.2 V to VDD in 10 mV steps. Each threshold is where the tangent
to sqrt(Id) at its steepest point meets zero, and a straight-line fit of the
thresholds against the square-root term gives Vt0 and gamma. 2 phi is
2 kT/q ln(NDEP/ni) at 25 C, with the doping NDEP = 1.7e17 cm-3 of every bin
of nfet_01v8 in the tt section and ni = 1e10 cm-3. We take it from the
model because a fit of 2 phi beside Vt0 and gamma runs to the end of any
search range, its residuals changing by only a few mV over it.

The table is the output of ``python3 studies/swing.py hand`` on the build of
this tree. The drop is VDD less x.

.. list-table::
   :header-rows: 1

   * - Vt0 (V)
     - gamma (V\ :sup:`0.5`)
     - 2 phi (V)
     - Hand x (V)
     - Simulated x (V)
     - Hand drop (V)
     - Simulated drop (V)
     - Hand over simulated drop
   * - 0.675
     - 0.274
     - 0.855
     - 1.005
     - 1.153
     - 0.795
     - 0.647
     - 1.23

The body term adds 0.120 V to Vt at the hand x, and without it the hand x
would be 1.125 V. The simulated x lies above the hand figure because MPASS's
subthreshold current goes on charging x past VDD less Vt. With ``--hold
100`` the same command gave x = 1.228 V on the build of this tree.
``tests/test_swing.py`` requires the hand drop within a factor of 1.4 of the
simulated one, so that a factor of 2 in Vt fails it.

Tests
-----

``tests/test_swing.py`` finds the labelled nodes of a small netlist,
``tests/cases/swing_nodes.spice``, whose made-up names, port pieces and ports
are left out, and those of the shipped cells. It takes the worst levels from
unequal samples in both orders, refuses an output just past 10 % of VDD from
its rail on either side and passes one just inside, and marks a reduced swing
just past 10 % on either side but not just inside. A node or output that the
netlist lacks, a missing netlist and a garbled ngspice value each stop the
study. One run at tt on PTNAND2_1 checks that a_n, x and Y swing fully, and
the hand calculation above runs at tt.
