# ---------------------------------------------------------------------------
# function_stim.py  tester schedules of the function and screen benches
# ---------------------------------------------------------------------------
"""Types out the tester's sources of the function bench (function_stim.inc) and of the
screen bench (screen_stim.inc): clock, reset, start, hold and hold_pol, settle, the
tester's sample-and-hold strobes, RF DC levels, the window edges and the polarity the
thresholds are set for; zm_seq, co-simulated, drives tm, pol and strobe.

Usage: python3 benches/function_stim.py [--settle N] > benches/function_stim.inc
       python3 benches/function_stim.py --bench screen > benches/screen_stim.inc
       python3 benches/function_stim.py --settle N --waits
           (each wait's start and strobe, ns: tm rising, then pol changing, a sequence)
       python3 benches/function_stim.py --windows
           (the procedure's windows, one level a line)

The procedure. The zero-RF readings: with zero RF, the tester raises hold with
hold_pol = 1 (zm_seq holds tm = 1 at pol 1, strobe low), reads ifp - ifn with its
voltmeter (v0_pol1), then with hold_pol = 0 (v0_pol0), and lowers hold. Then a sequence
for each RF level: the tester sets the level and the thresholds for pol 0, raises start;
zm_seq raises tm at the next clock edge (pol = 0), strobes settle + 1 cycles later,
samples the verdicts one cycle after that and sets pol = 1; 2 ns after that edge the
tester sets the thresholds for pol 1; zm_seq strobes and samples likewise, and raises
done with pass_pol0 and pass_pol1 as tm falls. The tester sets the next level 2 ns after
done and raises start 3 ns later: one sequence takes 2 settle + 5 cycles of 20 ns.

The windows. The comparator checks s (ifp - ifn), s = +1 at pol 1 and -1 at pol 0,
against thresholds; each window is set around the part's own zero-RF reading at that
polarity, s v0_pol, so it holds the change from zero RF and the part's own offset drops
out. Conversion gain = test-mode DC gain (dB) - 3.92 dB + delta, with delta the
switching factor, so a part with at least 8 dB has a DC gain at the RF pins of at
least G_LOW when delta >= DELTA_MIN_DB. For a level v at the pins the window on
s (ifp - ifn) - s v0_pol is, for v > 0,
    [G_LOW (1 + LEVEL_ERR) v + GUARD,  G_HIGH (1 - LEVEL_ERR) v - GUARD]
and its mirror for v < 0, GUARD = GUARD_CMP + GUARD_READ. Guards:
    delta         -0.6 dB in G_LOW: switching factor -0.36 to -0.25 dB over the
                  corners (row switching_factor), -0.48 dB at the crossing of
                  best-case passives with slow devices, 85 C, 3.0 V (tmgain,
                  rbcs_ss_hot), and 0.1 dB for the tone run's own spread with the
                  step control (design note 73)
    LEVEL_ERR     0.5 % of the level: the tester's source and the pin divider
                  (2 x 50 ohm into 2 x 2.6 kohm rppd: 0.981 at tt, written as
                  PIN_DIVIDER; the screen bench read the level 0.2 % low at
                  rbcs_ss_hot, best-case passives at 85 C)
    GUARD_CMP     10 mV at the IF pins: the comparator's offset (rows wcomp_offset,
                  wcomp_offset_mismatch)
    GUARD_READ    1 mV: the tester's zero-RF reading and threshold sources
The tester forces the thresholds through 50 ohm into the comparator's summing chains
(about 32 kohm to an IF pin each), which take 0.31 % off them at the pins at the
decision point; it sets them TH_LOAD high (rppd's spread leaves under 0.5 mV).
Compression (C3 about -0.2 per V^2) reads the 150 mV levels up to 0.5 % low and the
trim's residual bow moves the +150 and -150 mV readings apart by a like amount in
opposite directions; both only make the screen stricter at the lower edge, since every
reading must pass.

Each RF level of the function bench is run twice: first against the procedure's
window, which both polarities must pass, then against a window of the same width whose
near edge lies 20 % beyond the typical part's change from zero RF, which both must
fail. The screen bench runs the procedure's three.

settle: the IF output (ifp - ifn) must lie within 5 mV of its final value (half the
windows' 10 mV guard) when strobe rises, settle + 1 cycles after tm rises (the new
RF level was set 18 ns before, while tm was low) or after pol changes. Measured on
the function bench with settle = 4 (100 ns waits; final = the mean over the last 2 ns
before each strobe), slowest of the six sequences, schematic with the drawn core
extracted, before the zero-RF readings were added:

    corner    after tm rises    after pol changes
    tt            23.2 ns             8.9 ns
    ss_hot        19.0 ns            13.8 ns
    ss_cold       23.8 ns             8.9 ns

(make seq-settle, benches/settle.toml, bench function_settle4, schematic with the drawn
core extracted; wait1..wait12 of each corner's log.) The first sequence is the slowest:
its RF level steps from 0 while tm rises. settle = 2 waits 3 cycles, 60 ns, 2.5 times the
slowest; settle = 1 (40 ns) would leave 1.7 times. The thresholds set for pol 1 move
by v0_pol1 + v0_pol0 (tens of mV) 58 ns before the second strobe.

SETTLE is chosen below from the slowest with its margin.
"""

