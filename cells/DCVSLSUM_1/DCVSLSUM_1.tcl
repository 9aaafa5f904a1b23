# DCVSLSUM_1 generator: S = A ^ B ^ C and S_N = !S, a DCVSL tree with transmission-gate levels.
#
# From left to right the cell holds A_N's three fingers, B's first X pad,
# A's three fingers, the B level, the junction of B's last and C's first X
# pads, the C level and the output block (MPL, S_N's inverter, MPLN, S's
# inverter), so that y0 and y1 cross only the junction and q and q_n reach
# the loads just past the C level.  Each level is two crossed pairs of
# layout/tgmux.tcl's kind around a middle gap that stacks a low pad under
# the level's pin pad.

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
set to_ndiff [template::value $rules polycon_to_ndiff]
set offset [draw::contact_offset]
set diff_end [dict get $T contacts strip_end]
set strip_gap [expr {2.0 * $diff_end + [template::value $rules diff_spacing]}]
set clear [expr {2.0 * $li + $li_space}]
lassign [draw::pad_half] pad_width pad_height
lassign [dict get $T pin_tracks] t1 t2 t3 t4 t5
set li_low [dict get $T li_rail_limit]
set li_high [expr {$height - $li_low}]
set edge_li [expr {[draw::track 0] - $li}]

# Devices.  The tree's pfets are the minimum, against the top, and its nfets
# take what the crossed channel leaves beside them, against the bottom
# (0.47 um, as in the schematic).  A's and A_N's fingers and the inverters
# take the shared column's limits.
set n_bottom [dict get $vertical ndiff_bottom]
set p_bottom [dict get $vertical pdiff_bottom]
set p_top [dict get $vertical pdiff_top]
set wn [dict get $T columns shared nfet_max]
set wp [dict get $T columns shared pfet_max]
set w_min [template::value $rules fet_min_width]
set w_tree [template::round3 [expr {$p_top - $n_bottom - [dict get $T columns crossed channel] - $w_min}]]
set tree_n_top [expr {$n_bottom + $w_tree}]
set tree_p_bottom [expr {$p_top - $w_min}]
set y_tree_n [expr {$n_bottom + $w_tree / 2.0}]
set y_tree_p [expr {$p_top - $w_min / 2.0}]
set n_top [expr {$n_bottom + $wn}]
set yn [expr {$n_bottom + $wn / 2.0}]
set yp [expr {$p_bottom + $wp / 2.0}]

# Poly lanes of a crossed pair: beside the n diffusion, in the middle and
# beside the p diffusion, and the lane over a pad that a Y gate leaves on
set n_lane_bottom [expr {$tree_n_top + $poly_to_diff}]
set n_lane_top [expr {$n_lane_bottom + $lane}]
set p_lane_top [expr {$tree_p_bottom - $poly_to_diff}]
set p_lane_bottom [expr {$p_lane_top - $lane}]
set middle_top [expr {$p_lane_bottom - $poly_space}]
set middle_bottom [expr {$middle_top - $lane}]
if {$middle_bottom - $n_lane_top < $poly_space - 1e-6} {
    error "DCVSLSUM_1: the crossed channel holds no middle lane"
}

