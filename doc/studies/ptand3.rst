PTAND3_1, the three-input pass AND
==================================

PTAND3_1 is X = A & B & C built on the pass-transistor network of Problem
Set 2 Solutions, Problem 4 (e), which computes x = ABC from the true and
complementary inputs, followed by a restoring output stage. It is compared
with sky130_fd_sc_hd and3_1.

Cell
----

The network is Problem 4 (a)'s x = A ? B : 0 nested twice. The first stage
passes C to bc while B is high and pulls bc low while B is low, and the
second passes bc to abc while A is high and pulls abc low while A is low.
Inner inverters give a_n and b_n, since the cell has only A, B and C pins.
As in PTNAND2_1, a high abc reaches only VDD less an nfet threshold, and the
restorer MREST, a pfet from VPWR to abc gated by abc_n, lifts it to VDD. Two
inverters restore X = abc, so X is no pass node. C enters on the first
stage's diffusions and A and B reach gates only. The internal nodes a_n,
b_n, bc, abc and abc_n carry labels.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - Width by length (um)
     - Between
     - Gate
   * - MNA, MPA
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 by 0.15, 0.55 by 0.15
     - a_n and VGND, a_n and VPWR
     - A
   * - MNB, MPB
     - nfet_01v8, pfet_01v8_hvt
     - 0.42 by 0.15, 0.55 by 0.15
     - b_n and VGND, b_n and VPWR
     - B
   * - MPASSB, MPASSBP
     - nfet_01v8, pfet_01v8_hvt
     - 0.54 by 0.15, 0.42 by 0.35
     - bc and C
     - B, b_n
   * - MLOWB
     - nfet_01v8
     - 0.54 by 0.15
     - bc and VGND
     - b_n
   * - MPASSA
     - nfet_01v8
     - 0.54 by 0.15
     - abc and bc
     - A
   * - MLOWA
     - nfet_01v8
     - 0.54 by 0.15
     - abc and VGND
     - a_n
   * - MNY, MPY
     - nfet_01v8, pfet_01v8_hvt
     - 0.54 by 0.15, 0.77 by 0.15
     - abc_n and VGND, abc_n and VPWR
     - abc
   * - MREST
     - pfet_01v8_hvt
     - 0.42 by 0.35
     - abc and VPWR
     - abc_n
   * - MNX, MPX
     - nfet_01v8, pfet_01v8_hvt
     - 0.54 by 0.15, 0.77 by 0.15
     - X and VGND, X and VPWR
     - abc_n

The cell has 14 devices against and3_1's 8.

A transmission gate in the first stage
--------------------------------------

With an nfet alone in the first stage, bc sits a threshold below VDD
whenever B and C are high, and nothing restores it. MPASSB's subthreshold
current then charges bc on, slower and slower, and that current comes from
C's driver. The static-current bench (below) averages it from 0.5 to 1 us
after the last input edge, as it would a leak. MPASSBP, a pfet gated by
b_n, makes the first stage a transmission gate that passes C's high in
full, and removes the creep. The table gives the cell's worst input state
(A, B and C) and its current over INV_1's mean leakage in the same bench,
from ``python3 studies/restorer.py static --schematic PTAND3_1=CDL`` with
the schematic without MPASSBP (``studies/probes/PTAND3_1_nfet_pass.cdl``)
and with it (``cells/PTAND3_1/PTAND3_1.cdl``), on the extracted INV_1 and
PTNAND2_1 of this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet alone: state, current (pA), ratio
     - transmission gate: state, current (pA), ratio
   * - tt
     - 011, 42.48, 55.39
     - 100, 6.40, 8.34
   * - ss
     - 011, 64.92, 28.02
     - 111, 17.83, 7.70
   * - fs
     - 011, 49.97, 58.75
     - 100, 6.97, 8.19

Pfet sizes
----------

The row ``static_current`` holds the worst input state at ten times INV_1's
mean leakage, and PTAND3_1 has seven pfets against INV_1's one. At 25 C the
kit's pfet_01v8_hvt leaks more than its nfet when its gate is high and a
diffusion low, and by the model's size bins the least device leaks the
most. The probe ``sh studies/probes/run.sh studies/probes/pfet_leakage.sp
CORNER`` gives that current at 1.80 V.

.. list-table::
   :header-rows: 1

   * - Width by length (um)
     - tt (pA)
     - fs (pA)
   * - 0.42 by 0.15
     - 2.26
     - 2.64
   * - 0.55 by 0.15
     - 1.43
     - 1.86
   * - 0.77 by 0.15
     - 1.47
     - 1.70
   * - 0.42 by 0.35
     - 1.15
     - 1.15

