# one corner a session: slow and fast for timing, typical for power
set corner $::env(REPORT_CORNER)
set libraries [dict get {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES} $corner]
foreach library $::env($libraries) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(RX_CORE_SDC)

set report $::env(REPORT_FILE)
set out [open $report w]
puts $out "rx_core corner $corner"
close $out
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end

if {$corner ne "typical"} {
    sta::redirect_file_append_begin $report
    report_worst_slack -max -digits 2
    report_worst_slack -min -digits 2
    report_tns -digits 2
    report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 2
    report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 2
    report_check_types -max_slew -max_capacitance -violators
    sta::redirect_file_end
    set out [open $report a]
    puts $out "max slew violations [sta::max_slew_violation_count]"
    puts $out "max capacitance violations [sta::max_capacitance_violation_count]"
    close $out
} else {
    # activity of every cell pin from the gate-level run of this netlist
    read_vcd -scope rx_model/dut $::env(ACTIVITY_VCD)
    sta::redirect_file_append_begin $report
    report_activity_annotation
    sta::redirect_file_end

    # OpenSTA gives the pins of the clk_adc tree the clock's own activity over any annotation,
    # and the supply nets have no signal pins, so neither counts as simulated
    set nets 0
    set simulated 0
    set clocked 0
    foreach net [get_nets *] {
        set origins [dict create]
        foreach pin [get_pins -quiet -of_objects $net] {
            dict set origins [lindex [get_property $pin activity] 2] 1
        }
        if {[dict size $origins] == 0} {
            continue
        }
        incr nets
        switch -- [dict keys $origins] {
            vcd { incr simulated }
            clock { incr clocked }
        }
    }
    set out [open $report a]
    puts $out "activity from the gate-level run on $simulated of $nets nets, from the clock on $clocked"
    close $out
    sta::redirect_file_append_begin $report
    report_power -digits 4
    sta::redirect_file_end
}

set out [open $report a]
puts $out "rx_core report complete"
close $out
