# PTAND3_1 generator: X = A & B & C, a nested pass network with a level restorer.
#
# From left to right the n row holds abc's pad at the edge, the two output
# inverters (abc_n, MNY, MNX, X), the strip bc, MLOWB, MNB, b_n, the strip
# C, MPASSB, bc, MPASSBP's b_n pad, and the strip bc, MPASSA, abc, MLOWA,
# MNA, a_n before A's pad at the right edge.  The p row holds MPY and MPX
# over their nfets, the restorer MREST over MLOWB sharing MPB's supply
# contact, MPB over MNB, MPASSBP over its pad, and MPA past MNA over A's pad.
# MREST's gate leaves MNX's gate on poly under X's wire and returns along a
# lane under the raised pfets, A's lane joins MPASSA to MNA under no pfet,
# and abc, bc and b_n cross on met1 jumpers.

set rules $template::rules
set vertical [dict get $T vertical]
set height [dict get $T height]
set site [dict get $T site_width]
set li [expr {[template::value $rules li_width] / 2.0}]
set li_space [template::value $rules li_spacing]
set li_end [template::value $rules li_licon_end]
set licon [template::value $rules licon_size]
set half_gate [expr {[dict get $T gate_length] / 2.0}]
set poly_space [template::value $rules poly_spacing]
set poly_to_diff [template::value $rules poly_to_diff]
set poly_extension [template::value $rules poly_extension]
set offset [draw::contact_offset]
set diff_end [dict get $T contacts strip_end]
set strip_gap [expr {2.0 * $diff_end + [template::value $rules diff_spacing]}]
set clear [expr {2.0 * $li + $li_space}]
lassign [draw::pad_half] pad_width pad_height
set pad_reach [expr {$half_gate + $poly_space + $pad_width}]
set tracks [dict get $T pin_tracks]
set lowest_track [lindex $tracks 0]
set third_track [lindex $tracks 2]
set fourth_track [lindex $tracks 3]
set top_track [lindex $tracks end]

# Schematic sizes that no template value gives: the inner inverters' pfets
# and the long gate of MREST and MPASSBP (doc/studies/ptand3.rst).
set wp_inverter 0.55
set long_gate 0.35
set half_long [expr {$long_gate / 2.0}]
set long_offset [expr {$half_long + [dict get $T contacts gate_to_contact]}]

# The other widths are the minimum and the shared column's limits.  Minimum
# nfets sit on the bottom and pfets against the top, so that a poly lane and
# the wires under them pass the raised pfets.
set n_bottom [dict get $vertical ndiff_bottom]
set n_top [dict get $vertical ndiff_top]
set p_bottom [dict get $vertical pdiff_bottom]
set p_top [dict get $vertical pdiff_top]
set wn_inner [template::value $rules fet_min_width]
set wn [dict get $T columns shared nfet_max]
set wp_inner $wn_inner
set wp [dict get $T columns shared pfet_max]
set y_inner_n [expr {$n_bottom + $wn_inner / 2.0}]
set yn [expr {$n_bottom + $wn / 2.0}]
set y_high_p [expr {$p_top - $wp_inner / 2.0}]
set y_inverter_p [expr {$p_top - $wp_inverter / 2.0}]
set yp [expr {$p_bottom + $wp / 2.0}]
set inner_n_top [expr {$n_bottom + $wn_inner}]
set high_p_bottom [expr {$p_top - $wp_inner}]
set inverter_p_bottom [expr {$p_top - $wp_inverter}]
set n_li_bottom [expr {$yn - $licon / 2.0 - $li_end}]
set n_li_top [expr {$yn + $licon / 2.0 + $li_end}]
set inner_li_bottom [expr {$y_inner_n - $licon / 2.0 - $li_end}]
set p_li_bottom [expr {$y_high_p - $licon / 2.0 - $li_end}]
set p_li_top [expr {$y_high_p + $licon / 2.0 + $li_end}]
set output_contact [draw::contact_height p $yp]
set output_li_bottom [expr {$yp - $output_contact / 2.0 - $li_end}]
set output_li_top [expr {$yp + $output_contact / 2.0 + $li_end}]

# A high contact sits against the rail's li1 limit, so that a wire below it
# keeps li1 spacing up to the fourth track.
set high_contact [expr {$height - [dict get $T li_rail_limit] - $li_end - $licon}]
set high_li_bottom [expr {$high_contact - $li_end}]

