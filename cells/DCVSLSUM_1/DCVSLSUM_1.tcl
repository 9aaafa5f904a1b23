# DCVSLSUM_1 generator: S = A ^ B ^ C and S_N = !S, a DCVSL gate of two
# nfet trees that share their inner nodes, cross-coupled pfet loads and an
# output inverter on each cross-coupled node.
#
# The n row holds the tree as two strips, the A and B levels and then the C
# level, so that q and q_n sit next to the loads, and the p row is empty over
# the tree.  Every gate that needs a pad gets one in the mid-row channel, and
# each contact that rises to a met1 track keeps li1 spacing to the pads
# beside it, which sets the column pitch.

set rules $template::rules
set vertical [dict get $T vertical]
set height [dict get $T height]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set poly_space [template::value $rules poly_spacing]
set offset [draw::contact_offset]
set diff_end [dict get $T contacts strip_end]
set strip_gap [expr {2.0 * $diff_end + [template::value $rules diff_spacing]}]
lassign [draw::pad_half] pad_width pad_height
set tracks [dict get $T pin_tracks]
lassign $tracks t1 t2 t3 t4 t5

# Centre to centre of two li1 wires at least li1 spacing apart, and of two
# jumper pads on neighbouring met1 tracks, which must also keep met1 spacing
# corner to corner
set clear [expr {2.0 * $li + $li_space}]
set m1_space [template::value $rules met1_spacing]
set rise [expr {[template::value $rules met1_pitch] - [template::value $rules l1m1_pad_height]}]
set pad_end [expr {$li + [template::value $rules mcon_met1_end]}]
set stagger [template::ceil_to [expr {2.0 * $pad_end + sqrt($m1_space ** 2 - $rise ** 2)}] \
                 [template::value $rules manufacturing_grid]]

# Devices: the schematic's widths, tree and inverter nfets at the shared
# column's limit on the bottom, loads at the minimum and inverter pfets at
# the limit, both from the p diffusion's bottom.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
set p_top [dict get $vertical pdiff_top]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set wl [template::value $rules fet_min_width]
set n_top [expr {$n_bottom + $wn}]
set yn [expr {$n_bottom + $wn / 2.0}]
set yp [expr {$p_bottom + $wp / 2.0}]
set yl [expr {$p_bottom + $wl / 2.0}]

