# one corner a session, on the synthesised netlist
set corner $::env(REPORT_CORNER)
set libraries [dict get {slow SLOW_LIB_FILES fast FAST_LIB_FILES} $corner]
foreach library $::env($libraries) {
    read_liberty $library
}
if {[info exists ::env(TIMING_ODB)]} {
    # a placed stage, with the tree built from cts on
    read_db $::env(TIMING_ODB)
    source $::env(PLATFORM_DIR)/setRC.tcl
    set ::clock_tree_built [regexp {/[4-6]_[^/]*\.odb$} $::env(TIMING_ODB)]
    read_sdc $::env(RX_CORE_SDC)
    estimate_parasitics -placement
} else {
    # port buffers and fanout, as the floorplan and placement steps would add them
    read_db $::env(RESULTS_DIR)/1_synth.odb
    source $::env(PLATFORM_DIR)/setRC.tcl
    read_sdc $::env(RX_CORE_SDC)
    buffer_ports
    set_max_fanout 16 [current_design]
    repair_design -max_utilization 60
}

report_units
report_worst_slack -max -digits 1
report_worst_slack -min -digits 1

# worst slack of the endpoints within 600 ps of failing, by module or port, recovery apart
set worst [dict create]
set count [dict create]
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -slack_max 600] {
    set pin [get_full_name [get_property $path endpoint]]
    set name [lindex [split $pin "./"] 0]
    if {[string match */SETN $pin] || [string match */RESETN $pin]} {
        set name "recovery"
    } elseif {![string match u_* $name]} {
        set name [regsub {\[.*} $name ""]
    }
    set slack [get_property $path slack]
    dict incr count $name
    if {![dict exists $worst $name] || $slack < [dict get $worst $name]} {
        dict set worst $name $slack
    }
}
foreach name [dict keys $worst] {
    puts [format "module %-16s %5d endpoints, worst %.1f ps" $name [dict get $count $name] [dict get $worst $name]]
}

report_checks -path_delay max -group_path_count 1 -digits 1
report_checks -path_delay min -group_path_count 1 -digits 1 -format end
