# Place and route a structural block on atpex7t rows.
#
# Reads the sky130hd tech LEF, the atpex7t site and cell LEFs, the tt Liberty
# and a block's netlist, and writes the routed database and DEF.  Row height,
# site, rail width and tap pitch come from tech/template.tcl.  Inputs come
# from the environment: BLOCK_CONFIG, BLOCK_OUT, BLOCK_LEFS and BLOCK_LIBERTY.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc step {name} {
    global step_start
    set now [clock milliseconds]
    if {[info exists step_start]} {
        puts [format "flow: %s done in %.1f s" [lindex $step_start 1] [expr {($now - [lindex $step_start 0]) / 1000.0}]]
    }
    set step_start [list $now $name]
}

# Inputs
foreach name {BLOCK_CONFIG BLOCK_OUT BLOCK_LEFS BLOCK_LIBERTY FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set config $::env(BLOCK_CONFIG)
if {![file exists $config]} {
    fail "no block configuration $config"
}
source $config
set folder [file dirname [file normalize $config]]
set out $::env(BLOCK_OUT)
file mkdir $out
source $root/tech/template.tcl
set T [template::table]
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Technology and cells
step read
set lefs [concat [list $platform/lef/sky130_fd_sc_hd.tlef] $::env(BLOCK_LEFS)]
foreach lef $lefs {
    if {![file exists $lef]} {
        fail "no LEF $lef"
    }
}
foreach lef $lefs {
    read_lef $lef
}
if {![file exists $::env(BLOCK_LIBERTY)]} {
    fail "no Liberty $::env(BLOCK_LIBERTY)"
}
read_liberty $::env(BLOCK_LIBERTY)

# Netlist, every cell defined by a LEF
set netlist $folder/$block(netlist)
if {![file exists $netlist]} {
    fail "no netlist $netlist"
}
read_verilog $netlist
set db [ord::get_db]
set in [open $netlist]
set text [read $in]
close $in
foreach {match master} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+[A-Za-z_][A-Za-z0-9_]*\s*\(} $text] {
    if {$master in {module input output wire inout}} {
        continue
    }
    if {[$db findMaster $master] eq "NULL"} {
        fail "the netlist names cell $master, which no LEF defines"
    }
}
link_design $block(top)

# Floorplan on the platform's track grid
step floorplan
set site [dict get $T site_width]
set height [dict get $T height]
set core_x [expr {$block(margin_sites) * $site}]
set core_y [expr {$block(margin_rows) * $height}]
set core_w [expr {$block(sites) * $site}]
set core_h [expr {$block(rows) * $height}]
initialize_floorplan -site [dict get $T site_name] \
    -die_area [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
source $platform/make_tracks.tcl

# Taps, staggered by one pitch between rows
tapcell -distance [dict get $T tap_pitch] -tapcell_master TAP

# Power grid: met1 rails at the template's width, met4 straps with the pins
step power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width [dict get $T rail_width] -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Pins and cells
step place
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
filler_placement FILL_1
check_placement -verbose

# Routing on met1 and above
step route
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $out/drc.rpt
set violations [detailed_route_num_drvs]
puts "flow: the detailed router left $violations violations"
if {$violations != 0} {
    fail "the detailed router left $violations violations, listed in $out/drc.rpt"
}

# Database and DEF
step write
write_db $out/$block(top).odb
write_def $out/$block(top).def
write_verilog $out/$block(top).v
step end
exit 0
