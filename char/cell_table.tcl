# Print the cell table one field a line, for the characteriser.
# Usage: tclsh char/cell_table.tcl cells/cells.tcl

lassign $argv table
if {$table eq "" || [catch {source $table} message]} {
    puts stderr "cell_table.tcl: cannot read the cell table '$table': $message"
    exit 1
}
foreach {name entry} $cells {
    puts "cell $name"
    puts "ports [dict get $entry ports]"
    foreach {pin direction} [dict get $entry pins] {
        puts "pin $pin $direction"
    }
    foreach {output expression} [dict get $entry function] {
        puts "function $output $expression"
    }
    if {[dict exists $entry pass]} {
        puts "pass [dict get $entry pass]"
    }
    if {[dict exists $entry legal]} {
        puts "legal [dict get $entry legal]"
    }
}
