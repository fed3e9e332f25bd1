# Zanda-mixer design notes

Each entry is a failure met while designing, with its cause and its fix. The bench and
corner that showed it are named; "schematic" is the view throughout.

## 1. Bias and levels

1. **No bias at all (core bench, tt).** The iref port of zm_bias was not wired to the
   diode device, which had its own inner name. Fix: the diode's drain is the port.
2. **Bleed off, IF nodes low (core bench, tt).** The power-down pull-up of the bleed gate
   line was driven by the complement of enh, so it held vbp at vcc while active. Fix: it is
   driven by enh.
3. **Replica and cascode levels 0.15 V low (core bench, tt).** Minimum-size PMOS headers in
   the rfcm replica and the cascode-gate branch dropped up to 0.23 V. Fix: 40u headers.
4. **Compression at the top of the IF swing, 0.92 % of full scale (core DC sweep, tt).**
   The bleed PMOS (80u/0.5u, Vov about 0.45 V) left saturation with 0.34 V across it at
   +200 mV. Fix: 320u/0.5u fed from a four-unit diode, Vov about 0.2 V; 0.46 %.
5. **Power-down supply current 185 uA (ipd, tt at 85 C, 3.6 V).** iref flows in power-down,
   so the rsil-degenerated copy M2 kept conducting through the pull-up of its PMOS diode.
   Fix: a series switch on enh opens M2's branch.
6. **Power-down supply current 15 uA (ipd, tt at 85 C, 3.6 V).** The comparator's input
   attenuators (rppd, 94 kohm to a common foot) joined the IF outputs to the threshold pins
   even with the comparator off, so the followers, whose bases rest at vcc, sourced current
   into the tester's thresholds. A series switch on the follower sinks and PMOS switches that
   lift the follower collectors in power-down did not remove it (both stay: the first stops
   the sinks' leakage at 85 C, the second keeps the followers' base-collector junctions off).
   Fix: a transmission gate on tmh in front of every attenuator; the same gate on all six
   inputs keeps the ratios matched (blk_wcomp, tt: errors = 0). The first try with NMOS
   switches alone gave 20 wrong verdicts, because an NMOS barely conducts at a 2.1 V input,
   and a second had the switches' gate and source pins swapped. Now 19 nA.

## 2. Signal path

7. **RF loss of 1.3 dB before the lower pair (AC probe, tt).** The trim resistor R_t
   (200 ohm) with the lower pair's input capacitance made a pole near 4.5 GHz. Fix: a
   cap_cmim across each R_t; the trim acts at DC only.
8. **Conversion gain 7.1 dB (gain, tt).** The bench's 10 pF LO coupling capacitors took the
   limiter's input bias over 100 ns to recharge after each wake, so the LO did not switch the
   quad in the measured window. Fix: 2 pF, as the limiter's input network is sized for.

## 3. Simulation

9. **No operating point in power-down.** With every npn13G2 at zero current, gmin and
   source stepping end in "temperature limiting function received NaN". Fix: every
   transient starts from a power-up (uic) with the supplies ramping in 1 ns; self-heating
   stays on.
10. **uic transients failed at their first time point.** Two causes: .nodeset lines, which
    ngspice also applies as initial conditions under uic, and logic inputs at vdd12 while
    the supplies were still 0. Fix: no nodesets (the test-mode operating point converges
    without them once DC analyses run before the transient), and logic sources rise with
    vdd12.
11. **Timestep too small in the followers and their diodes (vce at 85 C, gain at ss_hot,
    offset under mismatch).** With reltol = 1e-3 or 3e-4, ngspice reported "temperature
    limiting function received NaN" and the step collapsed to 1e-23 s near 35-70 ns.
    Switching self-heating off in the four follower devices only moved the failure to the
    limiter, so self-heating stays on everywhere. Fix: reltol = 1e-4, as in the
    configuration's [spice] options; it costs about 2.5 times the CPU.
12. **Timestep too small where the LO stopped (function, tt).** The LO and RF sources were
    cut by a step function. Fix: a 5 ns linear fade.
13. **The tone measurement refused the function run.** Without a step limit the 2.44 GHz
    run took 61 ps steps. Fix: a 20 ps limit, which the tone measurement requires (20
    points a period, 0.07 dB of interpolation loss at most).
14. **A crashed transient printed an offset of 0 (offset under mismatch, reltol 1e-3).**
    .meas over a window that the aborted run never reached returned 0. Fix: the offset
    and function decks print their figures only if the transient reached its end, so a
    crash leaves the figure missing, which fails.
15. **A threshold pin driven before the supplies (function, tt).** The thresholds sat at
    the IF common mode from t = 0 while vcc was still 0, and the first time point failed
    at thhp. Fix: every bench source rises with the supplies in the first nanosecond.
16. **Converter VCE of 2.4 V while waking (vce, tt at 85 C, 3.6 V).** The diode tops rise
    in about 1 ns, but rfcm, and with it the converter emitters, charged 1 pF from the
    0.25 mA replica; in the bench a 10 pF sample-and-hold on rfcm made it worse. Fix: a
    0.15 pF rfcm capacitor and a buffered sample-and-hold; the converter now stays at
    0.85 V or less (vce, all corners).
17. **Test-mode verdicts wrong at ff_cold for the +50 mV input (function, ff_cold).** After
    a 250 mV step of the RF input the IF output carries a self-heating tail of about 12 ns
    and 5 % of the step, so a strobe 19 ns after the step read 0.274 V against a window
    ending at 0.267 V. Fix: the schedule holds each RF level for 45 ns before the first
    strobe and reads the off window 20 ns later at the same level.
18. **DC linearity read 0.76 % instead of 0.46 % (dclin as a 1 us ramp, tt).** The same
    thermal tail lags a ramp and bends the line at its ends. The DC sweep itself is no
    way out, because its operating point does not converge at ss_cold. Fix: a staircase
    of 21 levels, each read 58 ns after its step (0.46 % at tt).
19. **Noise figure of 389 dB at -40 C (noise, ss_cold and ff_cold).** The operating point
    came back from ngspice's transient fallback in a dead state, with no error. Fix in the
    bench: a polarity's figure is printed only if its 10 MHz gain is within 30 % of 4.9,
    so the cold corners now read "not measured". The operating point at -40 C is open.

## 4. Limiter, comparator, level shifter and measurements

These were met on the block benches (benches/blocks.toml, `make blocks`).

20. **Test-mode LO leaked through the limiter's stage 1 (14 % of the swing, blk_lolim, tt).**
    The steering base sat only 0.02 V above the LO peak, behind a 0.1 V drop across a 2u
    PMOS switch. Fix: a 10u switch and the steering high level at vcc - 1.14 V; 0.05-0.8 %.
21. **Limiter VCE of 1.65 V and 6 uA in power-down (blk_lolim).** t2 floated and the tops
    rose to vcc after the sinks stopped. Fix: a strong enable inverter, 10u top clamps and
    a t2 pull-down.
22. **Limiter VCE of 1.3 V on the power-down edge at ff_cold (blk_lolim).** A strong tail
    clamp pulled the emitters down under still-high collectors. Fix: t2 falls through
    100 kohm, after the tops; 0.99 V.
23. **t2 kicked 4 V above vcc (blk_lolim).** A long-L clamp's gate charge coupled onto t2.
    Fix: a minimum-L switch in series with a resistor.
24. **Steering base kicked above its high level on the pol edge, VCB -0.72 V (blk_lolim).**
    Fix: a 7x7 um cap_cmim on each steering base; -0.57 V, transient only.
25. **Level shifter fall delay 1.77 ns at ss_cold (blk_lvlup).** The output rose through
    the weak cross-coupled PMOS into one large inverter. Fix: a three-stage buffer, wider
    pull-downs; 1.38 ns.
26. **Level shifter leakage 4.5 nA at ff, 85 C, 3.6 V (blk_lvlup).** The 1.2 V input
    inverter's PMOS at l = 0.13 um leaked. Fix: l = 0.3 um for the PMOS only; 1.5 nA.
27. **Comparator operating point failed at ss_cold (blk_wcomp).** With the tails off, the
    input pairs' wells floated on their own sources. Fix: the pair wells on vcc.
28. **meas.py: a flat DC sweep passed, an empty count line read the next line, and a
    non-numeric count crashed (tests/test_meas.py).** Fix: linfit refuses a flat sweep,
    the count's pattern stays on its line, and a garbled count is a measurement error.
    The tone measurement also requires 20 points a period, where linear resampling loses
    0.07 dB at most.

## 5. Trim and power-down controls

