# Zanda-mixer datasheet

Linearized Gilbert-cell downconversion mixer on the npn13G2 HBT of IHP SG13G2, for a
duty-cycled 2.4 GHz receiver. Every figure here names the run that made it: the bench, the
corner and the view (model, schematic, or schematic with the drawn core extracted). The
limits are the specification's; what is not met stands in signoff/pending.

## 1. What it is

- 2.45 GHz RF in (DC-coupled, differential), 2.44 GHz LO in (AC-coupled, differential),
  10 MHz IF out (differential, into 2 kohm in parallel with 2 pF).
- A degenerated npn13G2 pair turns the RF voltage into the currents Idc (1 +- u),
  u = VRF / (Idc RY); two diode-connected npn13G2 turn them into 2 VT atanh(u), which
  drives the lower pair of the quad: the IF current u Itail is linear in VRF (tanh^-1
  predistortion, after the lecture "BJT and MOS Analog Multiplier", sections "tanh^-1
  circuit" and "Complete Gilbert Multiplier").
- A DC test mode holds the LO static at either polarity, so that a production tester screens
  the gain with DC on the RF pins and an on-chip window comparator; a six-bit offset trim,
  set once by the tester, zeroes the DC transfer's even-order bow.
- A test-mode sequencer in SystemVerilog (rtl/zm_seq.sv, sg13g2 standard cells at 1.2 V)
  runs the screen: test mode, each polarity in turn, settle, strobe, read, pass or fail.
- A real-number SystemVerilog model (model/zanda_mixer.sv) with the top's pins takes its
  gain, cubic coefficient, offsets, IF pole and wake time from block simulations at the
  corner in question.

## 2. Pins

| pin | direction | level | use |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | analog supply |
| vdd12 | supply | 1.08 to 1.32 V | level shifters' inputs, the comparator's outputs, the sequencer |
| vss | supply | 0 V | ground |
| rfp, rfn | in | around rfcm, +-200 mV differential in test mode | RF in, DC-coupled; biased from rfcm through 2.6 kohm rppd each |
| rfcm | out | about 1.6 V at tt | RF common mode (xp + 0.25 V) for a DC-coupled driver and the tester |
| lop, lon | in | 0.4 V differential peak from 2 x 50 ohm | LO in, AC-coupled (2 pF in the benches), biased inside at vcc - 1.49 V |
| ifp, ifn | out | common mode one VBE below vcc - 0.85 V (about 1.6 V at tt) | IF out into 2 kohm in parallel with 2 pF across the pair |
| iref | in | 100 uA +- 5 % pushed in, compliance to at least 2.3 V | bias reference; opened while en is low (leakage only, the pin rises to its source's compliance) |
| en | in | 1.2 V logic | 0 = power-down; every other control acts only with en high; en reads 0 while vdd12 is absent |
| tm | in | 1.2 V logic | 1 = test mode: LO held static at pol, comparator powered |
| pol | in | 1.2 V logic | static LO polarity in test mode: pol = 1 gives ifp - ifn = +G VRF |
| strobe | in | 1.2 V logic | low resets both verdicts to 1; the rising edge decides |
| trim5..trim0 | in | 1.2 V logic | offset code, 1 mV a code at the lower-pair bases, mid code 32 |
| thhp, thhn, thlp, thln | in | near the IF common mode | upper and lower window thresholds, differential |
| above, below | out | 1.2 V logic | s (ifp - ifn) > thhp - thhn; s (ifp - ifn) < thlp - thln, with s = +1 at pol = 1 and -1 at pol = 0; both read 1 until a latch resolves |

The sequencer's pins (rtl/zm_seq.sv, on vdd12) are given in the following table.

| pin | direction | use |
|---|---|---|
| clk, rst_n | in | 50 MHz clock; asynchronous reset, active low |
| start | in | a rising edge starts a screen sequence (counted only after start has read low at an edge after reset) |
| hold | in | 1 = hold test mode: tm = 1, pol = hold_pol, strobe low, no verdicts; read at each clock edge, it overrides a running sequence, which ends with no verdicts |
| hold_pol | in | the LO polarity while holding; 1 gives ifp - ifn = +G VRF |
| settle[7:0] | in | the tester's wait before each strobe, in cycles less one |
| above, below | in | the comparator's verdicts |
| tm, pol, strobe | out | to the mixer's pins of the same names |
| pass_pol0 | out | inside the window at pol = 0, valid with done |
| pass_pol1 | out | inside the window at pol = 1 (the positive transfer), valid with done |
| done | out | results valid; held until the next start or hold |

## 3. Operating conditions

| condition | range |
|---|---|
| vcc | 3.0 to 3.6 V |
| vdd12 | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| iref | 100 uA +- 5 %, from a current source with compliance to at least 2.3 V (the benches use a PMOS mirror on its own supply at vcc); rows vce_active_iref and dc_linearity_iref hold the tolerance's ends |
| RF | 2.45 GHz, from 50 ohm a side; -30 dBm is 10 mV differential peak |
| LO | 2.44 GHz, 0.4 V differential peak from 50 ohm a side, AC-coupled |
| IF load | 2 kohm in parallel with 2 pF across ifp-ifn |
| corners held | tt 3.3 V 27 C; ss_cold 3.0 V -40 C; ss_hot 3.0 V 85 C; ff_cold 3.6 V -40 C; slow corners with worst-case passives and HBTs, fast with best-case |

## 4. Power-up, power-down and wake

- Supplies in any order. Without vdd12, en's level shifter reads 0 (PMOS keeper), so the
  part stays powered down (row pd_current holds with vdd12 absent).
- en = 0: every current source is off and the iref pin is opened inside; the IF outputs rest
  near vcc, and the diode tops, the converter's and lower pair's emitters and the quad's
  collectors follow rfcm down, which falls through a weak pull-down, or stays up while a
  DC-coupled driver holds the RF pins. Every npn13G2 carries no more than 1.5 V
  collector-emitter in power-down (row vce_powerdown) and on the wake that ends it, from
  power-up (row vce_active) and after a power-down of finite length with rfcm still up:
  40 and 150 ns (rows vce_wake_40ns and vce_wake_150ns, LO running), 1 us with 80 pF on
  rfcm (row vce_wake_rfcm_1us) and 1 us with the driver holding the RF pins at the active
  common mode (row vce_wake_held), each at 3.6 V, -40 and 85 C. The supply current is
  below 1 uA at 85 C and 3.6 V whatever tm, pol, strobe and trim do (row pd_current).
- en rising: the limiter and cascodes wake in order, and the quad's collectors stay tied to
  the tail until the limiter has lifted the quad's bases; the IF common-mode loop (zm_ifcm)
  holds the IF nodes at vcc - 0.85 V through the bleed, whose gates are held at vss in
  power-down, so the IF nodes come down to their level from vcc and never undershoot it;
  the IF common mode, averaged over one LO period, is within 10 mV of its final value
  after the time in row wake_up
  (limit 100 ns). The model's common mode
  relaxes exponentially from its power-down level so that it reaches 10 mV at the same time
  (figure t_wake_ns of the model bench).
- A board may decouple rfcm with up to 80 pF beside a 3 pF pad and a 5 pF driver input
  behind 100 ohm: the wake then takes 42.9 to 53.1 ns (wake_rfcm, row wake_up_rfcm_load,
  four corners, CI run of be4f30f); 90 pF read 108.0 ns at tt in a `signoff sim` before
  the IF loop, not rerun since.
- The trim DAC settles 12.8 to 21.4 ns after en (trim bench, four corners and ten tt
  samples, CI run of be4f30f).

## 5. Trim procedure

The tester trims each part once, at 27 C and 3.3 V, with zm_seq holding test mode: en = 1,
the LO pins open, hold = 1, and hold_pol as each step needs; from the next clock edge
zm_seq holds tm = 1 and pol = hold_pol with strobe low. The tester keeps the trim pins,
the RF source around rfcm and a voltmeter on ifp - ifn, and reads each level 200 ns after
setting it (the IF output settles with a time constant near 11 ns, an estimate made
before the IF loop; the IF pole of the model bench is 65-143 MHz, CI run of be4f30f). The search runs in
two phases, given in the following table.

| phase | trials | RF (pins) | hold_pol | reading | keeps |
|---|---|---|---|---|---|
| coarse | code + bit, bit from 32 down to 1 | 0 | 1, then 0 | d = V(pol 1) - V(pol 0), the lower pair's own offset | the bit when d > 0 |
| fine | one code at a time from the coarse code, up while the bow is negative, down while it is positive | 0, +100 mV, -100 mV | 1 | bow = V(+100) + V(-100) - 2 V(0), rising with the code | of the two codes beside the bow's sign change, the one with the smaller bow magnitude (the lower one unless the upper is better by more than 10 uV) |
| readout | the code found | 0 | 1, then 0 | v0_pol1, v0_pol0 | the zero-RF output at each polarity, for the screen |

The coarse phase needs no RF: the post-quad offsets are the same at both polarities and
drop out of d. The fine phase keeps to +-100 mV and to codes next to the part's own, so no
trial pulls an IF node down beyond what the IF followers' 1.5 V allows; the old search's
+-200 mV trials at far codes put up to 2.0 V across a follower (design note 76). About
twenty readings suffice. The code is held at every temperature and supply afterwards.
benches/trim_search.inc is this procedure as DC analyses; `make trim-seq` runs it with
zm_seq co-simulated in hold mode and finds the same code as the DC search on the nominal
part (31) and in four mismatch samples (30, 25, 34, 28; tt, schematic with the core
extracted; a record of commit 76ee362, before the IF loop, not rerun since). Range +-31.5 mV
at the lower-pair bases (1 mV a code); one code moves the IF offset by k_trim_mv of the
model bench (-34.1 mV at tt, CI run of be4f30f).

## 6. Test-mode procedure and the sequencer's timing

A part passes when its test-mode DC gain G at the RF pins lies in [4.227, 5.8], G being the
change of s (ifp - ifn) from zero RF, with s = +1 at pol = 1 and -1 at pol = 0. The lower
edge is a part with exactly the specification's 8 dB of conversion gain,
10^((8 + 3.92 + 0.6)/20); the upper edge lay about 9 % above the highest DC gain over
corners and crossings when it was set, before the IF loop (the highest at the corners in
the CI run of be4f30f is 5.07 V/V, ss_cold, model bench). The guards move each edge inwards, as given in the following table.

| guard | size | covers |
|---|---|---|
| switching factor | 0.6 dB in the lower edge | -0.37 to -0.28 dB over the corners (row switching_factor, CI run of be4f30f), -0.17 to -0.50 dB at the six crossings (`make crossings` of ea790c3), and the tone run's own spread |
| RF level | 0.5 % of the level | the tester's source and the pin divider |
| comparator | 10 mV at the IF pins | rows wcomp_offset and wcomp_offset_mismatch |
| reading | 1 mV | the tester's zero-RF readings and threshold sources |

Each window lies around the part's own zero-RF reading at its polarity (s v0_pol, taken at
the end of the trim), so the part's test-mode offset after the trim (-28 to +42 mV at tt
over ten samples, the two polarities up to 41 mV apart, in a `signoff sim` of screen
before the IF loop) drops out of the screen. In the CI run of be4f30f the screen's worst
margin was 41.3 mV in ten samples at tt, 53.2 mV on the nominal part. The
thresholds are set 0.31 % high, since the comparator's summing chains load the tester's
50 ohm sources. The levels are given in the following table.

