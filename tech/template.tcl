# atpex7t row template: kit rule values and the numbers derived from them.
#
# Every generator, the site LEF writer and the block flow read this file, and
# no other file repeats one of its numbers.  Lengths are in um.  Each rule
# value carries the kit rule or tech LEF entry it is taken from.  The derived
# numbers are computed by template::derive, which stops with an error naming
# the entry when a value is missing, not a number, or outside its window.

namespace eval template {
    variable rules {
        met1_pitch        {0.34   "sky130hd tech LEF, met1 PITCH"}
        met1_offset       {0.17   "sky130hd tech LEF, met1 OFFSET"}
        li1_pitch         {0.46   "sky130hd tech LEF, li1 PITCH (vertical)"}
        li1_offset        {0.23   "sky130hd tech LEF, li1 OFFSET (vertical)"}
        met1_width        {0.14   "m1.1"}
        met1_spacing      {0.14   "m1.2"}
        mcon_met1_end     {0.06   "m1.5"}
        met1_current      {2.8    "sky130hd tech LEF, met1 DCCURRENTDENSITY AVERAGE (mA/um at 90 C)"}
        via1_width        {0.15   "via.1a"}
        via1_enclosure    {0.055  "via.4a"}
        m1m2_pad_height   {0.26   "sky130hd tech LEF, VIA M1M2_PR met1 pad"}
        m1m2_pad_rotated  {0.32   "sky130hd tech LEF, VIA M1M2_PR_R met1 pad"}
        l1m1_pad_height   {0.23   "sky130hd tech LEF, VIA L1M1_PR met1 pad"}
        poly_extension    {0.13   "poly.8"}
        poly_spacing      {0.21   "poly.2"}
        poly_width        {0.15   "poly.1a"}
        poly_to_diff      {0.075  "poly.4"}
        diff_spacing      {0.27   "difftap.3"}
        fet_min_width     {0.42   "difftap.2"}
        ndiff_to_nwell    {0.34   "difftap.9"}
        nwell_over_pdiff  {0.18   "difftap.8"}
        nwell_over_ntap   {0.18   "difftap.10"}
        licon_size        {0.17   "licon.1"}
        licon_to_gate     {0.05   "licon.11a, diffusion contact to gate inside areaid.standardc"}
        licon_diff_end    {0.04   "licon.5a, diffusion past a contact along the row inside areaid.standardc"}
        licon_diff_side   {0.06   "licon.5c, diffusion past a contact along the gate"}
        polycon_to_ndiff  {0.19   "licon.14"}
        polycon_to_psdm   {0.11   "licon.9"}
        psdm_over_pdiff   {0.125  "psd.5a"}
        polycon_poly_end  {0.08   "licon.8a"}
        tap_licon_end     {0.12   "licon.7"}
        li_width          {0.17   "li.1"}
        li_spacing        {0.17   "li.3"}
        li_licon_end      {0.08   "li.5"}
        implant_width     {0.38   "nsd.1, psd.1"}
        tap_distance      {15.0   "LU.2, LU.3 and the sign-off limit tap_distance_um"}
        manufacturing_grid {0.005 "sky130hd tech LEF, MANUFACTURINGGRID"}
        hint_grid         {0.01   "Magic holds mask-hint (implant) rectangles in lambda"}
        npc_spacing       {0.27   "npc.2"}
        npc_over_polycon  {0.10   "Magic's npc, grown 0.1 around each poly contact"}
    }

    # Design choices, each inside the window that derive checks.
    variable choices {
        tracks            {7      "met1 tracks in a row"}
        rail_width        {0.40   "met1 rail width"}
        tap_sites         {1      "TAP width in sites"}
        tap_pitch_sites   {32     "sites from one TAP to the next, staggered rows"}
        rail_current      {0.5    "largest average current of one rail segment between straps (mA)"}
        gate_length       {0.15   "nfet_01v8 and pfet_01v8_hvt gate length"}
    }
}

# Value of one entry, checked to be a number.
proc template::value {table name} {
    if {![dict exists $table $name]} {
        error "template: entry '$name' is missing"
    }
    set entry [dict get $table $name]
    set number [lindex $entry 0]
    if {![string is double -strict $number]} {
        error "template: entry '$name' is not a number: '$number'"
    }
    if {[llength $entry] != 2} {
        error "template: entry '$name' must be {value source}"
    }
    return $number
}

# Round down and up on a grid, with a tolerance for binary fractions.
proc template::floor_to {x grid} {
    return [expr {floor($x / $grid + 1e-9) * $grid}]
}
proc template::ceil_to {x grid} {
    return [expr {ceil($x / $grid - 1e-9) * $grid}]
}
proc template::round3 {x} {
    return [expr {round($x * 1000.0) / 1000.0}]
}