With every inner pfet at 0.42 by 0.15 um (``studies/probes/PTAND3_1_short_pfets.cdl``),
the same run gives ratios of 13.79 (tt), 7.54 (ss) and 13.48 (fs), with A
high and B and C low the worst state at tt and fs. Its current then comes
from four low diffusions under a high gate: a_n at MPA, abc at MREST, X at
MPX, and both sides of MPASSBP. MPA and MPB are therefore 0.55 um wide, and
MREST and MPASSBP 0.35 um long. The longer restorer is also weaker, which
the pull row welcomes, and MPASSBP only completes bc's high after MPASSB
has passed most of it. The kit's pfet_01v8_hvt at 0.42 by 0.5 um fails the
model's parameter check at ss (a negative Dsub in its bin), and with MREST
and MPASSBP at 0.55 by 0.5 um the static-current bench found no operating
point at ff, so neither was taken.

Layout
------

The cell is 15 sites wide (6.90 um), 16.422 um2. From left to right its n
row holds abc's pad at the edge, the two output inverters sharing a ground
contact, a strip of MLOWB and MNB, a strip of MPASSB, MPASSBP's b_n pad and
a strip of MPASSA, MLOWA and MNA, with A's pad at the right edge. The p row
holds MPY and MPX over their nfets, MREST over MLOWB sharing MPB's supply
contact, MPB over MNB, MPASSBP over its pad and MPA past MNA over A's pad.
MREST's gate leaves MNX's gate on poly and returns along a lane under the
raised pfets, and abc, bc and b_n cross on met1 jumpers. The 0.35 um gates
come from Magic's device generator at that length, through the optional
length of ``draw::fet``.

Two sites went to the transmission gate and the pfet sizes. The 13-device
cell of the first drawing, without MPASSBP and with 0.42 um inverter pfets
and a 0.15 um restorer, was 13 sites wide, and only 0.005 um was left over
in it. At 15 sites the run from C's contact to the right edge (MPASSBP's
pad, the bc riser, the MPASSA, MLOWA and MNA strip and MPA's junction)
takes 3.10 um, and C's contact can sit no further left than 3.58 um,
where B's pin keeps li1 spacing to C's pin. The sum, 6.68 um, is more than
the 6.44 um of 14 sites.

Every signal pin holds two access points or more in
``scripts/pin_access.tcl``'s count (A 2, B 2, C 2, X 5). That count leaves
out the cell's own met1, and one of B's points lies under the b_n jumper and
one of C's under the bc jumper, so the router keeps one free point on each
of B and C. The routed block reaches both (``doc/block.rst``).

Benches
-------

Sign-off's ``restorer`` and ``static_current`` benches hold PTAND3_1 beside
PTNAND2_1 (``doc/studies/restorer.rst``), and each locked row takes the
worse of the two cells. In ``benches/restorer.sp`` abc_n is held low by a
source on the inner net, since the restorer's gate is no pin, while one pull
path at a time fights MREST at an operating point: MPASSA and MPASSB with C
pulled low by the extracted INV_1, MPASSA and MLOWB with B low, and MLOWA
with A low. In the flip transient A and B are high, C's INV_1 pulls C low
and ``and_flip_ns`` runs from the driver's input edge to X past 10 % of VDD.
``benches/static_current.sp`` holds one PTAND3_1 for each of its eight input
states, counted as PTNAND2_1's are.

The figures are those of ``signoff run signoff/atpex7t.toml`` on the build
of this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst pull path, abc over VDD (limit 0.5)
     - and_flip_ns (limit 1.0)
     - Worst state, current (pA), over INV_1 (limit 10)
   * - tt, 1.80 V, 25 C
     - MPASSA and MPASSB, 0.088
     - 0.280
     - 100, 6.40, 8.34
   * - ss, 1.60 V, 100 C
     - MPASSA and MPASSB, 0.116
     - 0.473
     - 111, 16.41, 7.08
   * - fs, 1.80 V, 25 C
     - MPASSA and MPASSB, 0.125
     - 0.317
     - 100, 6.97, 8.19

PTAND3_1 sets the library's ``static_current`` figure at every corner and
its ``restorer_flip`` figure at ss, where X takes 0.473 ns against
PTNAND2_1's 0.306 ns. ``ptand3_no_restorer`` in ``tests/faults/`` deletes
MREST from the generator and the schematic, and sign-off's ``faults`` check
catches it through the static-current row, with a ratio of 346,416 at fs.

Restorer range and static current
---------------------------------

