# pavelint block timing (OpenSTA), two corners, parametrised by environment variables.
#
#   sta -no_init -exit flow/sta.tcl
#
#   PV_LIB_TT, PV_LIB_SS  Liberty of the two corners (lib/pv_tt_025C_1v80.lib, lib/pv_ss_100C_1v60.lib)
#   PV_NETLIST            block netlist without power pins (OpenROAD write_verilog)
#   PV_TOP                top module
#   PV_SPEF               optional SPEF from OpenROAD RCX (read for both corners)
#   PV_PERIOD             virtual clock period in ns (default 5)
#   PV_IN_SLEW            input transition in ns (default 0.05), PV_LOAD output load in pF (default 0.01)
#
# Two Liberty files with the same cell names and no corners: the last one read
# wins silently (toolchain notes section 7), hence define_corners + -corner.
# The block is combinational: all inputs and outputs are constrained against a
# virtual clock, so the worst slack is PERIOD minus the worst in->out delay.
# Prints "PV_RESULT <corner> wns|arrival <ns>".

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "PV_ERROR environment variable $name is not set"
        exit 2
    }
    return $::env($name)
}
proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

define_corners tt ss
read_liberty -corner tt [need PV_LIB_TT]
read_liberty -corner ss [need PV_LIB_SS]
read_verilog [need PV_NETLIST]
link_design [need PV_TOP]
set spef [env_or PV_SPEF ""]
if {$spef ne ""} {
    read_spef -corner tt $spef
    read_spef -corner ss $spef
}
set period [env_or PV_PERIOD 5]
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition [env_or PV_IN_SLEW 0.05] [all_inputs]
set_load [env_or PV_LOAD 0.01] [all_outputs]

foreach corner {tt ss} {
    puts "==== corner $corner"
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {slew cap input_pin} -digits 4
    report_checks -scenes $corner -path_delay min -digits 4
    puts [format "PV_RESULT %s wns %.4f" $corner [sta::worst_slack -max -scene $corner]]
    set path [lindex [find_timing_paths -scenes $corner -path_delay max -group_path_count 1] 0]
    if {$path ne ""} {
        puts [format "PV_RESULT %s arrival %.4f" $corner [sta::time_sta_ui [$path data_arrival_time]]]
        puts "PV_RESULT $corner endpoint [get_full_name [$path pin]]"
    }
}
report_check_types -max_slew -max_capacitance -violators
puts "PV_DONE"
