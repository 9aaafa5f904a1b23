# CONB generator: HI from a pfet and LO from an nfet, each gated by the other.
#
# The nfet (ground, gate, LO) sits left of the pfet (supply, gate, HI).  LO
# rises into the channel to a pad on the pfet's gate, and HI comes down from
# the pfet's drain and runs left above that pad to a pad on the nfet's gate
# at INV_1's pad place by the left edge.  The supply and ground contacts are short, so that these
# wires pass them.

set rules $template::rules
set vertical [dict get $T vertical]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set yn [expr {[dict get $vertical ndiff_bottom] + $wn / 2.0}]
set yp [expr {[dict get $vertical pdiff_bottom] + $wp / 2.0}]
set height [dict get $T height]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set poly_space [template::value $rules poly_spacing]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set offset [draw::contact_offset]
set diff_end [dict get $T contacts strip_end]
lassign [draw::pad_half] pad_width pad_height
set site [dict get $T site_width]
set tracks [dict get $T pin_tracks]
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]

# Columns: the nfet against the left edge, LO's pad the poly spacing past its
# gate, and the pfet with its gate over that pad
set ground [expr {[dict get $T cell_diff_gap] + $diff_end}]
set pad_hi [expr {[dict get $T polycon_edge_gap] + $li}]
set gate_n [expr {$ground + $offset}]
set lo [expr {$gate_n + $offset}]
set pad_lo [expr {$gate_n + $half_gate + $poly_space + $pad_width}]
set supply $pad_lo
set gate_p [expr {$supply + $offset}]
set hi [expr {$gate_p + $offset}]
set sites [draw::sites_past $hi]

# Levels: the pads at INV_1's level, HI's wire the li1 spacing above them,
# and the short contacts clear of both
set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
set wire_bottom [expr {$pad_li_top + $li_space}]
set wire_top [expr {max($wire_bottom + 2.0 * $li, [lindex $tracks 3] + $li)}]
set low_top [expr {$pad_li_bottom - $li_space}]
set high_bottom [expr {$wire_top + $li_space}]

draw::begin CONB $sites logic

draw::fet nfet_01v8 $wn $gate_n $yn [draw::contact_height n $yn]
draw::fet pfet_01v8_hvt $wp $gate_p $yp [draw::contact_height p $yp]
draw::drop_contact ndiff $ground $n_bottom [expr {$n_bottom + $wn}]
draw::diff_contact ndiff $ground [expr {$low_top - $li_end - $licon}] [expr {$low_top - $li_end}]
draw::drop_contact pdiff $supply $p_bottom [expr {$p_bottom + $wp}]
draw::diff_contact pdiff $supply [expr {$high_bottom + $li_end}] [expr {$high_bottom + $li_end + $licon}]
draw::rect locali [expr {$ground - $li}] 0 [expr {$ground + $li}] $low_top
draw::rect locali [expr {$supply - $li}] $high_bottom [expr {$supply + $li}] $height

# Gates: the nfet's up to its pad at the left edge, the pfet's down to LO's
# pad.  Each pad and its gate are joined over the pad's height, since a
# narrower stub would leave a notch under the poly spacing between them.
set channel_bottom [expr {$yn + $wn / 2.0}]
set channel_top [expr {$yp - $wp / 2.0}]
draw::rect poly [expr {$gate_n - $half_gate}] $channel_bottom [expr {$gate_n + $half_gate}] [expr {$pad_y + $half_gate}]
draw::poly_contact $pad_hi $pad_y
draw::rect poly $pad_hi [expr {$pad_y - $pad_height}] [expr {$gate_n + $half_gate}] [expr {$pad_y + $pad_height}]
draw::rect poly [expr {$gate_p - $half_gate}] [expr {$pad_y - $half_gate}] [expr {$gate_p + $half_gate}] $channel_top
draw::poly_contact $pad_lo $pad_y
draw::rect poly $pad_lo [expr {$pad_y - $pad_height}] [expr {$gate_p + $half_gate}] [expr {$pad_y + $pad_height}]

# LO: its drain up to its pad.  HI: its drain down to the wire and along it
# to the left pad.  Each pin reaches an li1 track.
set lo_track [draw::track_left [expr {$lo + [dict get $T site_width] / 2.0}]]
set hi_track [draw::track 0]
# LO's li1 covers its pad's contact sideways only, so that the pin's lower
# part stays one rectangle over two met1 tracks.  The pin still reaches past
# the midline, because a label wholly inside the lower half would take the
# place of VNB's body label.
set contact_bottom [expr {$pad_y - $licon / 2.0}]
set contact_top [expr {$pad_y + $licon / 2.0}]
draw::rect locali [expr {$lo - $li}] $contact_bottom [expr {$pad_lo + $licon / 2.0 + $li_end}] $contact_top
draw::pin LO locali [expr {min($lo, $lo_track) - $li}] [expr {[lindex $tracks 0] - $li}] \
    [expr {max($lo, $lo_track) + $li}] $pad_li_top
draw::rect locali [expr {$hi - $li}] $wire_bottom [expr {$hi + $li}] $yp
draw::rect locali [expr {$pad_hi - $li}] $wire_bottom [expr {$hi + $li}] $wire_top
draw::pin HI locali [expr {min($pad_hi, $hi_track) - $li}] $pad_li_bottom [expr {max($pad_hi, $hi_track) + $li}] $wire_top
draw::rail_pins