# Pads at INV_1's level, and low pads on the lowest track where no
# diffusion lies within licon.14
set pad_y [expr {[dict get $vertical ndiff_top] + $to_ndiff + $licon / 2.0}]
set pad_bottom [expr {$pad_y - $pad_height}]
set pad_top [expr {$pad_y + $pad_height}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
set over_bottom [expr {$pad_top + $poly_space}]
set over_top [expr {$over_bottom + $lane}]
set low_y $t1
set low_li_bottom [expr {$low_y - $licon / 2.0 - $li_end}]
set low_li_top [expr {$low_y + $licon / 2.0 + $li_end}]
set low_lane_bottom [expr {$low_y - $half_gate}]
set low_lane_top [expr {$low_y + $half_gate}]
if {$low_li_bottom < $li_low - 1e-6 || $pad_li_bottom - $low_li_top < $li_space - 1e-6} {
    error "DCVSLSUM_1: a low pad does not fit under a pad"
}

# Pins start at the second track, and the contacts under them keep li1
# spacing below.  The li1 bridge over A's pin takes the top track.
set pin_bottom [expr {$t2 - $li}]
set low_contact_top [expr {$pin_bottom - $li_space - $li_end}]
set bridge_top [expr {$t5 + $li}]
set bridge_bottom [expr {$bridge_top - 2.0 * $li}]

# A level in its own coordinates from its first contact: two pairs of
# columns at the contacted pitch, and the middle gap.  Y is the select that
# crosses inside each pair (B_N, or C) and X the one that leaves each pair
# at both ends (B, or C_N).  In the gap each pair's n-side X gate drops past
# the diffusion to the low pad on the lowest track, and the Y pad above it
# keeps the poly spacing to both drops.
set drop [expr {$diff_end + $poly_to_diff}]
set middle [expr {2.0 * ($drop + $lane + $poly_space + $pad_width)}]
set level_contacts [list 0.0 [expr {2.0 * $offset}] [expr {4.0 * $offset}]]
foreach x [lrange $level_contacts 0 2] {
    lappend level_contacts [expr {$x + 4.0 * $offset + $middle}]
}
lassign $level_contacts c0 c1 c2 c3 c4 c5
set col_a [expr {$c0 + $offset}]
set col_b [expr {$c1 + $offset}]
set col_c [expr {$c3 + $offset}]
set col_d [expr {$c4 + $offset}]
set level_pad [expr {$c2 + $middle / 2.0}]
set level_span $c5

# A router's via on a track keeps met1 spacing to a jumper's pad on the
# same track only this far from the pad's contact.
set via_clear [expr {2.0 * ($li + [template::value $rules mcon_met1_end]) + [template::value $rules met1_spacing]}]

# A wider finger's diffusion ends a strip end past its contact, and the tree
# or load gate beside it keeps poly.4 to that end.
set wide_step [expr {$diff_end + $poly_to_diff + $half_gate}]

namespace eval dcvslsum {}

# First li1 track whose via landing fits between lo and hi, or "".
proc dcvslsum::track_between {lo hi} {
    set li [expr {[template::value $template::rules li_width] / 2.0}]
    set x [draw::track_right [expr {$lo + $li}]]
    return [expr {$x + $li <= $hi + 1e-6 ? $x : ""}]
}

# Least shift on the manufacturing grid that gives each window of li1
# (pairs of left and right bounds) an li1 track.  The windows in `growing`
# keep their left bound, and only their right bound moves.
proc dcvslsum::shift_for {windows {growing {}}} {
    set grid [template::value $template::rules manufacturing_grid]
    set site [dict get $draw::T site_width]
    for {set step 0} {$step * $grid < $site} {incr step} {
        set shift [expr {$step * $grid}]
        set found 1
        foreach {lo hi} $windows {
            if {[track_between [expr {$lo + $shift}] [expr {$hi + $shift}]] eq ""} {
                set found 0
            }
        }
        foreach {lo hi} $growing {
            if {[track_between $lo [expr {$hi + $shift}]] eq ""} {
                set found 0
            }
        }
        if {$found} {
            return $shift
        }
    }
    error "DCVSLSUM_1: no shift gives the pins li1 tracks"
}

# li1 beside a level's Y pad, in the level's own coordinates, less one site
# at the right, so that a track in it means two tracks for the Y pin
set y_window [list [expr {$c2 + $li + $li_space}] [expr {$c3 - $li - $li_space - $site}]]

# Left edge: A_N's three fingers, with x0's drains low under the pins and
# the pad between the last two, then B's first X pad the poly spacing past
# them.  A_N's and B's pins take the tracks beside their pads.
set ground_left [expr {[dict get $T cell_diff_gap] + $diff_end}]
set gate_an1 [expr {$ground_left + $offset}]
set x0_far [expr {$gate_an1 + $offset}]
set gate_an2 [expr {$x0_far + $offset}]
set ground_an [expr {$gate_an2 + $offset}]
set gate_an3 [expr {$ground_an + $offset}]
set x0_near [expr {$gate_an3 + $offset}]
set pad_b_first [expr {$gate_an3 + $half_gate + $poly_space + $pad_width}]
set a_n_track [draw::track [expr {round(($ground_an - [draw::track 0]) / $site)}]]
set b_track [dcvslsum::track_between [expr {max($a_n_track, $ground_an) + $li + $li_space}] [expr {$pad_b_first + $li}]]
if {$b_track eq ""} {
    error "DCVSLSUM_1: B's first pad has no li1 track beside A_N's pin"
}

# A's three fingers from their ground up to the B level's first contact,
# with x1's outer drain between the first two and A's pad between the last
# two.  The strip keeps a strip gap to A_N's and the poly spacing to B's
# pad, and shifts right until A's pin and B_N's two tracks have li1 tracks.
set ground_least [expr {max($x0_near + $strip_gap, $pad_b_first + $pad_width + $poly_space + $half_gate - $offset)}]
set a_span [expr {5.0 * $offset + $wide_step}]
set ground_a_outer [expr {$ground_least + [dcvslsum::shift_for [list \
    [expr {$ground_least + 2.0 * $offset + $li + $li_space}] [expr {$ground_least + $a_span - $via_clear + $li}] \
    {*}[lmap x $y_window {expr {$ground_least + $a_span + $x}}]]]}]
set gate_a1 [expr {$ground_a_outer + $offset}]
set x1_outer [expr {$gate_a1 + $offset}]
set gate_a2 [expr {$x1_outer + $offset}]
set ground_a [expr {$gate_a2 + $offset}]
set gate_a3 [expr {$ground_a + $offset}]
set b_origin [expr {$gate_a3 + $wide_step}]
set b_end [expr {$b_origin + $level_span}]

# Junction: B's last X gate comes down to a pad one wire clearance past the
# level, and C's first X gate drops past C's diffusion, the poly spacing
# past that pad, to a low pad that keeps licon.14 to both levels.  C moves
# right until its pin holds two li1 tracks.
set pad_b_last [expr {$b_end + $clear}]
set c_least [expr {$pad_b_last + $pad_width + $poly_space + $lane + $drop}]
set c_origin [expr {$c_least + [dcvslsum::shift_for [lmap x $y_window {expr {$c_least + $x}}]]}]
set drop_c_first [expr {$c_origin - $drop - $lane}]
set pad_c_first [expr {$c_origin - $diff_end - $to_ndiff - $licon / 2.0}]
if {$pad_c_first - $licon / 2.0 - $to_ndiff < $b_end + $diff_end - 1e-6} {
    error "DCVSLSUM_1: C's first low pad crowds the B level"
}
set c_end [expr {$c_origin + $level_span}]

# C's last X gate drops past the level to a low pad, and MPL's gate keeps
# the poly spacing to the drop.  The output block moves right until C_N's
# pin beside the low pad and S_N's pin hold li1 tracks.
set drop_c_last [expr {$c_end + $drop}]
set pad_c_last [expr {$c_end + $diff_end + $to_ndiff + $licon / 2.0}]
set gate_l_least [expr {$drop_c_last + $lane + $poly_space + $half_gate}]
set s_n_least [expr {$gate_l_least + $wide_step + 2.0 * $offset}]
set out_shift [dcvslsum::shift_for \
    [list [expr {$s_n_least - 2.0 * $offset + $li + $li_space}] [expr {$s_n_least + $strip_gap - $li - $li_space}]] \
    [list [expr {$c_end + $li + $li_space}] [expr {$gate_l_least + $wide_step - $li - $li_space}]]]
set gate_l [expr {$gate_l_least + $out_shift}]

# Output block: MPL | supply | S_N's inverter | S_N, a strip gap, then
# q_n | MPLN | supply | S's inverter | S.
set supply_sn [expr {$gate_l + $wide_step}]
set gate_sn [expr {$supply_sn + $offset}]
set s_n [expr {$gate_sn + $offset}]
set q_n_out [expr {$s_n + $strip_gap}]
set gate_ln [expr {$q_n_out + $offset}]
set supply_s [expr {$gate_ln + $wide_step}]
set gate_s [expr {$supply_s + $offset}]
set s [expr {$gate_s + $offset}]
set sites [draw::sites_past $s]
set width [expr {$sites * $site}]

draw::begin DCVSLSUM_1 $sites logic

# A_N's and A's fingers.  A's last finger loses its contact beside the tree
# before the tree column draws the one they share.  The ground contacts and
# x0's drains stay under the pins, which reach the second track.
foreach gate [list $gate_an1 $gate_an2 $gate_an3 $gate_a1 $gate_a2 $gate_a3] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
}
draw::drop_contact ndiff [expr {$gate_a3 + $offset}] $n_bottom $n_top
set grounds [list $ground_left $ground_an $ground_a_outer $ground_a]
foreach x [concat $grounds [list $x0_far $x0_near]] {
    draw::drop_contact ndiff $x $n_bottom $n_top
    draw::diff_contact ndiff $x [expr {$li_low + $li_end}] $low_contact_top
}
foreach x $grounds {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] [expr {$low_contact_top + $li_end}]
}