# Rail width window from the PDN via below and the second track's via above.
proc template::rail_window {rules} {
    set pitch [value $rules met1_pitch]
    set offset [value $rules met1_offset]
    set second [expr {$offset + $pitch}]
    set pad [value $rules m1m2_pad_height]
    set spacing [value $rules met1_spacing]
    set high [expr {2.0 * ($second - $pad / 2.0 - $spacing)}]
    set low [expr {[value $rules via1_width] + 2.0 * [value $rules via1_enclosure]}]
    return [list [round3 $low] [round3 $high]]
}

proc template::check_rail_width {rules width} {
    lassign [rail_window $rules] low high
    if {$width < $low - 1e-9 || $width > $high + 1e-9} {
        error "template: rail width $width um is outside the window $low to $high um"
    }
    set capacity [expr {$width * [value $rules met1_current]}]
    return [round3 $capacity]
}

# Widest rail that leaves the rotated M1M2_PR_R pad legal on the second track.
proc template::rail_rotated_limit {rules} {
    set second [expr {[value $rules met1_offset] + [value $rules met1_pitch]}]
    set pad [value $rules m1m2_pad_rotated]
    return [round3 [expr {2.0 * ($second - $pad / 2.0 - [value $rules met1_spacing])}]]
}

# Longest tap pitch in sites that keeps every diffusion within reach of a tap.
# In the first and last rows only the row's own taps serve, so the farthest
# diffusion lies one pitch from a TAP centre and must stay within the
# latch-up distance of the TAP's far edge.
proc template::tap_pitch_limit {rules tap_sites} {
    set site [value $rules li1_pitch]
    set reach [expr {[value $rules tap_distance] - $tap_sites * $site / 2.0}]
    return [expr {int(floor($reach / $site + 1e-9))}]
}

proc template::check_tap_pitch {rules tap_sites sites} {
    set limit [tap_pitch_limit $rules $tap_sites]
    if {$sites > $limit} {
        error "template: tap pitch of $sites sites is longer than the $limit sites that the latch-up distance allows"
    }
    if {$sites < 1} {
        error "template: tap pitch of $sites sites is not a pitch"
    }
    return $limit
}

# Vertical budget of one row: diffusion edges and finger limits.
proc template::vertical {rules height} {
    set midline [expr {$height / 2.0}]
    set poly_end [expr {[value $rules poly_spacing] / 2.0}]
    set diff_edge [expr {$poly_end + [value $rules poly_extension]}]
    set ndiff_top_well [expr {$midline - [value $rules ndiff_to_nwell]}]
    set pdiff_well [expr {$midline + [value $rules nwell_over_pdiff]}]
    set pdiff_top [expr {$height - $diff_edge}]

    # The implant edge lies on Magic's lambda grid, a psdm enclosure below
    # the p diffusion, and the poly contact keeps licon.9 to it.
    set psdm [value $rules psdm_over_pdiff]
    set implant_edge [ceil_to [expr {$pdiff_well - $psdm}] [value $rules hint_grid]]
    set pdiff_bottom [expr {$implant_edge + $psdm}]
    set to_pdiff [expr {[value $rules polycon_to_psdm] + $psdm}]
    set channel [expr {[value $rules polycon_to_ndiff] + [value $rules licon_size] + $to_pdiff}]
    set ndiff_top [expr {min($ndiff_top_well, $pdiff_bottom - $channel)}]
    return [dict create \
        midline [round3 $midline] \
        poly_end [round3 $poly_end] \
        diff_edge [round3 $diff_edge] \
        ndiff_bottom [round3 $diff_edge] \
        ndiff_top [round3 $ndiff_top] \
        ndiff_top_open [round3 $ndiff_top_well] \
        pdiff_bottom [round3 $pdiff_bottom] \
        implant_edge [round3 $implant_edge] \
        pdiff_top [round3 $pdiff_top] \
        channel [round3 $channel] \
        nfet_max [round3 [expr {$ndiff_top - $diff_edge}]] \
        nfet_max_open [round3 [expr {$ndiff_top_well - $diff_edge}]] \
        pfet_max [round3 [expr {$pdiff_top - $pdiff_bottom}]]]
}

