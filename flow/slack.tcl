# ----------------------------------------------------------------------
# slack.tcl  worst slack of the routed sequencer at one corner
# ----------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every net annotated. The drivers that the report lists must be pins
# with no load (spare adder sums, tie cells, clock tree dummy loads).
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    puts stderr "slack: parasitics of some nets missing"
    exit 1
}
set listed 0
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> name]} {
        incr listed
        set pin [get_pins -quiet $name]
        if {$pin eq ""} {
            puts stderr "slack: annotation report names $name, which is not a pin"
            exit 1
        }
        set net [$pin net]
        if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net]]
                          + [llength [get_ports -quiet -of_objects $net]] > 1} {
            puts stderr "slack: $name drives a net without parasitics"
            exit 1
        }
    }
}
if {$listed != $unannotated} {
    puts stderr "slack: annotation report not understood"
    exit 1
}
with_output_to_variable setup_check { check_setup -verbose }
puts $setup_check
if {[string trim $setup_check] ne ""} {
    puts stderr "slack: check_setup is not clean"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set corner $::env(CORNER)
puts "slack_setup_$corner = [format %.4f [worst_slack -max]]"
puts "slack_hold_$corner = [format %.4f [worst_slack -min]]"