| step | pol | RF (pins) | window on s (ifp - ifn), V | read |
|---|---|---|---|---|
| 0 | 1, then 0 (hold) | 0 | - | v0_pol1, v0_pol0 |
| 1 | 0, then 1 | +150 mV | s v0_pol + [0.6482, 0.8546] | pass_pol0, pass_pol1 |
| 2 | 0, then 1 | -150 mV | s v0_pol + [-0.8546, -0.6482] | pass_pol0, pass_pol1 |
| 3 | 0, then 1 | +100 mV | s v0_pol + [0.4358, 0.5661] | pass_pol0, pass_pol1 |

The full-scale level is 150 mV rather than the DC transfer's 200 mV: at 200 mV a trimmed
part's IF follower reached 1.4998 V (vce_trim, tt, 3.6 V, 85 C, 10 samples, before the IF
loop; design note 81), at the edge of the 1.5 V that an npn13G2 may hold. At +-150 mV the
screen's states read 1.272 V at most (row vce_screen_mismatch, CI run of be4f30f).

For each level the tester sets the RF level and the pol-0 thresholds, then pulses start;
2 ns after the edge at which pol flips it sets the pol-1 thresholds. The sequencer does
the rest, counted in cycles of its 50 MHz clock:

    clock edge   0        1 ... s+1      s+2 ... 2s+3     2s+4
    start     __/~~ (its rise is seen at edge 0)
    tm        ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
    pol       ___________________________/~~~~~~~~~~~~~~~~~~~\______   0, then 1
    thresholds  pol-0 set ...................X pol-1 set (2 ns after edge s+2)
    strobe    __________________/~~~~~~~~\__________/~~~~~~~~\______   one cycle each
    sampled                              ^ pass_pol0         ^ pass_pol1
    done      ___________________________________________________/~~~   holds the results

