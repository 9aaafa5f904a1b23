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
     - 3
     - 3.2844
   * - BUF_2
     - X = A
     - INV_1's pair on A, driving two fingers of it
     - 4
     - 4.3792
   * - CONB
     - HI = 1, LO = 0
     - a pfet from VPWR to HI gated by LO, and an nfet from VGND to LO gated by HI
     - 4
     - 4.3792

INV_2's two gate columns stand at the template's contacted gate pitch,
0.42 um, with a source at each end and the shared drain between them. That
diffusion is 1.09 um long, and with the 0.135 um gap that each side edge
keeps it needs 1.36 um, which three sites (1.38 um) hold. A has no column
of its own. Its poly contact sits in the mid-row channel over the left
source, at INV_1's distance from the edge, and the poly runs on through the
channel to both gates. A's pin is the li1 round that contact on the left
li1 track. The left source's contacts are cut short above and below the
pin, so that it spans two met1 tracks.

BUF_2 puts both stages in one diffusion strip, in which the first stage's
supply contacts serve the second stage's first finger too. The strip's
seven columns stand at the contacted gate pitch, so it is 1.51 um long and
needs more than three sites with its edge gaps. A's pad sits on A's own
gate in the mid-row channel, and A's pin runs up the middle supply column
between that column's contacts, which are cut short. a_n's two drains join
on li1 at the left edge, past A's pad, and a met1 jumper carries a_n over
both pins to its pad beside the second X gate, right of X's pin. That pad
also fits within the four sites.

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
     - 198.6
     - 118.5
     - 153.4
   * - Fall delay, tt (ps)
     - 95.7
     - 61.8
     - 152.8
   * - Rise transition, tt (ps)
     - 387.4
     - 199.0
     - 202.0
   * - Fall transition, tt (ps)
     - 152.8
     - 82.7
     - 96.8
   * - Rise delay, ss (ps)
     - 272.4
     - 159.1
     - 219.3
   * - Fall delay, ss (ps)
     - 138.3
     - 86.3
     - 219.3
   * - Input capacitance, tt (fF)
     - 2.21
     - 3.87
     - 2.18

INV_2 cuts INV_1's delay into 16 fF by 40 % on the rise and 35 % on the
fall at tt. BUF_2's two stages cost more delay than INV_2 at this load, but
its input capacitance is slightly less than INV_1's, and its output
transitions are close to INV_2's.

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