# Output devices.  MPL loses both contacts, the diffusion from C's last
# contact to its gate is filled, and MPLN loses the contact that S's
# inverter draws.
draw::fet pfet_01v8_hvt $w_min $gate_l $y_tree_p [draw::contact_height p $y_tree_p]
draw::fet pfet_01v8_hvt $w_min $gate_ln $y_tree_p [draw::contact_height p $y_tree_p]
foreach x [list [expr {$gate_l - $offset}] [expr {$gate_l + $offset}] [expr {$gate_ln + $offset}]] {
    draw::drop_contact pdiff $x $tree_p_bottom $p_top
}
draw::rect pdiff $c_end $tree_p_bottom $gate_l $p_top
foreach gate [list $gate_sn $gate_s] {
    draw::fet nfet_01v8 $wn $gate $yn [draw::contact_height n $yn]
    draw::fet pfet_01v8_hvt $wp $gate $yp [draw::contact_height p $yp]
}

# Supply contacts of the inverters clear the q_n and q pads over them: q_n's
# pad reaches down to the second track and q's up to the third.
set qn_pad_bottom $pin_bottom
set q_pad_top [expr {$t3 + $li}]
foreach x [list $supply_sn $supply_s] below [list $qn_pad_bottom $pad_li_bottom] above [list $pad_li_top $q_pad_top] {
    set top [expr {$below - $li_space - $li_end}]
    set bottom [expr {$above + $li_space + $li_end}]
    draw::drop_contact ndiff $x $n_bottom $n_top
    draw::diff_contact ndiff $x [expr {$li_low + $li_end}] $top
    draw::drop_contact pdiff $x $p_bottom $p_top
    draw::diff_contact pdiff $x $bottom [expr {$li_high - $li_end}]
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] [expr {$top + $li_end}]
    draw::rect locali [expr {$x - $li}] [expr {$bottom - $li_end}] [expr {$x + $li}] $height
}