After tm rises (pol = 0), strobe rises settle + 1 cycles later and stays high one cycle;
the verdicts are sampled at that cycle's end (the latch resolves within a few ns; one that
has not resolved reads 1, a fail). pol then flips to 1, and the same follows. done rises
with both results, tm falls, and the results hold until the next start. A polarity passes
only when above = below = 0, so a dead comparator or a stuck strobe fails. From the edge
that sees start's rise to the one that raises done, a sequence takes 2 settle + 4 cycles.
start counts only on a rising edge, and only after it has read low at an edge after reset.

settle is the tester's count (8 bits, 0 to 255); each wait before a strobe lasts settle + 1
cycles of 20 ns. It must cover the IF output's settling within 5 mV after tm rises with a
new RF level and after pol flips. The function bench run with settle = 4 (`make
seq-settle`, benches/settle.toml, bench function_settle4, schematic with the core
extracted, with the earlier +-200 mV levels, before the zero-RF readings and before the
IF loop; not rerun since) measured,
slowest of its six sequences:

| corner | after tm rises | after pol flips |
|---|---|---|
| tt, 3.3 V, 27 C | 23.2 ns | 8.9 ns |
| ss_hot, 3.0 V, 85 C | 19.0 ns | 13.8 ns |
| ss_cold, 3.0 V, -40 C | 23.8 ns | 8.9 ns |

