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
    0.15 pF rfcm capacitor and a buffered sample-and-hold.