# The B and C levels
foreach origin [list $b_origin $c_origin] {
    draw::at $origin {
        # Tree fets, and a wall of li1 at each contact
        foreach gate [list $col_a $col_b $col_c $col_d] {
            draw::fet nfet_01v8 $w_tree $gate $y_tree_n [draw::contact_height n $y_tree_n]
            draw::fet pfet_01v8_hvt $w_min $gate $y_tree_p [draw::contact_height p $y_tree_p]
        }
        foreach x $level_contacts {
            draw::rect locali [expr {$x - $li}] $li_low [expr {$x + $li}] $li_high
        }

        # Y: the first pair's n gate and the second pair's p gate join the other
        # pair's gates on the middle lane, and the two p gates run over the
        # low pad's drops to the Y pad.
        draw::rect poly [expr {$col_a - $half_gate}] $tree_n_top [expr {$col_a + $half_gate}] $middle_top
        draw::rect poly [expr {$col_a - $half_gate}] $middle_bottom [expr {$col_b + $half_gate}] $middle_top
        draw::rect poly [expr {$col_b - $half_gate}] $middle_bottom [expr {$col_b + $half_gate}] $tree_p_bottom
        draw::rect poly [expr {$col_c - $half_gate}] $middle_bottom [expr {$col_c + $half_gate}] $tree_p_bottom
        draw::rect poly [expr {$col_c - $half_gate}] $middle_bottom [expr {$col_d + $half_gate}] $middle_top
        draw::rect poly [expr {$col_d - $half_gate}] $tree_n_top [expr {$col_d + $half_gate}] $middle_top
        draw::rect poly [expr {$col_b - $half_gate}] $over_bottom [expr {$col_c + $half_gate}] $over_top
        draw::rect poly [expr {$level_pad - $half_gate}] $pad_y [expr {$level_pad + $half_gate}] $over_top
        draw::poly_contact $level_pad $pad_y

        # X in the middle: both n gates along the n diffusion, down past its
        # ends and along the lowest track to the low pad
        set drop_1 [expr {$c2 + $drop}]
        set drop_2 [expr {$c3 - $drop - $lane}]
        foreach gate [list $col_b $col_c] {
            draw::rect poly [expr {$gate - $half_gate}] $tree_n_top [expr {$gate + $half_gate}] $n_lane_top
        }
        draw::rect poly [expr {$col_b - $half_gate}] $n_lane_bottom [expr {$drop_1 + $lane}] $n_lane_top
        draw::rect poly $drop_2 $n_lane_bottom [expr {$col_c + $half_gate}] $n_lane_top
        draw::rect poly $drop_1 $low_lane_bottom [expr {$drop_1 + $lane}] $n_lane_top
        draw::rect poly $drop_2 $low_lane_bottom [expr {$drop_2 + $lane}] $n_lane_top
        draw::rect poly $drop_1 $low_lane_bottom [expr {$drop_2 + $lane}] $low_lane_top
        draw::poly_contact $level_pad $low_y
        draw::rect locali [expr {$level_pad - $li}] $low_li_bottom [expr {$level_pad + $li}] $low_li_top

        # X at the ends: the outer p gates down to the p-side lane
        foreach gate [list $col_a $col_d] {
            draw::rect poly [expr {$gate - $half_gate}] $p_lane_bottom [expr {$gate + $half_gate}] $tree_p_bottom
        }
    }
}