# Channel levels: pads lowest, then the poly lane under the raised pfets
set pad_y [expr {$n_top + [template::value $rules polycon_to_ndiff] + $licon / 2.0}]
set pad_li_bottom [expr {$pad_y - $licon / 2.0 - $li_end}]
set pad_li_top [expr {$pad_y + $licon / 2.0 + $li_end}]
set lane_bottom [expr {$pad_y + $pad_height + $poly_space}]
set lane_top [expr {$lane_bottom + [dict get $T gate_length]}]

# Output inverters, with abc's pad at the left edge as A's is in PTNAND2_1.
# X's wire keeps li1 spacing to MNX's pad and reaches the next li1 track.
set contact_abc [expr {[dict get $T polycon_edge_gap] + $li}]
set abc_right [expr {$contact_abc + $li}]
set abc_n [expr {max([draw::track 0] + $clear, $abc_right + $li_space + $clear + $li - 2.0 * $offset)}]
set abc_n_wire [expr {$abc_right + $li_space}]
set gate_ny [expr {$abc_n + $offset}]
set supply_out [expr {$gate_ny + $offset}]
set gate_nx [expr {$supply_out + $offset}]
set x_n [expr {$gate_nx + $offset}]
set pad_abc_n [expr {$gate_ny + $pad_reach}]
set x_wire [expr {$pad_abc_n + $li + $li_space}]
set x_right [expr {[draw::track_right $x_n] + $li}]

# MREST's gate rises from the channel the poly.4 space past MPX's diffusion
set gate_rise [expr {$x_n + $diff_end + $poly_to_diff + $half_gate}]

# b_n strip.  bc's wire rises beside X's wire for its label, and b_n's pad
# keeps li1 spacing to it.  MNB's source reaches MLOWB's ground contact
# through the diffusion, and MLOWB's wider diffusion ends the poly.4 space
# short of MNB's gate, as MNA and MLOW meet in PTNAND2_1.
set bc_wire [expr {$x_right + $li_space}]
set junction [expr {$offset + $diff_end + $poly_to_diff + $half_gate}]
set bc_left [expr {max($x_n + $strip_gap, $x_right + $li_space + $li)}]
set gate_low_b [expr {$bc_left + $offset}]
set supply_b [expr {$gate_low_b + $offset}]
set gate_nb [expr {max($gate_low_b + $junction, $bc_wire + $clear + $li + $pad_reach)}]
set source_nb [expr {$gate_nb - $offset}]
set pad_b_n [expr {$gate_nb - $pad_reach}]
set b_n [expr {$gate_nb + $offset}]

# MREST's long gate stands on MLOWB's bc contact, and MPB's wider
# diffusion starts the poly.4 space past it.  MPB's gate leaves MNB's at
# pad level rather than moving MNB, which would push C's pin a track on.
# The b_n wire keeps li1 spacing to MPB's supply contact.
set gate_rest [expr {$bc_left + $long_offset}]
set gate_pb [expr {max($gate_nb, $gate_rest + $half_long + $poly_to_diff + $diff_end + $offset)}]
set source_pb [expr {$gate_pb - $offset}]
set b_n_p [expr {$gate_pb + $offset}]
set b_n_wire [expr {$source_pb + $li + $li_space}]

# Width.  C's pin stands on the first li1 track clear of b_n's wire, and
# C's riser to MPASSBP beside it keeps li1 spacing to MPB's b_n contact.
# B's pad on MPASSB keeps li1 spacing to both, and B's pin reaches the next
# track.  MPASSBP's b_n pad keeps the poly spacing to B's pad, and the bc
# wire rises past it.  MPA stands a junction past MNA, and its diffusion
# ends the cell, which is as wide as it takes to keep the C contact a strip
# gap past b_n and clear of B's pad.
set c_pin [draw::track_right [expr {$b_n_wire + 2.0 * $li + $li_space + $li}]]
set c_riser [expr {$b_n_p + $li + $li_space}]
set to_pad [expr {$offset + 2.0 * $pad_width + $poly_space}]
set to_bc [expr {$to_pad + $clear}]
set to_gate_na [expr {$to_bc + 3.0 * $offset + $junction}]
set right_span [expr {$to_gate_na + $junction + $offset + $diff_end + [dict get $T cell_diff_gap]}]
set c_least [expr {max($b_n + $strip_gap, $c_pin + $clear - $offset, $c_riser + 2.0 * $li + $li_space + $li - $offset)}]
set sites [expr {int(ceil(($c_least + $right_span) / $site - 1e-6))}]
set width [expr {$sites * $site}]
draw::begin PTAND3_1 $sites logic