# Pads at INV_1's level in the channel
set pad_y [expr {[dict get $vertical ndiff_top] + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]

# Poly bars of the joined pairs, the poly spacing above the pads
set bar_bottom [expr {$pad_y + $pad_height + $poly_space}]
set bar_top [expr {$bar_bottom + [dict get $T gate_length]}]

# Contacts: a full one rises to a met1 track, a low one takes an mcon on
# the lowest track only and stays the li1 spacing below the pins, which
# start at the second track's landing.
set li_low [dict get $T li_rail_limit]
set pin_bottom [expr {$t2 - $li}]
set low_top [expr {$pin_bottom - $li_space}]
set low_contact [expr {$low_top - $li_end - $licon}]
set full_contact [expr {$li_low + $li_end}]
set full_contact_top [expr {2.0 * $yn - $full_contact}]
set high_contact [expr {$height - $li_low - $li_end - $licon}]

# First strip.  Pins stand on li1 tracks, and each contact that rises keeps
# `clear` to the pads beside it.
set g_a [draw::track 1]
set g_an [draw::track 2]
set g_bn1 [draw::track 4]
set g_b1 [draw::track 6]
set c_x1a [expr {$g_a - $offset}]
set c_g [expr {($g_a + $g_an) / 2.0}]
set c_x0a [draw::track 3]
set c_y0a [draw::track 5]
set c_x1b [expr {$g_b1 + $offset}]
set g_bn2 [expr {$c_x1b + $offset}]
set c_y1a [expr {$g_bn2 + $offset}]
set g_b2 [expr {$c_y1a + $clear}]
set c_x0b [expr {$g_b2 + max($clear, $stagger)}]

# Second strip, its first pin on the next li1 track past the strip gap
set k [draw::track_index [expr {$c_x0b + $strip_gap + $offset}]]
set g_c1 [draw::track $k]
set c_q1 [expr {$g_c1 - $offset}]
set c_y0b [draw::track [expr {$k + 1}]]
set g_cn1 [draw::track [expr {$k + 2}]]
set c_qn [expr {$g_cn1 + $clear}]
set g_c2 [expr {$c_qn + $offset}]
set c_y1b [expr {$g_c2 + $offset}]
set g_cn2 [expr {$c_y1b + $clear}]
set c_q2 [expr {$g_cn2 + $clear}]

# MPL over the strip's last contact, then S_N's inverter a strip gap on
set g_l [expr {$c_q2 + $offset}]
set pad_qn [expr {$c_q2 + $clear}]
set c_vn [expr {max($c_q2 + $strip_gap, $pad_qn + $pad_width + $poly_space + $half_gate - $offset)}]
set g_sn [expr {$c_vn + $offset}]
set c_sn [expr {$g_sn + $offset}]
set sn_right [expr {[draw::track_right $c_sn] + $li}]

# MPLN and S's inverter
set c_ln [expr {$sn_right + $li_space + $li}]
set g_ln [expr {$c_ln + $offset}]
set pad_q [expr {$c_ln + $clear}]
set c_vs [expr {$pad_q + $clear}]
set g_s [expr {$c_vs + $offset}]
set c_s [expr {$g_s + $offset}]
set s_left [expr {[draw::track_left $c_s] - $li}]

set sites [draw::sites_past $c_s]
draw::begin DCVSLSUM_1 $sites logic

# n row: the tree strips.  The generator's contacts are cleared and the
# diffusion filled between the gates, then each contact is drawn where the
# plan puts it.
set strips [list \
    [list $g_a $g_an $g_bn1 $g_b1 $g_bn2 $g_b2] [list $c_x1a $c_x0b] \
    [list $g_c1 $g_cn1 $g_c2 $g_cn2] [list $c_q1 $c_q2]]
foreach {gates ends} $strips {
    foreach gate $gates {
        draw::fet nfet_01v8 $wn $gate $yn $licon
    }
    lassign $ends left right
    draw::box_um [expr {$left - $diff_end}] [expr {$n_bottom - 0.05}] [expr {$right + $diff_end}] [expr {$n_top + 0.05}]
    erase ndc
    erase locali
    set previous [expr {$left - $diff_end}]
    foreach gate $gates {
        draw::rect ndiff $previous $n_bottom [expr {$gate - $half_gate}] $n_top
        set previous [expr {$gate + $half_gate}]
    }
    draw::rect ndiff $previous $n_bottom [expr {$right + $diff_end}] $n_top
}
foreach x [list $c_x1a $c_g $c_x1b $c_q1 $c_q2] {
    draw::diff_contact ndiff $x $low_contact [expr {$low_contact + $licon}]
}
foreach x [list $c_x0a $c_y0a $c_y1a $c_x0b $c_y0b $c_qn $c_y1b] {
    draw::diff_contact ndiff $x $full_contact $full_contact_top
}

# n row: the inverter nfets, their ground contacts low
foreach gate [list $g_sn $g_s] {
    draw::fet nfet_01v8 $wn $gate $yn $licon
    draw::drop_contact ndiff [expr {$gate - $offset}] $n_bottom $n_top
    draw::diff_contact ndiff [expr {$gate - $offset}] $low_contact [expr {$low_contact + $licon}]
}

# p row: each load shares its supply contact with the inverter pfet beside
# it, drawn high so that the pads' li1 passes under it.
foreach load [list $g_l $g_ln] gate [list $g_sn $g_s] supply [list $c_vn $c_vs] {
    draw::fet pfet_01v8_hvt $wl $load $yl $licon
    draw::fet pfet_01v8_hvt $wp $gate $yp $licon
    draw::drop_contact pdiff [expr {$load + $offset}] $p_bottom [expr {$p_bottom + $wl}]
    draw::drop_contact pdiff $supply $p_bottom $p_top
    draw::rect pdiff [expr {$load + $offset}] $p_bottom $supply [expr {$p_bottom + $wl}]
    draw::diff_contact pdiff $supply $high_contact [expr {$high_contact + $licon}]
}

# Gate poly: every tree gate up to its pad or bar, the inverter gates
# through the channel, and each load's gate down to its pad
set pad_gates [list $g_a $g_an $g_bn1 $g_b1 $g_b2 $g_c1 $g_cn1 $g_cn2]
foreach gate [concat $pad_gates [list $g_bn2 $g_c2]] {
    set top [expr {$gate in [list $g_bn1 $g_bn2 $g_c1 $g_c2] ? $bar_top : $pad_y}]
    draw::rect poly [expr {$gate - $half_gate}] $n_top [expr {$gate + $half_gate}] $top
}
foreach gate [list $g_sn $g_s] {
    draw::rect poly [expr {$gate - $half_gate}] $n_top [expr {$gate + $half_gate}] $p_bottom
}
foreach gate [list $g_l $g_ln] {
    draw::rect poly [expr {$gate - $half_gate}] $pad_y [expr {$gate + $half_gate}] $p_bottom
}

# Pads.  A's and A_N's sit apart by the poly spacing, half each way off
# their tracks.
set nudge [expr {($pad_width * 2.0 + $poly_space - ($g_an - $g_a)) / 2.0}]
set pad_a [expr {$g_a - max(0.0, $nudge)}]
set pad_an [expr {$g_an + max(0.0, $nudge)}]
foreach x [list $pad_a $pad_an $g_bn1 $g_b1 $g_b2 $g_c1 $g_cn1 $g_cn2] {
    draw::poly_contact $x $pad_y
}
draw::rect poly $pad_a [expr {$pad_y - $half_gate}] $g_a [expr {$pad_y + $half_gate}]
draw::rect poly $g_an [expr {$pad_y - $half_gate}] $pad_an [expr {$pad_y + $half_gate}]

# B_N and C: the poly bars over the pads between their gates
draw::rect poly [expr {$g_bn1 - $half_gate}] $bar_bottom [expr {$g_bn2 + $half_gate}] $bar_top
draw::rect poly [expr {$g_c1 - $half_gate}] $bar_bottom [expr {$g_c2 + $half_gate}] $bar_top

# q_n and q: each pad drives a load's gate and an inverter's gate
foreach pad [list $pad_qn $pad_q] load [list $g_l $g_ln] gate [list $g_sn $g_s] {
    draw::poly_contact $pad $pad_y
    draw::rect poly [expr {$load - $half_gate}] [expr {$pad_y - $half_gate}] $gate [expr {$pad_y + $half_gate}]
}

# Ground and supply contacts to the rails
foreach x [list $c_g $c_vn $c_vs] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] [expr {$low_contact + $licon}]
}
foreach x [list $c_vn $c_vs] {
    draw::rect locali [expr {$x - $li}] $high_contact [expr {$x + $li}] $height
}

