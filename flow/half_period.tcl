# clk_adc paths timed over half a period, between registers and from the comparator inputs, as
# {register_pairs input_pairs}, each a dict of "start -> end" with cell names to the pair's worst
# setup slack in the report's time unit. A path counts when
# its capture edge lies within one period of its launch on the other edge. The required time less
# the setup margin and the capture latency is that edge, give or take the uncertainty and the
# pessimism removed, far inside the half period that separates a half from a whole period.
proc half_period_paths {} {
    set clock [sta::find_clock clk_adc]
    if {$clock eq "NULL"} {
        error "no clock clk_adc"
    }
    set period [$clock period]
    set registers [dict create]
    set inputs [dict create]
    foreach {from to} {rise fall fall rise} {
        set launch [$clock time $from]
        foreach end [find_timing_paths -${from}_from [get_clocks clk_adc] -${to}_to [get_clocks clk_adc] \
                -path_delay max -group_path_count 1000000 -endpoint_path_count 1000 -unique_paths_to_endpoint] {
            set capture [expr {[$end data_required_time] + [$end margin] - [$end target_clk_delay]}]
            if {$capture - $launch >= $period} {
                continue
            }
            set start [get_full_name [get_property $end startpoint]]
            set stop [file dirname [get_full_name [get_property $end endpoint]]]
            set slack [sta::time_sta_ui [$end slack]]
            if {[string first / $start] < 0} {
                set pairs inputs
                set pair "$start -> $stop"
            } else {
                set pairs registers
                set pair "[file dirname $start] -> $stop"
            }
            if {![dict exists [set $pairs] $pair] || $slack < [dict get [set $pairs] $pair]} {
                dict set $pairs $pair $slack
            }
        }
    }
    return [list $registers $inputs]
}

# the count and each register pair, then the count of input pairs, for the flow bench
proc write_half_period_paths {channel} {
    lassign [half_period_paths] registers inputs
    puts $channel "half-period register paths [dict size $registers]"
    foreach pair [lsort [dict keys $registers]] {
        puts $channel [format "half-period register path %s slack %.2f" $pair [dict get $registers $pair]]
    }
    puts $channel "half-period input paths [dict size $inputs]"
}