# Last strips, from C to a_n, broken at bc for MPASSBP's pad
set c_contact [expr {$width - $right_span}]
set gate_pass_b [expr {$c_contact + $offset}]
set b_pin [draw::track [expr {round(($gate_pass_b - [draw::track 0]) / $site)}]]
set bc_right [expr {$gate_pass_b + $offset}]
set pad_pass_bp [expr {$c_contact + $to_pad}]
set bc_pass [expr {$c_contact + $to_bc}]
set gate_pass_bp [expr {$bc_pass - $long_offset}]
set c_pass_bp [expr {$gate_pass_bp - $long_offset}]
set gate_pass_a [expr {$bc_pass + $offset}]
set abc [expr {$gate_pass_a + $offset}]
set gate_low_a [expr {$abc + $offset}]
set supply_a [expr {$gate_low_a + $offset}]
set gate_na [expr {$c_contact + $to_gate_na}]
set source_na [expr {$gate_na - $offset}]
set a_n [expr {$gate_na + $offset}]
set gate_pa [expr {$gate_na + $junction}]
set supply_pa [expr {$gate_pa + $offset}]

# A's pin and pad at the right edge, mirrored from PTNAND2_1
set pin_a [expr {$width - [draw::track 0]}]
set contact_a [expr {$width - $contact_abc}]
set a_left [expr {$contact_a - $li}]
set a_n_wire [expr {$a_left - $li_space - 2.0 * $li}]
set pad_a_n [expr {$gate_na - $pad_reach}]
set abc_wire [expr {$pad_a_n - $li - $li_space - 2.0 * $li}]

# n row.  Each narrow nfet is drawn first and loses its source contact
# before its wider neighbour draws the ground contact that serves both.
draw::fet nfet_01v8 $wn $gate_ny $yn $licon
draw::fet nfet_01v8 $wn $gate_nx $yn $licon
foreach {gate source} [list $gate_nb $source_nb $gate_na $source_na] {
    draw::fet nfet_01v8 $wn_inner $gate $y_inner_n $licon
    draw::drop_contact ndiff $source $n_bottom $inner_n_top
}
foreach gate [list $gate_low_b $gate_pass_b $gate_pass_a $gate_low_a] {
    draw::fet nfet_01v8 $wn $gate $yn $licon
}

# p row.  MPY's abc_n contact is cut to one licon against the rail, so that
# abc's pad at the edge can rise to its jumper.
draw::fet pfet_01v8_hvt $wp $gate_ny $yp $output_contact
draw::fet pfet_01v8_hvt $wp $gate_nx $yp $output_contact
draw::drop_contact pdiff $abc_n $p_bottom [expr {$p_bottom + $wp}]
draw::diff_contact pdiff $abc_n $high_contact [expr {$high_contact + $licon}]

# MREST over MLOWB.  Its supply side reaches MPB's contact through the
# diffusion, so its own contact there is removed before MPB is drawn.  Its
# gate reaches MNX's gate on poly: along the channel at pad level under X's
# wire, up past MPX's diffusion and back along the lane under MREST.
draw::fet pfet_01v8_hvt $wp_inner $gate_rest $y_high_p $licon $long_gate
draw::drop_contact pdiff [expr {$gate_rest + $long_offset}] $high_p_bottom $p_top
draw::rect poly $gate_nx [expr {$pad_y - $half_gate}] [expr {$gate_rise + $half_gate}] [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_rise - $half_gate}] [expr {$pad_y - $half_gate}] [expr {$gate_rise + $half_gate}] $lane_top
draw::rect poly [expr {$gate_rise - $half_gate}] $lane_bottom [expr {$gate_rest + $half_long}] $lane_top
draw::rect poly [expr {$gate_rest - $half_long}] $lane_bottom \
    [expr {$gate_rest + $half_long}] [expr {$high_p_bottom - $poly_extension}]

# MPB, MPASSBP and MPA.  MPASSBP's C contact and MPA's supply contact sit
# high, so that B's pin keeps li1 spacing under the C wire and A's pin
# under MPA.
draw::fet pfet_01v8_hvt $wp_inverter $gate_pb $y_inverter_p $licon
draw::fet pfet_01v8_hvt $wp_inner $gate_pass_bp $y_high_p $licon $long_gate
draw::fet pfet_01v8_hvt $wp_inverter $gate_pa $y_inverter_p $licon
foreach x [list $c_pass_bp $supply_pa] bottom [list $high_p_bottom $inverter_p_bottom] {
    draw::drop_contact pdiff $x $bottom $p_top
    draw::diff_contact pdiff $x $high_contact [expr {$high_contact + $licon}]
}

# Output gates through the channel
foreach gate [list $gate_ny $gate_nx] {
    draw::rect poly [expr {$gate - $half_gate}] $n_top [expr {$gate + $half_gate}] $p_bottom
}

