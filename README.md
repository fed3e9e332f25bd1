# Zanda-mixer

Zanda-mixer is a linearized Gilbert-cell downconversion mixer on the npn13G2 HBT of IHP
SG13G2, for a duty-cycled 2.4 GHz receiver: 2.45 GHz RF in, 2.44 GHz LO, 10 MHz IF out,
on a 3.0 to 3.6 V supply from -40 to 85 C. A degenerated npn13G2 pair turns the DC-coupled
RF voltage into the currents Idc(1 +- u), u = VRF/(Idc RY); two diode-connected npn13G2
hung from a flat drop below vcc turn them into 2VT atanh(u), which drives the lower pair of
the quad, so the IF current u Itail is linear in VRF (tanh^-1 predistortion, after the
lecture "BJT and MOS Analog Multiplier", sections "tanh^-1 circuit" and "Complete Gilbert
Multiplier"). A DC test mode holds the LO static at either polarity, so that a production
tester screens the gain with DC on the RF pins and an on-chip window comparator.

The IF nodes are held at vcc - 0.85 V by a common-mode loop through the bleed (zm_ifcm).
Its reference is a VBE plus a PTAT term from a dVBE cell, scaled by a ratio of rppd
resistors, so the level follows neither the passives' corner, the supply nor iref's
value (100 uA +- 5 %), and the test-mode swing of +-0.5 V a side keeps its room at both
ends: the IF followers' VCE stays under 1.40 V at the bottom and 0.33 V is left at the
top.

The tanh^-1 cell, lower pair, quad and loads (zm_core) are drawn by a KLayout script,
clean in DRC and LVS, and every bench of the whole mixer simulates that core extracted.
A real-number SystemVerilog model (model/zanda_mixer.sv) takes its parameters from block
simulations at each corner and gives the IIP3 row; a test-mode sequencer in SystemVerilog
(rtl/zm_seq.sv) runs the production screen, is co-simulated with the transistors in the
function bench and goes through the kit's stock OpenROAD flow. The datasheet is
doc/datasheet.md; what is not met is listed in signoff/pending.

## 1. Block diagram

    rfp,rfn --> zm_core: converter, split RY, tanh^-1 diodes, lower pair, quad, RL (drawn)
      |           ^ dxp,dxn / xp,xn         ^ loqp,loqn        | qp,qn     | ifnp,ifnn
      |        zm_trim (R_t, 6-bit DAC)   zm_lolim <-- lop,lon  zm_casc     zm_ifbuf --> ifp,ifn --> 2k || 2p
    rfcm <-- zm_rfcm (diode top vls, replica, RF bias)                                |
    iref, en --> zm_bias (currents ~ iref R_rppd / R_rsil, gate lines)   zm_wcomp <--+--> above, below
    zm_ifcm: IF common mode (ifnp, ifnn) held at vcc - 0.85 V through the bleed gates of zm_casc
    zm_pdc: power-down levels of tail, emid, qp, qn (qp, qn to the tail until the limiter is up)
    zm_ctl: tm acts only with en
    en, tm, pol, strobe, trim5..trim0 (1.2 V) --> zm_lvlup (x10) --> vcc-level controls

The blocks are given in the following table, one hand-written subcircuit a file.

| file | block |
|---|---|
| ip/zm_core.sp | converter pair, split RY, tanh^-1 diodes, lower pair, quad, RL loads (drawn) |
| ip/zm_rfcm.sp | diode-top drop, its wait for rfcm on wake, rfcm replica, RF input bias |
| ip/zm_trim.sp | R_t in series with the lower-pair bases and the six-bit offset DAC |
| ip/zm_casc.sp | HV cascodes, bleed and the IF filter capacitor |
| ip/zm_ifcm.sp | IF common-mode loop: a flat drop below vcc (VBE plus PTAT, scaled by a resistor ratio) and the error amplifier on the bleed gates |
| ip/zm_lolim.sp | two-stage CML LO limiter with test-mode steering and ordered wake |
| ip/zm_bias.sp | rsil-referenced bias, gate lines, cascode-gate ramp, power-down switches |
| ip/zm_pdc.sp | power-down levels of the core's emitter and collector nets |
| ip/zm_ifbuf.sp | emitter-follower IF buffer |
| ip/zm_wcomp.sp | clocked window comparator for test mode |
| ip/zm_lvlup.sp | 1.2 V to vcc level shifter (en's reads 0 without vdd12) |
| ip/zm_ctl.sp | test mode gated by enable |
| ip/zanda_mixer.sp | top level, wires only |

## 2. Results

### This revision: the wake from a power-down of finite length

In power-down the quad's collectors, the tail and the converter's mid-tail ride on rfcm,
which falls only through a weak pull-down, or stays up while a DC-coupled driver holds the
RF pins. The quad's collectors are now tied to the tail until the limiter's stage 2 is up
(zm_pdc), so that on the next wake they fall with the tail whichever of the tail sink and
the limiter comes first (design note 105). Four rows of the project's own hold the
largest npn13G2 VCE after en rises at each corner's process, 3.6 V, -40 and 85 C, limit
1.5 V. Their figures (schematic with the drawn core extracted) are given in the following
table: before the change from `signoff sim` of each row's corners, after it from the
clean-clone CI run of commit be4f30f, which read the same figures as `signoff sim`.

| row | power-down before the wake | before | after | largest at |
|---|---|---|---|---|
| vce_wake_40ns | 40 ns, LO running | 1.416 V | 1.399 V | limiter stage 2, ff, -40 C |
| vce_wake_150ns | 150 ns, LO running | 1.409 V | 1.389 V | limiter stage 2, ff, -40 C |
| vce_wake_rfcm_1us | 1 us, 80 pF on rfcm, LO absent | 1.431 V | 1.412 V | limiter stage 2, ff, -40 C |
| vce_wake_held | 1 us, RF pins held at the active common mode, LO absent | 1.457 V | 1.475 V | converter pair, ss, -40 C |

In these benches the old order held by about 0.5 ns (the quad at 1.03 V at ff, -40 C
after 40 ns). A faster bias line reverses it: with 3 pF on the iref pin, whose charge
lands on the reference on wake, the quad read 1.909 V (exploration run, ff, -40 C,
3.6 V), and 1.18 V after the change. The converter's 1.475 V and the limiter's 1.41 V miss the 1.40 V design target
(signoff/pending, vce-target).

The clean-clone CI run of commit be4f30f (8 cores, an empty HOME, nothing beside it)
exited 0 after 3386 s (56 minutes): core.toml and zanda_mixer.toml each ended in SIGNOFF
PASS, spec 44 of 44 items in 2690 s and faults 8 of 8 caught in 674 s. Its figures at the
four corners, each as signoff printed it for its row: function 0 errors at every corner; conversion gain 9.06 dB worst (ss_hot); dclin 0.639 % worst,
0.824 % of 10 samples; wake 39.4-46.7 ns, 42.9-53.1 ns with 80 pF on rfcm; active current
14.95 mA; power-down current 0.085 uA at most; vce_active 1.402 V worst (ff_cold, -40 C,
limiter stage 2 on wake; 1.421 V before), 1.404 V with iref 5 % low; vce_powerdown
1.233 V. The datasheet's tables (section 7) are from this run. Its 179 spec runs add up
to 21380 s; the three new benches take 2735 s of them (vce_wake 2272 s in 8 runs,
vce_wake_held 235 s and vce_wake_rfcm 228 s). The same runs took less time than in the
CI runs of 1d7a0f3 and e943706 (the offset bench's 20 runs 2746 s, against 4749 and
6749 s) on the same kind of machine, so the wall time of one run is no exact measure;
56 minutes is over the 45 budgeted (review G7). A second clean-clone run, of commit
b576ee3 (the same circuits and benches, documents updated), also exited 0 with SIGNOFF
PASS for both configurations, after 3778 s (spec 44 of 44 items in 3013 s, faults 8 of 8
caught in 738 s).

### The previous revision: the IF common-mode loop

The IF level is now held by zm_ifcm (design notes 92-104). The clean-clone CI run of
commit 1d7a0f3 (8 cores, an empty HOME, nothing beside it; exit 0, SIGNOFF PASS for
core.toml and zanda_mixer.toml, spec 40 of 40 items, faults 8 of 8 caught) gave, at the
four corners, schematic with the drawn core extracted (each figure as signoff printed it
for its row): function 0 errors at every corner; conversion gain 9.06 dB worst (ss_hot;
9.89 dB at best); dclin 0.639 % worst (ss_hot), 0.824 % worst of 10 samples (sample 1),
0.571/0.776 % at iref 5 % low/high (ss_hot); switching factor -0.376 to -0.286 dB; wake
39.4-46.6 ns, 42.9-53.1 ns with 80 pF on rfcm; active current 14.95 mA; power-down current
0.084 uA at most (ff_cold, 85 C, 3.6 V); dc_linearity_held_cold 0.884 % and held_hot
0.930 % (worst of 10); vce_active 1.421 V worst (limiter stage 2 on wake at ff_cold,
-40 C, design note 97: a miss of the 1.40 V design target; every other state 1.352-1.397
V, iref's ends included); vce in power-down 1.233 V; vce_trim 1.094-1.234 V (search) and
1.220-1.254 V (screen) at the corners, 1.114-1.204 V and 1.200-1.272 V in 10 of 10
samples (tt, 85 C, 3.6 V); screen_mismatch 0 rejects, screen_tt 0; IF loop phase margin
74.3-78.7 degrees, DC loop gain 34.8-38.3 dB; iip3 14.19 dBm worst (ss_hot), model
agreement 0.229-0.347 dB; trim reach 44.7 mV at least, bit error 0.089 LSB (0.242 LSB
under mismatch), step 0.479 LSB at most, no output reversal; comparator offset 0.084 mV
(3.47 mV under mismatch); sequencer setup slack 7.71 ns, hold slack 0.102 ns. Stretch
rows, printed and unmet: nf_dsb 27.99 dB (ss_hot, estimate) and if_offset -31.4 mV (3
sigma of 20 samples, tt). The revision before it (e3f48ac) failed vce_trim_search_mismatch
and vce_screen_mismatch (sample 7 gave no DC point at code 48, pol 0); self-heating is now
off in the dVBE cell's 16 Qb as well as the reference chain's two diodes (design note
100). At the six range crossings, dclin, vce_trim, gain, tmgain and wake are met
(doc/crossings.md, section 1; netlist of ea790c3).

The clean-clone CI run of commit e943706 (the same circuits; row vce_active_iref held at
ff_cold as well as ss_cold, design note 104; 8 cores, an empty HOME, nothing beside it)
also ended in SIGNOFF PASS for both configurations: spec 40 of 40 items, faults 8 of 8
caught. Every figure above came out the same to its last printed digit, and
vce_active_iref read 1.4247 V (ff_cold, -40 C, 3.6 V, iref 5 % low; 1.4188 V with iref
5 % high; 1.3846-1.3968 V at ss_cold). That is within the specification's 1.5 V and above the 1.40 V design target
(signoff/pending, vce-target). That run took 7357 s (123 minutes; spec stage 5756 s,
faults 1564 s). Its runs were about 1.4 times as long as the same runs in the CI run of
1d7a0f3 (offset 6749 s against 4749 s summed), on the same machine with nothing
beside it, so the wall time of one run is no exact measure.

The CI run took 5597 s (93 minutes): core.toml about 1 minute, the spec stage 4126 s and
the faults stage 1446 s. That is over the 45 minutes budgeted (review G7). The CI run of
e3f48ac took 7921 s, with faults taking 2674 s. The faults are now aimed at rows of one run
each (design note 103). The two model faults at tt are the last to end: their patched
model benches take about 24 minutes.

The spec stage is bound by CPU. Its 153 runs add up to 32850 s on eight cores, the sum of
each run's time from its start to its last log. Largest first, each bench with its number
of runs:

| bench | runs | sum (s) | one run (s) |
|---|---|---|---|
| offset | 20 | 4749 | 196-300 |
| wake_rfcm | 4 | 3832 | 815-1119 |
| vce_trim | 18 | 3790 | 122-375 |
| model | 4 | 3189 | 682-931 |
| vce | 10 | 2486 | 185-335 |
| dclin | 16 | 2236 | 115-218 |
| screen | 11 | 2175 | 175-227 |
| function | 4 | 1941 | 436-526 |
| dclin_held | 10 | 1824 | 153-218 |
| trim | 14 | 1788 | 108-164 |
| tmgain | 4 | 1437 | 306-428 |
| gain | 4 | 1264 | 278-357 |
| wake | 4 | 1222 | 255-367 |
| wcomp_vos | 14 | 523 | 34-45 |
| the other seven | 16 | 393 | 0-98 |

### The revision before the IF loop

Each figure below comes from the `signoff run` of signoff/zanda_mixer.toml in the
clean-clone CI run of commit fbab67b (section 5), read from its runs' logs: the named
bench at the four corners (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ss_hot 3.0 V 85 C, ff_cold
3.6 V -40 C; slow corners with worst-case passives and HBTs), kit models from signoff. The
view is the schematic with the drawn core extracted (capacitance only); the other blocks
are simulated from their SPICE netlists with estimated wire loads. The limits are the
specification's.

The following table gives, for every row of the specification, the worst figure over the
corners that the row is held at.

| row | limit | figure | worst at | bench | status |
|---|---|---|---|---|---|
| function_tt | 0 checks failed | 0 | tt | function (zm_seq co-simulated) | met |
| function | 0 checks failed | 0 at every corner | all four | function (zm_seq co-simulated) | met |
| conversion_gain | >= 8 dB | 9.23 dB (tt 9.65 dB) | ss_hot | gain | met |
| dc_linearity | <= 1 % FS | 0.581 % (tt 0.451 %, ss_cold 0.394 %, ff_cold 0.474 %) | ss_hot | dclin | met |
| dc_linearity_mismatch | <= 1 % FS, 10 samples | 0.566 %, trimmed | tt, sample 1 | dclin | met |
| switching_factor | -1 to +1 dB | -0.358 dB (range -0.358 to -0.251) | tt | tmgain | met |
| wake_up | <= 100 ns | 26.6 ns | ss_hot | wake | met |
| pd_current | <= 1 uA at 85 C, 3.6 V | 0.055 uA, worst of three control states, the current into iref counted | ff_cold | ipd | met |
| active_current | <= 17 mA at tt | 14.26 mA | tt | iact | met |
| vce_active | <= 1.5 V at 3.6 V, -40 and 85 C | 1.497 V (IF follower at the +-200 mV test extreme; 3 mV of margin, design note 86) | ss, -40 C | vce | met |
| vce_powerdown | <= 1.5 V at 3.6 V, -40 and 85 C | 1.231 V | ss, -40 C | vce | met |
| iip3 | >= 0 dBm (model) | 14.31 dBm (tt 15.68 dBm; transistors 15.96 dBm at tt, `make twotone`) | ss_hot | model | met |
| model_agreement | -1 to +1 dB (model less transistors) | +0.342 dB (range +0.218 to +0.342) | tt | model | met |
| nf_dsb (stretch) | <= 18 dB, estimate | 27.99 dB (tt 27.07 dB) | ss_hot | noise | unmet, printed |
| if_offset (stretch) | +-20 mV, 3 sigma of 20 | 27.9 mV (window settled: drift at most 0.134 mV) | tt | offset | unmet, printed |
| seq_bench | 0 failures | 0 | logic | seq_tb (Icarus, around the model) | met |
| seq_reset | 0 unknown outputs | 0 | logic | seq_reset (Icarus) | met |
| seq_routed | 0 violations | 0 | stock flow | seq_flow | met |
| seq_setup | >= 0 ns | 7.71 ns | slow Liberty, 5 % derate | seq_flow | met |
| seq_hold | >= 0 ns | 0.102 ns | fast Liberty | seq_flow | met |

The project's own rows, in the same run, are given in the following table.

| row | limit | figure | worst at | bench | status |
|---|---|---|---|---|---|
| trim_reach | >= 27 mV | 44.7 mV | ff_cold | trim | met |
| trim_bits | <= 0.5 LSB | 0.089 LSB | ff_cold | trim | met |
| trim_bits_mismatch | <= 0.5 LSB, 10 samples | 0.262 LSB | tt, sample 8 | trim | met |
| trim_monotonic | <= 1 LSB, 10 samples | 0.506 LSB | tt, sample 8 | trim | met |
| trim_output_monotonic | 0 steps | 0 | every corner | trim | met |
| dc_linearity_held_cold | <= 1 % at -40 C, code from 27 C, 10 samples | 0.651 % | tt, sample 1 | dclin_held | met |
| dc_linearity_held_hot | <= 1 % at 85 C, code from 27 C, 10 samples | 0.603 % | tt, sample 10 | dclin_held | met |
| wcomp_offset | <= 10 mV at the IF pins | 0.084 mV | ss_hot | wcomp_vos | met |
| wcomp_offset_mismatch | <= 10 mV, 10 samples | 3.47 mV | tt, sample 3 | wcomp_vos | met |
| vce_trim_search | <= 1.5 V at 3.6 V, -40 and 85 C | 1.359 V | ss, 85 C | vce_trim | met |
| vce_trim_search_mismatch | <= 1.5 V, 10 samples, 3.6 V, 85 C | 1.282 V | tt, sample 9 | vce_trim | met |
| vce_screen | <= 1.5 V at 3.6 V, -40 and 85 C | 1.380 V | ss, 85 C | vce_trim | met |
| vce_screen_mismatch | <= 1.5 V, 10 samples, 3.6 V, 85 C | 1.405 V | tt, sample 9 | vce_trim | met |
| screen_mismatch | 0 verdicts failed, 10 samples | 0 (worst margin 45.9 mV) | tt, sample 5 | screen | met |
| wake_up_rfcm_load | <= 100 ns with 80 pF on rfcm | 97.1 ns (56.9-97.1 ns) | tt | wake_rfcm | met |

Other figures: trim codes found in 10 mismatch samples 24 to 37 (nominal parts 31;
dclin, tt); the trim settles 11-22 ns after en (trim, an earlier CI run); the differential IF output of the wake bench is
settled at once in mixing mode, where the quad chops any trim offset (wake). The model
bench's fitted parameters and both conversion gains per corner are in the datasheet,
section 7. The noise figure is an estimate from .noise with the LO held static in test
mode, because ngspice has no periodic noise analysis; the bench names what it leaves out.
The untrimmed IF offset read 80 mV at 3 sigma because the offset bench's window lay
inside the differential settling after en (design note 80); the bench now reads
100-120 ns. Devices added in a revision change what each mismatch sample draws, so a
sample number does not name the same part from one revision to the next.

The test-mode DC transfer at typical, the model's gain and IM3 against RF level and the
wake are drawn in the datasheet (doc/datasheet.md, section 7), from `make model-sweep`.

![Test-mode DC transfer at tt](doc/dc_transfer.png)

### Drawn core

zm_core is drawn by layout/zm_core.py from the kit's KLayout PCells (`make layout`; the
GDS is built, never committed) and is 195.8 x 74.7 um (14613 um2). The diodes and the
lower pair share one 2 x 8 common-centroid array; the converter pair and the quad are ABBA
rows; RY and RL are each a pair between two dummies tied to vss. signoff/core.toml (kind
analog) finds no DRC violation and an LVS match of 28 devices and 17 ports, and holds the
cell alone to the dc_linearity limit in test-mode conditions (benches/core_dclin.sp, ideal
bias and LO-level stand-ins, extracted, capacitance only); its last line in the clean-clone CI run
of commit 1d7a0f3 was SIGNOFF PASS. The figures below are from that run (static DC sweep
over +-200 mV, extracted view).

| corner | core_dclin.dev_pct_fs | limit |
|---|---|---|
| tt, 3.3 V, 27 C | 0.054 % | <= 1 % |
| ss_cold, 3.0 V, -40 C | 0.038 % | <= 1 % |
| ff_cold, 3.6 V, -40 C | 0.287 % | <= 1 % |

Against the schematic with estimated wire loads, the extracted core gave the same dclin
figure at tt (0.658 %) and 0.04 dB less conversion gain (9.64 against 9.69 dB; `signoff
sim`, tt, before the trim and comparator work).

![zm_core layout](doc/zm_core_layout.png)

The range crossings are recorded in doc/crossings.md (`make crossings`, outside CI).
With the IF loop, dclin, vce_trim, gain, tmgain and wake are met at the six crossings
(`make -j 6 crossings` of commit ea790c3; dclin 0.350 % at best-case passives with slow
devices, 3.0 V, -40 C, where it read 1.957 % before). The comparator's block bench
misses at worst-case passives with fast devices at 3.0 V and -40 C (a record of revision
7dfd2b3); function, the screen, trim and the block benches are not rerun at the crossings
since the loop. Both stand in signoff/pending (crossings-wcomp, review-G6).

### Planted faults

Each fault is a patch under tests/faults/ that `signoff run` applies to a copy of the
project; it must turn a passing item into a failing one. signoff gives each fault one
core (eight faults on eight cores) and reruns its row at every corner and sample that the
row holds, one run after another, so each fault is aimed at a row of one short run where
one serves: the two model faults at iip3_tt and model_agreement_tt (the model bench at tt
alone; its two transistor tone runs take about 6 minutes a corner), tail_sink_short at
screen_tt (the nominal part's screen, one run, where screen_mismatch would run ten
samples in series). The CI run named in section 5 gives which were caught; in the CI run
of fbab67b every one was.

| fault | kind | slip | must fail | configuration |
|---|---|---|---|---|
| strobe_shifter_stuck | circuit | the strobe level shifter's input tied to vss | function_tt | zanda_mixer.toml |
| trim_reference_open | circuit | the trim DAC's reference left unwired (a dead trim) | trim_reach | zanda_mixer.toml |
| diode_top_drop_long | circuit | the diode-top resistor one digit long (248.7 um for 148.7 um) | iip3_tt (model) | zanda_mixer.toml |
| mid_tail_sink_half | circuit | the converter's mid-tail sink at 16 units for 32 | model_agreement_tt (model) | zanda_mixer.toml |
| quad_collectors_swapped | layout | two quad collectors swapped in the layout script | lvs | core.toml |
| ry_half_short | schematic of the drawn core | one half of RY a tenth as long | lvs | core.toml |
| seq_strobe_early | logic | the settle count's end compared one high: strobe a cycle early | seq_bench | zanda_mixer.toml |
| seq_hold_pol_fixed | logic | the hold mode keeps pol at 1 whatever hold_pol says | seq_bench | zanda_mixer.toml |
| tail_sink_short | circuit | the lower pair's tail sink at 48 units for 64 (7.64 dB at tt) | screen_tt | zanda_mixer.toml |
| ifcm_inputs_swapped | circuit | the IF loop's error amplifier with its inputs exchanged (positive feedback) | ifcm_phase_margin | zanda_mixer.toml |

## 3. Pins

The top subcircuit's pins are given in the following table.

| pin | level and use |
|---|---|
| vcc, vdd12, vss | 3.0-3.6 V supply; 1.08-1.32 V logic supply; ground |
| rfp, rfn | RF in, DC-coupled, biased from rfcm through 2.6 kohm rppd each |
| rfcm | the RF common mode (xp + 0.25 V), for a DC-coupled driver and the tester |
| lop, lon | LO in, AC-coupled (2 pF in the benches), biased inside at vcc - 1.49 V |
| ifp, ifn | IF out into 2 kohm in parallel with 2 pF across the pair |
| iref | 100 uA pushed in from a source with compliance to at least 2.3 V; opened while en is low, so the pin then draws leakage only and rises to its source's compliance |
| en, tm, pol, strobe, trim5..trim0 | 1.2 V logic: en = 0 power-down (every other control acts only with en high, and en reads 0 while vdd12 is absent), tm = 1 test mode, pol = static LO polarity, strobe rising decides, trim = offset code (1 mV a code at the lower-pair bases, set once by the tester) |
| thhp, thhn, thlp, thln | upper and lower window thresholds, differential, near the IF common mode |
| above, below | 1.2 V verdicts; both read 1 until a latch resolves, so a dead comparator fails |

Each control has a bench that shows it acting; the figures are those of the clean-clone
CI run of commit be4f30f (schematic with the drawn core extracted), as given in the
following table. sel belongs to the I/Q pair, which is not built yet (signoff/pending).

| control | bench: what it shows | figure |
|---|---|---|
| en | wake: the IF common mode settles after en rises; ipd: with en low the part draws leakage only, in three control states (tm and the trims high) | wake 39.4-46.7 ns; pd_current 0.085 uA at most, 14.95 mA active (iact); on waking after a finite power-down, VCE 1.475 V at most (the four vce_wake rows) |
| tm | tmgain: the test-mode DC gain against the RF gain; function: zm_seq raises tm for each sequence and the verdicts follow | switching factor -0.367 to -0.277 dB; function 0 errors |
| pol | dclin: the DC transfer at pol 1 and pol 0 has opposite slopes | gain 4.892 and -4.892 at tt; 5.029 and -5.030 in sample 4 |
| strobe | function: the verdicts change only at strobe (planted strobe_shifter_stuck fails function_tt); blk_wcomp (`make blocks`): decision after the edge | 0 errors at every corner; fault caught |
| trim5..trim0 | trim: all 64 codes walked, each bit's step against its weight, the IF output's direction; planted trim_reference_open fails trim_reach | reach 44.7-83.0 mV; bit error 0.089 LSB (0.242 LSB under mismatch); no reversal |

## 4. Trim and test procedure

The tester trims each part once, at 27 C and 3.3 V, with zm_seq holding test mode (hold =
1; tm = 1 at the polarity the tester sets on hold_pol, strobe low) while it forces DC on
the RF pins around rfcm and reads ifp - ifn. A coarse successive approximation at zero RF
keeps each bit whose trial leaves d = V(pol 1) - V(pol 0) positive (the lower pair's own
offset; the post-quad offsets drop out of d); a fine walk then reads the even-order bow
V(+100 mV) + V(-100 mV) - 2 V(0) at pol 1 on codes next to the coarse one and keeps, of
the two beside its sign change, the one with the smaller bow. The code is held at every
temperature and supply afterwards; benches/trim_search.inc is this procedure. No trial
forces +-200 mV, because at a code far from the part's own such a level put up to 2.0 V
across an IF follower (design note 76). At the code found the tester reads the zero-RF
output at both polarities, v0_pol1 and v0_pol0.

The gain screen then uses the comparator. A part passes when its test-mode DC gain G, the
change of s (ifp - ifn) from zero RF (s = +1 at pol = 1, -1 at pol = 0), lies in
[4.227, 5.8] at +150, -150 and +100 mV at the pins. The lower edge is a part with exactly
the specification's 8 dB of conversion gain, 10^((8 + 3.92 + 0.6)/20), with 0.6 dB of
guard for the switching factor; the upper edge lay about 9 % above the highest DC gain
over corners and crossings when it was set, before the IF loop (5.07 V/V at most at the
corners in the CI run of 1d7a0f3). Each window lies around the part's own reading s v0_pol, so
the part's offset after the trim drops out, and is moved inwards by 0.5 % of the level,
10 mV for the comparator's offset and 1 mV for the reading. The sequencer (rtl/zm_seq.sv,
on vdd12, 50 MHz clock) runs each level at both polarities: the tester sets the level and
the pol-0 thresholds and pulses start; zm_seq raises tm at pol = 0, waits settle + 1
cycles, strobes for one cycle and samples above and below at its end, flips pol to 1 (the
tester sets the pol-1 thresholds 2 ns later) and does the same, then raises done with
pass_pol0 and pass_pol1, named by the polarity each was taken at. strobe low resets both
verdicts to 1, so a verdict that never resolves, and a dead comparator, fail the part.
The tester's count is settle = 2 (60 ns a wait). The windows, guards and timing diagram
are in the datasheet, sections 5 and 6.

## 5. Use

The project needs the machine's sign-off command `signoff`, ngspice 45 with the IHP
SG13G2 kit under $PDK_ROOT and its d_cosim code model with Icarus (ivlng), Icarus Verilog
(iverilog, vvp: the model, the sequencer's benches and its co-simulation), Yosys and
OpenROAD with the stock flow in $FLOW_HOME (the sequencer's flow), KLayout (the layout
script runs on its Python module, the pictures on the program), GNU make and Python 3
with numpy and pytest (matplotlib only for `make model-sweep`). `signoff` is the
project's sign-off: only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list signoff/pending.

    make sim          # the function and gain benches at typical, with their figures
    make layout       # the drawn core's GDS (build/gds) and its picture
    make cosim        # zm_seq compiled for the function bench's co-simulation (build/sim)
    make test         # the measurement tests, then signoff run on each configuration in signoff/
    make seq          # the sequencer's self-checking bench and reset test in Icarus
    make flow         # the sequencer through the stock OpenROAD flow (build/flow), its picture
    make model-sweep  # the model's long records and the datasheet's plots, outside CI
    make seq-settle   # the IF settling behind the sequencer's count, outside CI
    make blocks       # the block benches of the limiter, level shifter and comparator (CORNER=tt)
    make crossings    # each block's bench at the six range crossings, outside CI (make -j 6)
    make trim-seq     # the trim search through the co-simulated zm_seq at tt, outside CI
    make twotone      # the transistor two-tone at 2.45 GHz, tones 1 MHz apart, tt (doc/twotone.md)
    make screen-mismatch  # the screen under 10 samples at tt and at rbcs_ss_hot, outside CI

.ci/run installs what it uses, runs `make test` and prints signoff/pending. The clean-clone
CI run of this revision is described in section 2 (commit be4f30f: SIGNOFF PASS). The clean-clone
run of the previous revision (commit fbab67b, 8 cores, an empty HOME) was started beside seven
niced crossing runs and, for its first minutes, two runs of the model bench's exploration,
so its wall time is no clean measure. It exited 0 after 4022 s (67 minutes): 215 pytest
tests passed, core.toml and zanda_mixer.toml each ended in SIGNOFF PASS (spec 33 of 33
items in 2842 s, faults 7 of 7 caught in 1148 s), and every row was met. The revision
before it took 41 minutes (2483 s, commit 7839387); fbab67b added the vce_trim, screen and wake_rfcm benches and a longer offset run to the spec
stage, two new faults (seq_hold_pol_fixed, and tail_sink_short at ten samples) and the two
model faults at tt alone, and it was over the 45 minutes budgeted for it, even allowing
for the runs beside it.

The specification also asks that two of the kit's layout rules be measured in a script of
the project's own: the substrate-tie distance of an N+ area outside a well (LU.b) and the
spacing beside a wide line on Metal1 to TopMetal2. That script is not built. Both are rules
of the kit's KLayout DRC deck (LU.b; M1.e, M1.f, Mn.e, Mn.f and TM2.bR), which signoff's
drc check runs on every drawn cell (signoff/core.toml), and the project writes no check
that signoff makes: a second copy of rules of that deck would be one.

## 6. Files

The project's folders are given in the following table.

| path | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| benches/ | plain ngspice decks of the rows, block benches, the trim search (trim_search.inc), meas.py (the measurements the decks hand over) |
| benches/function_stim.py, benches/trim_stim.py | write function_stim.inc, screen_stim.inc and trim_stim.inc, the schedules of the function, screen and trim benches |
| benches/screen.sp, benches/screen_tester.inc, benches/screen_meas.py | one part through the tester's trim and screen, the tester's sample-and-hold, the screen's verdicts and margins |
| benches/vce_trim.sp, benches/vce_track.inc | the largest npn13G2 VCE over every state of the trim search and the screen |
| benches/vce_wake.sp, benches/vce_wake_rfcm.sp, benches/vce_wake_held.sp | the largest npn13G2 VCE on waking after 40 and 150 ns of power-down, after 1 us with 80 pF on rfcm, and after 1 us with the RF pins held (benches/rf_driver.inc, the DC-coupled driver; benches/vce_window.inc, the VCE over a span) |
| benches/blocks.toml, benches/crossings.toml, benches/settle.toml, benches/trim_seq.toml | configurations for `make blocks`, `make crossings`, `make seq-settle` and `make trim-seq`, outside CI |
| benches/model.py, benches/model_*.sp, benches/model_tb.sv | the model bench: block runs, fits, the model in Icarus; benches/model_sweep.py for `make model-sweep` |
| benches/seq_tb.sv, benches/seq_reset.sv, benches/icarus.sh, benches/zm_seq_cosim.sv | the sequencer's bench around the model, its reset test, the script that runs them in Icarus, its wrapper for d_cosim |
| model/ | zanda_mixer.sv, the real-number model |
| rtl/ | zm_seq.sv, the test-mode sequencer |
| flow/ | the stock OpenROAD flow's script, configuration and constraints for zm_seq |
| signoff/ | the sign-off configurations (zanda_mixer.toml, core.toml), the locked limits (copied unchanged) and the pending list |
| tests/ | pytest tests of the measurement code; tests/faults/ holds the planted faults |
| layout/ | zm_core.py draws the core from the kit's PCells; plot.py draws doc/zm_core_layout.png |
| doc/ | datasheet (datasheet.md, its table from datasheet_table.py), review table (review.md), design notes, range crossings, model sweep, the sequencer's flow, the plots and their scripts |
