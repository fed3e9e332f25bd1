# -----------------------------------------------------------------------------
# sta.tcl  routed zm_seq's slack at one Liberty corner
# -----------------------------------------------------------------------------
# openroad -exit flow/sta.tcl, with ZM_ODB (routed design), ZM_LIB (one corner's
# Liberty), ZM_RULES (OpenRCX rules), ZM_RC (RC scale of the corner), ZM_SPEF (out)
# and ZM_SDC set. Prints "setup_slack_ns = X" and "hold_slack_ns = X"; any error
# stops it with a non-zero exit.

foreach name {ZM_ODB ZM_LIB ZM_RULES ZM_RC ZM_SPEF ZM_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}

# design at one corner
read_liberty $::env(ZM_LIB)
read_db $::env(ZM_ODB)

# parasitics of the routed wires, scaled to the corner (max RC slow, min RC fast)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ZM_RULES)
adjust_rc -res_factor $::env(ZM_RC) -cc_factor $::env(ZM_RC) -gndc_factor $::env(ZM_RC)
write_spef $::env(ZM_SPEF)
read_spef $::env(ZM_SPEF)

# constraints as the flow read them after the tree, clocks propagated
set ::clock_tree_built 1
source $::env(ZM_SDC)
set_propagated_clock [all_clocks]

# every endpoint constrained, no loop, one clock each (check_setup gives 1 when clean);
# Liberty's slew, capacitance and fanout limits met
if {![check_setup -verbose]} { error "sta.tcl: check_setup found unconstrained or unclocked paths" }
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
if {$electrical > 0} { error "sta.tcl: $electrical slew, capacitance or fanout violations" }

report_checks -path_delay max -format full_clock -fields {slew capacitance} -digits 3
report_checks -path_delay min -format full_clock -fields {slew capacitance} -digits 3

# worst slack in ns; no path at all (infinite slack) is an error
foreach {side name} {max setup_slack_ns min hold_slack_ns} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e3} { error "sta.tcl: no timed path for $name" }
  puts [format "%s = %.4f" $name $slack]
}