# abc: its pad at the edge drives MNY and MPY
draw::poly_contact $contact_abc $pad_y
draw::rect poly $contact_abc [expr {$pad_y - $half_gate}] $gate_ny [expr {$pad_y + $half_gate}]

# abc_n: the output drains, and MNX's pad beside them
draw::poly_contact $pad_abc_n $pad_y
draw::rect locali $abc_n_wire $n_li_bottom [expr {$abc_n_wire + 2.0 * $li}] \
    [expr {$high_contact + $licon + $li_end}]
draw::rect locali $abc_n_wire $pad_li_bottom [expr {$pad_abc_n + $li}] $pad_li_top

# b_n: MLOWB's pad, and a wire from it to both inverter drains
draw::rect poly [expr {$gate_low_b - $half_gate}] $n_top [expr {$gate_low_b + $half_gate}] [expr {$pad_y + $half_gate}]
draw::rect poly $gate_low_b [expr {$pad_y - $pad_height}] $pad_b_n [expr {$pad_y + $pad_height}]
draw::poly_contact $pad_b_n $pad_y
draw::rect locali $b_n_wire $inner_li_bottom [expr {$b_n_wire + 2.0 * $li}] $p_li_top
draw::rect locali [expr {$pad_b_n - $li}] $pad_li_bottom [expr {$b_n_wire + 2.0 * $li}] $pad_li_top

# b_n on to MPASSBP: its pad beside B's, on a jumper along the fourth track
set b_n_riser [expr {$b_n_wire + $li}]
draw::rect poly [expr {$gate_pass_bp - $half_gate}] $pad_y \
    [expr {$gate_pass_bp + $half_gate}] [expr {$high_p_bottom - $poly_extension}]
draw::poly_contact $pad_pass_bp $pad_y
draw::rect locali [expr {$pad_pass_bp - $li}] $pad_li_bottom [expr {$pad_pass_bp + $li}] [expr {$fourth_track + $li}]
draw::jumper $fourth_track $b_n_riser $pad_pass_bp

# B: MNB's gate reaches MPB's gate and MPASSB's pad at pad level, under the b_n
# and C wires
draw::rect poly [expr {$gate_nb - $half_gate}] $inner_n_top [expr {$gate_nb + $half_gate}] [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_pb - $half_gate}] [expr {$pad_y - $half_gate}] [expr {$gate_pb + $half_gate}] $inverter_p_bottom
draw::rect poly $gate_nb [expr {$pad_y - $half_gate}] $gate_pass_b [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_pass_b - $half_gate}] $n_top [expr {$gate_pass_b + $half_gate}] $pad_y
draw::poly_contact $gate_pass_b $pad_y

# A: MNA's gate rises to a poly lane above MLOWA's pad that carries A from
# MPASSA, and meets A's pad at the edge, from which MPA's gate rises.
draw::rect poly [expr {$gate_na - $half_gate}] $inner_n_top [expr {$gate_na + $half_gate}] $lane_top
draw::poly_contact $contact_a $pad_y
draw::rect poly $gate_na [expr {$pad_y - $half_gate}] $contact_a [expr {$pad_y + $half_gate}]
draw::rect poly [expr {$gate_pa - $half_gate}] $pad_y [expr {$gate_pa + $half_gate}] $inverter_p_bottom
draw::rect poly [expr {$gate_pass_a - $half_gate}] $n_top [expr {$gate_pass_a + $half_gate}] $lane_top
draw::rect poly [expr {$gate_pass_a - $half_gate}] $lane_bottom [expr {$gate_na + $half_gate}] $lane_top

# a_n: MLOWA's pad, and a wire from it to both inverter drains
draw::rect poly [expr {$gate_low_a - $half_gate}] $n_top [expr {$gate_low_a + $half_gate}] $pad_y
draw::poly_contact $pad_a_n $pad_y
draw::rect locali $a_n_wire $inner_li_bottom [expr {$a_n_wire + 2.0 * $li}] $p_li_top
draw::rect locali [expr {$pad_a_n - $li}] $pad_li_bottom [expr {$a_n_wire + 2.0 * $li}] $pad_li_top

