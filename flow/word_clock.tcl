# the word clock is created on a buffer between the divider and the clock pins and port that it
# drives, so the divider's own next-state logic stays ahead of the clock's source
set sinks {}
foreach pin [get_pins -of_objects [get_nets clk_word]] {
    if {[get_property $pin direction] eq "input" && [string match */CLK [get_full_name $pin]]} {
        lappend sinks $pin
    }
}
puts "clk_word reaches [llength $sinks] clock pins"
insert_buffer -buffer_cell BUFx4_ASAP7_75t_L -net clk_word -load_pins [concat $sinks [get_ports clk_word]] \
    -buffer_name clk_word_driver

set drivers {}
foreach pin [get_pins -of_objects [get_nets clk_word]] {
    if {[get_property $pin direction] eq "output"} { lappend drivers $pin }
}
if {[llength $drivers] != 1} {
    error "clk_word has [llength $drivers] drivers after the buffer, not one"
}
set buffer [[ord::get_db_block] findInst [get_full_name [get_cells -of_objects [lindex $drivers 0]]]]
$buffer rename clk_word_driver
set_dont_touch [get_cells clk_word_driver]
# the clock tree builder skips a net whose driver is a buffer made for timing, as if its tree were built
$buffer setSourceType NETLIST

read_sdc $::env(RX_CORE_SDC)
report_clock_properties
