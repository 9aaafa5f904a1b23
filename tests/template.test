# Tests of the row template: derived numbers, window limits and bad tables.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/template.tcl

proc near {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}
proc rules_with {name value} {
    set rules $template::rules
    dict set rules $name $value
    return $rules
}
proc choices_with {name value} {
    set choices $template::choices
    dict set choices $name [list $value "test value"]
    return $choices
}

set T [template::table]

# Row and site
test row-height {seven met1 tracks of 0.34 um} {
    near [dict get $T height] [expr {7 * 0.34}]
} 1
test site {the li1 pitch} {
    list [dict get $T site_name] [near [dict get $T site_width] 0.46]
} {atpex7t 1}
test tracks {met1 tracks at 0.17 + 0.34 j} {
    dict get $T tracks
} {0.17 0.51 0.85 1.19 1.53 1.87 2.21}
test pin-tracks {five tracks clear the rails} {
    dict get $T pin_tracks
} {0.51 0.85 1.19 1.53 1.87}

# Rail window, by the hand calculation in doc/template.rst
test rail-window {0.26 to 0.48 um} {
    dict get $T rail_window
} {0.26 0.48}
test rail-window-recomputed {from via1, its enclosure, the M1M2_PR pad and m1.2} {
    set low [expr {0.15 + 2 * 0.055}]
    set high [expr {2 * (0.17 + 0.34 - 0.26 / 2 - 0.14)}]
    list [near [lindex [dict get $T rail_window] 0] $low] [near [lindex [dict get $T rail_window] 1] $high]
} {1 1}
test rail-width-low-end {0.26 um is accepted} {
    template::check_rail_width $template::rules 0.26
} 0.728
test rail-width-high-end {0.48 um is accepted} {
    template::check_rail_width $template::rules 0.48
} 1.344
test rail-width-below {0.255 um is rejected} -body {
    template::check_rail_width $template::rules 0.255
} -returnCodes error -result {template: rail width 0.255 um is outside the window 0.26 to 0.48 um}
test rail-width-above {0.485 um is rejected} -body {
    template::check_rail_width $template::rules 0.485
} -returnCodes error -result {template: rail width 0.485 um is outside the window 0.26 to 0.48 um}
test rail-chosen-outside {a chosen rail outside the window stops derive} -body {
    template::derive $template::rules [choices_with rail_width 0.50]
} -returnCodes error -match glob -result {*outside the window 0.26 to 0.48 um}
test rail-rotated-pad {0.42 um still leaves room for M1M2_PR_R} {
    dict get [template::derive $template::rules [choices_with rail_width 0.42]] rail_width
} 0.42
test rail-rotated-pad-past {0.425 um is inside the window but leaves no room for M1M2_PR_R} -body {
    template::derive $template::rules [choices_with rail_width 0.425]
} -returnCodes error -result {template: a 0.425 um rail leaves no room for M1M2_PR_R on the second track (at most 0.42 um)}
test rail-current {the chosen rail carries 2.8 mA/um} {
    near [dict get $T rail_capacity] [expr {0.40 * 2.8}]
} 1
test rail-current-budget {a budget above the rail's capacity stops derive} -body {
    template::derive $template::rules [choices_with rail_current 1.13]
} -returnCodes error -result {template: a 0.40 um rail carries 1.12 mA, less than the 1.13 mA budget}

# Tap pitch, by the hand calculation in doc/template.rst
test tap-pitch {32 sites, 14.72 um} {
    list [dict get $T tap_pitch_sites] [near [dict get $T tap_pitch] 14.72]
} {32 1}
test tap-pitch-recomputed {floor((15 - 0.46 / 2) / 0.46)} {
    expr {int(floor((15.0 - 0.23) / 0.46)) == [dict get $T tap_pitch_limit]}
} 1
test tap-pitch-too-long {33 sites is rejected} -body {
    template::check_tap_pitch $template::rules 1 33
} -returnCodes error -result {template: tap pitch of 33 sites is longer than the 32 sites that the latch-up distance allows}
test tap-pitch-chosen-too-long {a chosen pitch one site too long stops derive} -body {
    template::derive $template::rules [choices_with tap_pitch_sites 33]
} -returnCodes error -match glob -result {*33 sites is longer than the 32 sites*}
test tap-pitch-wider-tap {a two-site TAP shortens the limit} {
    template::tap_pitch_limit $template::rules 2
} 31
test tap-pitch-zero {a pitch of no sites is rejected} -body {
    template::check_tap_pitch $template::rules 1 0
} -returnCodes error -result {template: tap pitch of 0 sites is not a pitch}

# Vertical budget
test diffusion-edge {poly.2 / 2 + poly.8} {
    near [dict get $T vertical diff_edge] [expr {0.21 / 2 + 0.13}]
} 1
test ndiff-top {under the channel of a mid-row contact} {
    near [dict get $T vertical ndiff_top] [expr {1.375 - (0.19 + 0.17 + 0.11 + 0.125)}]
} 1
test ndiff-top-well-binds {the n-well spacing limits the nfet when it is the lower} {
    dict get [template::vertical [rules_with ndiff_to_nwell {0.5 "test value"}] 2.38] ndiff_top
} 0.69
test implant-edge {psdm enclosure below the well limit, on the 0.01 um grid} {
    list [near [dict get $T vertical implant_edge] 1.25] [near [dict get $T vertical pdiff_bottom] 1.375]
} {1 1}
test finger-limits {nfet with and without a mid-row contact, pfet} {
    list [dict get $T vertical nfet_max] [dict get $T vertical nfet_max_open] [dict get $T vertical pfet_max]
} {0.545 0.615 0.77}