32. **The trim DAC was dead (review V11; trim bench, tt).** zm_conv's port itrim reached
    no device: the DAC's reference diode had an inner name, so it carried no current and
    every unit was off, and every "mid code" figure before was an untrimmed part. Fix: the
    diode's drain is the port (now in zm_trim); the trim bench steps every code, and a
    planted fault (trim_reference_open) repeats the slip and must fail trim_reach.
33. **The trim settled 110-150 ns after en (trim bench, tt: codes 0 and 1, read 124 and
    149 ns after power-up, 1.7 mV short of their value).** 10 uA slewed about 1.3 pF of
    unit gates 2 um long. Fix: a 40 uA reference copy of iref and units 1 um long
    (1u/1u PMOS, 0.5u/1u NMOS); code 0 now reads its value at 124 ns and the DNL under
    mismatch stays below 0.5 LSB (trim, tt, 10 samples).
34. **The trim reached only +-15.5 mV (review V4).** Fix: a sixth bit (pin trim5), 1 mV a
    code at the lower-pair bases, +-31.5 mV. The codes found in 10 mismatch samples at tt
    spread with a sigma of 2.35 codes (dclin), so the range is about 13 sigma either side
    at tt and the row trim_reach holds at least 27 mV (4.5 x 3 mV either side) at every
    corner; the least, 43.9 mV, is at ff_cold (trim bench), where rsil is lowest.
35. **With the trim alive the nominal DC linearity read 0.64 % instead of 0.46 % (dclin,
    tt).** The mid code leaves a 0.5 mV step at the lower-pair bases, a bow of 5 mV at the
    IF pins and about 0.17 % of full scale. Not a fault of the trim: it is the residual of
    a 1 mV step, which the search leaves at half a step at most. A 0.5 mV step would have
    halved it, at the cost of the reach at ff_cold (22 mV against 27 mV).
36. **Power-down current of 10.6-12.2 mA with vdd12 absent (ipd, tt, ss_hot and ff_cold
    at 85 C, 3.6 V; review V5).** The en level shifter's cross-coupled pair powers up in
    either state when vdd12 is absent, and read 1: the whole mixer woke. A weak NMOS on y
    was the first try and lost to MP2, which holds y high at full strength once the latch
    has chosen. Fix: a 1u/5u PMOS keeper on x, on the en shifter only (port keep at vss):
    x low is held by nothing without vdd12, so the keeper lifts it and out reads 0. It
    draws a few uA against MN1 while en is high. 0.017 uA at tt, 85 C, 3.6 V.
37. **Test mode acted in power-down (review V3).** tmh reached the comparator and the
    limiter's steering with en low, so the comparator's attenuators joined the IF outputs
    (resting at vcc) to the threshold pins. Fix: zm_ctl gates tm with en, so every control
    acts through enh; ipd now prints the worst of three states (vdd12 absent; controls
    low; tm, pol, strobe and every trim bit high), 0.012-0.017 uA at tt, 85 C, 3.6 V.
38. **Noise estimate 27.0 dB at tt against a 50 ohm differential source (noise, tt and
    ss_cold; stretch row, one attempt).** .noise at ss_cold names the core's HBTs (about
    62 %, shot noise of the converter, diodes and lower pair), the trim DAC's units and
    R_t (about 23 %: they sit at the lower-pair bases) and the cascodes (3 %). With the LO
    static, noise at 10 MHz at the lower pair reaches the IF pins directly, which a
    switching quad would move to the LO's harmonics, so the estimate over-counts the trim
    and R_t. The cold corners now converge and give a figure (26.8 dB at ss_cold).

39. **The window comparator decided on its latch offset (review V1).** Its preamps had a
    gain below 1 behind 1/6 attenuators, about 30-35 mV sigma at the IF pins. Fix: each
    window edge sums an IF pin and a threshold pin through matched rppd branches into a
    preamp of gain 15 ahead of the latch; wide branches (4 um), because the kit's width
    draw is absolute and a branch's error times the 1 V across a chain is offset (1u x 60u
    gave 1.9 mV). wcomp_offset now reads well under its 10 mV limit (wcomp_vos, tt).
40. **The comparator's summing branches bent the test-mode transfer (dclin, ss_hot: 1.04 %
    against 0.86 % with the earlier comparator).** 7.8 kohm branches load each IF pin with
    about 4 kohm to the thresholds, and the followers' VBE follows that current. A run
    with each recent change taken back in turn (the rfcm clamp, zm_pdc, the limiter, the
    comparator) named the comparator alone. Fix: 15.6 kohm branches, 0.956 % (dclin,
    ss_hot). 31 kohm gave 0.915 %, but one verdict came out wrong at ss_hot (function:
    the first strobe after tm rose read "below" on a part 52 mV inside its window), so
    the middle value was kept.
41. **The windows rejected good parts (review V12).** They were +-10 % around the typical
    DC gain, while the gain moves about +-8 % over corners and crossings. Fix: windows from
    the specification's 8 dB (README, section 4). The spread was split into its factors at
    the pins (a scratch +-50 mV deck over 14 corners, not committed): the converter's
    degeneration factor Idc RY / (Idc RY + 2VT + about 18 mV of extrinsic terms) moves
    +-3 %, because 2VT grows 54 % from -40 to 85 C while the drops grow 14 %, and the drops
    follow rppd; the current gain moves +-3.6 % (beta, and the mid-tail sink losing more
    current than the tail sink at 3.0 V and -40 C); the followers' output resistance
    against the 1 kohm half-load moves +-1.7 %. Narrowing it (a PTAT part in Idc, headroom
    for the mid-tail sink, more follower current) is left for the next revision.

42. **Comparator sizing (wcomp_vos and scratch decks, tt).** The first preamp (48u/1u at
    about 0.3 V overdrive) gave a gain of 7.6; 15 uA a side into a 192u/1u pair and 60 kohm
    loads give 15.5. The first sizing read 10.4 mV worst and 3.5 mV sigma over 10 samples,
    from the absolute width draw of 1 um rppd branches and the 3 nm length draw at
    L = 0.5 um; 4 um branches and L = 1 um give 1.6 mV sigma and 4.4 mV worst.
43. **The offset bench read stale levels, then no figure in 3 of 10 samples (wcomp_vos,
    tt).** Loop vectors lived in the plot that each transient replaced; and the 25 ohm IF
    source into 2 kohm put the pins 24 mV under the level, outside the bisection's
    bracket. Fix: loop state in shell variables, and the IF source scaled by 1.025.
44. **A failing window read "inside" at ss_hot (function, 80 ns slots).** The summing nodes
    and the preamp drains, which feed back through the pair's Cgd, take about 40 ns after
    a threshold step. Fix: 100 ns slots, the failing window set 35 ns before its strobe.

## 6. Drawn core

45. **DRC pSD.m and Rsil.d (core.toml, drc).** A substrate tie 2 um above each RY dummy came
    too close to the poly of the lowest RL dummy. Fix: the dummies are tied by metal.
46. **LVS: dummies reached vss only through the substrate (core.toml, lvs).** Fix: each
    dummy's two ends are joined on Metal2 along its body and tied to vss on metal.
47. **LVS: the schematic held ideal elements (core.toml, lvs).** These were the estimated
    wire loads of zm_core. Fix: removed from the drawn cell; extraction gives them.
48. **Conversion gain 0.13 dB below the schematic (gain, tt, extracted: 9.56 against
    9.69 dB).** In the first track order ca and cb were neighbours (16 fF between them) and
    each differential pair's tracks differed by 4-5 fF. Fix: each pair's tracks mirrored
    about a quiet middle track, within 1.5 fF; 9.64 dB.
49. **Spacing found while drawing (core.toml, drc).** Two Nx=2 npn13G2 side by side fail
    pSD.b at 6.5 um pitch and pass at 7.5 um; stacked they fail CntB.h1 and LU.d1 at 5.0 um
    and pass at 6.0 um.

## 7. Stress on the edges and in power-down

The three entries left open in the previous revision (29-31) are closed by 50, 51 and 53.

50. **Limiter stage 1 at 2.58 V and the lower pair at 1.68-1.80 V on wake (vce, ff_cold at
    -40 C, 3.6 V; review V7).** The tops rose within a few ns while the stage-1 input bias
    still charged the LO coupling capacitors, and the headers opened before the sinks
    drew current, so the tops overshot to 2.9-3.2 V. Fix: the off steering bases hang from
    top1 (a compensated 15k/35k rppd divider), so t1 stays within a VBE of top1; the
    headers open about 3 ns after en through nand(enh, enh delayed); the cascode gate opens
    with the same delay and ramps through 2 kohm and 3.3 pF. Stage 1 now 1.32 V, the lower
    pair 0.37-0.62 V. A first try with a 7x7 um cap to vss on the divider left 2.35 V, a
    slower header alone left stage 2 at 2.10 V and the quad at 2.29 V (top2 before top1),
    and a cascode opening 4-6 ns after the tops dipped the IF nodes to 1.7 V.
