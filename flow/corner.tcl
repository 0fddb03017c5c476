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

source [file join [file dirname [info script]] half_period.tcl]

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
    write_half_period_paths $out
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

# Clock latency of the registers that take the comparator outputs, and the delay from the therm pins
# to their D pins, for the lane's co-simulation. Zero input delays leave the path alone in the D
# arrivals. Both come with the derates, the earliest and the latest of a sub-ADC's 15 registers.
proc arrival_range {pin edges} {
    set vertex [lindex [$pin vertices] 0]
    set earliest {}
    set latest {}
    foreach edge $edges {
        foreach side {min max} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $edge $side]
            if {$path eq "NULL"} {
                error "no $side $edge arrival at [get_full_name $pin]"
            }
            set time [expr {[$path arrival] * 1e12}]
            if {$side eq "min"} {
                lappend earliest $time
            } else {
                lappend latest $time
            }
        }
    }
    return [list [tcl::mathfunc::min {*}$earliest] [tcl::mathfunc::max {*}$latest]]
}

foreach side {-min -max} {
    set_input_delay -clock clk_adc $side 0 [get_ports {therm_a[*]}]
    set_input_delay -clock clk_adc -clock_fall $side 0 [get_ports {therm_b[*]}]
}
sta::arrivals_invalid
sta::find_timing_cmd 1

# sub-ADC a fires on the rising edge and is taken on the falling one, b the other way round. The
# falling edge is where the SDC puts it, so each latency is counted from its own edge.
set fall [expr {[[sta::find_clock clk_adc] time fall] * 1e12}]
set out [open $report a]
foreach {sub_adc register edge launch capture} [list a early_a fall 0 $fall b raw_b rise $fall 0] {
    set clock {}
    set data {}
    for {set bit 0} {$bit < 15} {incr bit} {
        set cell [get_cells "u_capture.${register}\[$bit\]*"]
        if {[llength $cell] != 1} {
            error "no single register u_capture.${register}\[$bit\]"
        }
        set name [get_full_name $cell]
        foreach time [arrival_range [get_pins $name/CLK] $edge] {
            lappend clock [expr {$time - $capture}]
        }
        foreach time [arrival_range [get_pins $name/D] {rise fall}] {
            lappend data [expr {$time - $launch}]
        }
    }
    puts $out [format "capture %s clock %.2f %.2f data %.2f %.2f ps" $sub_adc \
        [tcl::mathfunc::min {*}$clock] [tcl::mathfunc::max {*}$clock] \
        [tcl::mathfunc::min {*}$data] [tcl::mathfunc::max {*}$data]]
}
puts $out "rx_core report complete"
close $out
