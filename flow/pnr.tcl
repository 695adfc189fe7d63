# pavelint block place & route (OpenROAD), parametrised by environment variables.
#
#   openroad -no_init -exit flow/pnr.tcl
#
# Required:
#   PV_TECH_LEF   kit tech LEF ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)
#   PV_CELL_LEF   our library LEF (lib/pv.lef, holds SITE pavel_site)
#   PV_NETLIST    structural Verilog of the block (pv_ cells only)
#   PV_TOP        top module
#   PV_OUT        output directory (build/blocks/TOP)
#   PV_DIE        "x0 y0 x1 y1" um     PV_CORE  "x0 y0 x1 y1" um (origin on the 0.46 / 0.34 grid)
# Optional:
#   PV_LIBS       Liberty files, space separated (timing-driven steps and RCX/SPEF only when given)
#   PV_TAP_DIST   tapcell -distance (um): taps every 2*distance in a row, alternate rows offset
#                 by distance; flow/run.py passes half the template's tap_pitch (cells/template.toml
#                 [taps], whole sites: 28.98 um -> 14.49). Default 14.49. Every row also gets a tap
#                 at each end (-endcap_master pv_tap_1), so no row starts or ends farther than one
#                 pitch from a tap.
#   PV_FILLERS    filler masters, largest first (default "pv_fill_4 pv_fill_2 pv_fill_1")
#   PV_DENSITY    global_placement -density (default 0.6)
#   PV_THREADS    detailed_route threads (default 2)
#   PV_RCX_RULES  OpenRCX rules file -> PV_OUT/TOP.spef
#   PV_STRAP_PITCH met4 strap pitch (default 5.52), PV_STRAP_OFFSET (default 1.38)
#
# Each step prints "PV_STEP <name> <seconds>", results "PV_RESULT <key> <value>".

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "PV_ERROR environment variable $name is not set"
        exit 2
    }
    return $::env($name)
}

set tech_lef [need PV_TECH_LEF]
set cell_lef [need PV_CELL_LEF]
set netlist  [need PV_NETLIST]
set top      [need PV_TOP]
set out      [need PV_OUT]
set die      [need PV_DIE]
set core     [need PV_CORE]
set libs     [env_or PV_LIBS ""]
set tap_dist [env_or PV_TAP_DIST 14.49]
set fillers  [env_or PV_FILLERS "pv_fill_4 pv_fill_2 pv_fill_1"]
set density  [env_or PV_DENSITY 0.6]
set threads  [env_or PV_THREADS 2]
set rcx      [env_or PV_RCX_RULES ""]
set s_pitch  [env_or PV_STRAP_PITCH 5.52]
set s_offset [env_or PV_STRAP_OFFSET 1.38]
set tap_master pv_tap_1
file mkdir $out

set ::t_last [clock milliseconds]
proc step {name} {
    set now [clock milliseconds]
    puts [format "PV_STEP %s %.3f" $name [expr {($now - $::t_last) / 1000.0}]]
    set ::t_last $now
}

# ---------------------------------------------------------------- read
read_lef $tech_lef
read_lef $cell_lef
foreach lib $libs { read_liberty $lib }
read_verilog $netlist
link_design $top
step read

# ---------------------------------------------------------------- floorplan
initialize_floorplan -site pavel_site -die_area $die -core_area $core
# hd track grid (libs.tech/openlane/sky130_fd_sc_hd/tracks.info): 7 met1 tracks per 2.38 row
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
step floorplan

# taps at the template pitch; a tap at both ends of every row (the tap cell is its own
# endcap), otherwise tapcell leaves up to 2*distance before the first tap of a row
tapcell -distance $tap_dist -tapcell_master $tap_master -endcap_master $tap_master
step tapcell

# ---------------------------------------------------------------- power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $s_pitch -offset $s_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
step pdn

# ---------------------------------------------------------------- placement
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
set_routing_layers -signal met1-met5
global_placement -density $density
detailed_placement
filler_placement $fillers
check_placement -verbose
step place

# ---------------------------------------------------------------- routing
global_route -allow_congestion
step global_route
set_thread_count $threads
detailed_route -output_drc $out/$top.drt.rpt -verbose 0
step detailed_route
set drvs [detailed_route_num_drvs]
puts "PV_RESULT drvs $drvs"

# ---------------------------------------------------------------- outputs
write_def $out/$top.def
write_db $out/$top.odb
set tapfill [concat [list $tap_master] $fillers]
write_verilog -include_pwr_gnd -remove_cells $tapfill $out/$top.pnr.v
write_verilog -remove_cells $tapfill $out/$top.sta.v
step write

# ---------------------------------------------------------------- reports
set block [ord::get_db_block]
set core_rect [$block getCoreArea]
set die_rect  [$block getDieArea]
set dbu [$block getDefUnits]
set core_a [expr {double([$core_rect dx]) * [$core_rect dy] / $dbu / $dbu}]
set die_a  [expr {double([$die_rect dx]) * [$die_rect dy] / $dbu / $dbu}]
set std_a 0.0
set tapfill_a 0.0
set n_std 0
set n_tapfill 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    if {[lsearch -exact $tapfill [$m getName]] >= 0} {
        set tapfill_a [expr {$tapfill_a + $a}]
        incr n_tapfill
    } else {
        set std_a [expr {$std_a + $a}]
        incr n_std
    }
}
puts [format "PV_RESULT die_area_um2 %.4f" $die_a]
puts [format "PV_RESULT core_area_um2 %.4f" $core_a]
puts [format "PV_RESULT cell_area_um2 %.4f" $std_a]
puts [format "PV_RESULT tapfill_area_um2 %.4f" $tapfill_a]
puts "PV_RESULT n_cells $n_std"
puts "PV_RESULT n_tapfill $n_tapfill"
puts [format "PV_RESULT utilisation %.4f" [expr {$std_a / $core_a}]]
report_design_area
# routed wire length per net (OpenROAD's own report; flow/blocks sums it)
report_wire_length -net * -detailed_route -file $out/$top.wirelength.rpt
step reports

if {$rcx ne ""} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rcx
    write_spef $out/$top.spef
    step rcx
}
puts "PV_DONE"
