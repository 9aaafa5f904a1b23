INV_2, BUF_2 and CONB
=====================

INV_2 and BUF_2 are the library's stronger drives, and CONB its tie cell.
All three are static cells built from INV_1's devices, a 0.54 um nfet and a
0.77 um hvt pfet, on the template's shared-gate column.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices
     - Width (sites)
     - Area (um2)
   * - INV_2
     - Y = !A
     - INV_1's pair in two fingers around a shared drain
     - 4
     - 4.3792
   * - BUF_2
     - X = A
     - INV_1's pair on A, driving two fingers of it
     - 6
     - 6.5688
   * - CONB
     - HI = 1, LO = 0
     - a pfet from VPWR to HI gated by LO, and an nfet from VGND to LO gated by HI
     - 4
     - 4.3792

INV_2's two gate columns stand at the contacted pitch of Magic's device
generator, 0.44 um, with a source at each end and the shared drain between
them. That diffusion is 1.17 um long, and with the 0.135 um gap that each
side edge keeps it needs 1.44 um, more than three sites (1.38 um). Four
sites is therefore the least width, and A's pad fits beside the first
source within them.

BUF_2 puts both stages in one diffusion strip. The first stage's supply
contacts serve the second stage's first finger too. a_n crosses the
channel on li1 to a pad on the second stage's first gate, which keeps the
poly spacing to A's gate, so X stands 0.1 um further from that gate than
the generator's pitch. The supply contacts at the right end are short, so
that X's pin reaches the next li1 track between them.

CONB's devices each hold the other's gate, so the pair settles with HI at
VDD and LO at ground, and no input or output of the block is wired to a
rail. Its LO pull-down is INV_1's nfet. In ``block/allcells`` HI drives
PTNAND2_1's gate input A and LO drives INV_1's input.

Results
-------

The delays and transitions are interpolated in the committed Liberty files
at an input slew of 0.1 ns and a load of 16 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - INV_1
     - INV_2
     - BUF_2
   * - Rise delay, tt (ps)
     - 198.7
     - 118.4
     - 152.9
   * - Fall delay, tt (ps)
     - 95.8
     - 61.8
     - 150.9
   * - Rise transition, tt (ps)
     - 387.8
     - 199.3
     - 203.5
   * - Fall transition, tt (ps)
     - 153.0
     - 82.9
     - 96.2
   * - Rise delay, ss (ps)
     - 272.7
     - 159.0
     - 218.7
   * - Fall delay, ss (ps)
     - 138.5
     - 86.4
     - 216.6
   * - Input capacitance, tt (fF)
     - 2.21
     - 4.06
     - 2.45

INV_2 cuts INV_1's delay into 16 fF by 40 % on the rise and 35 % on the
fall at tt. BUF_2's two stages cost more delay than INV_2 at this load but
take little more input capacitance than INV_1, and its output transitions
are close to INV_2's.

``studies/probes/tie_pull_down.sp`` holds CONB's LO and INV_1's Y, with A
high, at VDD/2 at ss (1.60 V, 100 C) on the extracted netlists. Both pull
down 121.85 uA, as the same 0.54 um nfet with its gate at VDD should, and
CONB's HI stays at 1.600 V meanwhile. The run was ``sh studies/probes/run.sh
studies/probes/tie_pull_down.sp``, which gives the deck the kit that
``PDK_ROOT`` names, after ``make`` on this tree.

CONB's leakage in the Liberty files is tens of attowatts and of either sign,
since no device path joins the rails. The comparison with sky130_fd_sc_hd
(``doc/studies/hd_comparison.rst``) sets each cell beside inv_2, buf_2 and
conb_1. conb_1 ties its outputs through two poly resistors and has no
transistor, so only the areas of that pair are set side by side.
