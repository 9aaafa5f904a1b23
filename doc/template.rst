The atpex7t row template
========================

The template fixes the geometry that every atpex7t cell shares, so that any
two cells abut in any order and flip and the router reaches every pin. It
lives in ``tech/template.tcl`` as two Tcl tables. ``rules`` holds the kit
values it uses, each with the rule or tech LEF entry it comes from, and
``choices`` holds our design choices. ``template::derive`` computes every
other number and stops with an error naming the entry when a value is
missing, not a number, or outside its window. The generators, the site LEF
writer (``scripts/site_lef.tcl``) and the block flow read the derived table
and type none of its numbers again. ``tests/template.test`` recomputes each
derived number.

Row and site
------------

The row is seven met1 tracks of 0.34 um, 2.38 um high. The site
``atpex7t`` is one li1 pitch wide, 0.46 um, with SYMMETRY Y so that
alternate rows flip and share their rails. Met1 tracks lie at
y = 0.17 + 0.34 j. The first and last lie under the rails, which leaves five
tracks (0.51 to 1.87 um) for routing and pin access.

Rails
-----

Each rail is met1 centred on its edge, with li1 0.17 um high under it and an
mcon on every li1 track.

The rail width has a window. Its lower end is the PDN's via1 on each
followpin, a 0.15 um cut (via.1a) with 0.055 um of met1 on both sides
(via.4a). Its upper end keeps an M1M2_PR via on the second track legal
against the rail (m1.2). By hand::

    lower = 0.15 + 2 x 0.055                  = 0.26 um
    upper = 2 x (0.51 - 0.26 / 2 - 0.14)      = 0.48 um

We chose 0.40 um. The template also keeps the rotated M1M2_PR_R pad
(0.32 um high) legal on the second track, which allows rails up to
0.42 um, so the router may use any of the kit's via orientations there. The rail carries
0.40 x 2.8 = 1.12 mA at the tech LEF's met1 current density, against a
budget of 0.5 mA for the average current of one rail segment between two
straps. The block flow must keep its strap pitch short enough for that
budget.

Tap pitch
---------

Logic cells have no taps. The kit asks for every diffusion to lie within
15 um of a tap contact (LU.2 and LU.3). TAP cells are placed in every row,
staggered by one pitch between neighbouring rows, so that a row's own taps
are two pitches apart. In the first and last rows only the row's own taps
serve, and there the farthest diffusion lies one pitch from a TAP's centre.
We keep that point within 15 um of the TAP's far edge, so the pitch is the
distance less the TAP's half width, rounded down to whole sites. By hand::

    pitch = floor((15 - 0.46 / 2) / 0.46) sites = floor(32.1) = 32 sites
          = 32 x 0.46 = 14.72 um

A pitch of 33 sites (15.18 um) is rejected.

The block flow hands this pitch to OpenROAD's ``tapcell``, which places the
staggered pattern in the inner rows and a TAP every pitch in the first and
last rows, twice the density that this derivation asks there. The pattern is
drawn out in ``doc/block.rst``.

Vertical budget
---------------

Gate poly overhangs its diffusion by 0.13 um (poly.8), and a flipped row
mirrors a gate across the shared rail, so poly stops 0.105 um from the edge
(half of poly.2). Diffusion therefore starts 0.235 um from each edge.

N diffusion stays 0.34 um from the n-well (difftap.9), so its top is at most
0.85 um. P diffusion needs 0.18 um of n-well (difftap.8), so its bottom is
at least 1.37 um. A poly contact in the mid-row channel needs 0.19 um to N
diffusion (licon.14) and 0.11 um to psdm (licon.9). The psdm edge lies
0.125 um below the P diffusion (psd.5a) and on the 0.01 um grid on which
Magic holds mask hints, which puts it at 1.25 um and the P diffusion bottom
at 1.375 um. The channel is 0.19 + 0.17 + 0.11 + 0.125 = 0.595 um, and N
diffusion ends at 0.78 um. The plan put the implant edge at the midline,
but licon.9 applies to the drawn psdm, so a midline edge would cost 0.06 um
of nfet. The finger limits are:

============================  =========
Device                        Limit
============================  =========
nfet, contact in the channel  0.545 um
nfet, no contact there        0.615 um
pfet                          0.77 um
============================  =========

Magic's device generator centres a device on its box, so device widths are
rounded down to 0.01 um (0.54 um nfet).

A contact's li1 must stay 0.17 um from the li1 rail, so li1 keeps
0.255 um from each edge. The generators trim each diffusion contact to the
height that allows this.

Contacted gate pitch
--------------------

Every cell carries areaid.standardc, and inside it the kit allows a
diffusion contact 0.05 um from the gate (licon.11a) and 0.04 um of
diffusion past a contact along the row (licon.5a), while along the gate the
diffusion keeps 0.06 um past the contact (licon.5c). The template derives
from these rules, as sky130_fd_sc_hd is drawn::

    gate edge to contact centre = 0.05 + 0.17 / 2 = 0.135 um
    contacted gate pitch        = 0.15 + 2 x 0.135 = 0.42 um
    strip end past last contact = 0.04 + 0.17 / 2 = 0.125 um

Magic's device generators default to a contact 0.06 um from the gate and
0.06 um of diffusion past it on every side (a 0.44 um pitch and 0.145 um
strip ends). ``draw::device_rules`` sets their rule set (``gate_to_diffcont``,
``diff_surround`` and ``diff_extension``) from the template before any cell
is drawn, after ``template::check_contacts`` has compared the three
spacings with their rules. The generator's surround acts on all four sides
of a contact, so ``draw::fet`` trims each diffusion contact to keep 0.06 um
of diffusion along the gate. ``tests/template.test`` checks the derivation
by hand and refuses a contact 0.049 um from the gate and 0.039 um or
0.059 um of diffusion past one.

Cell widths
~~~~~~~~~~~

The table gives every cell's width at the 0.42 um pitch beside its width at
the 0.44 um pitch of the build before it, its bound on our row and the
width of its sky130_fd_sc_hd counterpart in the same 0.46 um sites. A bound
is the least width, in whole sites, that the rules force on the cell's
columns, diffusion breaks, pads and pin tracks as it is arranged, found by
adding those widths from the left edge to the right one. PTNAND2_1's sum
comes to 7.53 sites and PTAND3_1's to 14.52, and no arrangement tried for
either fitted one site less. INV_1 and CONB were regenerated and not
redrawn, and their bound is their diffusion's span at the new pitch with
the edge gaps. DCVSLSUM_1 has since been redrawn with transmission-gate
levels (``doc/studies/dcvslsum.rst``), and its bound was not derived.

==========  ======  ===  =====  =============  ========
Cell        Before  Now  Bound  hd cell        hd width
==========  ======  ===  =====  =============  ========
INV_1       3       3    3      inv_1          3
PTNAND2_1   8       8    8      nand2_1        3
TGMUX2_1    11      11   10     mux2_1         9
TGSUM3_1    22      22   20     xor3_1         19
DCVSLSUM_1  24      30   -      xor3_1         19
INV_2       4       3    3      inv_2          3
BUF_2       6       4    4      buf_2          4
CONB        4       4    4      conb_1         3
PTAND3_1    15      15   15     and3_1         5
TAP         1       1    1      tapvpwrvgnd_1  1
FILL_1      1       1    1      fill_1         1
==========  ======  ===  =====  =============  ========

INV_2 puts A's pad in the channel over its left source, whose contacts are
cut short to leave A's pin two met1 tracks. BUF_2 puts A's pad on A's own
gate, with A's pin rising up the middle supply column between short
contacts, and a_n reaches its pad beside the second X gate on a met1
jumper.

The multiplexer part reaches its bound of 10 sites when its right strip
shares one supply contact, with A1's and m's pads in that strip's channel as
A0's and S's are in the left one. A drawing of the part so, made and
characterised once and not kept, passed every drawn check, but a1_n's wire
ran beside m's, and in TGSUM3_1 the extracted coupling from c_buf to m2
grew from 95 aF to 196 aF. c_buf falls sharply while X falls from a slow C,
so m2 stalls, and the characteriser stopped at tt on X's fall transition
from a 1.5 ns input on C, 0.1060 ns at 0.25 fF against 0.1054 ns at
0.63 fF. It refuses a table that falls with load, so the part stays at 11
sites. In one-off runs on copies of that netlist the table grew with load
again with the coupling at about 120 aF, which needs a1_n's wire away from
m's, for example with the far s_n pad moved to the left of the pair.

