# Magic drawing procedures shared by every cell generator.
#
# A generator calls draw::begin, places devices with draw::fet, wires them
# with draw::rect and the contact procedures, names its pins with draw::pin
# and ends with draw::finish.  Coordinates are in um from the cell's lower
# left corner.  Row geometry (rails, wells, implants, marker) comes from the
# template table alone.

namespace eval draw {
    variable T
    variable cell
    variable width
    variable kind
    variable serial 0
    variable lambda 1.0
    variable origin 0.0
}

# Magic's internal units per um, read back from the box, because Magic
# rescales its internal grid when a generator or a finer value needs it.
proc draw::scale {} {
    box values 0um 0um 1um 1um
    return [lindex [box values] 2]
}

proc draw::box_um {x1 y1 x2 y2} {
    variable origin
    set x1 [expr {$x1 + $origin}]
    set x2 [expr {$x2 + $origin}]
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format "%.4fum" $v}]
}

# Run a script in the caller with every x shifted by `x`, so that a part
# drawn in its own coordinates can stand anywhere in the cell.
proc draw::at {x script} {
    variable origin
    set saved $origin
    set origin [expr {$saved + $x}]
    try {
        uplevel 1 $script
    } finally {
        set origin $saved
    }
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Start a cell of the given width in sites.  Kind is logic, tap or fill.
proc draw::begin {name sites cell_kind} {
    variable T
    variable cell $name
    variable width [expr {$sites * [dict get $T site_width]}]
    variable kind $cell_kind
    variable serial 0

    load $name -silent
    select top cell
    erase

    rails
}

# Met1 rails centred on the top and bottom edges, li1 under them, mcon between.
proc draw::rails {} {
    variable T
    variable width
    set height [dict get $T height]
    set half [expr {[dict get $T rail_width] / 2.0}]
    set li_half [dict get $T li_rail_half]
    foreach y [list 0.0 $height] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        set pitch [dict get $T mcon_pitch]
        for {set x [dict get $T li_tracks_offset]} {$x < $width} {set x [expr {$x + $pitch}]} {
            rect mcon [expr {$x - $li_half}] [expr {$y - $li_half}] \
                [expr {$x + $li_half}] [expr {$y + $li_half}]
        }
    }
}

# N-well over the upper half and past the top and side edges, p-well below.
# The pfet generator draws a well of its own, which is erased first.
proc draw::wells {} {
    variable T
    variable width
    set height [dict get $T height]
    box_um -$height -$height [expr {$width + $height}] [expr {2.0 * $height}]
    erase nwell
    erase pwell
    set overhang [dict get $T nwell_overhang]
    rect nwell -$overhang [dict get $T nwell_bottom] [expr {$width + $overhang}] [dict get $T nwell_top]
    rect pwell 0 0 $width [dict get $T nwell_bottom]
}

# Implant bands (or TAP's boxes), hvtp and the standard-cell marker as
# Magic mask hints, and the abutment box.
proc draw::markers {} {
    variable T
    variable width
    variable kind
    set height [dict get $T height]
    set implants [dict get $T implants]
    set overhang [dict get $implants overhang]
    set bottom [expr {-$overhang}]
    set top [expr {$height + $overhang}]
    box_property FIXED_BBOX [internal 0 0 $width $height]
    if {$kind eq "tap"} {
        lassign [dict get $implants ptap_box] p1 p2
        lassign [dict get $implants ntap_box] n1 n2
        box_property MASKHINTS_NSDM [concat [internal 0 $bottom $width $p1] [internal 0 $n1 $width $n2]]
        box_property MASKHINTS_PSDM [concat [internal 0 $p1 $width $p2] [internal 0 $n2 $width $top]]
    } else {
        box_property MASKHINTS_NSDM [internal 0 $bottom $width [dict get $implants nsdm_top]]
        box_property MASKHINTS_PSDM [internal 0 [dict get $implants psdm_bottom] $width $top]
    }
    box_property MASKHINTS_HVTP [internal 0 [dict get $T midline] $width $height]
    box_property MASKHINTS_STDCELL [internal 0 0 $width $height]
}

# One transistor from Magic's sky130 generator, centred at (x, y), of the
# template's gate length unless a length is given.  Contacts are trimmed to
# the height given, so that their li1 keeps its spacing to the li1 rails.
# The instance is flattened into the cell.
proc draw::fet {device w x y contact_height {length ""}} {
    variable T
    variable serial
    variable origin
    if {$length eq ""} {
        set length [dict get $T gate_length]
    }
    set x [expr {$x + $origin}]
    set rules $template::rules
    set full [expr {$w - 2.0 * [template::value $rules licon_diff_end]}]
    set tallest [expr {$w - 2.0 * [template::value $rules licon_diff_side]}]
    set cover [expr {100.0 * min($contact_height, $tallest) / $full}]
    set name "fet[incr serial]"
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name \
        w $w l $length nf 1 m 1 guard 0 topc 0 botc 0 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0 diffcov $cover
    set scale [scale]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 / $scale}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 / $scale}]
    move e [format "%.4fum" $dx]
    move n [format "%.4fum" $dy]
    select cell $name
    flatten -doinplace
    select clear
    return $name
}