51. **Quad emitters floating in power-down, 1.50-1.59 V (vce, 85 C, 3.6 V; review V8).**
    On en falling vls rose to 3.5 V and lifted rfcm to 3.46 V, trapping charge on xp,
    tail, emid and the quad's emitters; and the lower pair's base-collector junctions lift
    the floating emitters while the RF pins are held at the active common mode. Fix: a
    20u/10u enable inverter in zm_rfcm shuts the diode-top header before the sinks stop,
    and zm_pdc ties tail, emid, qp and qn to rfcm in power-down. The quad now stays at
    0.85-0.93 V.
52. **A board load on rfcm overstressed the converter on wake (review V2).** Fix: a diode
    npn13G2 from vls to rfcm, so vls waits for rfcm; 3 pF plus a 5 pF driver input behind
    100 ohm on rfcm in vce and wake; the converter stays at 0.93-0.98 V.
53. **vce stopped with "timestep too small" at 85 C, 3.6 V (tt and ff_cold).** It named a
    follower diode, or the follower and limiter in runs with self-heating off on the
    followers only; voltages and device temperatures were steady before, and a 1e12 ohm
    shunt on every node did not help. Not found in the circuit. Fix: a 20 ps step limit in
    the vce bench (20 points an LO period, as the tone measurement uses); 20 ps and 10 ps
    agree. Self-heating, mismatch and tolerances are unchanged.

## 8. Open

57. **DC linearity 1.55 % at a range crossing (dclin, rbcs_ss_cold: best-case passives,
    slow devices, 3.0 V, -40 C; `make crossings`).** Every rsil drop is iref R_rppd, so it
    follows the rppd corner (the V/R reference reads 0.419 V against 0.494 V at tt), and
    the converter's mid-tail sink, at 0.36 V, loses another 9 % of its current: Idc RY
    falls 23 % and the converter's own VBE bends both ends of the transfer. Not mended
    yet: a reference that does not follow rppd, or a mid-tail sink with less saturation
    voltage. Listed as crossings in signoff/pending.
58. **The held code missed at 85 C in one sample (dclin_held, tt at 85 C, 10 samples: 1.03 %,
    sample 6; CI).** The comparator's summing chains load the IF followers in test mode,
    and at 85 C that costs about 0.1-0.2 % of full scale (0.84 % worst of 10 before the
    comparator's rework, with other draws). One attempt recorded: 31 kohm chains, which
    gave a wrong verdict at ss_hot (note 40). Next: stiffer followers, or lighter chains
    with a longer settle. Listed in signoff/pending.
59. **Untrimmed IF offset 69 mV at 3 sigma (offset, tt, 20 samples, CI; stretch row).** It
    read 30 mV in the same bench before the ordered wake, zm_pdc and the comparator's rework
    were merged. The comparator is off outside test mode, so the cause lies elsewhere; it
    has not been traced.
60. **The gain screen failed 3 of 10 mismatch samples at the mid trim code (function, tt,
    10 samples, first comparator cut).** Their own input offset (-28 to +36 mV) put the
    readings outside the windows; the comparator agreed with the pin voltages. The screen
    must run after the trim; the function bench still holds the mid code and was not rerun
    under mismatch on the final comparator.


## 9. The static DC transfer, the model and the sequencer

61. **DC linearity read 13 % low (dclin, every corner).** The staircase had 21 levels of
    20 mV, and a least-squares line through 21 equal points leans on the ends: for x^3 its
    slope is sum(x^4)/sum(x^2) = 0.658 against 3/5 for the continuous line, so the worst
    deviation reads 14 % low. The tester's +-200 mV EMF also reached only +-196.5 mV at the
    pins. The model bench's static DC sweep at ss_hot (mid code, 2 mV steps) read 1.125 %
    over +-200 mV at the pins against 0.952 % from the staircase of the same corner;
    resampled at the staircase's 21 points the static sweep read 0.950 %, so the two agree
    and the difference is the sampling alone. Fix: dclin, dclin_held and core_dclin sweep
    the tester's source in DC analyses at 2 mV steps past +-200 mV at the pins, and
    meas.py fits the line on a uniform grid over +-200 mV at the pins (option --x-max,
    tests in tests/test_dclin_sweep.py); the trim search takes its three levels from DC
    sweeps too. Each point is settled, self-heating included, as a tester reads it. With
    1 mA followers dclin then read 1.102 % at ss_hot (trimmed, code 31): a miss.
62. **The IF followers bent the transfer by 0.56 % of full scale (exploration deck of DC
    sweeps at each stage, ss_hot, mid code).** Core output (ifnp - ifnn) 0.546 %, IF pins
    1.145 %. Soft saturation of the followers (VCE down to 0.40 V at the top of the swing)
    was not the cause: a 0.3 V resistor drop in place of the collector diodes (VCE 0.71 V
    and up) read 1.139 %. Their VBE was: each follower swings +-0.47 mA into the 2 kohm load
    and the comparator's chains around 1 mA. Fix: 2 mA follower sinks (zm_bias tbp, tbn, and
    their power-down switches doubled). dclin at ss_hot 0.598 % trimmed, 0.621 % untrimmed;
    active current 12.2 to 14.1 mA (iact, tt); pd current 0.054 uA (ipd, ff_cold, 85 C,
    3.6 V).
63. **The first planted model fault did not fail iip3 (model bench, tt, fault patch on a
    copy).** The converter's mid-tail sink at a tenth of its width starved the converter:
    gain 0.009, c3 -10.9 per V^2, IIP3 +0.9 dBm. Replaced by a diode-top resistor one digit
    too long (tests/faults/diode_top_drop_long.patch): gain 0.94, c3 +21.7 per V^2, IIP3
    -2.07 dBm, row iip3 fails.
64. **A start held high through reset started a sequence on release (seq_tb).** start_q
    was reset to 0, so a start already high counted as a rising edge. Fix: start_q resets
    to 1; a rise counts only after start has read low at an edge after reset.
65. **The flow stopped at the power grid, PDN-0185, twice (seq_flow).** The first core
    (45 x 44 um) was smaller than the platform's top-metal straps need (53.6 um each way),
    then its lower edge missed the 3.78 um row grid. Fix: a 54.24 x 56.70 um core starting
    at 18.90 um.
66. **The function bench's 20 ps step limit costs most in test mode (function, tt).** Without
    it the run took 329 s against 569 s, but the mixing window had 35 ps steps, which the
    tone measurement refuses (20 points an LO period); with trtol = 1 it took 575 s; with a
    20 ps breakpoint grid over the mixing window only, 485 s, and the gain moved by 0.1 dB.
    Kept: 20 ps throughout. The gain and tmgain benches and the function bench's gain now
    read one IF period (60-160 ns), which holds whole periods of every tone: 9.5511 dB
    against 9.5556 dB over two periods (gain, tt).
67. **With the sequencer co-simulated, the function bench's steps tightened over the whole
    circuit (function, tt).** ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE
    devices (its variable xtrtol). Fix: `set xtrtol=7` in the deck, so the analog part keeps
    the other benches' step control. Note 66's step limit was then dropped as well: meas.py
    function reads the tone at 10 points an LO period and takes off the gain check the most
    that interpolating the data can add (0.21 dB at tt: 9.63 dB read, 9.42 dB held to the
    8 dB limit). The whole run, 1.235 us with six sequences, took about 4 minutes at tt.
68. **The first sequencer count, settle = 1 (40 ns a wait), was set before any measure of
    the IF's settling.** With the function bench at settle = 4 (`make seq-settle`) the IF
    settles within 5 mV in 23.8 ns at worst (ss_cold, after tm rises with a new RF level),
    which leaves 40 ns only 1.7 times that. Fix: settle = 2, 60 ns, 2.5 times.
69. **The function bench at the range crossings found no sequencer program (`make
    crossings`).** The deck's d_cosim reads build/sim/zm_seq.vvp, which the crossings
    target did not build. Fix: crossings, seq-settle, sim and signoff depend on `make
    cosim`; signoff reports a missing program as a run with no value, never a pass.
