# times in ps, loads in fF
source /opt/signoff/sdc.tcl

# clocks
# clk_adc is high for 45 % of its period, the clock driver's duty limit, so the one register pair
# from the rising edge to the falling edge (hold_early_a into hold_phase_a) is timed against the
# shortest high phase that the clock promises.
create_clock -name clk_adc -period 250 -waveform {0 112.5} [get_ports clk_adc]

# Routed runs of one RTL have spread by 8.8 ps in worst clk_adc setup slack, because synthesis
# output differs from run to run. The repair aims at 22 ps of room on every clk_adc path instead.
set_clock_uncertainty -setup 22 [get_clocks clk_adc]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator outputs, from the capture bench: worst over five corners against the launching edge at
# the clk_adc port, with the slowest output edge
set therm_a [get_ports {therm_a[*]}]
set therm_b [get_ports {therm_b[*]}]
set_input_delay -clock clk_adc -max 67.8 $therm_a
set_input_delay -clock clk_adc -min 25.2 $therm_a
set_input_delay -clock clk_adc -clock_fall -max 64.8 $therm_b
set_input_delay -clock clk_adc -clock_fall -min 23.3 $therm_b
set_input_transition 22.6 [concat $therm_a $therm_b]

# reset
# rst_n is asynchronous to both clocks. It clears the two release chains at once, and each domain
# takes the release through its own chain, so no path from the port is timed.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [get_ports rst_n]

# The clk_adc registers leave reset from adc_release[1] over up to eight clk_adc edges. The divider,
# the load decodes and the datapath enable stand still until adc_release[9] rises eight edges later,
# so every register holds its reset value whichever of those edges releases it.
set adc_release [get_cells {adc_release[1]*}]
set_multicycle_path -setup 8 -from $adc_release
set_multicycle_path -hold 7 -from $adc_release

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
    # The hold registers of the capture are loaded on the clk_adc edge on which the divider wraps,
    # four clk_adc periods before clk_word rises and four after the rise before, so the crossing
    # into clk_word, which forms the ones counts and the cal readback, has 1 ns of setup and of hold.
    set_multicycle_path -setup -start 4 -from [get_clocks clk_adc] -to [get_clocks clk_word]
    set_multicycle_path -hold -start 7 -from [get_clocks clk_adc] -to [get_clocks clk_word]
    # The datapath enable and the interpolator registers take pi_code and run only on the clk_adc
    # edge that coincides with the next rising clk_word edge, so the crossing has the whole word.
    set_multicycle_path -setup -end 8 -from [get_clocks clk_word] -to [get_clocks clk_adc]
    set_multicycle_path -hold -end 7 -from [get_clocks clk_word] -to [get_clocks clk_adc]

    # host ports
    # the host runs on the forwarded clk_word. Each side of a host path gets 40 % of the word, counted
    # from the mean clock arrival at the registers, and the rest is left to the wires between them.
    set host_inputs [get_ports {idle reg_addr[*] reg_wdata[*] reg_we}]
    set host_outputs [get_ports {data[*] data_valid reg_rdata[*] link_up trim_fail timeout}]
    set word_reference [at_mean_arrival clk_word]
    set_input_delay {*}$word_reference -max 800 $host_inputs
    set_input_delay {*}$word_reference -min 0 $host_inputs
    set_output_delay {*}$word_reference -max 800 $host_outputs
    set_output_delay {*}$word_reference -min 0 $host_outputs
    set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y $host_inputs

    # analog controls
    # The trims, cal_en, cal_sel and the clock enables are levels. The sequencer votes six words after
    # it applies a trial, so each has the whole word from the mean clock arrival to reach its pin.
    set levels [get_ports {trim_a[*] trim_b[*] cal_en cal_sel[*] clk_en_a clk_en_b}]
    set_output_delay {*}$word_reference -max 0 $levels
    set_output_delay {*}$word_reference -min 0 $levels

    # The interpolator controls leave clk_adc registers that load a code on one edge, so every bit
    # settles within the clk_adc period after that edge. A code step moves one cell, so a falling
    # edge inside the settling sees the old or the new cell, never a mixed code.
    set adc_reference [at_mean_arrival clk_adc]
    set interpolator [get_ports {pi_sign[*] pi_signb[*] pi_sel[*] pi_selb[*]}]
    set_output_delay {*}$adc_reference -max 0 $interpolator
    set_output_delay {*}$adc_reference -min 0 $interpolator
}

# pin loads: a short route to the neighbouring block
set_load 4 [all_outputs]

# The repair steps buffer to 200 ps, below the cells' 320 ps limit, because the routed word reset
# net came out up to 85 ps slower than the placement's estimate of it.
set_max_transition 200 [current_design]