# Risers from the contacts to their tracks
set riser_top [dict create $t2 [expr {$t2 + $li}] $t3 [expr {$t3 + $li}] $t5 [expr {$t5 + $li}]]
foreach {x track} [list $c_x0a $t3 $c_x0b $t3 $c_y0a $t5 $c_y0b $t5 $c_y1a $t2 $c_y1b $t2 $c_qn $t3] {
    draw::rect locali [expr {$x - $li}] $full_contact_top [expr {$x + $li}] [dict get $riser_top $track]
}

# q: the wire from the strip's last contact up to MPL's drain
draw::rect locali [expr {$c_q2 - $li}] $low_contact [expr {$c_q2 + $li}] [expr {$yl + $licon / 2.0 + $li_end}]

# q_n: MPLN's drain down to the third track, and the first pad up to it
draw::rect locali [expr {$c_ln - $li}] [expr {$t3 - $li}] [expr {$c_ln + $li}] [expr {$yl + $licon / 2.0 + $li_end}]
draw::rect locali [expr {$pad_qn - $li}] $pad_li_bottom [expr {$pad_qn + $li}] [expr {$t3 + $li}]

# q: the second pad down to the lowest track
draw::rect locali [expr {$pad_q - $li}] [expr {$t1 - $li}] [expr {$pad_q + $li}] $pad_li_top

# Second pads of B and C_N up to their tracks
draw::rect locali [expr {$g_b2 - $li}] $pad_li_bottom [expr {$g_b2 + $li}] [expr {$t4 + $li}]
draw::rect locali [expr {$g_cn2 - $li}] $pad_li_bottom [expr {$g_cn2 + $li}] [expr {$t5 + $li}]

# Met1: x1 and q on the lowest track, y1 on the second, x0 and q_n on the
# third, B on the fourth, y0 and C_N on the top one
draw::jumper $t1 $c_x1a $c_x1b
draw::jumper $t1 $c_q1 $c_q2
draw::jumper $t1 $c_q2 $pad_q
draw::jumper $t2 $c_y1a $c_y1b
draw::jumper $t3 $c_x0a $c_x0b
draw::jumper $t3 $c_qn $pad_qn
draw::jumper $t3 $pad_qn $c_ln
draw::jumper $t4 $g_b1 $g_b2
draw::jumper $t5 $c_y0a $c_y0b
draw::jumper $t5 $g_cn1 $g_cn2

# Output wires from drain to drain
foreach x [list $c_sn $c_s] {
    draw::rect locali [expr {$x - $li}] $li_low [expr {$x + $li}] [expr {$height - $li_low}]
}

# Labels of the inner nets that reach above the midline
set label_top [expr {$t3 + $li}]
foreach {name x} [list x0 $c_x0a y0 $c_y0a q $c_q2 q_n $c_qn] {
    draw::net_label $name locali [expr {$x - $li}] $full_contact_top [expr {$x + $li}] $label_top
}

# Pins on li1 tracks
set top [expr {$t5 + $li}]
draw::pin A locali [expr {min($pad_a, $g_a) - $li}] $pin_bottom [expr {$g_a + $li}] $top
draw::pin A_N locali [expr {$g_an - $li}] $pin_bottom [expr {max($pad_an, $g_an) + $li}] $top
draw::pin B_N locali [expr {$g_bn1 - $li}] $pin_bottom [expr {$g_bn1 + $li}] $top
draw::pin B locali [expr {$g_b1 - $li}] $pin_bottom [expr {$g_b1 + $li}] [expr {$t4 + $li}]
draw::pin C locali [expr {$g_c1 - $li}] $pad_li_bottom [expr {$g_c1 + $li}] [expr {$t4 + $li}]
draw::pin C_N locali [expr {$g_cn1 - $li}] $pad_li_bottom [expr {$g_cn1 + $li}] $top
draw::pin S_N locali [expr {$c_sn - $li}] $pin_bottom $sn_right $top
draw::pin S locali $s_left $pin_bottom [expr {$c_s + $li}] $top
draw::rail_pins