70. **dclin_held found no operating point at 85 C in 4 of 10 mismatch samples (tt, the
    static sweeps of note 61).** Every stepping method failed from scratch at the first
    point (-208 mV), the node values going to NaN, with the rfcm clamp npn named; extra
    iterations (itl1 1000, 100 gmin and source steps), gmin 1e-11 and rshunt 1e12 did not
    help, nor did turning off the clamp's self-heating (then a 27 C trim trial failed).
    A temperature sweep from 27 C reached 85 C as a continuation, but a DC sweep of the
    source restarts from scratch, and a nested sweep (temperature inside) failed at
    -142 mV. A transient from uic reaches the state. Fix: the 85 C transfer is read on a
    slow transient ramp of the tester's source (-208 to +208 mV over 4 us after 300 ns,
    10 ns steps); sample 1 gave 0.5173 % on the ramp against 0.5168 % from the sweep, and
    sample 4 now runs (0.639 %). The cause in the models was not traced.
71. **dc_linearity missed at ss_cold, 1.113 % (dclin, static sweep, CI).** The transfer
    compresses within 30 mV of +200 mV at the pins (-1.44 % of full scale at +204 mV,
    +0.81 % at -204 mV); there the IF nodes rise to 0.235 V below vcc (3.0 V), and the
    corners follow that room roughly: ss_hot 0.38 V, 0.598 %; tt 0.32 V, 0.592 %; ff_cold
    0.25 V, 0.878 %; ss_cold 0.235 V, 1.113 %. The bleed PMOS runs at a Vov of about 0.2 V.
    Three attempts, each with `signoff sim` of dclin at the corners named:
    (1) bleed at 64 units a side (7.8 uA a unit, Vov about 0.15 V) on a two-unit vbp line:
    ss_cold 0.994 %, tt 0.465 %, ss_hot 0.524 %, wake 21.9 ns (ss_cold) and 28.4 ns
    (ss_hot); but ff_cold found no operating point (every stepping method, the rfcm clamp
    named), and dclin_held lost 4 of 10 samples the same way.
    (2) 48 units: ff_cold converged, 0.744 %; ss_cold 1.036 %, a miss.
    (3) 64 units with a 270 kohm rhigh leak across the rfcm clamp, to give that node a
    conductance: ss_cold 0.999 %, but 6 of 10 dclin_held samples without an operating
    point.
    None was kept: the row stands in signoff/pending at 1.113 % with the best figure
    0.994 %. The remaining ~0.95 % at ss_cold with the bleed widened says the bleed is not
    the whole cause; the next step is the DC convergence of the wider bleed (the same NaN
    failure as note 70) and the +x end's other limit. The cause was traced in note 74 and
    mended in note 75 (a fourth attempt, kept).
72. **The first planted model fault was no catch in CI (faults, diode_top_drop_long).**
    One digit too long, the diode-top resistor kills the mixer at ss_cold (test-mode DC
    gain 6e-6), where the model bench cannot find IM3 above its floor (slope 0.9 dB/dB)
    and exits 1; a crash is no catch, though iip3 failed at tt (-3.2 dBm) and ss_hot
    (-10.4 dBm). A shorter slip (178.7 um) left iip3 at 15.8 dBm (tt). Added:
    mid_tail_sink_half, the converter's mid-tail sink at 16 units for 32, which runs at
    every corner and moves cg_err_db to -5.90 (tt), -5.31 (ss_cold), -8.74 (ss_hot) and
    -2.40 dB (ff_cold), so model_agreement fails. The first fault stays, listed in
    signoff/pending as a miss.
73. **CI took 39 minutes (2357 s, .ci/run on a clean clone) with the fifth planted fault.**
    signoff gives each fault an equal share of the cores, one of eight with five faults,
    so the two model faults run the model bench's four corners one after another
    (mid_tail_sink_half 19 minutes: about 4.8 minutes a corner, most of it the 160 ns
    transistor tone run). The step limit is not what costs: without it, or at 40 ps, the
    run took as long, the error control at reltol 1e-4 keeping the steps near 8 ps. The
    tone run alone at reltol 1e-3 took 66 s against 174 s at tt, but in CI it stopped at
    ss_hot, 55 ns, with "timestep too small" in the follower diode Q14 (the device of note
    53), so iip3 and model_agreement had no figure there and both model faults could
    catch nothing (CI failed, 1697 s). Single runs of that deck at ss_hot: 5e-4 and 3e-4
    stop the same way, 2e-4 gets through (130 s); KLU in place of the sparse solver, at
    1e-4, took 150 s against 174 s (tt). The transistor gain of the -30 dBm tone also
    moves with the step control by about +-0.1 dB (tt: 9.617 dB at 1e-4, 9.687 dB at 1e-4
    with 10 ps steps, 9.558 dB at 3e-4, 9.746 dB at 1e-3). Nothing kept: a tolerance that
    holds at one corner by a margin of one setting is no fix, and none of the rest brings
    a model fault's four corners near the 11 minutes that CI's 30 leave after the spec
    stage (1108-1190 s); at 2e-4 they would take about 14. The tone run stays at the
    project's 1e-4, and CI stays over the 30 minutes it aims at (README, section 5).
    DC sweeps at 8 mV steps in place of 4 mV saved almost nothing (each sweep's operating
    point from scratch costs most) and were not kept.
74. **The top of the IF swing (dc_linearity at ss_cold, 1.113 %; dc_linearity_held_cold,
    sample 4, 1.295 %).** Exploration decks of dclin and dclin_held that write each
    device's room over the sweep (outside the project's benches): at ss_cold, at +-204 mV
    at the pins, the follower on the rising side runs at VCE 0.256 V, in quasi-
    saturation, and its bleed PMOS at VSD 0.244 V; in held_cold sample 4 at -40 C they
    reach 0.260 V and 0.238 V (sample 1, 0.675 %: 0.293 V and 0.276 V). With the
    followers' collectors tied straight to vcc (an exploration only: their VCE then
    grows by one VBE, which the 1.5 V limit does not allow) dclin at ss_cold read
    0.857 % and held_cold sample 4 1.054 %; so the followers' saturation costs about 0.25 % of full scale, the bleed
    (note 71, attempt 1) about 0.12 %, and the rest of sample 4's miss was not
    attributed. The follower's VCE is about vcc - V(IF node), so it spans the node's
    whole swing: 0.256 to 1.311 V at 3.0 V (ss_cold), while the vce row reads 1.426 V
    at -40 C and 1.481 V at 85 C at 3.6 V. The IF level can't simply move down: its
    quiescent drop rises with the supply, 0.762 V at 3.0 V against 0.875 V at 3.6 V
    (ss_cold, operating point), because the tail sink sits at 0.31 V against 0.74 V and
    an HV NMOS unit of the ng line carries 53.6 uA at 0.30 V against 60.2 uA at 0.75 V
    (ss, -40 C, device sweep; 20u/1u: 57.6 uA against 61.5 uA). Room at 3.0 V without
    breaking 1.5 V at 3.6 V needs an IF level that does not follow the supply: sinks
    that hold their current from 0.3 to 0.75 V, or a bleed that grows with the supply by
    as much, and then the level about 0.07 V lower. Done with the bleed in note 75.