``python3 studies/restorer.py range`` sweeps MREST's width from 0.42 um in
0.05 um steps at its drawn length of 0.35 um, on a copy of the extracted
netlist, and reports the widest width before either restorer row fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Widths that hold both rows (um)
     - abc over VDD at the widest
     - and_flip_ns at the widest
   * - tt
     - 0.42 to 1.77
     - 0.471
     - 0.898
   * - ss
     - 0.42 to 1.37
     - 0.345
     - 0.956
   * - fs
     - 0.42 to 1.22
     - 0.438
     - 0.650
   * - sf
     - 0.42 to 2.32
     - 0.434
     - 0.987

The worst path is MPASSA and MPASSB with C's driver at every corner. The
study prints no figure past the widest width. One step wider, on the 0.44 um
pitch build at commit 6d3bfa1, which gave the same widths, the pull row
failed at tt and fs and the flip row at ss and sf.
The shipped 0.42 um leaves a width margin of 2.9 at fs, the tightest corner.

``python3 studies/restorer.py static`` runs the static-current bench on the
extracted netlist and on a copy without MREST. abc is its level with A, B
and C high at the end of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - With MREST: state, pA, ratio
     - Without: state, pA, ratio
     - abc with and without (V)
   * - tt
     - 100, 6.40, 8.34
     - 111, 9,830, 12,818
     - 1.800 and 1.290
   * - ss
     - 111, 16.38, 7.07
     - 111, 14,477, 6,248
     - 1.600 and 1.145
   * - fs
     - 100, 6.97, 8.19
     - 111, 295,074, 346,893
     - 1.800 and 1.207

At ss the study's worst state reads 16.38 pA against sign-off's 16.41 pA;
at tt and fs the two agree in every printed digit.

Pass input
----------

C enters on the first stage's diffusions, so sign-off's ``pass_driver``
bench times PTAND3_1 beside PTNAND2_1: INV_1 driving C, and INV_1 holding C
while A and B switch. A schematic run before drawing (``python3
studies/pass_driver.py --corner CORNER --hold PTAND3_1=C --schematic
cells/PTAND3_1/PTAND3_1.cdl``) put the worst path at 7.22 % (tt), 4.97 %
(ss) and 4.05 % (fs), under the 8.3 % that keeps an input on a diffusion
(``doc/studies/tgsum3.rst``). On the extracted cell the worst path is B's
rise with A high and C held high by INV_1, through the transmission gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst path, OpenSTA, ngspice, error
     - C driven by INV_1, input falling: OpenSTA, ngspice
   * - tt
     - B rising: 514.5 ps, 556.0 ps, 7.46 %
     - 578.2 ps, 577.7 ps
   * - ss
     - B rising: 1392.5 ps, 1454.0 ps, 4.23 %
     - 1476.1 ps, 1477.9 ps
   * - fs
     - B rising: 1317.5 ps, 1357.9 ps, 2.98 %
     - 1357.8 ps, 1363.3 ps

Comparison with and3_1
----------------------

``make hd_comparison`` sets PTAND3_1 beside sky130_fd_sc_hd__and3_1
(``doc/studies/hd_comparison.rst``). At a 0.1 ns input ramp and a 4 fF
load:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ours and hd
     - tt ratio
     - ss, ours and hd
     - ss ratio
   * - Area (um2)
     - 16.42, 6.256
     - 2.625 miss
     - 16.42, 6.256
     - 2.625 miss
   * - Rise delay (ps)
     - 514.4, 171.1
     - 3.007 miss
     - 1398, 291.3
     - 4.799 miss
   * - Fall delay (ps)
     - 314.5, 193.0
     - 1.630 miss
     - 493.3, 302.5
     - 1.631 miss
   * - Energy (fJ)
     - 82.03, 36.71
     - 2.234 miss
     - 67.10, 29.32
     - 2.289 miss
   * - Leakage (pW)
     - 8.808, 3.944
     - 2.233 miss
     - 20.69, 6.776
     - 3.053 miss

X rises when abc, climbing through two pass stages towards VDD less a
threshold, crosses the switching level of the inverter that it drives; only
then does abc_n fall and MREST finish the climb. That crawl sets the rise
delay, which at ss, with 1.60 V and slower nfets, reaches 1.40 ns. PTNAND2_1's x rises the same way through one pass stage, and its output
fall is 5.3 times nand2_1's at tt. C's capacitance, 10.36 fF against
1.72 fF, is charge over swing with the network behind it and the restorer
fight, as for PTNAND2_1's B. The energy counts what C's source delivers
while A or B toggles with C high, since that source pays for charging bc
and abc through the pass network (``doc/characterisation.rst``, Power
accounting). That part was 22.5 fJ of the cycle at tt on the 0.44 um pitch
build at commit 6d3bfa1, and the study gives it for no other build.