import argparse

CG_MIN_DB = 8.0            # conversion gain, specification
SWITCH_DB = 3.92           # 20 log(pi/2)
DELTA_MIN_DB = -0.6        # switching factor: -0.48 dB worst measured (see above)
G_LOW = 10 ** ((CG_MIN_DB + SWITCH_DB - DELTA_MIN_DB) / 20)    # 4.227
G_HIGH = 5.8               # 9 % above the highest DC gain over corners and crossings
LEVEL_ERR = 0.005          # RF level at the pins: source and pin divider
GUARD_CMP = 0.010          # comparator offset at the IF pins, row wcomp_offset
GUARD_READ = 0.001         # tester's zero-RF reading and threshold sources
TH_LOAD = 1 / (1 - 100 / 32e3)   # thresholds forced through 50 ohm into the comparator's
                           # 32 kohm chains (2 x 15.6 kohm rppd and gates) read 0.31 %
                           # low at the pins at the decision point: set that much high
GUARD = GUARD_CMP + GUARD_READ
G_TYP = 4.9                # typical DC gain at the RF pins (dclin, tt)
PIN_DIVIDER = 0.981        # RF pins over source, 2 x 50 ohm into 5.2 kohm (tt)

SETTLE = 2                 # sequencer wait, cycles less one (see above)
CLOCK = 20e-9              # 50 MHz
CLOCK_0 = 10e-9            # first rising edge
T_RESET = 20e-9            # rst_n released
SET_AFTER = 2e-9           # done (or hold's end) to the next level and thresholds
START_AFTER = 3e-9         # level to start rising
START_HIGH = 20e-9         # start pulse: one clock edge
FLIP_AFTER = 2e-9          # pol's change to the thresholds for pol 1
HOLD_LEAD = 5e-9           # hold and hold_pol change this long before a clock edge
READ_TIME = 15e-9          # sample-and-hold tracks this long, ending HOLD_LEAD before
                           # the edge that ends the polarity's hold
READ_AFTER = 5e-9          # last done to the end of the run
EDGE = 0.2e-9              # logic edges
RAMP = 1e-9                # analog level steps