The count used is settle = 2: each wait is 60 ns, 2.5 times the slowest settling, and a
sequence takes 8 cycles, 160 ns, from the edge that sees start to done. The smaller levels
settle no slower. The function bench runs the whole procedure at every corner, the zero-RF
readings in hold mode included, and each level a second time against a window moved 20 %
beyond the typical part's change from zero RF, which must fail at both polarities, with
zm_seq co-simulated in Icarus through d_cosim. The screen bench runs the trim and the
screen on one part as the tester does; row screen_tt holds it on the nominal part and
row screen_mismatch under ten mismatch samples at tt, and a planted part below 8 dB
(tail_sink_short) must fail screen_tt.

## 7. Figures

### Rows of the specification and of the project

The view of every transistor figure is the schematic with the drawn core (zm_core)
extracted (capacitance only), the other blocks from their SPICE netlists with estimated wire
loads; kit models from signoff at each corner. Rows with samples show the worst of their
mismatch samples at tt; rows held at several temperatures and supplies show the worst.
iip3 and model_agreement are the model's (view model, parameters from the same corner);
the seq rows are the sequencer's (logic: Icarus, and the stock flow at its slow and fast
Liberty).

The two generated tables below are those of the clean-clone CI run of commit be4f30f
(README, section 2).

<!-- rows: begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | view |
|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | checks failed | 0 |  |  |  | schematic, core extracted |
| function | <= 0 | checks failed | 0 | 0 | 0 | 0 | schematic, core extracted |
| conversion_gain | >= 8 | dB | 9.512 | 9.903 | 9.062 | 9.77 | schematic, core extracted |
| dc_linearity | <= 1 | % | 0.5365 | 0.3356 | 0.6391 | 0.445 | schematic, core extracted |
| dc_linearity_mismatch | <= 1 | % | 0.8237 |  |  |  | schematic, core extracted |
| switching_factor | -1 to 1 | dB | -0.367 | -0.2769 | -0.3024 | -0.3294 | schematic, core extracted |
| wake_up | <= 100 | ns | 42.75 | 42.48 | 46.74 | 39.4 | schematic, core extracted |
| pd_current | <= 1 | uA | 0.05621 | 0.04779 | 0.04779 | 0.08465 | schematic, core extracted |
| active_current | <= 17 | mA | 14.95 |  |  |  | schematic, core extracted |
| vce_active | <= 1.5 | V | 1.387 | 1.391 | 1.391 | 1.402 | schematic, core extracted |
| vce_powerdown | <= 1.5 | V | 1.22 | 1.233 | 1.233 | 1.219 | schematic, core extracted |
| iip3 | >= 0 | dBm | 15.58 | 15.15 | 14.26 | 18.21 | model |
| model_agreement | -1 to 1 | dB | 0.3405 | 0.2263 | 0.2305 | 0.3206 | model |
| nf_dsb (stretch) | <= 18 | dB | 27.07 | 26.91 | 27.99 | 25.83 | schematic, core extracted |
| if_offset (stretch) | -20 to 20 | mV | -31.32 |  |  |  | schematic, core extracted |
| seq_bench | <= 0 | failures | 0 |  |  |  | logic |
| seq_reset | <= 0 | outputs | 0 |  |  |  | logic |
| seq_routed | <= 0 | violations | 0 |  |  |  | logic |
| seq_setup | >= 0 | ns | 7.71 |  |  |  | logic |
| seq_hold | >= 0 | ns | 0.1016 |  |  |  | logic |
| wake_up_rfcm_load | <= 100 | ns | 46.8 | 48.22 | 53.13 | 42.88 | schematic, core extracted |
| ifcm_phase_margin | >= 45 | deg | 76.26 | 77.78 | 74.34 | 78.71 | schematic, core extracted |
| ifcm_loop_gain | >= 20 | dB | 37 | 36.39 | 38.26 | 34.77 | schematic, core extracted |
| vce_active_iref | <= 1.5 | V |  | 1.397 |  | 1.404 | schematic, core extracted |
| vce_wake_40ns | <= 1.5 | V | 1.335 | 1.314 | 1.314 | 1.399 | schematic, core extracted |
| vce_wake_150ns | <= 1.5 | V | 1.335 | 1.314 | 1.314 | 1.389 | schematic, core extracted |
| dc_linearity_iref | <= 1 | % |  |  | 0.7756 |  | schematic, core extracted |
| vce_trim_search | <= 1.5 | V | 1.18 | 1.234 | 1.234 | 1.117 | schematic, core extracted |
| vce_trim_search_mismatch | <= 1.5 | V | 1.204 |  |  |  | schematic, core extracted |
| vce_screen | <= 1.5 | V | 1.247 | 1.254 | 1.254 | 1.233 | schematic, core extracted |
| vce_screen_mismatch | <= 1.5 | V | 1.272 |  |  |  | schematic, core extracted |
| screen_mismatch | <= 0 | verdicts failed | 0 |  |  |  | schematic, core extracted |
| screen_tt | <= 0 | verdicts failed | 0 |  |  |  | schematic, core extracted |
| dc_linearity_held_cold | <= 1 | % | 0.8839 |  |  |  | schematic, core extracted |
| dc_linearity_held_hot | <= 1 | % | 0.9302 |  |  |  | schematic, core extracted |
| trim_reach | >= 27 | mV | 63.86 | 57.39 | 82.99 | 44.66 | schematic, core extracted |
| trim_bits | <= 0.5 | LSB | 0.06026 | 0.07942 | 0.04004 | 0.08887 | schematic, core extracted |
| trim_bits_mismatch | <= 0.5 | LSB | 0.2419 |  |  |  | schematic, core extracted |
| trim_monotonic | <= 1 | LSB | 0.4792 |  |  |  | schematic, core extracted |
| trim_output_monotonic | <= 0 | steps | 0 | 0 | 0 | 0 | schematic, core extracted |
| wcomp_offset | <= 10 | mV | 0.08 | 0.082 | 0.084 | 0.074 | schematic, core extracted |
| wcomp_offset_mismatch | <= 10 | mV | 3.471 |  |  |  | schematic, core extracted |
| vce_wake_rfcm_1us | <= 1.5 | V | 1.349 | 1.313 | 1.313 | 1.412 | schematic, core extracted |
| vce_wake_held | <= 1.5 | V | 1.423 | 1.475 | 1.475 | 1.39 | schematic, core extracted |
| iip3_tt | >= 0 | dBm | 15.58 |  |  |  | model |
| model_agreement_tt | -1 to 1 | dB | 0.3405 |  |  |  | model |