# Column types, by the hand calculations in doc/template.rst
test column-shared {one contact in the channel} {
    dict get $T columns shared
} {channel 0.595 nfet_max 0.54 pfet_max 0.77 sites 0.9}
test column-split {second contact beside a broken diffusion} {
    set break [expr {2 * 0.19 + 0.17 + 2 * 0.04}]
    list [dict get $T columns split nfet_max] [dict get $T columns split pfet_max] \
        [expr {[dict get $T columns split sites] == round((0.42 + $break) / 0.46 * 10) / 10.0}]
} {0.54 0.77 1}
test column-crossed {three poly lanes share the channel, at the contacted pitch} {
    set channel [expr {2 * (0.075 + 0.15) + 0.15 + 2 * 0.21}]
    set pfet [expr {(2.145 - 0.235) - $channel - 0.42}]
    set sites [expr {round((0.15 + 2 * (0.05 + 0.085)) / 0.46 * 10) / 10.0}]
    list [near [dict get $T columns crossed channel] $channel] \
        [dict get $T columns crossed nfet_max] [near [dict get $T columns crossed pfet_max] $pfet] \
        [expr {[dict get $T columns crossed sites] == $sites}]
} {1 0.42 1 1}
test column-crossed-fits {a poly space of 0.235 um leaves exactly two 0.42 um devices} {
    set columns [template::column_types [rules_with poly_spacing {0.235 "test value"}] $template::choices \
        [dict get $T vertical]]
    list [dict get $columns crossed nfet_max] [dict get $columns crossed pfet_max]
} {0.42 0.42}
test column-no-room {a poly space of 0.24 um leaves no room for two 0.42 um devices} -body {
    template::column_types [rules_with poly_spacing {0.24 "test value"}] $template::choices \
        [dict get $T vertical]
} -returnCodes error -result {template: column type crossed leaves no room for two 0.42 um devices}

# Contacted pitch, by the hand calculation in doc/template.rst
test contacts {licon.11a and licon.5a with half a contact} {
    set contacts [dict get $T contacts]
    list [near [dict get $contacts gate_to_contact] [expr {0.05 + 0.17 / 2}]] \
        [near [dict get $contacts contacted_pitch] [expr {0.15 + 2 * 0.05 + 0.17}]] \
        [near [dict get $contacts strip_end] [expr {0.04 + 0.17 / 2}]]
} {1 1 1}
test contacts-at-the-rules {the derived spacings pass their own check} {
    template::check_contacts $template::rules 0.135 0.04 0.06
} {}
test contacts-too-close {a contact 0.049 um from the gate is refused} -body {
    template::check_contacts $template::rules 0.134 0.04 0.06
} -returnCodes error -result {template: diffusion contact to gate of 0.049 um is under licon.11a (0.05 um)}
test contacts-short-end {0.039 um of diffusion past a contact along the row is refused} -body {
    template::check_contacts $template::rules 0.135 0.039 0.06
} -returnCodes error -result {template: diffusion past a contact along the row of 0.039 um is under licon.5a (0.04 um)}
test contacts-short-side {0.059 um of diffusion past a contact along the gate is refused} -body {
    template::check_contacts $template::rules 0.135 0.04 0.059
} -returnCodes error -result {template: diffusion past a contact along the gate of 0.059 um is under licon.5c (0.06 um)}
test contacts-missing-rule {a rule missing from the table stops the derivation} -body {
    template::contacts [dict remove $template::rules licon_to_gate] 0.15
} -returnCodes error -result {template: entry 'licon_to_gate' is missing}

# Implants and wells
test implant-bands {nsdm to 0.91, psdm from 1.25, half a width past the edges} {
    list [dict get $T implants nsdm_top] [dict get $T implants psdm_bottom] [dict get $T implants overhang]
} {0.91 1.25 0.19}
test tap-boxes {one implant spacing from the bands} {
    list [dict get $T implants ptap_box] [dict get $T implants ntap_box]
} {{0.19 0.87} {1.29 2.19}}
test tap-box-too-small {an implant box that holds no tap is rejected} -body {
    template::implants [rules_with implant_width {0.60 "test value"}] [dict get $T vertical] 2.38
} -returnCodes error -match glob -result {template: the ptap implant box * holds no tap}
test nwell {midline to 0.045 um past the top edge} {
    list [dict get $T nwell_bottom] [dict get $T nwell_top] [dict get $T nwell_overhang]
} {1.19 2.425 0.045}

test nwell-overhang-ntap {the larger enclosure sets the overhang, ntap first} {
    set table [template::derive [rules_with nwell_over_ntap {0.2 "test value"}] $template::choices]
    dict get $table nwell_overhang
} 0.065
test nwell-overhang-pdiff {the larger enclosure sets the overhang, p diffusion first} {
    set table [template::derive [rules_with nwell_over_pdiff {0.2 "test value"}] $template::choices]
    dict get $table nwell_overhang
} 0.065

# Bad tables
test garbled-entry {a value that is not a number fails with its name} -body {
    source $root/tests/cases/rules_garbled.tcl
    template::derive [rules_with $garbled_entry $garbled_value] $template::choices
} -returnCodes error -result {template: entry 'licon_size' is not a number: '0.l7'}
test missing-entry {a missing entry fails with its name} -body {
    source $root/tests/cases/rules_missing.tcl
    template::derive [dict remove $template::rules $missing_entry] $template::choices
} -returnCodes error -result {template: entry 'met1_spacing' is missing}
test entry-without-source {an entry must carry its source} -body {
    template::derive [rules_with li_width 0.17] $template::choices
} -returnCodes error -result {template: entry 'li_width' must be {value source}}

cleanupTests