# X lanes at the levels' ends: B's first over A's fingers and B's last past
# the level, each down to its pad, and C's first and last down past the
# diffusion to the low pads
draw::rect poly [expr {$pad_b_first - $half_gate}] $p_lane_bottom [expr {$b_origin + $col_a}] $p_lane_top
draw::rect poly [expr {$b_origin + $col_d}] $p_lane_bottom [expr {$pad_b_last + $half_gate}] $p_lane_top
foreach x [list $pad_b_first $pad_b_last] {
    draw::rect poly [expr {$x - $half_gate}] $pad_y [expr {$x + $half_gate}] $p_lane_top
    draw::poly_contact $x $pad_y
}
draw::rect poly $drop_c_first $p_lane_bottom [expr {$c_origin + $col_a}] $p_lane_top
draw::rect poly [expr {$c_origin + $col_d}] $p_lane_bottom [expr {$drop_c_last + $lane}] $p_lane_top
foreach x [list $drop_c_first $drop_c_last] pad [list $pad_c_first $pad_c_last] {
    draw::rect poly $x $low_lane_bottom [expr {$x + $lane}] $p_lane_top
    draw::rect poly [expr {min($x, $pad)}] $low_lane_bottom [expr {max($x + $lane, $pad)}] $low_lane_top
    draw::poly_contact $pad $low_y
    draw::rect locali [expr {$pad - $li}] $low_li_bottom [expr {$pad + $li}] $low_li_top
}

# A_N and A: each strip's gates joined at pad level, with the pad between
# the last two
foreach {first second third pad} [list $gate_an1 $gate_an2 $gate_an3 $ground_an $gate_a1 $gate_a2 $gate_a3 $ground_a] {
    foreach gate [list $first $second $third] {
        draw::rect poly [expr {$gate - $half_gate}] $n_top [expr {$gate + $half_gate}] $pad_y
    }
    draw::rect poly [expr {$first - $half_gate}] $pad_bottom [expr {$third + $half_gate}] $pad_top
    draw::poly_contact $pad $pad_y
}

# x1: A's outer drain rises to an li1 bridge over A's pin to the B level's
# first contact.
draw::rect locali [expr {$x1_outer - $li}] $li_low [expr {$x1_outer + $li}] $bridge_top
draw::rect locali [expr {$x1_outer - $li}] $bridge_bottom [expr {$b_origin + $li}] $bridge_top

# Output gates: each inverter's gate through the channel, each load's gate
# down from its diffusion, joined at pad level with the pad between them
foreach gate [list $gate_sn $gate_s] load [list $gate_l $gate_ln] pad [list $supply_sn $supply_s] {
    draw::rect poly [expr {$gate - $half_gate}] $n_top [expr {$gate + $half_gate}] $p_bottom
    draw::rect poly [expr {$load - $half_gate}] $pad_y [expr {$load + $half_gate}] $tree_p_bottom
    draw::rect poly [expr {min($gate, $load) - $half_gate}] $pad_bottom [expr {max($gate, $load) + $half_gate}] $pad_top
    draw::poly_contact $pad $pad_y
}
draw::rect locali [expr {$supply_sn - $li}] $qn_pad_bottom [expr {$supply_sn + $li}] $pad_li_top
draw::rect locali [expr {$supply_s - $li}] $pad_li_bottom [expr {$supply_s + $li}] $q_pad_top

# MPLN's drain down to the second track
draw::rect locali [expr {$q_n_out - $li}] $pin_bottom [expr {$q_n_out + $li}] $li_high