# Set Magic's device generator to the template's standard-cell contact
# rules.  Its surround acts on all four sides of a contact, so draw::fet
# trims contacts to keep licon.5c along the gate, and the diffusion's
# extension past the gate must end where the end contact's surround ends.
proc draw::device_rules {} {
    variable T
    set rules $template::rules
    set to_contact [dict get $T contacts gate_to_contact]
    set end [template::value $rules licon_diff_end]
    template::check_contacts $rules $to_contact $end [template::value $rules licon_diff_side]
    dict set sky130::ruleset gate_to_diffcont $to_contact
    dict set sky130::ruleset diff_surround $end
    dict set sky130::ruleset diff_extension [expr {$to_contact + [dict get $T contacts strip_end]}]
}

# Distance from a gate centre to its source and drain contact centres.
proc draw::contact_offset {} {
    variable T
    return [expr {[dict get $T gate_length] / 2.0 + [dict get $T contacts gate_to_contact]}]
}

# Tallest contact whose li1 keeps its spacing to the li1 rail, for a device
# centred at y in the lower (n) or upper (p) half.
proc draw::contact_height {half y} {
    variable T
    set reach [expr {[dict get $T li_rail_limit] + [template::value $template::rules li_licon_end]}]
    if {$half eq "n"} {
        return [expr {2.0 * ($y - $reach)}]
    }
    return [expr {2.0 * ([dict get $T height] - $reach - $y)}]
}

# X of li1 track k.
proc draw::track {k} {
    variable T
    return [expr {[dict get $T li_tracks_offset] + $k * [dict get $T site_width]}]
}

# Index of the first li1 track at or right of x, and that track's x.
proc draw::track_index {x} {
    variable T
    return [expr {int(ceil(($x - [track 0]) / [dict get $T site_width] - 1e-6))}]
}
proc draw::track_right {x} {
    return [track [track_index $x]]
}

# X of the last li1 track at or left of x.
proc draw::track_left {x} {
    variable T
    return [track [expr {int(floor(($x - [track 0]) / [dict get $T site_width] + 1e-6))}]]
}

# Width in sites of a cell whose last diffusion contact is centred at x.
proc draw::sites_past {x} {
    variable T
    set diff_end [dict get $T contacts strip_end]
    return [expr {int(ceil(($x + $diff_end + [dict get $T cell_diff_gap]) / [dict get $T site_width] - 1e-6))}]
}

# Half width and half height of the poly pad that draw::poly_contact draws.
proc draw::pad_half {} {
    set rules $template::rules
    set half [expr {[template::value $rules licon_size] / 2.0}]
    set side 0.05
    return [list [expr {$half + $side}] [expr {$half + [template::value $rules polycon_poly_end]}]]
}