Column types
------------

A column is one gate with its n and p fingers. Where both fingers take one
signal, its contact sits in the channel. A transmission gate needs fingers
that take different signals, and two idioms serve them. INV_1 and PTNAND2_1
draw the shared column, and the multiplexer part ``layout/tgmux.tcl``, which
TGMUX2_1 and TGSUM3_1 place, draws the crossed pair. The split column
is still the estimate made before any cell drew it. Columns sit at the
contacted gate pitch, one gate and one shared diffusion contact, 0.42 um.

=======  ===================================================  ============  ========  ========  =====
Type     Gate contacts                                        Channel (um)  nfet max  pfet max  Sites
=======  ===================================================  ============  ========  ========  =====
shared   one in the channel                                   0.595         0.54      0.77      0.9
split    one in the channel, one beside a broken diffusion    0.595         0.54      0.77      2.3
crossed  none in the pair, one at each end of it              1.02          0.42      0.47      0.9
=======  ===================================================  ============  ========  ========  =====

In a crossed pair the n finger of one column and the p finger of the other
take one signal, which runs between them on poly through the channel. The
other two fingers leave the pair on poly lanes along their own diffusions,
one to each end, where each lane meets a poly contact. The channel holds
the three lanes. The outer two keep poly.4 to their diffusions and poly.2
to the middle one::

    channel = 2 x (0.075 + 0.15) + 0.15 + 2 x 0.21 = 1.02 um

Its limits keep a 0.42 um nfet and give the rest to the pfet. The li1 wires
of the pair's diffusion contacts wall in the channel, so the two contacts at
the ends are joined on a met1 jumper. The multiplexer part draws the pair
with 0.42 um devices and a channel of 1.07 um. Each of its two contacts fits
the usual gap between diffusion strips. The near one shares its gap with the wire of
its own net. Beside the far one the pair's last diffusion contacts have no
wire in the channel, because they join the next strip along the rails.

The split column's diffusion break holds the second contact 0.19 um from
diffusion on both sides, with 0.04 um of diffusion past each contact
(2 x 0.19 + 0.17 + 2 x 0.04 = 0.63 um).

Wells, implants and marker
--------------------------

The n-well covers the upper half from the midline and overhangs the top and
side edges by 0.045 um. A TAP's ntap and a logic cell's P diffusion keep
only half the diffusion spacing (0.135 um) to a side edge, and the overhang
gives them their 0.18 um of well even in a lone cell. Flipped rows share
their wells.

Logic cells and FILL_1 carry nsdm from 0.19 um below the bottom edge to
0.91 um and psdm from 1.25 um to 0.19 um above the top edge. The overhang
makes a strip half an implant width inside the edge a whole width, even in
a lone row. TAP carries nsdm along the bottom edge up to 0.19 um, a psdm
box (0.19 to 0.87 um) round its ptap, an nsdm box (1.29 to 2.19 um) round
its ntap and psdm along the top edge. Each box keeps one implant spacing
(0.38 um) from the logic cells' bands of the same implant, so no implant
meets another only at a corner, whatever cells sit diagonally. hvtp covers
the whole upper half of every cell, TAP included, because hvtp grown round
each gate would end too close to a flipped row's hvtp (hvtp.2).
areaid.standardc (81/4) covers every cell.

Poly contacts keep 0.235 um from a side edge, so that the 0.1 um of npc that
Magic grows round them stays half the npc spacing (npc.2) from the edge.

Pins
----

Signal pins are li1. Each holds at least two access points, where an li1
track (x = 0.23 + 0.46 k) crosses a met1 track between the rails with room
for a whole L1M1 via landing. ``scripts/pin_access.tcl`` counts them in the
LEF, and ``tests/pins.test`` runs it on the committed LEF. Supply pins are
VPWR and VGND on the rails. Logic cells and FILL_1 also have the body pins
VPB (n-well) and VNB (p-well). TAP ties its wells to the rails and has the
rail pins only.
