# ------------------------------------------------------------------------------
# route_count.tcl : antenna violations and unrouted nets, final layout
# ------------------------------------------------------------------------------

read_db $::env(SEQUENCER_ODB)

# Antennas
check_antennas

# Unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
