# Build one cell in Magic: run its generator and write the .mag, GDS and LEF.
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#            layout/build.tcl CELL BUILD_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
lassign [lrange $argv end-1 end] cell build
if {$cell eq "" || $build eq ""} {
    puts stderr "build.tcl: usage: build.tcl CELL BUILD_DIR"
    exit 2
}

if {[catch {
    source $root/tech/template.tcl
    source $root/cells/cells.tcl
    source $root/layout/draw.tcl
    source $root/layout/tgmux.tcl
    set draw::T [template::table]
    set T $draw::T
    draw::device_rules
    if {![dict exists $cells $cell]} {
        error "build.tcl: $cell is not in the cell table"
    }
    set entry [dict get $cells $cell]
    set generator $root/cells/$cell/$cell.tcl
    if {![file exists $generator]} {
        error "build.tcl: no generator $generator"
    }
    foreach dir {mag gds lef} {
        file mkdir $build/$dir
    }
    source $generator
    draw::finish [dict get $entry ports] $build/mag $build/gds $build/lef
} message]} {
    puts stderr "build.tcl: $cell: $message"
    exit 1
}
exit 0
