# Routed slack at one corner

set corner $::env(SLACK_CORNER)
set results $::env(RESULTS_DIR)

# Load the routed design and one corner's Liberty
read_db $results/6_final.odb
read_liberty $::env(SLACK_LIBERTY)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Annotate the flow's own extraction
read_spef $results/6_final.spef

# Refuse a driven net without parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if {![regexp {Found \d+ unannotated drivers} $annotation]} {
  error "no parasitic annotation report"
}
set block [ord::get_db_block]
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> driver]} {
    continue
  }
  # A dummy clock load drives no net, so it has nothing to annotate.
  set terminal [$block findITerm $driver]
  if {$terminal eq "NULL" || [$terminal getNet] ne "NULL"} {
    error "$driver drives a net without parasitics"
  }
}

# Refuse unconstrained paths
if {![check_setup -verbose]} {
  error "the constraints leave paths untimed"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks for run.sh
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path at $corner"
  }
}
puts "timed endpoints at $corner: [llength [sta::endpoints]]"
puts "worst setup slack at $corner: [format %.3f $setup] ns"
puts "worst hold slack at $corner: [format %.3f $hold] ns"
