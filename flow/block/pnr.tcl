# Alkeep block place and route (OpenROAD, no Liberty: nothing here is timing driven).
# Inputs, set by alkeep/block.py in config.tcl before this file is sourced:
#   tech_lef site_lef cell_lefs verilog top out_dir
#   die_area core_area tap_cell tap_distance fill_cells
#   strap_width strap_pitch strap_offset

read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs { read_lef $lef }
read_verilog $verilog
link_design $top

# Rows of our site; tracks on the cells' grid: met1 every 0.34 from the row base
# (rows start on a multiple of 0.34), met2 on the site centres.
initialize_floorplan -site alkeep_site -die_area $die_area -core_area $core_area
set core_x0 [lindex $core_area 0]
make_tracks li1  -x_offset [expr {$core_x0 + 0.23}] -x_pitch 0.46 -y_offset 0 -y_pitch 0.34
make_tracks met1 -x_offset [expr {$core_x0 + 0.23}] -x_pitch 0.46 -y_offset 0 -y_pitch 0.34
make_tracks met2 -x_offset [expr {$core_x0 + 0.23}] -x_pitch 0.46 -y_offset 0 -y_pitch 0.34
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Taps: LU.2/LU.3 ask every diffusion within 15 um of a tap.
tapcell -tapcell_master $tap_cell -distance $tap_distance -tap_prefix TAP_

# Supplies. The row n-well (VPB) sits on KAPWR, the p-well (VNB) on VGND, as the tap ties them.
proc alkeep_global_connect {} {
    add_global_connection -net VPWR  -pin_pattern {^VPWR$}  -power
    add_global_connection -net VGND  -pin_pattern {^VGND$}  -ground
    add_global_connection -net KAPWR -pin_pattern {^KAPWR$} -power
    add_global_connection -net VBN   -pin_pattern {^VBN$}   -power
    add_global_connection -net KAPWR -pin_pattern {^VPB$}   -power
    add_global_connection -net VGND  -pin_pattern {^VNB$}   -ground
    global_connect
}
alkeep_global_connect

# The met2 rails (KAPWR at 3.06, VBN at 1.02 above the row base, mirrored in FS rows) drawn
# per row with odb: pdngen's followpins make only the primary VPWR/VGND met1 rails.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set met2 [[ord::get_db_tech] findLayer met2]
set row_h [expr {round(4.08 * $dbu)}]
set half_w [expr {round(0.14 * $dbu)}]
foreach {net_name y_um} {KAPWR 3.06 VBN 1.02} {
    set net [$block findNet $net_name]
    $net setSpecial
    set swire [odb::dbSWire_create $net ROUTED]
    foreach row [$block getRows] {
        set box [$row getBBox]
        set y [expr {round($y_um * $dbu)}]
        if {[$row getOrient] eq "MX"} { set y [expr {$row_h - $y}] }
        set yc [expr {[$box yMin] + $y}]
        odb::dbSBox_create $swire $met2 [$box xMin] [expr {$yc - $half_w}] \
            [$box xMax] [expr {$yc + $half_w}] FOLLOWPIN
    }
}

set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power {KAPWR VBN}
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -nets {VPWR VGND}
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset $strap_offset -spacing [expr {$strap_pitch / 4.0 - $strap_width}] \
    -nets {VPWR VGND KAPWR VBN}
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met2 met4}
pdngen

foreach net_name {VPWR VGND KAPWR VBN} {
    check_power_grid -dont_require_terminals -net $net_name -error_file $out_dir/power_grid_$net_name.rpt
}

# Signal pins, placement, fill.
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density 0.6
detailed_placement
check_placement -verbose
filler_placement $fill_cells
alkeep_global_connect
check_placement -verbose

# Routing: the cells' pins are on li1, reached through mcon from met1.
set_routing_layers -signal met1-met4
global_route
detailed_route \
    -output_drc $out_dir/route_drc.rpt -verbose 0
puts "ALKEEP_ROUTE_DRC [detailed_route_num_drvs]"

foreach net_name {VPWR VGND KAPWR VBN} {
    check_power_grid -dont_require_terminals -net $net_name -error_file $out_dir/power_grid_final_$net_name.rpt
}
write_def $out_dir/$top.def
write_verilog $out_dir/$top.pnr.v
write_db $out_dir/$top.odb