Generated by doc/datasheet_table.py from the clean-clone CI run (.ci/run, signoff run signoff/zanda_mixer.toml) of commit be4f30f (its verdict: SIGNOFF PASS).
<!-- rows: end -->

### The model against the transistors

The model bench (benches/model.py, `model`) fits these at each corner and runs the model
with them; C3 comes from a transistor two-tone at 2.46 and 2.47 GHz over one 100 ns
period (-7 dBm a tone, and once lower when the products pass -30 dBc), C3_DC from the
test-mode DC transfer; the transistor conversion gain is over one IF period (60-160 ns) of the same
-30 dBm tone (its numerical spread with the step control is about +-0.1 dB, design note
73).

<!-- model: begin -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| test-mode DC gain G at the RF pins | V/V | 4.914 | 5.072 | 4.635 | 5.032 |
| cubic coefficient C3, mixing, from the RF two-tone | 1/V^2 | -0.3651 | -0.4032 | -0.4926 | -0.2002 |
| cubic coefficient C3_DC, test mode, from the DC transfer | 1/V^2 | -0.1831 | -0.0668 | -0.2492 | -0.1301 |
| IM3 of the RF two-tone behind C3 (tones 10 MHz apart) | dBc | -45.42 | -44.67 | -42.49 | -51.04 |
| IF pole F_IF | MHz | 92.56 | 93.05 | 65.06 | 142.9 |
| wake time T_WAKE | ns | 42.35 | 41.63 | 45.62 | 39.26 |
| offset ahead of the quad V_LO (mid code) | mV | -16.02 | -14.62 | -18.86 | -12.26 |
| IF offset per trim code K_TRIM | mV | -34.13 | -31.87 | -39.21 | -26.97 |
| conversion gain, transistors, -30 dBm, 60-160 ns | dB | 9.512 | 9.903 | 9.062 | 9.77 |
| conversion gain, model, same tone | dB | 9.853 | 10.13 | 9.293 | 10.09 |
| model less transistors (row model_agreement) | dB | 0.3405 | 0.2263 | 0.2305 | 0.3206 |
| IIP3, model, two tones 1 MHz apart (row iip3) | dBm | 15.58 | 15.15 | 14.26 | 18.21 |
| IIP3 that the DC cubic alone would give | dBm | 18.62 | 23 | 17.28 | 20.11 |
| IM3 against level between the two tone levels | dB/dB | 2.998 | 2.998 | 2.996 | 2.998 |