# abc: the pad at the edge rises to the fourth track, a bridge at MREST's
# drain spans the fourth and top tracks, and the pass network's riser
# reaches the top track.  The bridge takes its mcon on the top track only,
# and met1 runs down it to the fourth, because mcons on neighbouring tracks
# break mcon.2.
set abc_riser [expr {$abc_wire + $li}]
set met1_half [expr {[template::value $rules met1_width] / 2.0}]
set pad_end [expr {$li + [template::value $rules mcon_met1_end]}]
set cover [expr {[template::value $rules l1m1_pad_height] / 2.0}]
draw::rect locali [expr {$contact_abc - $li}] $pad_li_bottom $abc_right [expr {$fourth_track + $li}]
draw::rect locali [expr {$bc_left - $li}] [expr {$fourth_track - $li}] [expr {$bc_left + $li}] $p_li_top
draw::rect locali $abc_wire $n_li_bottom [expr {$abc_wire + 2.0 * $li}] [expr {$top_track + $li}]
draw::jumper $top_track $bc_left $abc_riser
draw::rect mcon [expr {$contact_abc - $li}] [expr {$fourth_track - $li}] $abc_right [expr {$fourth_track + $li}]
draw::rect metal1 [expr {$contact_abc - $pad_end}] [expr {$fourth_track - $cover}] \
    [expr {$contact_abc + $pad_end}] [expr {$fourth_track + $cover}]
draw::rect metal1 $contact_abc [expr {$fourth_track - $met1_half}] $bc_left [expr {$fourth_track + $met1_half}]
draw::rect metal1 [expr {$bc_left - $met1_half}] [expr {$fourth_track - $met1_half}] [expr {$bc_left + $met1_half}] $top_track

# bc: a wire from the b_n strip's contact past the midline, below the
# bridge, a jumper on the lowest track to MPASSB's contact, and a wire on to
# MPASSA's contact that rises to MPASSBP's.
set bc_top [expr {$fourth_track - $li - $li_space}]
draw::rect locali $bc_wire $n_li_bottom [expr {$bc_wire + 2.0 * $li}] $bc_top
draw::jumper $lowest_track $bc_left $bc_right
draw::rect locali [expr {$bc_right - $li}] $n_li_bottom [expr {$bc_pass + $li}] $n_li_top
draw::rect locali [expr {$bc_pass - $li}] $n_li_bottom [expr {$bc_pass + $li}] $p_li_top

# Supply contacts to the rails
foreach x [list $supply_out $supply_b $supply_a] {
    draw::rect locali [expr {$x - $li}] 0 [expr {$x + $li}] $n_li_top
}
draw::rect locali [expr {$supply_out - $li}] $output_li_bottom [expr {$supply_out + $li}] $height
draw::rect locali [expr {$source_pb - $li}] $p_li_bottom [expr {$source_pb + $li}] $height
draw::rect locali [expr {$supply_pa - $li}] $high_li_bottom [expr {$supply_pa + $li}] $height

# Labels and pins.  Each label crosses the midline, because a label wholly
# inside one half would leave the body pin there without its port.  C's pin
# ends below MPB's b_n contact, and its riser carries C over B's pin to
# MPASSBP's high contact.
set low [expr {$lowest_track - $li}]
set pin_top [expr {$fourth_track + $li}]
set high_li_top [expr {$high_contact + $licon + $li_end}]
draw::net_label abc_n locali $abc_n_wire $pad_li_bottom [expr {$abc_n_wire + 2.0 * $li}] $lane_top
draw::net_label bc locali $bc_wire $pad_li_bottom [expr {$bc_wire + 2.0 * $li}] $bc_top
draw::net_label b_n locali $b_n_wire $pad_li_bottom [expr {$b_n_wire + 2.0 * $li}] $lane_top
draw::net_label abc locali $abc_wire $pad_li_bottom [expr {$abc_wire + 2.0 * $li}] $lane_top
draw::net_label a_n locali $a_n_wire $pad_li_bottom [expr {$a_n_wire + 2.0 * $li}] $lane_top
draw::rect locali $a_left $pad_li_bottom [expr {$pin_a + $li}] $pad_li_top
draw::pin A locali [expr {$pin_a - $li}] $low [expr {$pin_a + $li}] $pin_top
draw::pin B locali [expr {min($gate_pass_b, $b_pin) - $li}] $pad_li_bottom [expr {max($gate_pass_b, $b_pin) + $li}] $pin_top
draw::rect locali [expr {$c_pin - $li}] $n_li_bottom [expr {$c_contact + $li}] $n_li_top
draw::rect locali $c_riser $pad_li_bottom [expr {$c_riser + 2.0 * $li}] $high_li_top
draw::rect locali $c_riser $high_li_bottom [expr {$c_pass_bp + $li}] $high_li_top
draw::pin C locali [expr {$c_pin - $li}] $n_li_bottom [expr {$c_pin + $li}] [expr {$third_track + $li}]
draw::pin X locali $x_wire $n_li_bottom $x_right $output_li_top
draw::rail_pins
