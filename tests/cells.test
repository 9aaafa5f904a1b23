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
}

test cdl-no-subckt {a schematic without the subcircuit fails} -body {
    cdl_ports $root/tests/cases/no_subckt.cdl INV_1
} -returnCodes error -match glob -result {*has no .SUBCKT INV_1}

cleanupTests