75. **The bleed made to follow the supply and temperature (dc_linearity at ss_cold, note
    74's mend).** With the bleed all rsil-referenced, the IF nodes' drop below vcc at the
    operating point (ss, mid code) read 0.762 V at -40 C, 3.0 V, 0.875 V at -40 C, 3.6 V,
    0.880 V at 85 C, 3.0 V and 0.991 V at 85 C, 3.6 V (ff, -40 C, 3.6 V: 0.766 V): the
    tail sinks' current rises with their VDS, and the drop with temperature. The top of
    the swing needs a larger drop at 3.0 V and -40 C; the vce row allows no larger one at
    3.6 V. Four bleed references, each tried in operating points and then in `signoff
    sim` of dclin at the four corners and vce (exploration tree, schematic with the core
    extracted):
    (a) (vcc - VSG)/R, rsil: dclin 0.219 % at ss_cold, but the level moved down at every
    supply and vce_active read 1.529 V (ss, -40 C) and 1.606 V (ss, 85 C).
    (b) (vcc - VSG - VGS)/R, rsil, 680 squares: drop 0.855/0.872 V at -40 C, 3.0/3.6 V;
    dclin 0.300 % (ss_cold), 0.476 % (ss_hot), 0.652 % (tt), but 3.38 % at ff_cold: the
    offset VSG + VGS follows the MOS corner, so at ff the bleed grew and the IF nodes rose
    to 0.18 V below vcc.
    (c) a direct copy of iref (I*RL follows rsil, +0.31 %/K): dclin 0.402 / 0.440 / 0.791 /
    0.235 % (ss_cold, tt, ss_hot, ff_cold), but vce_active 1.536 V (ss, -40 C, 3.6 V): the
    copy has none of the ng unit's output conductance, so the drop's supply dependence
    grew to 0.156 V.
    (d) kept: the three in parallel, a fifth of the ng unit, (vcc - VSG - VGS)/R through
    266 squares of rppd, and an iref copy of 11.28/1 um over 67 squares of rppd, sized on
    operating points to drop 0.821 / 0.930 / 0.984 / 0.892 V (ss at -40 C 3.0 V, -40 C
    3.6 V, 85 C 3.6 V, 85 C 3.0 V) and 0.805 V (ff, -40 C, 3.6 V). dclin: 0.444 % (ss_cold),
    0.482 % (tt), 0.573 % (ss_hot), 0.531 % (ff_cold); vce_active 1.481 V (ss, -40 C),
    1.474 V (ss, 85 C), 1.385 V (ff), 1.439 V (tt); dclin under mismatch 0.565 % worst of
    10 (tt); wake 18.9 ns (ss_hot); pd current 0.054 uA (ff_cold, 85 C, 3.6 V). In
    dclin_held, sample 10 then found no operating point at -40 C (every stepping method,
    the rfcm clamp named, as at 85 C in note 70), so the -40 C transfer moved to the slow
    ramp as well: held_cold 0.610 % and held_hot 0.677 %, worst of 10 (1.295 % and
    0.726 % before). The samples are evidently new draws, not the same parts: the trim
    codes found now span 24-37 against 28-37 and the untrimmed transfer reads up to
    4.64 % against 2.95 %, which a common bleed can't do, so the added devices changed
    what each sample draws. The cost is the vce margin: 19 mV at ss, -40 C, 3.6 V.

## 10. The production floor

76. **The trim search's trials overstressed the IF followers (vce at the search's codes;
    review F1).** A follower's collector hangs one VBE below vcc, so its VCE is about
    vcc less the IF node and carries the node's whole downward swing. At a code far from
    the part's own, a trial's +-200 mV adds the trim's offset (33 mV a code at the IF
    pins) to full scale: 1.779 V at code 63 and 1.600 V at code 16 (tt, 3.3 V, 27 C), up
    to 2.00 V at code 63 (ss, 3.6 V, 85 C; DC tester, schematic with the core
    extracted); vcc - ifp reached 2.80 V (ss, 3.6 V, -40 C). Attempts at the circuit,
    each in DC sweeps over codes 0/16/31/48/63 at +-200 mV, both polarities, 3.6 V:
    (a) a stacked follower, Q13's base fed from vcc through 5 kohm and pulled towards the
    output by two diode-connected npn13G2 and 6.6 kohm, so that Q13 and Q11 share vcc -
    ifp below the usual range: 1.444 V worst at 85 C (ss), but no operating point at
    -40 C (gmin and source stepping failed at tt, ss_cold and ff_cold); (b) the same with
    self-heating off in the diodes and in Q13: no operating point at -40 C; (c) HV NMOS
    diodes in the chain: converged at ff_cold but not at ss_cold, -40 C, and at 85 C the
    chain never conducted (VCE 1.851 V); (d) a standing current through the chain
    (rhigh to vss): no operating point at -40 C; (e) Q13's base through the 5 kohm alone,
    no chain: no operating point at ss_cold, -40 C either, so a follower from vcc with a
    resistive base is what the cold analyses cannot solve. Fix, in the search's order and
    levels: a coarse successive approximation at zero RF on d = V(pol 1) - V(pol 0) (the
    lower pair's own offset, which the post-quad offsets cancel out of), then the bow at
    +-100 mV from the coarse code to its sign change (benches/trim_search.inc). No trial
    forces +-200 mV. The largest VCE over the search's trials is 1.14 and 1.24 V on the
    nominal part (tt, 3.6 V, -40 and 85 C) and 1.15-1.26 V in 10 mismatch samples (tt,
    3.6 V, 85 C); vce_trim holds them as rows. The codes found equal the old search's on
    the nominal part and in three of the four samples whose old codes are recorded
    (sample 2: 25 against 24), and dclin under mismatch reads 0.591 % worst of 10
    (0.565 % before; tt). A part at a far
    code at +-200 mV still overstresses the followers: the procedure never drives it.

77. **A good part rejected at a range crossing (screen, rbcs_ss_hot, 10 trimmed samples;
    review F6).** The windows left out the part's own test-mode offset after the trim,
    -28 to +42 mV at zero RF at tt over ten samples, with the two polarities up to 41 mV
    apart, so one window for both polarities could not serve either. Fix: the tester
    reads the zero-RF output at each polarity in hold mode at the end of the trim and
    sets each window around its own reading, the pol-1 thresholds 2 ns after the edge at
    which pol flips. screen_mismatch: no reject in 10 samples at tt (worst margin 43.7
    mV) nor at rbcs_ss_hot (10.6 mV), with the +-200 mV levels of that run.
78. **Thresholds 0.3 % inside at the pins (screen, tt, first run).** The tester's 50 ohm
    sources feed the comparator's summing chains (about 32 kohm to an IF pin each), which
    took 3.4 mV off the upper threshold and 2.9 mV off the lower one at +200 mV and so
    loosened the lower edge in every earlier revision. Fix: the thresholds are set 0.31 %
    high (TH_LOAD in benches/function_stim.py).
79. **The switching-factor guard nearly used up (tmgain, rbcs_ss_hot -0.478 dB, ff_hot_lv
    -0.473 dB).** The 0.5 dB guard was sized on the four corners alone (-0.36 dB worst).
    Fix: 0.6 dB of guard (lower edge 4.227), about 5 mV of a good part's margin at +100 mV.
80. **Untrimmed IF offset 80 mV at 3 sigma (offset, tt, 20 samples; stretch row).** The
    bench averaged 40-60 ns, 30-50 ns after en, while the differential output still
    settled: three samples read -11.1, -32.3 and +30.0 mV there and +4.1, -2.2 and
    +12.4 mV at 100-120 ns, the same within 0.1 mV at 180-200 and 280-300 ns (an
    exploration run of the same bench to 300 ns, tt). The window was set before the
    ordered wake lengthened the differential settling. Which node settles that slowly
    has not been traced; the common mode is within 10 mV after 22.5 ns (wake). Fix, in
    the bench: the window is 100-120 ns, and the bench prints its drift from the 20 ns
    before.
81. **At +-200 mV a trimmed part's IF follower reached 1.4998 V (vce_trim, tt, 3.6 V,
    85 C, 10 samples; 1.486 V nominal at ss, 85 C).** The screen's full-scale level adds
    the part's residual offset to the test-mode swing that already left 19 mV in
    vce_active, whose bleed design (note 75) leaves no room at 3.6 V. Fix: the screen's
    levels are +-150 and +100 mV; +100 mV stays, since it is where a good part has the
    least room in its window.
82. **100 uA in power-down with a real reference source (ipd, 85 C, 3.6 V; review F3).**
    The V/R diode, the trim reference and the bleed's iref copy hung on the iref pin with
    no switch, and the benches fed iref from an ideal source across 1 Mohm and counted
    only vcc and vdd12. Fix: a transmission gate on en between the pin and the inner
    gate node nref, which is held at vss in power-down; every bench feeds iref from a PMOS
    mirror on its own supply (benches/pins.inc), and ipd counts the current into iref.
    pd_current 0.055 uA worst (ff_cold), of which 0.3 nA flows into iref (signoff sim,
    four corners at 85 C, 3.6 V).
83. **dclin 1.957 % at the crossing of best-case passives with slow devices, 3.0 V, -40 C
    (dclin, rbcs_ss_cold, with the switched reference; 2.17 % before it).** The rsil drops
    there: V/R reference 0.426 V (0.502 V at tt), RY half 0.148 V, IF drop 0.714 V. The
    sinks have room (tail 0.398 V, emid 0.352 V) and the converter's VCE stays above
    0.67 V; the error sits in the last 20 mV of the sweep (-0.41 % at +180 mV, -1.91 % at
    +200 mV), where the rising IF node reaches vcc - 0.209 V, the follower's VCE 0.233 V
    and the bleed's VSD 0.209 V: the top-of-swing limit of notes 74 and 75, not the
    converter's VBE or the mid-tail sink as first analysed (note 57). Three attempts,
    none kept: (1) the mid-tail sink at 35 units for 32: 1.990 %; (2) the lower pair's
    tail sink on a gate line of its own (20u/1u units): 0.966 % at the crossing, but
    vce_active 1.533 V at ss, 3.6 V, -40 C, and re-levelling to hold vce gives the room
    back; (3) the bleed's supply-following part doubled and its iref copy cut to a
    quarter, levelled to hold the drop at ss, 3.6 V, -40 C: 1.634 %. The IF drop follows
    the passives and the supply, so the crossing needs an IF level independent of both
    (a reference that does not follow rppd with the bleed retuned, or a common-mode loop
    on the IF nodes). Listed in signoff/pending.
