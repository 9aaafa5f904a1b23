# Count the router's access points on each signal pin of a cell LEF.
#
# An access point is a crossing of an li1 track (x = 0.23 + 0.46 k) with a
# met1 track between the rails where a whole L1M1 via landing (0.17 um
# square of li1) fits inside one of the pin's li1 rectangles.  The template
# asks for at least two on every signal pin.
# Usage: tclsh scripts/pin_access.tcl LEF ...

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/template.tcl

namespace eval access {}

# Signal pins of one LEF file as a dict of pin name -> list of li1 rectangles.
proc access::pins {file} {
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set pins [dict create]
    set pin ""
    set signal 0
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                set signal 0
                set layer ""
            }
            USE {
                set signal [expr {[lindex $words 1] eq "SIGNAL"}]
                if {$signal} {
                    dict set pins $pin {}
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin ne "" && $signal && $layer eq "li1"} {
                    set box [lrange $words 1 4]
                    if {[llength $words] != 6 || [lindex $words 5] ne ";"
                        || [llength [lsearch -all -not -regexp $box {^-?[0-9]+(\.[0-9]+)?$}]] > 0} {
                        error "$file:$number: unparsed RECT line: [string trim $line]"
                    }
                    dict lappend pins $pin $box
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    return $pins
}

# Access points of one pin, as {x y} pairs.
proc access::points {T rects} {
    set half [expr {[template::value $template::rules li_width] / 2.0}]
    set pitch [dict get $T site_width]
    set offset [dict get $T li_tracks_offset]
    set points {}
    foreach y [dict get $T pin_tracks] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y - $half < $y1 - 1e-6 || $y + $half > $y2 + 1e-6} {
                continue
            }
            # li1 tracks whose via landing lies inside the rectangle
            set first [expr {int(ceil(($x1 + $half - $offset) / $pitch - 1e-6))}]
            set last [expr {int(floor(($x2 - $half - $offset) / $pitch + 1e-6))}]
            for {set k $first} {$k <= $last} {incr k} {
                set point [list [expr {$offset + $k * $pitch}] $y]
                if {$point ni $points} {
                    lappend points $point
                }
            }
        }
    }
    return $points
}

# Check every signal pin of each file; print a line a pin.
proc access::check {files least} {
    set T [template::table]
    set failed 0
    foreach file $files {
        if {![file exists $file]} {
            error "no LEF file $file"
        }
        dict for {pin rects} [pins $file] {
            set count [llength [points $T $rects]]
            if {$count < $least} {
                puts "FAIL [file tail $file] $pin: $count access points, fewer than $least"
                incr failed
            } else {
                puts "pass [file tail $file] $pin: $count access points"
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "pin_access.tcl: usage: pin_access.tcl LEF ..."
        exit 2
    }
    if {[catch {access::check $argv 2} failed]} {
        puts stderr "pin_access.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
