Zanda-mixer design review
=========================

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. Each row gives the failing case that was shown, its severity, the fix taken
into the plan (or the reason for none) and the test or run that covers it. The first
round (R1-R13) is given in full in the architecture's review; the second round (S1-S3)
was worked through here with the shortest simulation that shows it, where the part exists.
docs/review.md records the last run of each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RF common mode above the converter collectors forward-biases base-collector at 3.0 V
     - high
     - rfcm from a replica of xp + 0.25 V; collectors straight into the diodes; split RY
     - vce, dclin
   * - R2
     - levels from iref x rsil move 0.68x to 1.35x over corners and temperature
     - high
     - currents proportional to iref x R_rppd / R_rsil, so rsil drops are flat
     - bias levels in vce and dclin runs
   * - R3
     - no room for the test-mode IF swing
     - high
     - VCB near -0.4 V on lower pair and quad, HV cascodes, bleed
     - dclin
   * - R4
     - wake-up slews mirror gates of several pF from 100 uA
     - high
     - gate line driven from a 0.5 mA diode branch
     - wake, function
   * - R5
     - per-instance area mismatch of the tanh^-1 cell bends the transfer by up to 2.6 %
     - high
     - four instances for each diode and lower-pair device; 5-bit offset trim
     - dclin under mismatch
   * - R6
     - limiter loads tie collectors to vcc in power-down
     - high
     - limiter tops and input bias collapse to vss
     - vce (power-down)
   * - R7
     - VCE spike across the lower pair as en falls
     - medium
     - cascode gates first, matched collapse
     - vce (transient with en, tm, pol edges)
   * - R8
     - undegenerated preamp saturates at +-200 mV test input
     - high
     - matched rppd attenuators (1/6) ahead of the preamps
     - function
   * - R9
     - a dead comparator passes every die
     - high
     - verdicts reset to outside; only a resolving latch clears them
     - fault strobe_shifter_stuck against function_tt
   * - R10
     - the function bench drove the test-mode pins itself
     - medium
     - the sequencer is co-simulated once it exists
     - function (with zm_seq, not built yet)
   * - R11
     - tail capacitance and diode self-heating shift RF gain against DC gain
     - medium
     - mid-tail at AC ground; equal current density in diodes and lower pair
     - tmgain
   * - R12
     - gain closes only just after extraction
     - medium
     - DC gain aimed near 5
     - gain, tmgain
   * - R13
     - CI needs about 90 runs
     - low
     - short 2.44 GHz benches; faults on short benches
     - CI wall time in the README
   * - S1
     - a trim code found at 27 C over-corrects at -40 C, because the trim voltage grew
       as R_rppd^2/R_rsil while the offset it cancels grows as VT; a search at each corner
       hides it
     - high
     - R_t is rsil and the DAC runs from a direct copy of iref, so the trim voltage
       follows R_rsil; the search must find the code at 27 C and hold it at the corner
     - dclin under mismatch once the trim search exists (listed as not built)
   * - S2
     - with the RF pins held at their active common mode in power-down, vls pulled to vss
       puts about 1.7 V across the diodes, and a signed maximum misses it
     - high
     - in power-down vls follows rfcm through a PMOS switch and rfcm follows the pins; the
       vce bench takes magnitudes
     - vce (power-down, pins held at the active common mode)
   * - S3
     - the level table used nominal drops; with their +-10 % tolerance the lower-pair tail
       falls to about 0.11 V at ss_cold
     - high
     - recompute the levels with every drop at +-10 % and raise the drops' bottoms if the
       tail sink leaves saturation
     - dclin and gain at ss_cold