84. **Wake 60.5 and 61.0 ns at ss_cold and ss_hot with the reference switched (wake).**
    nref started from zero and 100 uA took about 6 ns to charge its gates; the sinks came
    up after the diode-top header, whose 2 mA lifted rfcm through the clamp to 1.73 V, and
    rfcm then settled with the replica's time constant (about 28 ns). Fix: the
    transmission gate (its PMOS conducts as soon as its own complement falls) and a
    start-up branch that charges nref at about 1 mA until it passes one threshold, with no
    static current. Wake 20.0-26.6 ns at the four corners.
85. **vce_powerdown 1.454 V at tt (limiter stage 2 on en's fall), first cut of note 84.**
    The start-up and switch loaded the shared enable complement, whose NMOS had been
    widened, so the ng line shut after the limiter's tops. Fix: a complement of its own
    (enr) for the reference; vce_powerdown 1.222 V (tt, -40 C).
86. **vce_active margin from 19 mV to 3 mV (vce, ss, 3.6 V, -40 C: 1.497 V).** The old
    ideal reference lost about 1.5 uA into its 1 Mohm, so the part saw about 98.5 uA; the
    mirror gives the designed 100 uA and the IF drop is 1.6 % larger. Not mended: re-
    centring the bleed reopens the balance of note 75 against the top of the swing at
    3.0 V, -40 C. The tester's own states keep their margin (notes 76 and 81); a reference
    source more than about 0.3 % high would fail vce_active (1.5 % moved it 16 mV).
87. **The model's cubic came from the DC transfer and read about 3 dB high against the
    transistors (review F2; model bench and `make twotone`, tt).** The model gave 19.13
    dBm; the transistor two-tone at 2.45 GHz, tones 1 MHz apart, gives 15.96 dBm (doc/
    twotone.md). The tanh^-1 cancellation holds with the quad held still; at 2.45 GHz the
    third-order products are 2.3 times larger (C3 -0.375 against -0.162 per V^2) and lie
    100-115 degrees from a real cubic's phase, mostly AM-PM. Fix: the model bench takes C3
    from a transistor two-tone at 2.46/2.47 GHz over one 100 ns period (benches/
    model_rf.sp); the model keeps the DC cubic as C3_DC for test mode. Model iip3 15.47
    dBm at tt, 0.49 dB below the transistors.
88. **The RF run's level (exploration, tt, tones 10 MHz apart).** Below -13 dBm the upper
    product fell only 2.3 dB/dB, too near the run's own floor; from -7 to -4 dBm it rose
    3.78 dB/dB, past the cubic; between -10 and -7 dBm 2.92 dB/dB. Fix: -7 dBm a tone,
    where IM3 reads -42 to -50 dBc over the corners.
89. **At ff_cold the two products gave cubics of opposite sign (-0.216 and +0.236; phase
    -89 degrees).** Fix: C3 takes the size of the worse product with the DC cubic's sign.
90. **diode_top_drop_long passed iip3 at tt with the RF cubic (+0.13 dBm).** At -7 dBm its
    products stand past the cubic (-18 dBc). Fix: one run at a lower level whenever the
    products exceed -30 dBc (-20.7 dBm: -30.3 dBc), which gives -5.97 dBm, a catch. Run at
    the four corners in series, each model fault would take about 35 minutes of CI, so
    both run the model bench at tt alone, as command faults on a patched copy.
91. **The floor of a transistor two-tone near -62 dBc at +-1 MHz did not appear in this
    deck.** A single tone leaves products at +-1 MHz below -84 dBc, and the two-tone IM3
    falls 2.90 dB/dB from -12.2 to -18.2 dBm (-68.5 dBc there).

## 11. The IF level

92. **The IF level followed the passives, the supply and iref (vce_active 1.497 V at ss,
    3.6 V, -40 C; 1.540 V with iref 5 % high; dclin 1.957 % at rbcs_ss_cold; review G1).**
    The IF nodes sat at vcc - RL (I_quad - I_bleed): I_quad follows iref R_rppd / R_rsil,
    RL is rsil and the bleed of note 75 followed the supply, so the level moved with all
    three, and the test-mode swing was squeezed between the followers' VCE below and the
    top of the swing above (notes 74, 83, 86). The budget of the window: a follower's VCE
    is vcc - V(IF node) within a few mV, so over the test sweep it spans D - S to D + S,
    with D the IF nodes' drop below vcc and S the per-side swing at +-200 mV (G_DC 0.1 V:
    0.46 to 0.55 V over the corners, up to 0.56 V at the crossings). The top needs about
    0.3 V (the follower's quasi-saturation and the bleed's VSD, note 74) and the bottom
    1.40 V as the design target, so D must sit within 0.85 +- 0.01 V for the widest swing
    and within 0.85 +- 0.05 V for S = 0.5 V: every term of the level must be small.
    Chosen: a common-mode loop through the bleed (ip/zm_ifcm.sp) against a drop
    D = k (VBE + (R_D/R_E) VT ln 16), a VBE and a PTAT term whose slopes cancel, scaled by
    a resistor ratio; every resistor of it is rppd and only their ratios count, vcc
    enters nowhere, and iref only sets the dVBE cell's currents (VT ln(1.05), 3 mV of D at
    the tolerance's end). A bleed referenced open-loop to a fixed drop was not chosen:
    the bleed needed is I_quad - D/RL, 0.4 to 1.0 mA over the corners and the tolerance,
    so it would need copies of the quad current and of D/RL, and the tail sinks' current
    moves with their VDS (note 74), which only a loop on the node itself removes. The
    bootstrapped collector of the plan was not built: an HV NMOS cascode above a follower
    needs its gate above the IF node, and its VGS at 2 mA with the body at vss reads 1.14
    to 1.24 V (tt, source at 1.8 to 2.4 V, device sweep), more than the follower's VBE, so
    the follower would saturate at the top of the swing; a collector fed from a PMOS
    source costs about 2.5 mA a side against 2.7 mA of margin to the active-current
    limit. Operating points over tt, ss, ff and the passives against devices, -40 to
    85 C, with the tester's DC (exploration decks, schematic with the core extracted):
    D 0.82 to 0.85 V, within 5 mV over temperature at each process, the loop's own
    offset within 2 mV. Note 96 gives D a slope.
