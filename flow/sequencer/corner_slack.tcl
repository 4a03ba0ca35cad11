# ------------------------------------------------------------------------------
# corner_slack.tcl : routed sequencer slacks at one corner
# ------------------------------------------------------------------------------

# Routed netlist and parasitics
read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_NETLIST)
link_design wake_sequencer
read_spef $::env(SEQUENCER_SPEF)

# Constraints on the built tree, with the 5 % derate whatever the SDC holds
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# OpenSTA times a load that is set after the parasitics wrongly until they are
# read again.
read_spef $::env(SEQUENCER_SPEF)

# Annotation
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} continue
    set net [get_nets -quiet -of_objects $pin]
    set ends 0
    if {$net ni {"" NULL}} {
        set ends [expr {[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    }
    if {$ends < 2} {
        puts "unloaded [get_full_name $pin]"
    }
}

# Timing checks
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Slacks
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
