# Tests of the cell table against the hand-written schematics and generators.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/cells/cells.tcl

# Ports of a CDL subcircuit, in order.
proc cdl_ports {file name} {
    set in [open $file]
    set text [read $in]
    close $in
    if {![regexp -line -nocase "^\\.SUBCKT\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "$file has no .SUBCKT $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Input pins of a subcircuit that reach a transistor's source or drain.
proc cdl_diffusion_inputs {file name inputs} {
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set inside 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.SUBCKT$} [lindex $words 0]]} {
            set inside [expr {[lindex $words 1] eq $name}]
        } elseif {[regexp -nocase {^\.ENDS} [lindex $words 0]]} {
            set inside 0
        } elseif {$inside && [string match -nocase M* [lindex $words 0]]} {
            if {[llength $words] < 6} {
                error "$file: cannot read the device line '$line'"
            }
            foreach net [list [lindex $words 1] [lindex $words 3]] {
                if {$net in $inputs && $net ni $found} {
                    lappend found $net
                }
            }
        }
    }
    return [lsort $found]
}

# Inputs of a table entry, and its pass inputs
proc entry_inputs {entry} {
    set inputs {}
    foreach {pin direction} [dict get $entry pins] {
        if {$direction eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}
proc entry_passes {entry} {
    if {[dict exists $entry pass]} {
        return [lsort [dict get $entry pass]]
    }
    return {}
}

foreach name [dict keys $cells] {
    set entry [dict get $cells $name]
    test $name-files "$name has a schematic and a generator" {
        list [file exists $root/cells/$name/$name.cdl] [file exists $root/cells/$name/$name.tcl]
    } {1 1}
    test $name-ports "$name's schematic ports follow the table" {
        expr {[cdl_ports $root/cells/$name/$name.cdl $name] eq [dict get $entry ports]}
    } 1
    test $name-pins "$name's signal pins are ports" {
        set missing {}
        foreach {pin direction} [dict get $entry pins] {
            if {$pin ni [dict get $entry ports]} {
                lappend missing $pin
            }
        }
        set missing
    } {}
    test $name-pass "$name's pass inputs are the inputs on a diffusion in its schematic" {
        expr {[cdl_diffusion_inputs $root/cells/$name/$name.cdl $name [entry_inputs $entry]] eq [entry_passes $entry]}
    } 1
}

test pass-undeclared {an input on a diffusion that the table does not list as a pass input fails} -body {
    set entry {pins {A input B input Y output}}
    list [cdl_diffusion_inputs $root/tests/cases/pass_undeclared.cdl PASSNAND [entry_inputs $entry]] [entry_passes $entry]
} -result {B {}}

test pass-garbled-device {a device line with too few nets fails} -body {
    cdl_diffusion_inputs $root/tests/cases/device_garbled.cdl INV_1 {A}
} -returnCodes error -match glob -result {*cannot read the device line 'MN Y A VGND'}

test cdl-no-subckt {a schematic without the subcircuit fails} -body {
    cdl_ports $root/tests/cases/no_subckt.cdl INV_1
} -returnCodes error -match glob -result {*has no .SUBCKT INV_1}

cleanupTests
