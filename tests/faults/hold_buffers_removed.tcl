# Deliberate test bug: the hold buffers of the routed rx_core are taken out of its final database,
# and the input of each is wired to its loads, as though the hold repair had been left out. The
# other cells, the routes and the parasitics are kept, so only the corner reports are made again.
set results build/flow/results/asap7/rx_core/base
read_db $results/6_final.odb

set removed 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match hold* [$inst getName]]} {
        continue
    }
    set input [$inst findITerm A]
    set output [$inst findITerm Y]
    set source [$input getNet]
    set net [$output getNet]
    foreach iterm [$net getITerms] {
        if {[$iterm getInst] ne $inst} {
            $iterm disconnect
            $iterm connect $source
        }
    }
    foreach bterm [$net getBTerms] {
        $bterm disconnect
        $bterm connect $source
    }
    $input disconnect
    $output disconnect
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $net
    incr removed
}
if {$removed == 0} {
    error "the routed design holds no hold buffer"
}
puts "removed $removed hold buffers"
write_db $results/6_final.odb
