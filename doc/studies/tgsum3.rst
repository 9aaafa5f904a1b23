TGSUM3_1, the transmission-gate sum
===================================

TGSUM3_1 is the sum bit of a full adder, X = A ^ B ^ C, built as the
transmission-gate circuit of Problem Set 2 Solutions, Problem 6 (a), in
which each pass nfet has a pfet in parallel driven by the complement. It is
compared with sky130_fd_sc_hd xor3_1.

Cell
----

Two transmission-gate multiplexers stand in series. The first selects by A
between B's two polarities, so that its node m1 is A ? b_buf : b_n, the
complement of A ^ B, and an inverter restores p = A ^ B from it. The second
selects by p between C's two polarities in the same way, and the output
inverter gives X = p ^ C. Every pin reaches gates only. The internal nodes
a_n, b_n, b_buf, m1, p, p_n, c_n, c_buf and m2 carry labels, p being the
XOR node of the reference circuit.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type and width (um)
     - Role
   * - MNB, MPB and MNBB, MPBB
     - nfet 0.54, pfet_01v8_hvt 0.77 each
     - B to b_n, and b_n to b_buf
   * - MNA, MPA
     - nfet 0.42, pfet_01v8_hvt 0.42
     - A to a_n
   * - MN1, MP1, MN2, MP2
     - nfet 0.42, pfet_01v8_hvt 0.42 each
     - the first pair of transmission gates onto m1
   * - MNP, MPP
     - nfet 0.54, pfet_01v8_hvt 0.77
     - m1 to p
   * - MNC, MPC and MNCC, MPCC
     - nfet 0.54, pfet_01v8_hvt 0.77 each
     - C to c_n, and c_n to c_buf
   * - MNS, MPS
     - nfet 0.42, pfet_01v8_hvt 0.42
     - p to p_n
   * - MN3, MP3, MN4, MP4
     - nfet 0.42, pfet_01v8_hvt 0.42 each
     - the second pair of transmission gates onto m2
   * - MNX, MPX
     - nfet 0.54, pfet_01v8_hvt 0.77
     - m2 to X

The cell has 24 devices against xor3_1's 22. p is restored because it
selects the second multiplexer, so that the second stage's gates load an
inverter and not the first stage's transmission gates.

Pass inputs
-----------

B and C are the data of the two multiplexers, and the plan let a data input
enter on the gates' diffusions where the driver study allows it. Extraction
added 10 % to 18 % to TGMUX2_1's schematic figure, so an input stays on a
diffusion only if the study's schematic run puts it at 8.3 % or less at
every CI corner. That run came before drawing, on
``studies/probes/TGSUM3_1_pass_inputs.cdl``, the cell with B and C on the
diffusions and one inverter each for b_n and c_n (18 devices):
``python3 studies/pass_driver.py --corner CORNER --hold TGSUM3_1=B,C
--schematic studies/probes/TGSUM3_1_pass_inputs.cdl``. The table gives the
worst error of each input's paths.

.. list-table::
   :header-rows: 1

   * - Input
     - Paths
     - tt (%)
     - fs (%)
   * - A
     - A switching, INV_1 holding B and C
     - 12.2
     - 11.4
   * - B
     - INV_1 driving B
     - 24.8
     - 24.9
   * - C
     - INV_1 driving C
     - 22.7
     - 21.2

At ss the run stopped in characterisation, because the schematic's C to X
fall transition at a 1.5 ns input fell by 0.5 % between the two smallest
loads, and the characteriser stops on any table that falls with load. B and
C were already far over 8.3 % at tt and fs, so both reach gates only, each
through two inverters, and A's paths, whose error came from the held data
inputs, have no pass input left to blame. No input of the drawn cell is on
a diffusion, so the ``pass_driver`` bench does not cover it.

Layout
------

The cell is the multiplexer part ``layout/tgmux.tcl`` twice, 22 sites
(10.12 um) in all. In each part A1's inverter takes a0_n on a met1 jumper
along the top track instead of a pin, so that the pair's two ends carry the
data input's two polarities. p crosses from the first part's output to the
second part's select pad on a jumper along the pins' lower track, and the C
pin reaches one track higher than the other pins, so that it keeps two
access points beside that jumper.

The cell is 24.0856 um2 against 23.77 um2 for xor3_1, a ratio of 1.01. The
target of 0.5 is missed by 0.51. Each multiplexer part needs three diffusion
strips, because the crossed pair needs a gap on each side for its pads, and
the four inverters of a part need their pads 0.48 um apart, so each part is
as wide as TGMUX2_1. xor3_1 is 19 sites of the hd row, and at the 0.5
target TGSUM3_1 would have had to fit in 10 sites, less than one part.

``tgsum3_xor_cut`` in ``tests/faults/`` cuts a gap in p's jumper in the
generator, and sign-off's ``lvs`` check catches it, with p split into a
net that the output inverter of the first part drives and one that holds
the second part's select gates.

Results
-------

The figures are interpolated in the committed Liberty files at an input
slew of 0.1 ns and a load of 4 fF. Each is the worst over the arcs from A,
B and C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
   * - Rise delay (ps), from B
     - 442.0
     - 728.8
   * - Fall delay (ps), from B
     - 409.9
     - 666.8
   * - Rise transition (ps), from C
     - 125.3
     - 182.0
   * - Fall transition (ps), from C
     - 104.2
     - 146.8
   * - Input capacitance, A, B and C (fF)
     - 3.36, 2.09 and 2.19
     - 3.27, 2.04 and 2.14
   * - Mean leakage (pW)
     - 20.6
     - 37.5

B's paths are the slowest, through two inverters, the first pair, the
restoring inverter, the second pair's select and the output inverter. The
swing study (``doc/studies/swing.rst``) finds every labelled node at the
rails at tt, ss and fs.

TGSUM3_1 has six timing arcs of two side states each, and each state
takes its own 7 by 7 grid. In ``make -j8`` of this tree on an 8-core
machine, with the three corners and the two sessions of the hd comparison
side by side, it took 99.8 s at tt, 101.4 s at ss and 93.6 s at fs. The
corners took 286.5, 285.5 and 278.9 s of wall time in all, and 276.7, 274.7
and 269.7 s of CPU time.
