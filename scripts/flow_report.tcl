set results $::env(FLOW_RESULTS_DIR)
set reports $::env(FLOW_REPORTS_DIR)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# LIBRARIES AND LAYOUT
define_corners slow fast typical
foreach corner {slow fast typical} variable {SLOW_LIB_FILES FAST_LIB_FILES TYPICAL_LIB_FILES} {
    foreach library $::env($variable) {
        read_liberty -corner $corner $library
    }
}
read_db $results/5_route.odb

# PARASITICS
# Slow timing takes the maximum RC, fast timing the minimum, and power the nominal.
define_process_corner -ext_model_index 0 X
foreach corner {slow fast typical} side {max min nom} {
    extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$side.calibre
    write_spef $results/6_$corner.spef
}
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_$corner.spef
}

# CONSTRAINTS
# Read after the parasitics, so that the port budgets count from the extracted clock arrival.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
if {![check_setup -verbose > $reports/6_check_setup.rpt]} {
    error "check_setup found unconstrained or unclocked items, listed in $reports/6_check_setup.rpt"
}

# SLACK
set handle [open $reports/6_slack.rpt w]
foreach corner {slow fast} {
    puts $handle [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts $handle [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $handle
foreach corner {slow fast} {
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded \
        -group_path_count 5 > $reports/6_paths_$corner.rpt
}

# POWER
# Back-to-back conversion at 1 MS/s. The clock toggles twice a cycle at 16 MHz. Every comparator
# decision is a fresh random bit, so q changes on half of the cycles, and rst_n, start and pd
# stay still. The timer carries these through the registers and gates.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {rst_n start pd}] -activity 0.0
report_power -corner typical > $reports/6_power.rpt

# Idle with start low. Every register holds, while the clock tree and the registers' clock pins
# still toggle and q keeps deciding with aen high.
set_power_activity -pins [all_registers -output_pins] -activity 0.0
report_power -corner typical > $reports/6_power_idle.rpt

# SIZE
# Taps, fill and decaps are left out.
set count 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        incr count
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
}
set handle [open $reports/6_size.rpt w]
puts $handle "cells $count"
puts $handle [format "area_um2 %.1f" $area]
close $handle