93. **The IF nodes fell 0.6 V below their level on wake (vce, ss, 3.6 V, 85 C: follower
    1.466 V at 28 ns; first cut of note 92).** The bleed gates were held at vcc in
    power-down, so the bleed started off and came up only once the reference's tap and
    the amplifier had slewed, about 10 ns after the quad's current: the IF nodes first
    fell by RL I_quad. Three steps: the tap (30 kohm of Thevenin resistance) lagged the
    chain by about 10 ns, so the reference's currents were doubled and its divider
    halved (16 kohm); a compensated divider (capacitors in the resistors' ratio) tried
    first made the tap overshoot by 80 mV and relax over 50 ns (the bleed gates' Miller
    charge on the amplifier's input), and was removed; the amplifier's tail went from
    0.25 to 0.5 mA. With the gates still held at vcc the dip stayed (1.458 V at 85 C and
    1.451 V with iref 5 % high at -40 C, vce at ss, 3.6 V), so the gates are now held at
    vss in power-down: the bleed wakes fully on, the IF nodes stay near vcc until the
    loop lifts the gates, and come down to their level from above. vce_active 1.376 V
    (ss, -40 C) and 1.309 V (ss, 85 C), 1.371 / 1.382 V with iref 5 % low / high (vce,
    ss, 3.6 V, schematic); wake 46.8 ns at ss_hot (was 26.6 ns).
94. **A systematic offset of 20 to 40 mV in the loop's amplifier (operating points, ff
    against ss).** The PMOS mirror (20u/1u) ran at a VSD near 1.2 V on its diode against
    the bleed's VSG of 0.86 V on its output, and the current mismatch over the
    degenerated pair's 0.3 mS moved with the MOS corner. Fix: the mirror is 12 of the
    bleed's own 10u/0.5u units at about the bleed's current a unit, so both sides sit at
    the same VSD: offset within 2 mV at every process and temperature.
95. **717 uA in power-down (ipd, ff_cold, 85 C, 3.6 V; note 93's gate hold).** With the
    bleed gates held at vss and both of the amplifier's inputs at vcc (the IF nodes and
    the reference's tap rest there), the pair conducted from the mirror's diode through
    both degeneration resistors and the output device, backwards, into the hold. Fix: an
    NMOS switch on en between the pair's output device and the bleed gates, so the pair
    has no path in power-down: 0.072 uA (operating point of ipd's state, ff, 85 C, 3.6 V).
96. **dclin 0.994 % at worst-case passives, fast devices, 3.0 V, 85 C (1.036 % with iref
    5 % high), against 0.609 % before the loop (dclin at rwcs_ff_hot, `make crossings`
    beside a CI run; ss_hot 0.771 %, was 0.581 %).** With D flat, the hot corners lost the
    top-of-swing room that the old bleed gave them by rising with temperature (note 75):
    the IF nodes stopped 0.32 V below vcc at +208 mV, and the follower's quasi-saturation
    costs more linearity hot. The bottom has room there, since the swing is smaller hot
    (G_DC 4.6 to 4.9 against 5.0 to 5.5 cold). Fix: R_D/R_E from 5.8 to 9.7, so the
    chain's drop rises with temperature, and k re-centred: D rises 0.5 mV/K, 0.82 to
    0.89 V from -40 to 85 C at tt (0.84 to 0.91 V at ss, 3.6 V). dclin 0.738 % at
    rwcs_ff_hot (0.709 / 0.781 % at iref 5 % low / high), 0.605 % at ss_hot (0.542 /
    0.740 %), 0.406 % at rbcs_ss_cold; vce_active 1.371 V (ss, -40 C) and 1.367 V
    (ss, 85 C), 1.364 / 1.377 V at iref 5 % low / high; all `signoff sim`, schematic
    view, no mismatch. At iref 5 % high the hot corners' limit is now the converter's
    mid-tail sink (0.28 V of room at ss_hot), which follows iref R_rppd, not the IF level.
97. **vce_active 1.421 V at ff_cold, -40 C, 3.6 V: over the 1.40 V design target, within
    the 1.5 V limit (vce, CI run of this revision).** Not the IF level: the peak is
    limiter stage 2 at 15.1 ns, 5 ns after en, when its tops come up before its sinks
    have reached their current. The revision before the IF loop gives 1.417 V on the same
    edge in the same deck (exploration transient, ff, -40 C, 3.6 V, schematic with the
    core extracted), and shrinking the loop's copy on nref moved it by 1.5 mV only. The
    IF followers read 1.355 V there. Listed as a miss of the target; the same edge is
    the one that a charged or empty iref pin delays (review G2), and it is mended there.
98. **dc_linearity_held_cold 1.215 % (tt, sample 4 of 10, four samples over 1 %) with the
    slope of note 96 (CI run of commit 35c9e47).** At -40 C D was 0.82 V (tt), and a
    code found at 27 C leaves an offset at -40 C that lifts one side's swing into the
    top-of-swing knee. Fix: the slope halved and D raised at the cold end, R_D/R_E 6.9,
    k 0.72: D 0.85 V at -40 C and 0.87 V at 85 C (tt), 0.86 / 0.89 V at ss, 3.6 V
    (operating points). The same run's function bench at ff_cold gave no figure: one
    step of 41 ps under the tone, past the post script's 10 points a period; the deck
    now limits the step to 40 ps. The clean-clone CI run of commit ddefd40 (incomplete
    when this was written): dc_linearity_held_cold 0.885 % and held_hot 0.932 %, worst of
    10 at tt (0.651 and 0.603 % before the loop); function 0 errors at all four corners.
99. **The trim search's DC operating points at 85 C, 3.6 V fail to converge in some
    states (vce_trim at ff_cold and in 4 of 10 tt samples: no figure after signoff's
    30-minute time-out; one sample walked to code 14 and read 1.528 V; CI run of commit
    35c9e47).** Reproduced in a single DC point at trim code 16 (ff, 85 C, 3.6 V): gmin
    stepping, source stepping and the transient operating point all fail with the IF
    loop, while the revision before it converges in the same deck. Not cured by opening
    the loop (the amplifier's input tied to the tap), by switching off the amplifier's
    tail or the reference's current, by holding the bleed gates at vcc in power-down
    instead of vss, by a leaker diode on the bleed gates, or by ngspice's iteration and
    stepping options (itl1, gminsteps, srcsteps, rshunt, gmin); a weaker gate hold
    (1u/10u) cured one sample and not the others. With D as in note 98, the same point
    converges at ff and in samples 4 and 6, not in samples 1 and 8. In sample 1, the old
    open-loop bleed gate (its diode-loaded line of note 75) in place of the loop's
    output converges, with the rest of the loop's block in place, while the loop opened
    at its input does not: the culprit is the bleed gate line driven only by the
    amplifier's high-impedance output. A direction, not built: keep a diode-loaded line
    for the bulk of the bleed and let the loop steer a share of it (the DC loop gain is
    then about gm_amp RL times the bleed's ratio to the diode; a diode at a fiftieth of
    the bleed keeps about 20 dB). Tried once, not kept: a diode at a 128th of the bleed
    fed from the ng line, the pair degenerated by 1 kohm: loop gain 23.6 dB, phase margin
    74 degrees at 103 MHz (tt), the level within 20 mV of the tap; the DC point then
    converges at ff and in samples 1 and 4 but still not in samples 6 and 8. The trim
    search (benches/trim_search.inc) resets the circuit before every trial, so each trial's
    DC point starts from nothing. Starting code 16 from code 32's point (the codes set
    through the trim sources, no reset) converges in sample 6, but in samples 1 and 8 the
    mid code's own point fails as well (single DC points, tt, 85 C, 3.6 V), so a
    continuation alone does not serve; the circuit's cause above is the one to mend.

100. **The cause of note 99: self-heating in the loop's low-current HBTs (the dVBE
    cell's 16 Qb and the reference chain's two diodes from vcc), not the bleed gate
    line.** The single DC points of note 99 (tt mismatch, 85 C, 3.6 V, test mode, RF at
    0; exploration decks, schematic with the core extracted) failed in 8 of 40 states at
    pol 1 (samples 1-10 at codes 8, 16, 32 and 48: samples 1 and 8 at every code). Every
    failure ended on the rfcm clamp (XQcl), but the clamp is not the cause: with
    self-heating off (selft=0) in all of the design's own HBTs every state converged, and
    then in zm_ifcm's 21 HBTs alone (80 of 80 states, pol 1 and pol 0), or in the IF
    followers' alone; in the 16 Qb alone or the three Qa alone 8 and 9 states still
    failed. The toolchain notes record this trap of the kit (self-heating stalls the
    npn13G2 at low current). First fix, commit ea790c3: selft=0 in XQc1 and XQc2 alone,
    which converged all 40 states at pol 1 and the vce_trim runs of samples 1 and 8; but
    it was not tried at pol 0, and in its CI run sample 7's trial at code 48, pol 0
    failed (vce_trim_search_mismatch and vce_screen_mismatch with no figure); the same
    netlist fails 2 of 40 states at pol 0 (sample 7). Fix kept: selft=0 in the 16 Qb
    and in XQc1 and XQc2; 80 of 80 states converge (pol 1 and pol 0). Their own heating
    is small: each Qb carries about 5 uA at 0.8 V (0.05 K with the kit's Rth at Nx=1),
    each diode about 37 uA at 0.75 V (0.3 K): under 1 mV of D together, against D's
    12 mV sigma. The three Qa keep theirs (0.7 K, about 5 mV of D). The vce_trim decks of
    samples 1, 7 and 8 from the CI run of e3f48ac, with this netlist (ngspice alone, not a
    CI run), find codes 31, 34 and 31, vce_search 1.140, 1.118 and 1.189 V, vce_screen
    1.218, 1.238 and 1.265 V. `signoff sim` of vce_trim at tt with 10 samples (commit
    47b8166, core extracted): every sample gives a figure, vce_search 1.114-1.204 V,
    vce_screen 1.200-1.272 V.

101. **The function bench's 40 ps step limit (commit ddefd40) made it the longest run of
    CI: about 1100 s a corner, 52000 time points at tt, 36000 of them after the tone,
    held at the limit.** The limit is needed only where the post script reads the tone:
    meas.py takes 10 points an RF period in the gain window (60-160 ns). Fix: a step
    pacer in the schedule (function_stim.py, a PWL source that loads nothing, with a
    corner every 40 ps over 55-165 ns) and no limit on the run. `signoff sim` of
    function at tt and ff_cold (core extracted, beside the crossing runs): 0 errors at
    both, 30627 and 32288 points, largest step 21 ps over 55-165 ns, conversion gain
    9.84 and 9.61 dB, wake 39.2 and 42.4 ns; 620 and 783 s on a loaded machine, where
    the CI run of ddefd40 took 1062 and 1197 s.

102. **Tried for CI time, not kept: the trim search read from sweeps of the code.** Each
    trial of the trim search is a DC analysis, and each DC analysis starts with an
    operating point from nothing: plain Newton fails (also with itl1 = 1000, and a
    nodeset of the IF nodes and bleed gate makes it worse), and dynamic gmin stepping
    takes about 2270 iterations, 10 s on a loaded machine (tt mismatch, 85 C). The
    searches in dclin, dclin_held, screen and vce_trim hold about 20 such points each.
    The code was made a voltage (B-sources for the six pins) and swept 0-63 in four DC
    analyses, the search then reading its trials out of them; but each step of the code
    flips the pins' level shifters, and every point of the sweep fell back to gmin
    stepping, so four sweeps of 64 points cost more than the 20 trials. Reverted; the
    operating point's cost stays open for CI's time (review G7).

103. **The faults stage ran for 2674 s of CI's 7921 s (CI run of e3f48ac), and the next
    submission's CI did not finish within its 7200 s.** signoff gives each of the eight
    faults one core and reruns the row that a fault is aimed at at every corner and
    sample the row holds, one run after another, and a fault given as a command runs
    that command on a clean copy first. tail_sink_short was aimed at screen_mismatch, ten
    screen runs in series (about 160 s each at tt); the two model faults ran the model
    bench at tt twice each, clean and patched (about 700 s a run, 330 s of it the two-tone
    run). Fix: each fault aimed at a row of one run. The project's rows screen_tt (the
    screen on the nominal part at tt, one run more in the spec stage), iip3_tt and
    model_agreement_tt (the model rows at tt alone, as function_tt is to function; no run
    more, the model bench runs at tt already), and the model faults given as rows, whose
    clean side is the spec stage's own result. The patched nominal part fails the screen
    (`signoff sim` of screen at tt on the patched copy, core extracted: 6 of 6 verdicts
    failed, margin -55.7 mV, 166 s). The project's rows now stand in the order of their
    runs' length, longest first, as signoff starts the runs in the rows' order. Tried for
    the operating point's cost (note 102), not kept (single DC point, tt, 85 C, 3.6 V,
    code 32, pol 1; ngspice alone, 2528 iterations and 7.2 s as it stands): KLU in place
    of Sparse (the screen bench at tt, 276 s against 212 s), iteration limits per gmin
    step (itl2 20 to 500: 1615 to 11103 iterations), spice3 gmin stepping and source
    stepping (no convergence), and nodesets of the ten level shifters' states (2446
    iterations). Plain Newton without stepping reports NaN in the HBT model's
    temperature limiting function and falls back to the transient operating point.