# Implant bands of logic cells and the implant boxes of TAP.  Bands run
# past the row edges by half an implant width, so that a strip of half a
# width inside the edge makes a whole one even in a lone row, and flipped
# rows overlap on the same implant.  Between the bands a gap is left, one
# implant spacing high against TAP's boxes, so that no implant meets
# another only at a corner.
proc template::implants {rules vertical height} {
    set grid [value $rules hint_grid]
    set width [value $rules implant_width]
    set enclosure [value $rules psdm_over_pdiff]
    set overhang [expr {$width / 2.0}]
    set nsdm_top [ceil_to [expr {[dict get $vertical ndiff_top] + $enclosure}] $grid]
    set psdm_bottom [dict get $vertical implant_edge]
    set ptap_box [list $overhang [expr {$psdm_bottom - $width}]]
    set ntap_box [list [expr {$nsdm_top + $width}] [expr {$height - $overhang}]]
    set tap [expr {[value $rules licon_size] + 2.0 * [value $rules tap_licon_end]}]
    foreach box [list $ptap_box $ntap_box] name {ptap ntap} {
        if {[lindex $box 1] - [lindex $box 0] < $tap + 2.0 * $enclosure - 1e-9} {
            error "template: the $name implant box $box holds no tap"
        }
    }
    return [dict create \
        overhang [round3 $overhang] \
        nsdm_top [round3 $nsdm_top] \
        psdm_bottom [round3 $psdm_bottom] \
        ptap_box [lmap v $ptap_box {round3 $v}] \
        ntap_box [lmap v $ntap_box {round3 $v}] \
        ptap [list [round3 [expr {[lindex $ptap_box 0] + $enclosure}]] \
                  [round3 [expr {[lindex $ptap_box 0] + $enclosure + $tap}]]] \
        ntap [list [round3 [expr {[lindex $ntap_box 1] - $enclosure - $tap}]] \
                  [round3 [expr {[lindex $ntap_box 1] - $enclosure}]]]]
}

# Contacted gate pitch and strip end from the standard-cell contact rules:
# the gate edge to a diffusion contact's centre, one gate with a shared
# contact on each side, and the diffusion past a strip's last contact centre.
proc template::contacts {rules gate} {
    set half [expr {[value $rules licon_size] / 2.0}]
    set to_contact [expr {[value $rules licon_to_gate] + $half}]
    return [dict create \
        gate_to_contact [round3 $to_contact] \
        contacted_pitch [round3 [expr {$gate + 2.0 * $to_contact}]] \
        strip_end [round3 [expr {[value $rules licon_diff_end] + $half}]]]
}

# Contact spacings that a device generator is set to, checked against the
# rules: gate edge to contact centre, diffusion past a contact along the row
# and along the gate.
proc template::check_contacts {rules to_contact end side} {
    set half [expr {[value $rules licon_size] / 2.0}]
    set checks [list \
        licon.11a [expr {$to_contact - $half}] [value $rules licon_to_gate] "diffusion contact to gate" \
        licon.5a $end [value $rules licon_diff_end] "diffusion past a contact along the row" \
        licon.5c $side [value $rules licon_diff_side] "diffusion past a contact along the gate"]
    foreach {rule value least what} $checks {
        if {$value < $least - 1e-9} {
            error "template: $what of [round3 $value] um is under $rule ($least um)"
        }
    }
}

# Column types: the mid-row channel that each gate idiom needs, the device
# limits that follow and the width of one column in sites.  Shared columns
# are drawn in INV_1 and PTNAND2_1 and the crossed pair in layout/tgmux.tcl.  The
# split column is still an estimate.
proc template::column_types {rules choices vertical} {
    set site [value $rules li1_pitch]
    set gate [value $choices gate_length]
    set to_ndiff [value $rules polycon_to_ndiff]
    set span [expr {[dict get $vertical pdiff_top] - [dict get $vertical ndiff_bottom]}]
    set fet_min [value $rules fet_min_width]
    set pfet_cap [expr {[dict get $vertical pdiff_top] - [dict get $vertical pdiff_bottom]}]

    # Contacted gate pitch: one gate and one shared diffusion contact
    set pitch [dict get [contacts $rules $gate] contacted_pitch]

    # Shared gate: one contact in the channel.
    set shared_channel [dict get $vertical channel]

    # Crossed pair: no contact in the channel.  The two gates that leave the
    # pair run out on poly lanes along the diffusions, and the lane that
    # joins the other two runs between them.
    set crossed_channel [expr {2.0 * [value $rules poly_to_diff] + 3.0 * [value $rules poly_width] \
                                   + 2.0 * [value $rules poly_spacing]}]

    # Split gate: the second contact sits beside the diffusion, which is
    # broken around it.
    set break [expr {2.0 * ($to_ndiff + [dict get [contacts $rules $gate] strip_end])}]

    set result [dict create]
    foreach {type channel extra} [list shared $shared_channel 0.0 \
                                      split $shared_channel $break \
                                      crossed $crossed_channel 0.0] {
        set total [expr {$span - $channel}]
        set pfet [expr {min($pfet_cap, $total - $fet_min)}]
        set nfet [expr {min([dict get $vertical nfet_max], $total - $pfet)}]
        if {$nfet < $fet_min - 1e-9 || $pfet < $fet_min - 1e-9} {
            error "template: column type $type leaves no room for two $fet_min um devices"
        }
        set width [expr {($pitch + $extra) / $site}]
        dict set result $type [dict create \
            channel [round3 $channel] \
            nfet_max [round3 [floor_to $nfet 0.01]] \
            pfet_max [round3 [floor_to $pfet 0.01]] \
            sites [expr {round($width * 10.0) / 10.0}]]
    }
    return $result
}

