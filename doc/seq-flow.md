# zm_seq through the stock OpenROAD flow

The test-mode sequencer (rtl/zm_seq.sv) goes from RTL to a routed layout on sg13g2 standard
cells at 1.2 V through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2), by one
script: `make flow`, or the bench seq_flow (`bash flow/run.sh`) of signoff/zanda_mixer.toml.

![zm_seq routed, 89.8 x 94.5 um](zm_seq_layout.png)

## What the script does

flow/run.sh copies rtl/zm_seq.sv and flow/zm_seq/ into build/flow and runs `$FLOW_HOME`'s
Makefile to the final layout with WORK_HOME there (nothing is written in `$FLOW_HOME`), two
threads, a 20-minute time-out. It then prints:

| figure | how it is read |
|---|---|
| route_violations | the detailed router's last "Number of violations" in its log (its DRC report must list as many), plus the nets that the antenna check after routing finds |
| setup_slack_ns, hold_slack_ns | flow/sta.tcl on 6_final.odb, once per corner with only that corner's Liberty loaded: OpenRCX extraction with the platform's rules, RC x 1.1 at slow and x 0.9 at fast, the SDC read afresh, propagated clocks; worst of the two corners, recovery and removal included |

A failed step, a time-out, a missing log or report, a count or slack that can't be read,
check_setup finding an unconstrained or unclocked path, or any slew, capacitance or fanout
violation stops it with exit 1 and no figure.

## Constraints (flow/zm_seq/constraint.sdc)

- Clock clk 20 ns (50 MHz); uncertainty 0.2 ns setup, 0.05 ns hold for the tester's clock.
- 5 % derate: `set_timing_derate -early 0.95` and `-late 1.05` (cells and nets).
- Port delays count from the registers' mean clock arrival (signoff's helper at_mean_arrival:
  `-clock clk` before the tree, a reference pin after it).
- Tester pins (start, hold, hold_pol, settle[7:0], rst_n in; tm, pol, pass_pol0, pass_pol1,
  done out; strobe,
  tm and pol also go to the level shifters): 20 % of the period (4 ns) for the tester's skew,
  pads and wire; -min 0 (an input may change right at the edge, an output must hold to it).
- Verdicts above and below: -max 50 % (10 ns). strobe leaves the block about 1 ns after the
  edge; the level shifter and the comparator's latch resolve within a few ns of its rise, and
  the verdicts are sampled one cycle later. -min 0: strobe's fall at the sampling edge resets
  both verdicts, and no credit is taken for that loop's delay outside.
- Inputs driven by sg13g2_buf_4; 20 fF on each output (a level shifter's HV gate or a pad
  buffer, plus wire).

## Flow settings (flow/zm_seq/config.mk) and why

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enum, always_ff) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast: 1.08 V 125 C, 1.32 V -40 C | the flow repairs one corner unless given both; setup binds at slow, hold at fast |
| DIE_AREA, CORE_AREA | 89.76 x 94.50 um, core 54.24 x 56.70 um (113 sites, 15 rows) | the smallest core that the platform's TopMetal straps fit (53.6 um each way); its ring needs 17.6 um a side; rows start on the 3.78 um grid |
| PLACE_DENSITY | 0.70 | the core is 63 % full before repair, 75 % after (58 % and 69 % before the hold mode) |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1-Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2-Metal5 | shorter detailed routing with tracks on the grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/zm_seq/post_cts.tcl | port delays follow the built tree: the SDC is read again after the tree (clock_tree_built 1), then repair_timing and detailed placement |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin over the flow's own multi-corner estimate |
| FILL_CELLS | sg13g2_fill_1/2/4/8 | fillers only, no decap cells, as `signoff help closing` advises for this platform (a trial with the decaps gave no more KLayout errors here) |

## Results

Run: `make flow` (flow/run.sh, the same script as the bench seq_flow), on the RTL with the
hold mode (commit 76ee362; the RTL is unchanged since).

| figure | value | row |
|---|---|---|
| route_violations | 0 (the detailed router's passes: 53, 24, 14, 0 DRC; 0 antenna) | seq_routed, max 0: met |
| setup_slack_ns | 7.710 (slow; fast 8.937) | seq_setup, min 0: met |
| hold_slack_ns | 0.102 (fast; slow 0.303) | seq_hold, min 0: met |

- Worst setup path: below -> pass_pol1 at slow, with 10 ns of the period given to the
  comparator outside. Worst hold path: settle[3] -> count[3] at fast, an input with -min 0;
  the flow inserted 11 hold buffers after the tree.
- Cells: 20 sg13g2_dfrbpq_1 (the state machine one-hot, now five states), 1943 um2 after
  synthesis, 2302 um2 (75 % of the core) after repair.
- KLayout's minimal deck of the platform (`make drc` of the flow, not in the bench) reported
  only the whole-die density rules on this 90 um block in the revision before the hold
  mode (15 items, each the die outline: metal, active and poly density); they belong to
  the chip with its fill. Not rerun for this revision.
- Wall time on two cores of a shared machine: 57 s for the flow.