104. **Row vce_active_iref held the tolerance's ends at ss_cold alone, while vce_active is
    worst at ff_cold (1.421 V, -40 C, 3.6 V: limiter stage 2 on wake; CI run of
    1d7a0f3).** The row's corner was taken from the finding it answers (the IF level
    at ss, 3.6 V, -40 C, review G1); once the loop held the IF level, the worst state
    moved to the limiter on wake at ff_cold, and the row no longer looked there. Fix:
    the row runs at ss_cold and ff_cold. `signoff sim` of vce at ff_cold, -40 C, 3.6 V
    (commit 81e842e's netlist, core extracted): 1.4247 V with iref 5 % low, 1.4188 V
    with iref 5 % high, within the specification's 1.5 V and above the 1.40 V design
    target (signoff/pending, vce-target; note 97).

## 12. The wake from a power-down of finite length

105. **The quad at 1.98 V on waking with rfcm still up (a held-out run: ff_cold, 40 ns
    of power-down; 1.92 V after a long power-down with the RF pins held at the active
    common mode).** zm_pdc held the quad's collectors at rfcm through power-down, and
    rfcm falls only through its weak pull-down (about a microsecond with 8 pF on the
    pin), or not at all while a DC-coupled driver holds the RF pins. On the next wake the
    tail sink, on the ng line, can empty the quad's emitters before the limiter lifts the
    quad's bases, and the collectors are left near 2 V over emitters at 0.06 V. The
    project's benches never woke from a finite power-down, so new rows do
    (benches/vce_wake.sp, vce_wake_rfcm.sp, vce_wake_held.sp; each corner's process at
    3.6 V, -40 and 85 C). At the reported conditions they read 1.416, 1.409, 1.431 and
    1.457 V before the fix (`signoff sim`, schematic with the core extracted): the order
    held by about 0.5 ns here, the tail pulling ca and cb down 0.5 ns after the limiter's
    outputs pass 1 V (the quad at 1.03 V, ff_cold, -40 C, 40 ns). A faster ng line
    reverses it: with 3 pF on the iref pin, whose charge lands on nref, the quad read
    1.909 V (exploration, same view). An en driven from a kit buffer on vdd12,
    or a start from power-up in place of the operating point, did not. Fix: the quad's
    collectors are tied to the tail, not to rfcm, through 10u switches that stay closed
    until the limiter's stage-2 top passes about 1 V (qhd = nand(enh, ltop) in zm_pdc,
    ltop brought out of zm_lolim), so they fall with the tail whichever comes first; in
    power-down the tail sits at rfcm, so every power-down level is unchanged. The quad
    then peaks at 0.64 V (1.18 V with the 3 pF), and limiter stage 2 is the largest
    VCE of three of the four rows. In vce_wake_held it is the converter pair at ss,
    -40 C: 1.475 V (1.457 V before the fix), when the mid-tail sink pulls the emitters
    down under collectors that the diode-top header has lifted to 2.46 V while the driver
    held rfcm up. That is within the specification's 1.5 V and above the 1.40 V design
    target, and is not mended (signoff/pending, vce-target). Two attempts at ordering the tail itself are not
    kept: the tail sink on a gate line of its own (a 0.25 mA diode branch), released
    about 5 ns after en by an RC wait, and the same released by the limiter's top. In
    both, the cascodes opened over a quad that carried no tail current yet, and their
    gates' rise lifted the floating collectors by about half of it (qp to 3.3 and 2.8 V,
    the coupling of note 50): 1.923 V on the quad after 1 us with 80 pF on rfcm (RC
    wait) and 1.727 V after 40 ns (sensed), both at ff_cold, -40 C.
106. **The wake benches' numerics.** A DC operating point in power-down with the RF pins
    held, the state after a power-down of any length, does not converge at ss, 3.6 V,
    -40 C (gmin and source stepping failed under four option sets), so vce_wake_held runs
    1 us of power-down with the driver holding its level, in a transient from the active
    operating point. With the LO absent the two 1 us runs take 0.5 ns steps: against
    50 ps they read the same peak within 1 mV (ff_cold, -40 C), in 30 s a run. vce_wake
    keeps the LO and stopped with "timestep too small" at ss, 3.6 V, 85 C, 49 ns into
    its first wake (trouble named at the rfcm clamp XQcl, the trap of notes 53 and 100);
    15 ps steps ran through it (1.277 V), and so did self-heating off in XQcl alone,
    which is not kept: the bench's step touches no other run.
107. **Bench slips met while building the wake rows.** The first vce_wake_held deck gave
    en a dc value of 0 for its power-down operating point and a pwl from 0, but ngspice
    45 takes a source's dc value for a transient's operating point where one is given
    ("dc value used for op instead of transient time=0 value"), so that run woke from
    the active state (1.436 V at ff_cold, not the case asked); the deck now starts from
    the active point and opens the power-down inside the transient. The `powered`
    parameter that trim_mid.inc and idle_th.inc now read was undefined in
    benches/ifcm_loop.sp, which includes them without pins.inc (a fatal parse error);
    the deck sets it. Bringing the limiter's top2 out as a port renamed its node, which
    benches/bias.sp (xdut.ltop) and benches/blk_lolim.sp (top2) read by name; both were
    changed and rerun at tt (`signoff sim`: DC loop gain 37.0 dB, top2 at vcc - 1.49 V
    and vcc - 1.43 V).
