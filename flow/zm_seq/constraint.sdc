# -----------------------------------------------------------------------------
# constraint.sdc  zm_seq timing: 50 MHz clock, tester and comparator ports
# -----------------------------------------------------------------------------
# Read by the stock flow at each step and again after the clock tree; the slack
# of flow/run.sh reads it afresh on the routed design, one corner at a time.

current_design zm_seq

# clock: 50 MHz from the tester; jitter and the tester's clock skew as uncertainty
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load: a buffer drives each input; each output sees one 1.2 V to 3.3 V
# level shifter's input (its HV pull-down gate, ~15 fF) or a pad buffer, plus wire
set tester_in  [get_ports {start hold hold_pol settle[*] rst_n}]
set verdicts   [get_ports {above below}]
set all_out    [get_ports {tm pol strobe pass_pol0 pass_pol1 done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk start hold hold_pol settle[*] rst_n above below}]
set_load 0.02 $all_out

# Port delays count from the registers' mean clock arrival: '-clock clk' before the
# tree, a reference pin after it (signoff's helper).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Tester pins (start, hold, hold_pol, settle, rst_n; tm, pol, pass_*, done): the tester launches and
# reads at its clock edge with up to 20 % of the period for its skew, pads and wire;
# -min 0: an input may change right at the edge, an output must hold to it.
set io_pct 0.2
set_input_delay  {*}$outside -max [expr {$clk_period * $io_pct}] $tester_in
set_input_delay  {*}$outside -min 0.0 $tester_in
set_output_delay {*}$outside -max [expr {$clk_period * $io_pct}] $all_out
set_output_delay {*}$outside -min 0.0 $all_out

# Verdicts: strobe leaves this block about 1 ns after the edge; the level shifter
# and the comparator's latch resolve above and below within a few ns of strobe's
# rise, and they are sampled at the next edge, one cycle later. Half the period
# covers that with margin. -min 0: strobe's fall at the sampling edge resets both
# verdicts to 1; no credit is taken for that loop's delay outside.
set verdict_pct 0.5
set_input_delay {*}$outside -max [expr {$clk_period * $verdict_pct}] $verdicts
set_input_delay {*}$outside -min 0.0 $verdicts
