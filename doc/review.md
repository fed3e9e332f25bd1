# Zanda-mixer design review

The plan was reviewed before design work (R1-R13), its trim and power-down cases were
worked through again (S1-S3), and the whole circuit at typical was reviewed as built
(V1-V12). Each finding is given with its failing case, its severity, the fix or the
reason for none, the bench or row that shows it, the run that last did and the result.
Runs are on signoff/zanda_mixer.toml, schematic view with the drawn core extracted,
unless stated otherwise; "CI (be4f30f)" is the `signoff run` of the clean-clone CI run of
commit be4f30f (README, section 2), its figures as signoff printed them or as its runs'
logs hold them.

## 1. Plan (R1-R13) and second round (S1-S3)

The following table covers the findings made before and during the first design work.

| ID | failing case | severity | fix | shown by | last run | result |
|---|---|---|---|---|---|---|
| R1 | RF common mode above the converter collectors forward-biases base-collector at 3.0 V | high | rfcm from a replica of xp + 0.25 V; collectors straight into the diodes; split RY | vce, dclin | CI (be4f30f), all four corners, 3.6 V at -40 and 85 C for vce | met: vce_active 1.402 V worst (ff_cold, -40 C; 1.352-1.391 V elsewhere), dclin 0.639 % worst (ss_hot) |
| R2 | levels from iref x rsil move 0.68x to 1.35x over corners | high | currents proportional to iref R_rppd / R_rsil, so rsil drops follow rppd only | bias (drops printed), dclin | CI (be4f30f), all four corners; `make -j 6 crossings` of ea790c3 | met at the corners; at the crossing of best-case passives with slow devices at -40 C dclin reads 0.350 % since the IF loop of G1 (2.17 % before; doc/crossings.md, section 1) |
| R3 | no room for the test-mode IF swing | high | VCB near -0.4 V on lower pair and quad, HV cascodes, bleed | dclin (headroom figures) | CI (be4f30f), all four corners | met: the IF level is held by the loop of G1; dclin 0.336 % at ss_cold, 0.639 % worst (ss_hot); the lower-pair tail keeps 0.300 V at least (ss_cold) |
| R4 | wake-up slews mirror gates of several pF from 100 uA | high | gate line driven from a 0.5 mA diode branch | wake | CI (be4f30f), all four corners | met: 39.4-46.7 ns |
| R5 | per-instance area mismatch of the tanh^-1 cell bends the transfer | high | four instances each; six-bit trim found by the tester's search | dc_linearity_mismatch (10 samples) | CI (be4f30f), tt, 10 samples | met with the code found at 27 C: 0.824 % worst of 10 (untrimmed 0.54-7.69 %; codes 24-35) |
| R6 | limiter loads tie collectors to vcc in power-down | high | limiter tops and input bias collapse to vss | vce_powerdown | CI (be4f30f), all four corners, -40 and 85 C, 3.6 V | met: vce_powerdown 1.233 V worst (ss_cold, -40 C) |
| R7 | VCE spike on the en edges | medium | ordered shutdown and wake (see V7) | vce_active | CI (be4f30f), same runs | met (vce_active as R1) |
| R8 | undegenerated preamp saturates at +-200 mV | high | comparator inputs summed through matched rppd branches (see V1) | function | CI (be4f30f), all four corners | met: function 0 errors at every corner |
| R9 | a dead comparator passes every die | high | verdicts reset to outside; only a resolving latch clears them | fault strobe_shifter_stuck against function_tt | CI (be4f30f), faults check | caught |
| R10 | the function bench drives the test-mode pins itself | medium | zm_seq co-simulated through d_cosim (Icarus) drives tm, pol and strobe and reads the verdicts; the tester gives clock, start, settle, levels and thresholds | function (six sequences: pass_pos, pass_neg, done, each strobe's verdicts) | CI (be4f30f), all four corners; `make crossings` of 7dfd2b3 | met: 0 errors at every corner (CI); at the six crossings 0 errors before the bleed of design note 75, not rerun since (review-G6); the planted strobe_shifter_stuck fails function_tt |
| R11 | tail capacitance and diode self-heating shift RF gain against DC gain | medium | mid-tail at AC ground; equal current density | switching_factor (tmgain) | CI (be4f30f), all four corners | met: -0.367 to -0.277 dB |
| R12 | gain closes only just after extraction | medium | DC gain aimed near 5 | conversion_gain, extracted core | CI (be4f30f), all four corners | met with the core extracted: 9.06 dB worst (ss_hot) |
| R13 | CI needs about 90 runs | low | short benches; faults on short benches | CI wall time | README, section 2 | the CI run of be4f30f took 56 minutes, over the 45 budgeted (G7) |
| S1 | a code found at 27 C over-corrects at -40 C | high | R_t is rsil and the DAC runs from a direct copy of iref; the code is found at 27 C and 3.3 V and held | dc_linearity_held_cold, dc_linearity_held_hot (10 samples) | CI (be4f30f), tt, 10 samples | met: -40 C 0.884 %, 85 C 0.930 % worst of 10, each on a slow transient ramp (design notes 70, 75) |
| S2 | RF pins held at the active common mode in power-down put 1.7 V across the diodes | high | vls follows rfcm down to 0 (PMOS and NMOS switch); magnitudes taken | vce_powerdown | CI (be4f30f), all corners, -40 and 85 C | met (vce_powerdown as R6) |
| S3 | with the drops at their tolerance the lower-pair tail leaves saturation at ss_cold | high | levels recomputed as built | dclin (tail_min_v, emid_min_v), gain | CI (be4f30f), ss_cold | met at the corner: tail 0.300 V, mid-tail sink 0.211 V at least (dclin, ss_cold); see R2 for the crossing |

## 2. Whole circuit at typical (V1-V12)

The following table covers the review of the first revision as built.

| ID | failing case | severity | fix | shown by | last run | result |
|---|---|---|---|---|---|---|
| V1 | comparator offset 30-35 mV sigma at the IF pins, beside +-24 mV windows | high | IF and threshold pins summed through matched 31 kohm rppd branches ahead of a gain-15 preamp; no 1/6 divider | wcomp_offset, wcomp_offset_mismatch (project rows, 10 samples) | CI (be4f30f), all corners and tt 10 samples | met: 0.084 mV worst of the corners, 3.47 mV worst of 10 samples, against the 10 mV guard |
| V2 | a board load on rfcm overstresses the converter on wake | high | the diode tops wait for rfcm: a diode npn13G2 from vls to rfcm; vce and wake load rfcm with 3 pF plus a 5 pF driver input behind 100 ohm | vce_active, wake_up | CI (be4f30f), all corners | met (vce_active 1.402 V worst over all devices); the converter read 0.93-0.98 V on wake in an earlier `signoff sim` of vce (all corners at 3.6 V, -40 and 85 C, before the comparator's rework), not read out again since |
| V3 | tm high with en low draws 62 uA in power-down | high | zm_ctl gates tm with en, so every control acts only through enh | pd_current (ipd prints the worst of three control states) | CI (be4f30f), all corners at 85 C, 3.6 V | met: 0.085 uA worst (ff_cold) |
| V4 | the trim reaches only 2.6-3 sigma of the cell offset | medium | a sixth bit: +-31.5 mV in 1 mV steps | trim_reach (project row), dclin's trim_code | CI (be4f30f), all corners; dclin, tt, 10 samples | met: at least 44.7 mV (ff_cold) against 27 mV; the codes found in the 10 tt samples span 24-35 |
| V5 | with vdd12 absent the level shifters may read 1 and wake the mixer | high | a PMOS keeper on the en shifter's x node, so en reads 0 without vdd12 | pd_current, state "vdd12 absent, then raised late" | CI (be4f30f) | met (pd_current as V3); before the fix 10.6-12.2 mA (ipd, 85 C, 3.6 V) |
| V6 | the noise bench used 50 ohm a side | low | 25 ohm a side; the bench names what the static-LO estimate leaves out | nf_dsb (stretch) | CI (be4f30f) | printed, unmet: 27.07 dB at tt, 27.99 dB worst (ss_hot); design note 38 |
| V7 | limiter stage 1 at 2.58 V and lower pair at 1.68 V on wake | high | headers open about 3 ns after the sinks; off steering bases hang from top1; cascode gate ramps | vce_active | CI (be4f30f), all corners, -40 and 85 C, 3.6 V | met (vce_active as R1; 1.402 V at ff_cold, -40 C is limiter stage 2 on wake, design note 97) |
| V8 | quad emitters float in power-down (1.50-1.59 V); runs stop at 85 C | high | zm_pdc ties tail, emid, qp and qn to rfcm in power-down; a 20 ps step limit in the vce bench | vce_powerdown | CI (be4f30f), same runs | met; every run reaches its end |
| V9 | the trim settles 60-90 ns after en | medium | 40 uA reference, 1 um units | trim bench, t_trim_settle_ns (printed) | CI (be4f30f), all corners and tt 10 samples | 12.8-21.4 ns at the four corners, 14.2-18.3 ns in the ten tt samples |
| V10 | no noise figure at -40 C | low | none needed as built: the operating point now converges | nf_dsb (stretch) | CI (be4f30f), noise at all four corners | a figure at every corner, 25.83 (ff_cold) to 27.99 dB (ss_hot), printed |
| V11 | the trim DAC is dead | high | the reference diode's drain is the port itrim | trim_bits, trim_reach, trim_monotonic (project rows); fault trim_reference_open | CI (be4f30f) | met: trim_bits 0.089 LSB (0.242 LSB under mismatch), trim_monotonic 0.479 LSB; the planted dead trim fails trim_reach |
| V12 | windows of +-10 % around the typical gain reject good parts | high | windows from the specification's 8 dB with guard bands (README, section 4) | function | CI (be4f30f), all four corners | met: function 0 errors |

## 3. Whole mixer with the model, sequencer and drawn core (F1-F6)

The following table covers the review of the second revision as built, and the range
crossing that it left open.

| ID | failing case | severity | fix | shown by | last run | result |
|---|---|---|---|---|---|---|
| F1 | the trim search's trials at far codes at +-200 mV put 1.6-1.8 V across an IF follower (tt, 3.3 V), 2.0 V at 3.6 V, 85 C | high | the search in two phases: the lower pair's offset at zero RF at both polarities, then the bow at +-100 mV beside the coarse code; no trial at +-200 mV (design note 76, with five circuit attempts that did not converge at -40 C) | vce_trim_search, vce_screen and their mismatch rows (benches/vce_trim.sp) | CI (be4f30f): vce_trim at the four corners (3.6 V, -40 and 85 C) and with 10 samples (tt, 3.6 V, 85 C); `make -j 6 crossings` of ea790c3 | met: the search's trials 1.094-1.234 V at the corners and 1.114-1.204 V in 10 samples, the screen 1.220-1.254 V and 1.200-1.272 V, against 1.5 V; 1.270 V at most at the crossings; a far code at +-200 mV read 1.78-2.00 V in an earlier `signoff sim` (before the IF loop), a state the procedure no longer drives |
| F2 | the iip3 row was the model's exact cubic from the DC transfer, 2.9 dB above a transistor two-tone at 2.45 GHz | high | the model takes its mixing cubic from a transistor two-tone in the model bench at each corner (tones 10 MHz apart, one lower run when the products pass the cubic); the DC cubic stays for test mode (design notes 87-90) | `make twotone` (tt, tones 1 MHz apart, three levels) against the model bench's iip3 at tt | `make twotone`, tt (doc/twotone.md, commit dbe83fd, before the IF loop; not rerun since) against the model bench's iip3 at tt in CI (be4f30f) | met: transistors 15.96 dBm (slopes 2.90 and 3.11 dB/dB) in that record; the model 15.58 dBm at tt in CI (be4f30f), 0.38 dB apart (15.47 dBm, 0.49 dB apart, when the record was made) |
| F3 | iref flowed in power-down into the V/R branch: 100.3 uA at 85 C, 3.6 V with a real reference source | high | transmission gate on en between the pin and the inner gate node, held at vss in power-down; start-up branch for the wake; iref fed in every bench from a PMOS mirror on its own supply and counted in pd_current (design notes 82, 84, 85) | pd_current (ipd counts the current into iref), wake_up, wake_up_rfcm_load (80 pF on rfcm), bias (the reference on) | CI (be4f30f): ipd, wake and wake_rfcm at the four corners; bias (no row) last run with `signoff sim` before the IF loop | met: pd_current 0.085 uA worst (ff_cold, 85 C, 3.6 V), 0.3 nA of it into iref; wake 39.4-46.7 ns; 42.9-53.1 ns with 80 pF on rfcm; vce_active 1.402 V worst (see G1) |
| F4 | the trim procedure fights zm_seq, which drives tm and pol itself | high | hold mode in zm_seq (hold, hold_pol: tm = 1 at the tester's polarity, strobe low, no verdicts) | seq_tb, seq_reset (hold cases); `make trim-seq` (the search through the co-simulated zm_seq); planted seq_hold_pol_fixed fails seq_bench | CI (be4f30f) for the seq rows; `make trim-seq` at tt (commit 76ee362, before the IF loop; not rerun since), schematic with the core extracted | met: seq_tb 0 failures, seq_reset 0 unknown outputs, seq_hold_pol_fixed caught (CI); in the trim-seq record, the same code as the DC search on the nominal part (31) and in 4 of 4 samples (30, 25, 34, 28) |
| F5 | pass_pos was the verdict at pol = 0, while pol = 1 is the positive transfer | medium | verdicts named by their polarity: pass_pol0, pass_pol1 (RTL, benches, flow, datasheet) | seq_tb checks each verdict against the polarity it was taken at | `make seq`; CI (be4f30f) | met |
| F6 | the screen's windows ignored the part's own offset after the trim: one good part of ten rejected at rbcs_ss_hot | high | windows around the part's own zero-RF readings at each polarity, read in hold mode at the end of the trim; guards reworked (0.6 dB switching factor, 0.5 % level, 10 mV comparator, 1 mV reading); thresholds set 0.31 % high for the chains' loading; levels +-150 and +100 mV (design notes 77-79, 81) | screen_mismatch (project row, 10 samples, tt); `make screen-mismatch` (tt and rbcs_ss_hot); function; screen_tt (project row, the nominal part at tt); planted tail_sink_short (7.64 dB at tt) must fail screen_tt | CI (be4f30f): screen at tt (nominal and 10 samples), function at the four corners, faults check; `make screen-mismatch` at rbcs_ss_hot (an earlier revision, +-200 and +100 mV levels); schematic with the core extracted | met: 0 rejects on the nominal part (margin 53.2 mV) and in 10 samples (worst margin 41.3 mV, sample 5); at rbcs_ss_hot 10.6 mV with the +-200 mV levels, not rerun with the present ones (review-G6); tail_sink_short (7.64 dB) fails screen_tt (caught in CI; 6 of 6 verdicts failed, margin -55.7 mV, `signoff sim` on the patched copy); function 0 errors |
| crossing | dclin 2.17 % at best-case passives with slow devices, 3.0 V, -40 C | medium | traced again: the rising IF node reaches vcc - 0.21 V at +200 mV (top of the swing, notes 74-75), not the converter or the mid-tail sink; three attempts recorded, none kept (design note 83); a mend needs an IF level independent of the passives and the supply | dclin at the six crossings (`make crossings`) | `make -j 6 crossings` (dclin at each crossing), schematic with the core extracted | superseded: mended by the IF level of G1 (section 4) |
| offset | the untrimmed IF offset read 80 mV at 3 sigma, against 30 mV a revision earlier | low | the bench's window lay in the differential settling (30-50 ns after en); moved to 100-120 ns with its drift printed (design note 80) | if_offset (stretch), offset bench | an exploration run of the offset bench to 300 ns (tt, 3 samples); the offset bench in CI | mended in the bench: settled, three samples read +4.1, -2.2 and +12.4 mV against -11.1, -32.3 and +30.0 mV in the old window; the 20-sample figure in CI (be4f30f) reads -31.3 and +24.7 mV (mean minus and plus 3 sigma, as signoff prints it; stretch row, unmet, printed) |

## 4. The production floor as built (G1-G8)

The following table covers the review of revision 7dfd2b3 (the production floor as
built). G1 and the crossing it left are mended in this revision; the others are listed
in signoff/pending until their benches exist.

| ID | failing case | severity | fix | shown by | last run | result |
|---|---|---|---|---|---|---|
| G1 | the IF level followed the passives, the supply and iref's value: vce_active 1.497 V at ss, 3.6 V, -40 C (1.540 V with iref 5 % high) while the top of the same swing missed dclin at a crossing | high | a common-mode loop (ip/zm_ifcm.sp) holds the IF nodes at vcc - D through the bleed, D = k (VBE + (R_D/R_E) VT ln 16) from rppd ratios, flat over temperature; the bleed gates are held at vss in power-down so the IF nodes wake from above (design notes 92-95); iref's tolerance, +-5 %, in the datasheet | vce_active, vce_active_iref (iref 5 % low and high at 3.6 V, -40 C, at ss_cold and, since design note 104, ff_cold), dc_linearity_iref (ss_hot), ifcm_phase_margin (benches/ifcm_loop.sp), wake, wake_up_rfcm_load, pd_current | the clean-clone CI run of commit be4f30f (four corners, 10 samples, schematic with the core extracted) | met: vce_active 1.352-1.398 V in every state but two, iref's ends included (target 1.40 V); 1.402 V at ff_cold, -40 C is limiter stage 2 on wake, a miss of the design target within the specification's 1.5 V (design note 97), 1.404 V there with iref 5 % low (design note 104; signoff/pending vce-target); dclin 0.639 % worst of the corners, 0.824 % of 10 samples, 0.571/0.776 % at iref's ends; held codes 0.884/0.930 %; loop phase margin 74.3-78.7 degrees, DC loop gain 34.8-38.3 dB; wake 39.4-46.7 ns; vce_trim 1.114-1.204 V (search) and 1.200-1.272 V (screen) in 10 of 10 samples (the CI run of e3f48ac had no DC point in sample 7; design note 100) |
| crossing | dclin 1.957 % at best-case passives with slow devices, 3.0 V, -40 C (the top of the IF swing) | medium | the IF level of G1: at +208 mV the rising IF node now stops 0.30 V below vcc there (0.21 V before) | dclin (with dc_linearity_iref), vce_trim, gain, tmgain and wake at the six crossings (doc/crossings.md, section 1) | `make -j 6 crossings` of commit ea790c3, schematic with the core extracted (three vce_trim runs repeated with `signoff sim`, crossings.md) | met: dclin 0.350 % at rbcs_ss_cold (1.957 % before), 0.843 % worst (rwcs_ff_hot, iref 5 % high); gain 8.74 dB, switching factor -0.166 to -0.495 dB, wake 40.4-46.8 ns, vce_trim 1.113-1.270 V at every crossing |
| G2 | 3 pF on iref delays the sinks on wake (103.2 ns at tt) and, after a long power-down, its charge lands on nref (138.1 ns) | high | not built yet | vce and wake with a realistic capacitance on iref | none | pending (signoff/pending, review-G2) |
| G3 | a reference on a rail above vcc conducts through the switch's PMOS half in power-down (28.3 uA) | high | not built yet | ipd with the reference above vcc and with vcc absent | none | pending (review-G3) |
| G4 | the screen's lower edge does not cover the part's own gain drift to its worst operating condition (0.30 dB at tt) | medium | not built yet | gain at each corner's process at 27 C, 3.3 V against its worst condition | none | pending (review-G4) |
| G5 | the comparator misses its block bench at worst-case passives, fast devices, 3.0 V, -40 C | medium | not traced yet | blk_wcomp at every corner and crossing | `make crossings` of revision 7dfd2b3 | pending (crossings-wcomp) |
| G6 | five crossing runs of the last record gave no figure | medium | `make crossings` run apart from CI; the three vce_trim runs that stopped were run again | doc/crossings.md | `make -j 6 crossings` of commit ea790c3 (dclin, vce_trim, gain, tmgain, wake) | partly met: those five benches have a figure at every crossing; function, the screen, trim and the block benches are not rerun since the loop (review-G6) |
| G7 | CI took 64 minutes against 45 budgeted | medium | partly built: each fault aimed at a row of one run, the project's rows in the order of their runs' length (design note 103) | the CI wall time and per-bench times in the README | the clean-clone CI run of commit be4f30f (README section 2) | pending (review-G7): 3386 s (56 minutes), spec stage 2690 s (21380 s of runs on 8 cores), faults 674 s; 5597 and 7357 s in the runs of 1d7a0f3 and e943706, whose runs each took longer; each bench's summed run time in the README, not yet each corner's and each fault's |
| G8 | the RF input's common-mode range is not stated; the test-mode gain moves -0.35/+0.44 dB with the driver 100 mV off rfcm at ss_cold | medium | not built yet | gain, dclin and vce with the driver's level at the range's ends | none | pending (review-G8) |

## 5. The wake from a power-down of finite length (W1)

The following row covers a fault found by a held-out run after the IF loop.

| ID | failing case | severity | fix | shown by | last run | result |
|---|---|---|---|---|---|---|
| W1 | waking with rfcm up, the tail emptied the quad's emitters under collectors at rfcm: 1.979 V | high | collectors tied to the tail until the limiter is up | the four vce_wake rows | CI (be4f30f) | met, 1.475 V |

## 6. The I/Q pair plan (Q1-Q5)

The I/Q pair (architecture.md, section 4) is not built yet, so no bench shows these
findings; each stands in signoff/pending under zanda_mixer_iq.

| ID | failing case | severity | fix in the plan | shown by | last run | result |
|---|---|---|---|---|---|---|
| Q1 | pol cannot set both quads through a stopped divider | high | test steering inside each latch | test mode from each of the divider's four states | none | pending: not built |
| Q2 | a CML latch cannot sit at the quads' LO level at ss_cold | high | latches at a raised level, followers with collector drops | divider operating point at ss_cold | none | pending: not built |
| Q3 | the reused limiter's offsets alone give up to 3.6 degrees of quadrature error | high | 4.88 GHz limiter HBTs of at least 8 instances a side; duty a row under 10 samples | limiter duty and iq_phase_error under 10 samples | none | pending: not built |
| Q4 | a code found on path I leaves path Q untrimmed | high | R_t and a DAC per path, two searches | dc_linearity_q under 10 samples with each code | none | pending: not built |
| Q5 | the I/Q rows would take about 90 CPU-minutes | medium | one two-path tone run timed before the rows are written | CI wall time | none | pending: not built |