# B's last pad up to the third track, and the gap's low pad up beside the
# Y pad
set b [lmap x $level_contacts {expr {$b_origin + $x}}]
set c [lmap x $level_contacts {expr {$c_origin + $x}}]
set b_pad [expr {$b_origin + $level_pad}]
set c_pad [expr {$c_origin + $level_pad}]
set b_riser [expr {[lindex $b 2] + $clear}]
set riser_top [expr {$t3 + $li}]
draw::rect locali [expr {$pad_b_last - $li}] $pad_li_bottom [expr {$pad_b_last + $li}] $riser_top
draw::rect locali [expr {$b_riser - $li}] $low_li_bottom [expr {$b_pad + $li}] $low_li_top
draw::rect locali [expr {$b_riser - $li}] $low_li_bottom [expr {$b_riser + $li}] $riser_top

# Met1: x0 and C_N's low pads on the lowest track, x1 and q_n on the
# second, B's pads and q on the third, y1 on the fourth and y0 on the top
# one
draw::jumper $t1 $x0_far $x0_near
draw::jumper $t1 $x0_near [lindex $b 2]
draw::jumper $t1 [lindex $b 2] [lindex $b 5]
draw::jumper $t1 $pad_c_first $c_pad
draw::jumper $t1 $c_pad $pad_c_last
draw::jumper $t2 [lindex $b 0] [lindex $b 3]
draw::jumper $t2 [lindex $c 0] [lindex $c 3]
draw::jumper $t2 [lindex $c 3] $supply_sn
draw::jumper $t2 $supply_sn $q_n_out
draw::jumper $t3 $pad_b_first $b_riser
draw::jumper $t3 $b_riser $pad_b_last
draw::jumper $t3 [lindex $c 2] [lindex $c 5]
draw::jumper $t3 [lindex $c 5] $supply_s
draw::jumper $t4 [lindex $b 1] [lindex $c 1]
draw::jumper $t5 [lindex $b 4] [lindex $c 4]

# Labels of the inner nets on their walls, across the midline
set label_bottom $pad_li_bottom
set label_top [expr {$t3 + $li}]
foreach {name x} [list x1 [lindex $b 3] x0 [lindex $b 2] y1 [lindex $b 1] y0 [lindex $b 4] q [lindex $c 2] q_n [lindex $c 3]] {
    draw::net_label $name locali [expr {$x - $li}] $label_bottom [expr {$x + $li}] $label_top
}

# Pins.  A_N and B take the tracks beside their pads, A reaches an li1
# track under the bridge, and C_N rises from its last low pad to a track.
# B_N widens over every li1 track of its gap above the low pad's riser, C
# over every one of its gap, and S_N and S to their tracks.
set top_pin [expr {$t5 + $li}]
draw::pin A_N locali [expr {min($ground_an, $a_n_track) - $li}] $pin_bottom [expr {max($ground_an, $a_n_track) + $li}] $top_pin
draw::pin B locali [expr {$b_track - $li}] $pad_li_bottom [expr {$pad_b_first + $li}] $top_pin
set a_track [dcvslsum::track_between [expr {$x1_outer + $li + $li_space}] [expr {$b_origin - $via_clear + $li}]]
draw::pin A locali [expr {min($ground_a, $a_track) - $li}] $pin_bottom [expr {max($ground_a, $a_track) + $li}] [expr {$bridge_bottom - $li_space}]
set c_n_track [dcvslsum::track_between [expr {$c_end + $li + $li_space}] [expr {$supply_sn - $li - $li_space}]]
draw::pin C_N locali [expr {min($pad_c_last, $c_n_track) - $li}] $low_li_bottom [expr {max($pad_c_last, $c_n_track) + $li}] $top_pin
set wide_bottom [expr {$riser_top + $li_space}]
draw::pin B_N locali [expr {$b_pad - $li}] $pad_li_bottom [expr {$b_pad + $li}] $wide_bottom
draw::rect locali [expr {[lindex $b 2] + $li + $li_space}] $wide_bottom [expr {[lindex $b 3] - $li - $li_space}] $top_pin
draw::pin C locali [expr {[lindex $c 2] + $li + $li_space}] $pad_li_bottom [expr {[lindex $c 3] - $li - $li_space}] [expr {$t4 + $li}]
set s_n_track [dcvslsum::track_between [expr {$supply_sn + $li + $li_space}] [expr {$q_n_out - $li - $li_space}]]
draw::pin S_N locali [expr {min($s_n, $s_n_track) - $li}] $li_low [expr {max($s_n, $s_n_track) + $li}] $li_high
draw::pin S locali [expr {$s - $li}] $li_low [expr {$width - $edge_li}] $li_high
draw::rail_pins
