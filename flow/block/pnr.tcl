# Alkeep block place and route (OpenROAD, no Liberty: nothing here is timing driven).
# Inputs, set by alkeep/block.py in config.tcl before this file is sourced:
#   tech_lef site_lef cell_lefs verilog top out_dir
#   die_area core_area row_height met2_rails ({net y width} per rail, from rules/)
#   tap_cell tap_distance fill_cells strap_width strap_pitch strap_offset signal_layers
#   stop_after (route: the whole flow; pdn: stop after the power grid's first check)
# Prints ALKEEP_POWER_GRID <stage> <net> ok|FAIL, ALKEEP_ROUTE_DRC <count>, ALKEEP_DONE.

set_thread_count $threads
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

# Taps: LU.2/LU.3 ask every diffusion within 15 um of a tap (Magic DRC of the merged GDS checks it).
# A tiler's placement (placement_tcl) brings its own taps and fill.
if {$placement_tcl eq ""} {
    # taps also close every row (endcaps): a 1-site fill at a row end beside an island cell
    # (rowwell top) would leave a 0.46 um n-well sliver (nwell.1)
    tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $tap_distance -tap_prefix TAP_ -endcap_prefix END_
} else {
    source $placement_tcl
    alkeep_place 1
}

# Supplies. The row n-well (VPB) sits on KAPWR, the p-well (VNB) on VGND, as the tap ties them;
# a tiler's placement with two well domains (alkeep_body_connect in placement_tcl) puts each
# instance's VPB on its row's well net (KAPWR or VPWR) instead.
set alkeep_rules_added 0
proc alkeep_global_connect {} {
    global alkeep_rules_added
    if {$alkeep_rules_added} { global_connect; return }   ;# the rules stay in the database
    set alkeep_rules_added 1
    add_global_connection -net VPWR  -pin_pattern {^VPWR$}  -power
    add_global_connection -net VGND  -pin_pattern {^VGND$}  -ground
    add_global_connection -net KAPWR -pin_pattern {^KAPWR$} -power
    add_global_connection -net VBN   -pin_pattern {^VBN$}   -power
    if {[info procs alkeep_body_connect] ne ""} {
        alkeep_body_connect
    } else {
        add_global_connection -net KAPWR -pin_pattern {^VPB$}   -power
    }
    add_global_connection -net VGND  -pin_pattern {^VNB$}   -ground
    global_connect
}
alkeep_global_connect

# The met2 rails (KAPWR at 3.06, VBN at 1.02 above the row base, mirrored in FS rows) drawn
# per row with odb: pdngen's followpins make only the primary VPWR/VGND met1 rails. They join
# the core grid (a separate `define_pdn_grid -existing` grid made pdngen fail with PDN-0179).
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set met2 [[ord::get_db_tech] findLayer met2]
set row_h [expr {round($row_height * $dbu)}]
foreach {net_name y_um width_um} $met2_rails {
    set net [$block findNet $net_name]
    $net setSpecial
    set swire [odb::dbSWire_create $net ROUTED]
    set half_w [expr {round($width_um * $dbu / 2.0)}]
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

# A block pin per supply on its first met4 strap (labels for extraction and LVS).
set met4 [[ord::get_db_tech] findLayer met4]
foreach {net_name sig_type} {VPWR POWER VGND GROUND KAPWR POWER VBN POWER} {
    set net [$block findNet $net_name]
    set strap ""
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {$strap eq "" && ![$sbox isVia] && [[$sbox getTechLayer] getName] eq "met4"} {
                set strap $sbox
            }
        }
    }
    if {$strap eq ""} { error "ALKEEP: pdngen made no met4 strap for $net_name" }
    set bterm [odb::dbBTerm_create $net $net_name]
    $bterm setSigType $sig_type
    $bterm setIoType INOUT
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $met4 [$strap xMin] [$strap yMin] [$strap xMax] [$strap yMax]
    $bpin setPlacementStatus FIRM
}

proc alkeep_power_grid {stage} {
    global out_dir
    foreach net_name {VPWR VGND KAPWR VBN} {
        set report $out_dir/power_grid_${stage}_$net_name.rpt
        if {[catch {check_power_grid -net $net_name -error_file $report} msg]} {
            puts "ALKEEP_POWER_GRID $stage $net_name FAIL $msg"
        } else {
            puts "ALKEEP_POWER_GRID $stage $net_name ok"
        }
    }
}
alkeep_power_grid pdn
if {$stop_after eq "pdn"} {
    write_def $out_dir/$top.def
    puts "ALKEEP_DONE"
    exit
}

# Signal pins, placement, fill (or the tiler's fixed placement).
place_pins -hor_layers met3 -ver_layers met2
if {$placement_tcl eq ""} {
    global_placement -skip_io -density 0.6
    detailed_placement
    check_placement -verbose
    filler_placement $fill_cells
} else {
    alkeep_place 0
}
alkeep_global_connect
check_placement -verbose

# Routing: the cells' pins are on li1, reached through mcon from met1.
set_routing_layers -signal $signal_layers
global_route -allow_congestion   ;# overflow is left to the detailed router; its violations are the verdict
detailed_route -output_drc $out_dir/route_drc.rpt -verbose 1   ;# progress per iteration in pnr.log
puts "ALKEEP_ROUTE_DRC [detailed_route_num_drvs]"

alkeep_power_grid final
write_def $out_dir/$top.def
write_verilog $out_dir/$top.pnr.v
write_db $out_dir/$top.odb
puts "ALKEEP_DONE"
