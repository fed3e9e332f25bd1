# ---------------------------------------------------------------------------
# function_stim.py  writes function_stim.inc, the function bench's tester schedule
# ---------------------------------------------------------------------------
"""Types out the tester's sources of the function bench: clock, reset, start, hold
(low throughout), settle, RF DC levels and thresholds; zm_seq, co-simulated, drives tm,
pol and strobe.

Usage: python3 benches/function_stim.py [--settle N] > benches/function_stim.inc
       python3 benches/function_stim.py --settle N --waits
           (each wait's start and strobe, ns: tm rising, then pol changing, a sequence)

The windows are the test procedure's, derived from the specification's 8 dB of
conversion gain. Conversion gain = test-mode DC gain (dB) - 3.92 dB + delta, with
delta the switching factor, so a part passes only if its DC gain at the RF pins
lies in [G_LOW, G_HIGH]; each edge is moved inwards by the comparator's offset
guard. Each RF level is run twice by the sequencer: first against the procedure's
window, which both polarities must pass, then against a window of the same width
whose near edge lies 20 % beyond the typical part's output, which both must fail.

A sequence: the tester sets the RF DC level and both thresholds, then raises start;
at the next clock edge zm_seq raises tm (pol = 0), strobes settle + 1 cycles later,
samples the verdicts one cycle after that and sets pol = 1, strobes and samples
likewise, and raises done with pass_pol0 and pass_pol1 as tm falls. The tester sets
the next level 2 ns after done and raises start 3 ns later: one sequence takes
2 settle + 5 cycles of 20 ns.

settle: the IF output (ifp - ifn) must lie within 5 mV of its final value (half the
windows' 10 mV guard) when strobe rises, settle + 1 cycles after tm rises (the new
RF level was set 18 ns before, while tm was low) or after pol changes. Measured on
this bench with settle = 4 (100 ns waits; final = the mean over the last 2 ns before
each strobe), slowest of the six sequences, schematic with the drawn core extracted:

    corner    after tm rises    after pol changes
    tt            23.2 ns             8.9 ns
    ss_hot        19.0 ns            13.8 ns
    ss_cold       23.8 ns             8.9 ns

(make seq-settle, benches/settle.toml, bench function_settle4, schematic with the drawn
core extracted; wait1..wait12 of each corner's log.) The first sequence is the slowest:
its RF level steps from 0 while tm rises. settle = 2 waits 3 cycles, 60 ns, 2.5 times the
slowest; settle = 1 (40 ns) would leave 1.7 times.

SETTLE is chosen below from the slowest with its margin.
"""

import argparse

CG_MIN_DB = 8.0            # conversion gain, specification
SWITCH_DB = 3.92           # 20 log(pi/2)
DELTA_MIN_DB = -0.5        # switching factor: -0.28 dB worst over the corners
G_LOW = 10 ** ((CG_MIN_DB + SWITCH_DB - DELTA_MIN_DB) / 20)    # 4.18
G_HIGH = 5.8               # 9 % above the highest DC gain over corners and crossings
GUARD = 0.010              # comparator offset at the IF pins, row wcomp_offset
G_TYP = 4.9                # typical DC gain at the RF pins (dclin, tt)
PIN_DIVIDER = 0.981        # RF pins over source, 2 x 50 ohm into 5.2 kohm (tt)

SETTLE = 2                 # sequencer wait, cycles less one (see above)
CLOCK = 20e-9              # 50 MHz
CLOCK_0 = 10e-9            # first rising edge
T_RESET = 20e-9            # rst_n released
T_FREE = 165e-9            # LO and tone faded out: the first level may be set
SET_AFTER = 2e-9           # done to the next level and thresholds
START_AFTER = 3e-9         # level to start rising
START_HIGH = 20e-9         # start pulse: one clock edge
READ_AFTER = 5e-9          # last done to the end of the run
EDGE = 0.2e-9              # logic edges
RAMP = 1e-9                # analog level steps

# (RF volts at the pins, window); the off window "high" lies beyond the output's
# magnitude (below = 1 at a positive level, above = 1 at a negative one), "low" short
# of it. The deck expects this order: right, then off, at each level.
SEQUENCES = [(0.2, "right"), (0.2, "high"), (-0.2, "right"), (-0.2, "high"),
             (0.1, "right"), (0.1, "low")]


def window(v, kind):
    """Upper and lower thresholds on pol*(ifp-ifn) for an RF level v at the pins."""
    low, high = G_LOW * abs(v) + GUARD, G_HIGH * abs(v) - GUARD
    width = high - low
    out = G_TYP * abs(v)
    if kind == "high":
        low, high = 1.2 * out, 1.2 * out + width
    elif kind == "low":
        low, high = 0.8 * out - width, 0.8 * out
    return (high, low) if v > 0 else (-low, -high)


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


