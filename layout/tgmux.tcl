# The transmission-gate multiplexer as a part of a cell: TGMUX2_1 draws it
# once and TGSUM3_1 twice.
#
# From left to right the part holds a strip of two inverters (a0_n, A0's
# inverter, the rail contacts, S's inverter, s_n), the transmission gates as
# one crossed pair (a0_n, MN0 over MP0, m, MN1 over MP1, a1_n) and a strip of
# two more (a1_n, A1's inverter, the rail contacts, the output inverter, X).
# Every pad sits in the channel beside a rail contact column.  In the pair S
# runs on poly from MP0's gate down to MN1's and on to S's inverter, and s_n
# leaves it on two lanes, one beside each diffusion, to pads at either end.
# The li1 wires wall in the pair, so a0_n, s_n and m cross on met1 jumpers.

namespace eval tgmux {
    # Width of the part in sites
    variable sites 11
}

# The pin's li1 where the net is a pin of the cell, and plain li1 otherwise.
proc tgmux::wire {net x1 y1 x2 y2} {
    if {[dict exists $::cells $draw::cell pins $net]} {
        draw::pin $net locali $x1 $y1 $x2 $y2
    } else {
        draw::rect locali $x1 $y1 $x2 $y2
    }
}

# Draw one multiplexer from the cell's left edge, or from the origin that
# draw::at sets.  `nets` names the net of each role (A0, A1, S, X, a0_n,
# a1_n, s_n, m).  With `a1_inner` A1's inverter takes a0_n on a jumper along
# the top track instead of a pin, and with `a0_reach` A0's wire reaches one
# track higher.  Gives the pad and wire positions that a caller joins.
proc tgmux::draw {nets {a1_inner 0} {a0_reach 0}} {
    set T $draw::T
    set rules $template::rules
    set vertical [dict get $T vertical]
    set height [dict get $T height]
    set site [dict get $T site_width]
    set li [expr {[template::value $rules li_width] / 2.0}]
    set li_space [template::value $rules li_spacing]
    set li_end [template::value $rules li_licon_end]
    set licon [template::value $rules licon_size]
    set half_gate [expr {[dict get $T gate_length] / 2.0}]
    set lane [template::value $rules poly_width]
    set poly_space [template::value $rules poly_spacing]
    set poly_to_diff [template::value $rules poly_to_diff]
    set offset [draw::contact_offset]
    set diff_end [dict get $T contacts strip_end]
    set strip_gap [expr {2.0 * $diff_end + [template::value $rules diff_spacing]}]
    lassign [draw::pad_half] pad_width pad_height

    set width [expr {$tgmux::sites * $site}]

    # Schematic widths are the minimum and, for the data and output inverters,
    # the shared column's limits.  Minimum nfets sit on the bottom and minimum pfets against
    # the top, which leaves the crossed pair room for three poly lanes.
    set n_bottom [dict get $vertical ndiff_bottom]
    set p_bottom [dict get $vertical pdiff_bottom]
    set p_top [dict get $vertical pdiff_top]
    set wn_inner [template::value $rules fet_min_width]
    set wp_inner $wn_inner
    set wn [dict get $T columns shared nfet_max]
    set wp [dict get $T columns shared pfet_max]
    set y_inner_n [expr {$n_bottom + $wn_inner / 2.0}]
    set y_inner_p [expr {$p_top - $wp_inner / 2.0}]
    set yn [expr {$n_bottom + $wn / 2.0}]
    set yp [expr {$p_bottom + $wp / 2.0}]
    set inner_n_top [expr {$n_bottom + $wn_inner}]
    set inner_p_bottom [expr {$p_top - $wp_inner}]
    set n_top [expr {$n_bottom + $wn}]
    set li_low [dict get $T li_rail_limit]
    set li_high [expr {$height - $li_low}]

    # Pads sit at INV_1's level in the channel, clear of the output nfet.  Pins
    # span the two tracks across it.  The jumpers take the lowest track for
    # a0_n, the pins' upper track for s_n and the one above for m.
    set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
    set pad_bottom [expr {$pad_y - $pad_height}]
    set pad_top [expr {$pad_y + $pad_height}]
    set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
    set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
    set tracks [dict get $T pin_tracks]
    set a0_n_track [lindex $tracks 0]
    set pin_bottom [expr {[lindex $tracks 1] - $li}]
    set s_n_track [lindex $tracks 2]
    set pin_top [expr {$s_n_track + $li}]
    set m_track [lindex $tracks 3]
    set a1_track [lindex $tracks end]
    set a0_pin_top [expr {[lindex $tracks [expr {$a0_reach ? 3 : 2}]] + $li}]

    # Contacts that must clear a pin above or a pad li1 below them are cut
    # down to one licon against the li1 rail.
    set low_contact [expr {$li_low + $li_end}]
    set high_contact [expr {$li_high - $li_end - $licon}]

    # Poly lanes of the pair.  s_n joins its near pad from below and leaves
    # MP1 along the p diffusion.  S runs between them, and over the near pad to
    # MNS's gate.
    set s_n_low_top $pad_bottom
    set s_n_low_bottom [expr {$s_n_low_top - $lane}]
    set s_n_high_top [expr {$inner_p_bottom - $poly_to_diff}]
    set s_n_high_bottom [expr {$s_n_high_top - $lane}]
    set s_top [expr {$s_n_high_bottom - $poly_space}]
    set s_bottom [expr {$s_top - $lane}]
    set s_over_bottom [expr {$pad_top + $poly_space}]
    set s_over_top [expr {$s_over_bottom + $lane}]

    # Left strip.  A0's pad keeps li1 spacing to the a0_n wire at the edge, and
    # S's pad the poly spacing to A0's.  MNS's gate lines up with the right side
    # of its pad, so that its source overlaps the rail contacts' diffusion and
    # needs no contact of its own.  Each pin widens from its pad to the next li1 track.
    set a0_n [expr {[dict get $T cell_diff_gap] + $diff_end}]
    set gate_a0 [expr {$a0_n + $offset}]
    set rail_left [expr {$gate_a0 + $offset}]
    set pad_a0 [expr {$a0_n + 2.0 * $li + $li_space}]
    set pad_s [expr {$pad_a0 + 2.0 * $pad_width + $poly_space}]
    set gate_s [expr {$pad_s + $pad_width - $half_gate}]
    set source_s [expr {$gate_s - $offset}]
    set s_n [expr {$gate_s + $offset}]
    set a0_pin_right [expr {[draw::track_right $pad_a0] + $li}]
    set s_pin_right [expr {[draw::track_right $pad_s] + $li}]
    set s_n_left [expr {max($s_n - $li, $s_pin_right + $li_space)}]
    set pad_s_n [expr {$gate_s + $half_gate + $poly_space + $pad_width}]

    # Crossed pair, one strip gap to the right
    set a0 [expr {max($s_n + $strip_gap, $pad_s_n + 2.0 * $li + $li_space)}]
    set gate_0 [expr {$a0 + $offset}]
    set m [expr {$gate_0 + $offset}]
    set gate_1 [expr {$m + $offset}]
    set a1 [expr {$gate_1 + $offset}]

    # The far s_n pad keeps the poly spacing to MP1's gate, and the right strip
    # starts a strip gap past the pair or li1 spacing past that pad.
    set pad_s_n_far [expr {$gate_1 + $half_gate + $poly_space + $pad_width}]
    set a1_n [expr {max($a1 + $strip_gap, $pad_s_n_far + 2.0 * $li + $li_space)}]
    set gate_a1 [expr {$a1_n + $offset}]
    set rail_right [expr {$gate_a1 + $offset}]
    set pad_a1 [expr {$a1_n + 2.0 * $li + $li_space}]
    set a1_pin_right [expr {[draw::track_right $pad_a1] + $li}]

    # Output inverter against the right edge.  Its pad keeps the poly spacing to
    # A1's pad and li1 spacing to the A1 pin, and joins its gate on a stub as
    # tall as the pad, which leaves no notch.
    set x_out [expr {$width - [dict get $T cell_diff_gap] - $diff_end}]
    set gate_x [expr {$x_out - $offset}]
    set source_x [expr {$gate_x - $offset}]
    set pad_x [expr {max($pad_a1 + 2.0 * $pad_width + $poly_space, $a1_pin_right + $li_space + $li)}]
    set x_pin_right [expr {[draw::track_right $x_out] + $li}]
    if {$pad_x + $li + $li_space > $x_out - $li + 1e-6} {
        error "TGMUX2_1: the output pad at $pad_x um crowds the X wire at $x_out um"
    }

    # n row
    foreach gate [list $gate_s $gate_0 $gate_1] {
        draw::fet nfet_01v8 $wn_inner $gate $y_inner_n [draw::contact_height n $y_inner_n]
    }
    foreach gate [list $gate_a0 $gate_a1 $gate_x] {
        draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    }

    # p row
    foreach gate [list $gate_s $gate_0 $gate_1] {
        draw::fet pfet_01v8_hvt $wp_inner $gate $y_inner_p [draw::contact_height p $y_inner_p]
    }
    foreach gate [list $gate_a0 $gate_a1 $gate_x] {
        draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
    }

    # Rail contacts.  MNS and MPS reach the left strip's rail contacts through
    # the diffusion.  The right strip's diffusions are joined across the gap
    # between the two devices.  Contacts under a pin or a pad's li1 drop as low,
    # or rise as high, as the li1 rail allows.
    draw::drop_contact ndiff $source_s $n_bottom $inner_n_top
    draw::drop_contact pdiff $source_s $inner_p_bottom $p_top
    draw::rect ndiff [expr {$rail_right + $diff_end}] $n_bottom [expr {$source_x - $diff_end}] $n_top
    draw::rect pdiff [expr {$rail_right + $diff_end}] $p_bottom [expr {$source_x - $diff_end}] $p_top
    foreach x [list $rail_left $s_n $rail_right $source_x] top [list $n_top $inner_n_top $n_top $n_top] {
        draw::drop_contact ndiff $x $n_bottom $top
        draw::diff_contact ndiff $x $low_contact [expr {$low_contact + $licon}]
    }
    foreach x [list $rail_left $rail_right $source_x] {
        draw::drop_contact pdiff $x $p_bottom $p_top
        if {$x != $rail_right || !$a1_inner} {
            draw::diff_contact pdiff $x $high_contact [expr {$high_contact + $licon}]
        }
    }

    # A0, S and A1: each inverter's gate and the pad beside it
    foreach gate [list $gate_a0 $gate_s $gate_a1] pad [list $pad_a0 $pad_s $pad_a1] \
            bottom [list $n_top $inner_n_top $n_top] top [list $p_bottom $inner_p_bottom $p_bottom] {
        draw::rect poly [expr {$gate - $half_gate}] $bottom [expr {$gate + $half_gate}] $top
        draw::poly_contact $pad $pad_y
    }

    # S: the run over the s_n pad to MP0's gate, and the lane between the
    # pair's gates down to MN1
    draw::rect poly [expr {$gate_s - $half_gate}] $s_over_bottom [expr {$gate_0 + $half_gate}] $s_over_top
    draw::rect poly [expr {$gate_0 - $half_gate}] $s_bottom [expr {$gate_0 + $half_gate}] $inner_p_bottom
    draw::rect poly [expr {$gate_0 - $half_gate}] $s_bottom [expr {$gate_1 + $half_gate}] $s_top
    draw::rect poly [expr {$gate_1 - $half_gate}] $inner_n_top [expr {$gate_1 + $half_gate}] $s_top

    # s_n from MN0's gate to the near pad and from MP1's gate to the far pad
    draw::rect poly [expr {$gate_0 - $half_gate}] $inner_n_top [expr {$gate_0 + $half_gate}] $s_n_low_top
    draw::rect poly [expr {$pad_s_n - $pad_width}] $s_n_low_bottom [expr {$gate_0 + $half_gate}] $s_n_low_top
    draw::poly_contact $pad_s_n $pad_y
    draw::rect poly [expr {$gate_1 - $half_gate}] $s_n_high_bottom [expr {$gate_1 + $half_gate}] $inner_p_bottom
    draw::rect poly [expr {$gate_1 - $half_gate}] $s_n_high_bottom [expr {$pad_s_n_far + $half_gate}] $s_n_high_top
    draw::rect poly [expr {$pad_s_n_far - $half_gate}] $pad_y [expr {$pad_s_n_far + $half_gate}] $s_n_high_top
    draw::poly_contact $pad_s_n_far $pad_y

    # m: the output gate and its pad
    draw::rect poly [expr {$gate_x - $half_gate}] $n_top [expr {$gate_x + $half_gate}] $p_bottom
    draw::poly_contact $pad_x $pad_y
    draw::rect poly $pad_x $pad_bottom $gate_x $pad_top

    # a0_n: the wire at the left edge and the jumper to the pair's a0_n column
    draw::rect locali [expr {$a0_n - $li}] $li_low [expr {$a0_n + $li}] $li_high
    draw::rect locali [expr {$a0 - $li}] $li_low [expr {$a0 + $li}] $li_high
    draw::jumper $a0_n_track $a0_n $a0

    # s_n: the stepped wire, the near pad and the jumper to the far pad
    draw::rect locali $s_n_left $li_low [expr {$s_n_left + 2.0 * $li}] $li_high
    draw::rect locali $s_n_left $pad_li_bottom [expr {$pad_s_n + $li}] $pin_top
    draw::rect locali [expr {$pad_s_n_far - $li}] $pad_li_bottom [expr {$pad_s_n_far + $li}] $pin_top
    draw::jumper $s_n_track $pad_s_n $pad_s_n_far

    # a1_n: the wire of the right strip, joined to the pair's a1_n contacts
    # along the rails below and above the far pad
    draw::rect locali [expr {$a1_n - $li}] $li_low [expr {$a1_n + $li}] $li_high
    draw::rect locali [expr {$a1 - $li}] $li_low [expr {$a1_n + $li}] [expr {$li_low + 2.0 * $li}]
    draw::rect locali [expr {$a1 - $li}] [expr {$li_high - 2.0 * $li}] [expr {$a1_n + $li}] $li_high

    # m: the pair's shared drains and the jumper to the output pad
    draw::rect locali [expr {$m - $li}] $li_low [expr {$m + $li}] $li_high
    draw::rect locali [expr {$pad_x - $li}] $pad_li_bottom [expr {$pad_x + $li}] [expr {$m_track + $li}]
    draw::jumper $m_track $m $pad_x

    # Supply contacts to the rails
    foreach x [list $rail_left $rail_right $source_x] {
        draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] [expr {$low_contact + $licon}]
        if {$x != $rail_right || !$a1_inner} {
            draw::rect locali [expr {$x - $li}] $high_contact [expr {$x + $li}] $height
        }
    }

    # a0_n to A1's pad on the top track, when a1_n is a0_n inverted again
    if {$a1_inner} {
        draw::rect locali [expr {$pad_a1 - $li}] $pad_li_bottom [expr {$pad_a1 + $li}] [expr {$a1_track + $li}]
        draw::jumper $a1_track $a0_n $pad_a1
    }

    # Labels and pins.  Each label crosses the midline, because a label wholly
    # inside one half would leave the body pin there without its port.
    set label_bottom $pad_li_bottom
    set label_top [expr {$m_track + $li}]
    foreach {role left} [list a0_n [expr {$a0_n - $li}] s_n $s_n_left m [expr {$m - $li}] a1_n [expr {$a1_n - $li}]] {
        draw::net_label [dict get $nets $role] locali $left $label_bottom [expr {$left + 2.0 * $li}] $label_top
    }
    tgmux::wire [dict get $nets A0] [expr {$pad_a0 - $li}] $pin_bottom $a0_pin_right $a0_pin_top
    tgmux::wire [dict get $nets S] [expr {$pad_s - $li}] $pin_bottom $s_pin_right $pin_top
    tgmux::wire [dict get $nets A1] [expr {$pad_a1 - $li}] $pin_bottom $a1_pin_right $pin_top
    tgmux::wire [dict get $nets X] [expr {$x_out - $li}] [expr {[lindex $tracks 0] - $li}] $x_pin_right [expr {[lindex $tracks end] + $li}]

    return [dict create x_out $x_out pad_s $pad_s]
}