# Poly contact centred at (x, y) with its poly pad, taller than wide.
proc draw::poly_contact {x y} {
    set half [expr {[template::value $template::rules licon_size] / 2.0}]
    lassign [pad_half] width height
    rect poly [expr {$x - $width}] [expr {$y - $height}] [expr {$x + $width}] [expr {$y + $height}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Remove the diffusion contact that draw::fet drew in column x, with its
# li1, and fill the diffusion from y1 to y2 again.  Type is ndiff or pdiff.
# A source joined to a neighbour's contact by diffusion needs none of its own.
proc draw::drop_contact {type x y1 y2} {
    set rules $template::rules
    set half [expr {[template::value $rules licon_size] / 2.0}]
    set end [template::value $rules li_licon_end]
    box_um [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] [expr {$y2 + $end}]
    erase [dict get {ndiff ndc pdiff pdc} $type]
    erase locali
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A diffusion contact in column x from y1 to y2 with its li1, in place of
# one that draw::drop_contact removed.  Type is ndiff or pdiff.
proc draw::diff_contact {type x y1 y2} {
    set rules $template::rules
    set half [expr {[template::value $rules licon_size] / 2.0}]
    set end [template::value $rules li_licon_end]
    rect [dict get {ndiff ndc pdiff pdc} $type] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect locali [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] [expr {$y2 + $end}]
}

# A met1 jumper on the met1 track at y, from an mcon at x1 to one at x2.
# Each mcon gets a pad as tall as the L1M1_PR pad and long enough for m1.5,
# and a wire of the least met1 width (m1.1) joins them, so that the router
# keeps its vias on the neighbouring tracks.
proc draw::jumper {y x1 x2} {
    set rules $template::rules
    set half [expr {[template::value $rules li_width] / 2.0}]
    set cover [expr {[template::value $rules l1m1_pad_height] / 2.0}]
    set end [expr {$half + [template::value $rules mcon_met1_end]}]
    set wire [expr {[template::value $rules met1_width] / 2.0}]
    foreach x [list $x1 $x2] {
        rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect metal1 [expr {$x - $end}] [expr {$y - $cover}] [expr {$x + $end}] [expr {$y + $cover}]
    }
    rect metal1 $x1 [expr {$y - $wire}] $x2 [expr {$y + $wire}]
}

# A tap diffusion centred on x with its contact and li1 to the nearer rail.
# Type is psd (ptap on VGND) or nsd (ntap on VPWR).
proc draw::tap {type x} {
    variable T
    set rules $template::rules
    set licon [template::value $rules licon_size]
    set half [expr {$licon / 2.0}]
    set end [template::value $rules tap_licon_end]
    set li_end [template::value $rules li_licon_end]
    set height [dict get $T height]
    set left [dict get $T cell_diff_gap]
    set right [expr {$draw::width - $left}]
    set tall [expr {$licon + 2.0 * $end}]
    if {$type eq "psd"} {
        set y1 [lindex [dict get $T implants ptap] 0]
        set contact psc
        set li_y1 0.0
        set li_y2 [expr {$y1 + $end + $licon + $li_end}]
    } else {
        set y1 [lindex [dict get $T implants ntap] 0]
        set contact nsc
        set li_y1 [expr {$y1 + $end - $li_end}]
        set li_y2 $height
    }
    set y2 [expr {$y1 + $tall}]
    rect $type $left $y1 $right $y2
    rect $contact [expr {$x - $half}] [expr {$y1 + $end}] [expr {$x + $half}] [expr {$y1 + $end + $licon}]
    rect locali [expr {$x - $half}] $li_y1 [expr {$x + $half}] $li_y2
}

# A plain label, so that extraction names an inner node after it.
proc draw::net_label {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
}

# A port label over the given rectangle.  Magic makes the port from the one
# label wholly inside the box, so no other label may lie wholly inside it.
proc draw::port_label {name layer x1 y1 x2 y2 direction use} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $direction
    port use $use
}

# A signal pin drawn on the given layer, with its direction from the cell table.
proc draw::pin {name layer x1 y1 x2 y2} {
    variable cell
    set pins [dict get $::cells $cell pins]
    if {![dict exists $pins $name]} {
        error "draw: $name is not a pin of $cell in the cell table"
    }
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2 [dict get $pins $name] signal
}

# Body pins: VPB on the n-well, VNB on the p-well.
proc draw::body_pins {} {
    variable T
    variable width
    set mid [dict get $T nwell_bottom]
    set height [dict get $T height]
    port_label VPB nwell 0 $mid $width $height inout power
    port_label VNB pwell 0 0 $width $mid inout ground
}

# Rail pins over the whole rail.
proc draw::rail_pins {} {
    variable T
    variable width
    set height [dict get $T height]
    set half [expr {[dict get $T rail_width] / 2.0}]
    port_label VGND metal1 0 [expr {-$half}] $width $half inout ground
    port_label VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power
}

# Set a property that holds coordinates.  Magic reads such values in lambda
# and keeps them in internal units.  The factor is read back from
# FIXED_BBOX, which is set first, because mask hints read back empty.
proc draw::box_property {name values} {
    variable lambda
    if {$name eq "FIXED_BBOX"} {
        property $name $values
        set lambda [expr {[lindex [property $name] 2] / double([lindex $values 2])}]
    }
    property $name [lmap v $values {expr {round($v / $lambda)}}]
    if {$name eq "FIXED_BBOX" && [property $name] ne $values} {
        error "draw: $name is [property $name], not $values"
    }
}

# Internal coordinates of a rectangle given in um.
proc draw::internal {x1 y1 x2 y2} {
    set scale [scale]
    return [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * $scale)}}]
}

# Draw the wells and body pins, order the ports as the cell table lists
# them, then write the views.
proc draw::finish {ports mag_dir gds_dir lef_dir} {
    variable cell
    wells
    if {"VPB" in $ports} {
        body_pins
    }
    set index 1
    foreach name $ports {
        port $name index $index
        incr index
    }
    select top cell
    markers
    property LEFclass CORE
    property LEFsite [dict get $draw::T site_name]
    property LEFsymmetry "X Y"
    # Saving under a path renames the cell in Magic, so save from its folder.
    set here [pwd]
    cd $mag_dir
    save $cell
    cd $here
    gds write [file normalize $gds_dir]/$cell.gds
    set lef [file normalize $lef_dir]/$cell.lef
    lef write $lef

    # Name the generator in the LEF's first line.
    set in [open $lef]
    set text [read $in]
    close $in
    set out [open $lef w]
    puts -nonewline $out "# Generated by layout/build.tcl (Magic lef write) from cells/$cell/$cell.tcl; do not edit.\n$text"
    close $out
}