def schedule(settle):
    """(level set, start rises, tm rises, strobes, done) of each sequence, and the run's end."""
    out, t_set = [], T_FREE
    for _ in SEQUENCES:
        t_start = t_set + START_AFTER
        t_tm = next_edge(t_start)
        strobes = (t_tm + (settle + 1) * CLOCK, t_tm + (2 * settle + 3) * CLOCK)
        t_done = t_tm + (2 * settle + 4) * CLOCK
        out.append((t_set, t_start, t_tm, strobes, t_done))
        t_set = t_done + SET_AFTER
    return out, out[-1][4] + READ_AFTER


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--settle", type=int, default=SETTLE, choices=range(256))
    p.add_argument("--waits", action="store_true",
                   help="print each wait's start and strobe time in s, one a line")
    o = p.parse_args()
    settle = o.settle
    plan, t_stop = schedule(settle)
    if o.waits:
        for _, _, t_tm, strobes, _ in plan:
            print(f"{t_tm:.6g} {strobes[0]:.6g}")
            print(f"{t_tm + (settle + 2) * CLOCK:.6g} {strobes[1]:.6g}")
        return

    rf, high, low, start = [(0.0, 0.0)], [], [], [(0.0, "0")]
    for (v, kind), (t_set, t_start, *_) in zip(SEQUENCES, plan):
        rf.append((t_set, v / PIN_DIVIDER))
        hi, lo = window(v, kind)
        high.append((t_set, hi))
        low.append((t_set, lo))
        start += [(t_start, "0"), (t_start + EDGE, "{vdd12}"),
                  (t_start + START_HIGH, "{vdd12}"), (t_start + START_HIGH + EDGE, "0")]
    rf_points = [(0.0, 0.0)] + levels(rf, RAMP)[2:]

    print("* function_stim.inc  tester schedule of the function bench")
    print("* Generated by benches/function_stim.py; edit that script, not this file.")
    print(f"* Windows on pol*(ifp-ifn): DC gain {G_LOW:.3f} to {G_HIGH:.3f} at the RF pins, "
          f"edges {GUARD * 1e3:.0f} mV inside.")
    print(f"* settle = {settle}: strobes {settle + 1} cycles after tm rises and after pol "
          f"changes; one sequence {(2 * settle + 5) * CLOCK * 1e9:.0f} ns.")
    for i, ((v, kind), (t_set, _, t_tm, strobes, t_done)) in enumerate(zip(SEQUENCES, plan)):
        hi, lo = window(v, kind)
        verdict = "pass" if kind == "right" else "fail"
        print(f"* sequence {i}: rf={v:+.3f} V, window {kind:5s} [{lo:+.4f}, {hi:+.4f}] V, "
              f"both pol {verdict}; set {t_set * 1e9:.1f}, tm {t_tm * 1e9:.1f}, strobes "
              f"{strobes[0] * 1e9:.1f} and {strobes[1] * 1e9:.1f}, done {t_done * 1e9:.1f} ns")
    print(f".csparam t_stop = {t_stop:.6g}")
    print(f"Vclk  clk   0 pulse(0 {{vdd12}} {(CLOCK_0 - EDGE / 2) * 1e9:.3f}n "
          f"{EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n {(CLOCK / 2 - EDGE) * 1e9:.3f}n "
          f"{CLOCK * 1e9:.3f}n)")
    print(f"Vrst  rst_n 0 pwl(0 0 {T_RESET * 1e9:.3f}n 0 {(T_RESET + EDGE) * 1e9:.3f}n {{vdd12}})")
    print(f"Vsta  start 0 pwl({pwl(start)})")
    print("Vhold hold  0 pwl(0 0 1n 0)")
    print("Vhpol hold_pol 0 pwl(0 0 1n 0)")
    for k in range(7, -1, -1):
        level = "{vdd12}" if (settle >> k) & 1 else "0"
        print(f"Vset{k} set{k}  0 pwl(0 0 1n {level})")
    print(f"Vdcp  srp  mrp pwl({pwl([(t, v / 2) for t, v in rf_points])})")
    print(f"Vdcn  srn  mrn pwl({pwl([(t, -v / 2) for t, v in rf_points])})")
    print(f"Vthhp thhs thc pwl({pwl([(t, v / 2) for t, v in levels(high, RAMP)])})")
    print(f"Vthhn thhr thc pwl({pwl([(t, -v / 2) for t, v in levels(high, RAMP)])})")
    print(f"Vthlp thls thc pwl({pwl([(t, v / 2) for t, v in levels(low, RAMP)])})")
    print(f"Vthln thlr thc pwl({pwl([(t, -v / 2) for t, v in levels(low, RAMP)])})")


if __name__ == "__main__":
    main()