# Each bench: when the tester may begin (the function bench's LO and tone have faded
# out by 165 ns; the screen bench holds from power-up), the hold cycles at pol 1 and at
# pol 0 (the first counted from the edge that sees hold), the RF node the DC source
# sits on, and the sequences: (RF volts at the pins, window); the off window "high"
# lies beyond the output's change (below = 1 at a positive level, above = 1 at a
# negative one), "low" short of it. The function deck expects its order: right, then
# off, at each level.
# The screen's levels are +-150 and +100 mV: at +-200 mV a trimmed part's IF follower
# reached 1.4998 V of the 1.5 V that an npn13G2 may hold (vce_trim, tt, 3.6 V, 85 C,
# 10 samples); +100 mV is where a good part has the least room.
LEVELS = (0.15, -0.15, 0.1)
BENCHES = {
    "function": dict(t_free=165e-9, hold_cycles=(5, 5), rf_node="mrp", rf_node_n="mrn",
                     pace=(55e-9, 165e-9),
                     sequences=[(LEVELS[0], "right"), (LEVELS[0], "high"),
                                (LEVELS[1], "right"), (LEVELS[1], "high"),
                                (LEVELS[2], "right"), (LEVELS[2], "low")]),
    "screen": dict(t_free=0.0, hold_cycles=(6, 5), rf_node="mrp", rf_node_n="mrn",
                   sequences=[(v, "right") for v in LEVELS]),
}


def window(v, kind="right"):
    """Upper and lower edges on s (ifp - ifn) - s v0_pol for an RF level v at the pins."""
    low = G_LOW * (1 + LEVEL_ERR) * abs(v) + GUARD
    high = G_HIGH * (1 - LEVEL_ERR) * abs(v) - GUARD
    width = high - low
    out = G_TYP * abs(v)
    if kind == "high":
        low, high = 1.2 * out, 1.2 * out + width
    elif kind == "low":
        low, high = 0.8 * out - width, 0.8 * out
    elif kind != "right":
        raise ValueError(f"unknown window {kind}")
    return (high, low) if v > 0 else (-low, -high)


# step pacer: a PWL corner every PACE_STEP over the bench's pace window forces a time
# point there, so no step under the tone's gain window exceeds a tenth of the RF period
# (meas.py --points-per-period 10), while the rest of the run keeps its own steps
PACE_STEP = 40e-12


def pacer(t0, t1):
    """Source lines of a step pacer with corners every PACE_STEP over [t0, t1]."""
    n = int(round((t1 - t0) / PACE_STEP))
    points = [(0.0, 0)] + [(t0 + k * PACE_STEP, k % 2) for k in range(n + 1)]
    rows = [" ".join(f"{t * 1e9:.3f}n {v}" for t, v in points[i:i + 10])
            for i in range(0, len(points), 10)]
    return ([f"* step pacer: a corner every {PACE_STEP * 1e12:.0f} ps over {t0 * 1e9:.0f}-"
             f"{t1 * 1e9:.0f} ns; its node loads nothing"],
            ["Vpace pace  0 pwl(" + rows[0]] + ["+ " + r for r in rows[1:-1]]
            + ["+ " + rows[-1] + ")" if len(rows) > 1 else ")", "Rpace pace  0 1meg"])


def pwl(points):
    """PWL text from (time, value) pairs; a value may be a string such as {vdd12}."""
    return " ".join(f"{t * 1e9:.3f}n {v if isinstance(v, str) else f'{v:.6g}'}"
                    for t, v in points)


def levels(changes, ramp):
    """A level held until each change time, then ramped to the next; starts at 0 and
    rises with the supplies in the first nanosecond."""
    points = [(0.0, 0.0), (1e-9, changes[0][1])]
    for (t, value), (_, before) in zip(changes[1:], changes):
        points += [(t, before), (t + ramp, value)]
    return points


