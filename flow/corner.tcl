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
    # activity: register outputs and inputs from the model run, the rest propagated by the timer
    source $::env(ACTIVITY_TCL)
    set annotated 0
    set registers 0
    foreach register [all_registers -cells] {
        incr registers
        set name [string map {\\ {}} [get_full_name $register]]
        if {![regexp {^(.*)\$_[A-Z0-9_]+_$} $name -> bit] || ![info exists rtl_activity($bit)]} {
            continue
        }
        lassign $rtl_activity($bit) rate duty
        foreach pin [get_pins -of_objects $register -filter "direction == output"] {
            set inverted [string match */QN [get_full_name $pin]]
            set_power_activity -pins $pin -activity [expr {max($rate, 1e-9)}] -clock clk_adc \
                -duty [expr {$inverted ? 1.0 - $duty : $duty}]
        }
        incr annotated
    }
    foreach port [all_inputs -no_clocks] {
        set name [get_full_name $port]
        if {[info exists rtl_activity($name)]} {
            lassign $rtl_activity($name) rate duty
            set_power_activity -input_ports $port -activity [expr {max($rate, 1e-9)}] -clock clk_adc -duty $duty
        }
    }
    set out [open $report a]
    puts $out "activity from the model run on $annotated of $registers registers"
    close $out
    sta::redirect_file_append_begin $report
    report_power -digits 4
    sta::redirect_file_end
}

set out [open $report a]
puts $out "rx_core report complete"
close $out