# Every derived number of the row, checked against its window.
proc template::derive {rules choices} {
    set grid [value $rules manufacturing_grid]
    set tracks [value $choices tracks]
    set height [round3 [expr {$tracks * [value $rules met1_pitch]}]]
    set site [value $rules li1_pitch]

    set rail [value $choices rail_width]
    set capacity [check_rail_width $rules $rail]
    set rotated [rail_rotated_limit $rules]
    if {$rail > $rotated + 1e-9} {
        error "template: a $rail um rail leaves no room for M1M2_PR_R on the second track (at most $rotated um)"
    }
    set budget [value $choices rail_current]
    if {$capacity < $budget} {
        error "template: a $rail um rail carries $capacity mA, less than the $budget mA budget"
    }
    set tap_sites [value $choices tap_sites]
    set tap_pitch [value $choices tap_pitch_sites]
    set tap_limit [check_tap_pitch $rules $tap_sites $tap_pitch]

    set vertical [vertical $rules $height]

    # Met1 tracks, and the ones a pin can reach past the rails.
    set tracks_y {}
    for {set j 0} {$j < $tracks} {incr j} {
        lappend tracks_y [round3 [expr {[value $rules met1_offset] + $j * [value $rules met1_pitch]}]]
    }
    set half [expr {$rail / 2.0}]
    set pad [value $rules l1m1_pad_height]
    set spacing [value $rules met1_spacing]
    set pin_tracks {}
    foreach y $tracks_y {
        if {$y - $pad / 2.0 >= $half + $spacing - 1e-9 && $y + $pad / 2.0 <= $height - $half - $spacing + 1e-9} {
            lappend pin_tracks $y
        }
    }

    # Li1 rails, and how close a contact's li1 may come to them.
    set li_rail_half [expr {[value $rules li_width] / 2.0}]
    set li_limit [expr {$li_rail_half + [value $rules li_spacing]}]

    # N-well past the top and side edges, far enough to enclose a tap or
    # p diffusion that keeps only half the diffusion spacing to the edge.
    set min_gap [expr {[value $rules diff_spacing] / 2.0}]
    set enclosure [expr {max([value $rules nwell_over_ntap], [value $rules nwell_over_pdiff])}]
    set nwell_ext [expr {max(0.0, $enclosure - $min_gap)}]

    set derived [dict create \
        height $height \
        site_width $site \
        site_name atpex7t \
        grid $grid \
        tracks $tracks_y \
        pin_tracks $pin_tracks \
        li_tracks_offset [value $rules li1_offset] \
        rail_width $rail \
        rail_window [rail_window $rules] \
        rail_capacity $capacity \
        li_rail_half [round3 $li_rail_half] \
        li_rail_limit [round3 $li_limit] \
        mcon_pitch [value $rules li1_pitch] \
        tap_sites $tap_sites \
        tap_pitch_sites $tap_pitch \
        tap_pitch_limit $tap_limit \
        tap_pitch [round3 [expr {$tap_pitch * $site}]] \
        implants [implants $rules $vertical $height] \
        cell_diff_gap [round3 $min_gap] \
        polycon_edge_gap [round3 [expr {[value $rules npc_spacing] / 2.0 + [value $rules npc_over_polycon]}]] \
        nwell_bottom [dict get $vertical midline] \
        nwell_top [round3 [expr {$height + $nwell_ext}]] \
        nwell_overhang [round3 $nwell_ext] \
        implant_edge [dict get $vertical implant_edge] \
        midline [dict get $vertical midline] \
        gate_length [value $choices gate_length] \
        vertical $vertical \
        contacts [contacts $rules [value $choices gate_length]] \
        columns [column_types $rules $choices $vertical]]
    return $derived
}

# The table as the generators see it, from the rules and choices above.
proc template::table {} {
    variable rules
    variable choices
    return [derive $rules $choices]
}