def next_edge(t):
    """The first rising clock edge after t."""
    k = int((t - CLOCK_0) // CLOCK) + 1
    return CLOCK_0 + k * CLOCK


def hold_plan(bench):
    """(hold rises, edge that sees it, pol 1 read [t0, t1], hold_pol falls, pol 0 read
    [t0, t1], hold falls, edge that ends the hold) of the zero-RF readings."""
    b = BENCHES[bench]
    t_hold = b["t_free"]
    e0 = next_edge(max(t_hold, T_RESET))
    e1 = e0 + b["hold_cycles"][0] * CLOCK
    e2 = e1 + b["hold_cycles"][1] * CLOCK
    read1 = (e1 - HOLD_LEAD - READ_TIME, e1 - HOLD_LEAD)
    read0 = (e2 - HOLD_LEAD - READ_TIME, e2 - HOLD_LEAD)
    return t_hold, e0, read1, e1 - HOLD_LEAD, read0, e2 - HOLD_LEAD, e2


def schedule(settle, bench="function"):
    """(level set, start rises, tm rises, strobes, pol flips, done) of each sequence,
    and the run's end."""
    out, t_set = [], hold_plan(bench)[-1] + SET_AFTER
    for _ in BENCHES[bench]["sequences"]:
        t_start = t_set + START_AFTER
        t_tm = next_edge(t_start)
        strobes = (t_tm + (settle + 1) * CLOCK, t_tm + (2 * settle + 3) * CLOCK)
        t_flip = t_tm + (settle + 2) * CLOCK
        t_done = t_tm + (2 * settle + 4) * CLOCK
        out.append((t_set, t_start, t_tm, strobes, t_flip, t_done))
        t_set = t_done + SET_AFTER
    return out, out[-1][5] + READ_AFTER


def logic(points):
    """PWL of a logic pin from (time, 0 or 1) changes, 0.2 ns edges at vdd12."""
    level = {0: "0", 1: "{vdd12}"}
    out = [(0.0, "0")]
    state = 0
    for t, v in points:
        if v != state and t <= 0:
            out = [(0.0, "0"), (1e-9, level[v])]      # with the supplies
        elif v != state:
            out += [(t, level[state]), (t + EDGE, level[v])]
        state = v
    return out


def stim(settle, bench):
    """The .inc text of a bench's schedule."""
    b = BENCHES[bench]
    plan, t_stop = schedule(settle, bench)
    t_hold, e0, read1, t_hpol, read0, t_unhold, _ = hold_plan(bench)

    rf, high, low, wpol, start = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], []
    for (v, kind), (t_set, t_start, _, _, t_flip, _) in zip(b["sequences"], plan):
        rf.append((t_set, v / PIN_DIVIDER))
        hi, lo = window(v, kind)
        high.append((t_set, hi))
        low.append((t_set, lo))
        wpol += [(t_set, 0.0), (t_flip + FLIP_AFTER, 1.0)]
        start += [(t_start, 1), (t_start + START_HIGH, 0)]
    rf_points = [(0.0, 0.0)] + levels(rf, RAMP)[2:]

    def steps(changes):
        points = [(0.0, 0.0)]
        for (t, value), (_, before) in zip(changes[1:], changes):
            if value != before:
                points += [(t, before), (t + RAMP, value)]
        return points

    hold = [(t_hold, 1), (t_unhold, 0)]
    hold_pol = [(t_hold, 1), (t_hpol, 0)]
    lines = [f"* {bench}_stim.inc  tester schedule of the {bench} bench",
             "* Generated by benches/function_stim.py; edit that script, not this file.",
             f"* Windows on s(ifp-ifn) - s v0_pol: DC gain {G_LOW:.3f} x {1 + LEVEL_ERR:.3f} "
             f"to {G_HIGH:.3f} x {1 - LEVEL_ERR:.3f} at the RF pins, edges "
             f"{GUARD * 1e3:.0f} mV inside.",
             f"* Zero-RF readings in hold mode: pol 1 over {read1[0] * 1e9:.1f}-"
             f"{read1[1] * 1e9:.1f} ns, pol 0 over {read0[0] * 1e9:.1f}-{read0[1] * 1e9:.1f} ns; "
             f"hold ends at {t_unhold * 1e9:.1f} ns.",
             f"* settle = {settle}: strobes {settle + 1} cycles after tm rises and after pol "
             f"changes; one sequence {(2 * settle + 5) * CLOCK * 1e9:.0f} ns."]
    for i, ((v, kind), (t_set, _, t_tm, strobes, t_flip, t_done)) in enumerate(
            zip(b["sequences"], plan)):
        hi, lo = window(v, kind)
        verdict = "pass" if kind == "right" else "fail"
        lines.append(f"* sequence {i}: rf={v:+.3f} V, window {kind:5s} [{lo:+.4f}, {hi:+.4f}] V "
                     f"+ s v0_pol, both pol {verdict}; set {t_set * 1e9:.1f}, tm {t_tm * 1e9:.1f}, "
                     f"strobes {strobes[0] * 1e9:.1f} and {strobes[1] * 1e9:.1f}, pol 1 "
                     f"thresholds {(t_flip + FLIP_AFTER) * 1e9:.1f}, done {t_done * 1e9:.1f} ns")
    lines += [f".csparam t_stop = {t_stop:.6g}",
              f".csparam t_read1 = {(read1[0] + read1[1]) / 2:.6g}",
              f".csparam t_read0 = {(read0[0] + read0[1]) / 2:.6g}",
              f".param th_load = {TH_LOAD:.6g}",
              f"Vclk  clk   0 pulse(0 {{vdd12}} {(CLOCK_0 - EDGE / 2) * 1e9:.3f}n "
              f"{EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n {(CLOCK / 2 - EDGE) * 1e9:.3f}n "
              f"{CLOCK * 1e9:.3f}n)",
              f"Vrst  rst_n 0 pwl(0 0 {T_RESET * 1e9:.3f}n 0 {(T_RESET + EDGE) * 1e9:.3f}n {{vdd12}})",
              f"Vsta  start 0 pwl({pwl(logic(start))})",
              f"Vhold hold  0 pwl({pwl(logic(hold))})",
              f"Vhpol hold_pol 0 pwl({pwl(logic(hold_pol))})"]
    for k in range(7, -1, -1):
        level = "{vdd12}" if (settle >> k) & 1 else "0"
        lines.append(f"Vset{k} set{k}  0 pwl(0 0 1n {level})")
    for name, (t0, t1) in (("sh1", read1), ("sh0", read0)):
        lines.append(f"V{name}  {name}   0 pwl(0 0 {t0 * 1e9:.3f}n 0 {(t0 + EDGE) * 1e9:.3f}n 1 "
                     f"{t1 * 1e9:.3f}n 1 {(t1 + EDGE) * 1e9:.3f}n 0)")
    lines += [f"Vdcp  srp  {b['rf_node']} pwl({pwl([(t, v / 2) for t, v in rf_points])})",
              f"Vdcn  srn  {b['rf_node_n']} pwl({pwl([(t, -v / 2) for t, v in rf_points])})",
              f"Vweh  weh  0 pwl({pwl(steps(high))})",
              f"Vwel  wel  0 pwl({pwl(steps(low))})",
              f"Vwpol wpol 0 pwl({pwl(steps(wpol))})"]
    if "pace" in b:
        notes, source = pacer(*b["pace"])
        lines += notes + source
    return "\n".join(lines)


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--settle", type=int, default=SETTLE, choices=range(256))
    p.add_argument("--bench", choices=sorted(BENCHES), default="function")
    p.add_argument("--waits", action="store_true",
                   help="print each wait's start and strobe time in s, one a line")
    p.add_argument("--windows", action="store_true",
                   help="print the procedure's window at each level, V and DC gain")
    o = p.parse_args()
    settle = o.settle
    if o.waits:
        plan, _ = schedule(settle, o.bench)
        for _, _, t_tm, strobes, t_flip, _ in plan:
            print(f"{t_tm:.6g} {strobes[0]:.6g}")
            print(f"{t_flip:.6g} {strobes[1]:.6g}")
        return
    if o.windows:
        for v in LEVELS:
            hi, lo = window(v)
            print(f"{v:+.3f} V: [{lo:+.4f}, {hi:+.4f}] V + s v0_pol, DC gain "
                  f"{lo / v if v > 0 else hi / v:.3f} to {hi / v if v > 0 else lo / v:.3f}")
        return
    print(stim(settle, o.bench))


if __name__ == "__main__":
    main()
