# times in ps, loads in fF
source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_adc -period 250 [get_ports clk_adc]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator outputs, from the capture bench: worst over five corners against the launching edge at
# the clk_adc port, with the slowest output edge
set therm_a [get_ports {therm_a[*]}]
set therm_b [get_ports {therm_b[*]}]
set_input_delay -clock clk_adc -max 67.7 $therm_a
set_input_delay -clock clk_adc -min 25.2 $therm_a
set_input_delay -clock clk_adc -clock_fall -max 64.7 $therm_b
set_input_delay -clock clk_adc -clock_fall -min 23.4 $therm_b
set_input_transition 22.6 [concat $therm_a $therm_b]

# clk_word is phase[2] of the divider. A generated clock on the divider's own output stops the clock
# tree builder, so it is created on clk_word_driver, a buffer that the flow puts between the divider
# and the word clock's loads once synthesis is done. Until then the word clock and its ports are
# left out.
set word_driver [get_pins -quiet clk_word_driver/Y]
if {[llength $word_driver]} {
    create_generated_clock -name clk_word -source [get_ports clk_adc] -divide_by 8 $word_driver
    if {[info exists ::clock_tree_built] && $::clock_tree_built} {
        set_propagated_clock [get_clocks clk_word]
    }

    # word crossings
    # hold and loads in the capture are loaded on the clk_adc edge on which the divider wraps, four
    # clk_adc periods before clk_word rises and four after the rise before, so the crossing into
    # clk_word has 1 ns of setup and of hold
    set_multicycle_path -setup -start 4 -from [get_clocks clk_adc] -to [get_clocks clk_word]
    set_multicycle_path -hold -start 7 -from [get_clocks clk_adc] -to [get_clocks clk_word]
    # cal_sel, the idle hold and the release of rst_n reach clk_adc registers as levels that are not
    # used within the word in which they change, so they have the whole word
    set_multicycle_path -setup -end 8 -from [get_clocks clk_word] -to [get_clocks clk_adc]
    set_multicycle_path -hold -end 7 -from [get_clocks clk_word] -to [get_clocks clk_adc]

    # host ports
    # the host runs on the forwarded clk_word. Each side of a host path gets 40 % of the word, counted
    # from the mean clock arrival at the registers, and the rest is left to the wires between them.
    set host_inputs [get_ports {rst_n idle reg_addr[*] reg_wdata[*] reg_we}]
    set host_outputs [get_ports {data[*] data_valid reg_rdata[*] link_up trim_fail timeout}]
    set word_reference [at_mean_arrival clk_word]
    set_input_delay {*}$word_reference -max 800 $host_inputs
    set_input_delay {*}$word_reference -min 0 $host_inputs
    set_output_delay {*}$word_reference -max 800 $host_outputs
    set_output_delay {*}$word_reference -min 0 $host_outputs
    set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y $host_inputs

    # analog controls
    # the sequencer's first voted decision is ten clk_adc periods after the clk_word edge that applies a
    # trial, and the comparator bench settles a trim step within nine, so the trims have one clk_adc
    # period after the edge at the clk_adc port. The interpolator and enables are held to the same
    # period, because the model applies a new code from the first clk_adc edge after clk_word.
    set analog_outputs [get_ports {trim_a[*] trim_b[*] cal_en cal_sel[*] pi_sign[*] pi_signb[*] pi_sel[*] \
        pi_selb[*] clk_en_a clk_en_b}]
    set_output_delay -clock clk_word -max 1750 $analog_outputs
    set_output_delay -clock clk_word -min 0 $analog_outputs

}

# pin loads: a short route to the neighbouring block
set_load 4 [all_outputs]