Generated by doc/datasheet_table.py from the clean-clone CI run (.ci/run, signoff run signoff/zanda_mixer.toml) of commit be4f30f (its verdict: SIGNOFF PASS).
<!-- model: end -->

### Curves

The model curves are drawn by doc/plot_model.py from `make model-sweep` (bench model at tt,
schematic with the core extracted, then the model's own sweeps in Icarus; the records are in
doc/model-sweep.md); each picture names its revision at the foot (7839387; the uncommitted changes of that
run were documents only).

Test-mode DC transfer at each polarity, trim at the mid code, over +-250 mV at the pins (the
model, 1 mV steps) with the transistor points of the same run over +-200 mV, and the deviation
of each from its least-squares line over +-200 mV:

![Test-mode DC transfer](dc_transfer.png)

Conversion gain against RF level (one tone, 2.45 GHz, LO 2.44 GHz) and the two-tone
fundamental and IM3 against level, from the model; the transistor point is the same run's
-30 dBm tone. P1dB and IIP3 are the model's; beyond +-200 mV at the pins the cubic is an
extrapolation (shaded). These plots and doc/model-sweep.md predate the model's RF cubic
(revision 7839387, DC cubic) and were not drawn again:

![Conversion gain and IM3](gain_im3.png)

The IF spectrum of the model with two -10 dBm tones:

![Model IF spectrum](if_spectrum.png)

The IF common mode from power-down, transistors and model (en rises at 10 ns):

![Wake](wake.png)

The drawn core, zm_core (layout/zm_core.py, `make layout`; 195.8 x 74.7 um), and the
sequencer routed by the stock flow (`make flow`, doc/seq-flow.md):

![zm_core](zm_core_layout.png)

![zm_seq routed](zm_seq_layout.png)

## 8. What is estimated and what is not simulated

- The noise figure is an estimate from .noise with the LO held static in each state
  (ngspice has no periodic noise analysis and its devices are silent in transient); row
  nf_dsb is a stretch row and is printed, not gated.
- Only zm_core is drawn; the other blocks are simulated from their schematics with
  estimated wire loads. Extraction is capacitance only (no inductance, no substrate).
- The sequencer is co-simulated in the function bench as RTL (Icarus through d_cosim); its
  routed netlist is timed by the flow's STA, not simulated.
- Not simulated: ESD and pads, the package and bond wires, supply and ground bounce, LO
  leakage and image rejection, aging.
- The IIP3 row is the model's, its mixing cubic taken at each corner from a transistor
  two-tone 10 MHz apart in the model bench; the DC transfer's cubic, about half of it at
  tt (-0.18 against -0.37 per V^2, CI run of be4f30f), serves test mode only. `make twotone` (tt, tones 1 MHz apart, three levels 6 dB
  apart, doc/twotone.md) gives 15.96 dBm at -6.2 dBm with IM3 slopes of 2.90 and 3.11
  dB/dB (a record made before the IF loop, not rerun since); the model bench gives 15.58
  dBm at tt (CI run of be4f30f, schematic with the core extracted). The transistor
  two-tone was run at tt only.
