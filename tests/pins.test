# Tests of the pin access count on LEF abstracts.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/pin_access.tcl
set cases $root/tests/cases

test one-crossing {a pin with one access point fails, one with two passes} -body {
    access::check [list $cases/pin_one_crossing.lef] 2
} -result 1 -output "FAIL pin_one_crossing.lef A: 1 access points, fewer than 2
pass pin_one_crossing.lef Y: 2 access points
"
test supply-not-counted {supply pins are not signal pins} {
    dict keys [access::pins $cases/pin_one_crossing.lef]
} {A Y}
test via-landing-fits {a landing that sticks out of the pin by 5 nm is not an access point} {
    access::points [template::table] {{0.15 0.765 0.315 0.935}}
} {}
test via-landing-exact {a landing that just fits is an access point} {
    access::points [template::table] {{0.145 0.765 0.315 0.935}}
} {{0.23 0.85}}
test far-track {a pin 70 sites from the origin is counted} {
    access::points [template::table] {{32.345 0.765 32.515 1.275}}
} {{32.43 0.85} {32.43 1.19}}
test two-rects-one-point {a point inside two rectangles counts once} {
    access::points [template::table] {{0.145 0.765 0.315 0.935} {0.1 0.7 0.4 1.0}}
} {{0.23 0.85}}
test garbled {a garbled RECT line stops the check} -body {
    access::check [list $cases/pin_garbled.lef] 2
} -returnCodes error -match glob -result {*pin_garbled.lef:9: unparsed RECT line: RECT 0.145 0.425 0.325 ;}
test missing {a missing LEF stops the check} -body {
    access::check [list $cases/no_such.lef] 2
} -returnCodes error -match glob -result {no LEF file *no_such.lef}
test library {every signal pin of the committed LEF has two access points} -body {
    access::check [glob $root/lef/*.lef] 2
} -result 0 -match glob -output *

cleanupTests
