# Zanda-mixer review table

Each finding of the plan's first design review (R1-R13) and of the second (S1-S3) is
listed with the bench or test that shows it, the run that last did and its result. Runs
are `signoff run` or `signoff sim` on signoff/zanda_mixer.toml, schematic view, unless
stated otherwise. The cases themselves and their fixes are in doc/design_review.rst.

| ID | shown by | last run (bench, corner, view) | result |
|---|---|---|---|
| R1 | vce, dclin: converter VCB from the replica-set RF common mode | dclin and vce at all four corners, schematic | met for the converter: the converter pair stays at 0.85 V VCE or less, active and in power-down; dclin meets its limit at every corner |
| R2 | rsil drops flat by the iref R_rppd / R_rsil bias | dclin at all four corners, schematic (DC gain 4.69 to 5.12, tail sink 0.31 V or more) | met; a bias bench that prints each rsil drop by corner is not built yet, listed as bias-bench in signoff/pending |
| R3 | dclin over corners, IF headroom | dclin at all four corners, schematic | met (0.60 % worst); at ss_cold the bleed keeps only 0.23 V and the mid-tail 0.20 V, recorded for the corner work |
| R4 | wake at every corner; gate line from a 0.5 mA diode | wake at all four corners, schematic | met, 27.8 ns worst (ss_hot) |
| R5 | dclin under mismatch, 10 samples | dclin, tt, 10 samples, schematic | unmet at the mid trim code (5.63 %); the trim search is not built yet, pending |
| R6 | vce in power-down with the LO and RF pins at common mode and at 0 | vce (signoff sim, all four corners, 3.6 V, -40 and 85 C, schematic) | limiter met (1.40 V worst in power-down, ff_cold at -40 C); the quad reaches 1.498 V (tt at 85 C), 2 mV inside the limit, and the ff_cold 85 C run stops (timestep too small), pending |
| R7 | vce across en, tm and pol edges | vce, same runs | unmet on the en rising edge: limiter stage 1 reaches 2.58 V (its input bias recharges the LO coupling capacitors) and the lower pair 1.68 V, both at ff_cold, -40 C; pending |
| R8 | function at +-200 mV and +50 mV | function at all four corners, schematic | met, 0 errors |
| R9 | fault strobe_shifter_stuck against function_tt | signoff run, faults check (function_tt at tt on the patched copy) | met: the planted stuck shifter fails function_tt (faults: 2 of 2 caught) |
| R10 | function with zm_seq co-simulated | not run: zm_seq not built | pending (zm_seq) |
| R11 | tmgain at every corner | tmgain at all four corners, schematic | met, -0.28 to -0.16 dB |
| R12 | gain at every corner; extraction later | gain at all four corners, schematic | met on the schematic, 9.28 dB worst; extraction pending (layout-core) |
| R13 | CI wall time | .ci/run on a clean clone, 8 cores | given in the README's section 4; the sign-off alone took 29.7 min wall and 178 min CPU |
| S1 | dclin under mismatch with the trim found at 27 C and held | not run: the trim search is not built | circuit changed (R_t is rsil, DAC from a direct iref copy); the search rule is pending (trim-search) |
| S2 | vce in power-down with the RF pins held at the active common mode | vce at all four corners, schematic | diodes met (1.12 V worst in power-down, magnitudes taken); the quad stays at 1.498 V or less where measured, pending with the ff_cold 85 C run (vce_powerdown) |
| S3 | dclin and gain at ss_cold with the drops' corner tolerance | dclin and gain, ss_cold, schematic | the case does not occur as built: the tail sink sits at 0.31 V, dclin 0.58 %, gain 10.1 dB |
