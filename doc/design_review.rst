Design review
=============

The mixer plan went through a first review before design work began and a second one after it. This page is the project's own record of both. Each row says what failed in the plan, how the plan was changed, and which test or run covers it in this repository. A row that nothing here covers yet says so.

First review
------------

Three reviewers worked through ordinary operation, limits and mode changes, and the budgets of the circuit and the flow, with hand cases and short ngspice decks. All nine findings were accepted and the plan was changed for each, with no limit eased.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Change to the plan
     - Covered by
   * - 1
     - Shot sources sized from terminal currents. A quad device's base current swings negative under a 0 dBm LO, so ngspice aborts on the square root, and a clamp with abs() makes base shot noise about 12 dB too large.
     - Shot sources follow the quasi-static collector and base currents from a DC table of the same instance, floored at zero, and the injector stops on a negative argument.
     - Not covered yet. The trnoise injector is not written.
   * - 2
     - The gain estimate used the short-circuit input. With the source in series, a matched input gives -0.91 dB, so a 50 ohm match fails the 0 dB row.
     - Gain formula corrected, R_in at or below 22 ohm at the fast corner, R1 to R4 near 30 ohm at 1.5 mA, and the S11 stretch row expected to stay unmet.
     - `tests/test_conv.py` holds the gain measurement to -0.91 dB at 50 ohm and +5.11 dB at zero input resistance for an ideal transconductor and switch. The `conv` bench reads the input resistance at the fast corner as 21.5 ohm on the schematic, after R1 to R4 went from 30 to 24 ohm, and `gain_demanding` reads 1.28 dB at worst. `doc/mixer.rst` lists the sizing attempts.
   * - 3
     - Noise records far too short. A fixed seed freezes the draw but every layout edit redraws it, so a design near its limit passes or fails by chance.
     - Every noise figure carries its spread, the static check refuses T B below 840, and the running figure adds seeds while it lies within 4 sigma of its limit.
     - Not covered yet.
   * - 4
     - The 50 ohm source at the corner temperature biases the noise figure by about 0.9 dB at 85 C and -40 C.
     - The source resistor is held at 290 K in every noise run.
     - Not covered yet.
   * - 5
     - An LO common mode that tracks VCC saturates Q1 and Q4 when cold at low supply, and the headroom table used base-emitter voltages 30 to 50 mV low.
     - The LO common mode is referred to ground through a replica, and the cold corner is in the locked specification.
     - The cold corner runs in every configuration. `doc/node_voltages.rst` gives the mixer schematic's headroom at the four corners in both modes, and the plan's LO common mode, VB plus about 0.3 V, comes from the LO common-mode replica. The `conv` bench reads 1.77 dB of gain at the cold corner.
   * - 6
     - The npn13G2 PCell draws its own uncontacted ptap ring, and the substrate ties every ptap to ground, so a check that accepts any ring misses a deleted guard ring. A spacing cut that merges the rings breaks no rule.
     - A guard ring is the primitive's shape, closed, contacted, on Metal1, outside each device's own pSD and tied to `gnd` in metal. The spacing patch sets a 0.10 um gap, never an overlap.
     - For the primitives. `wesmi/primitives/guard_ring.py` draws that shape, 0.8 um outside the PCell pSD in `hbt_quad_ring`. `wesmi.layout_check` counts only that shape, and `tests/test_layout_check.py` shows a bare PCell quad, a ring without contacts and a ring tied only through the substrate each failing. The fault entry `quad_ring_spacing_cut` is caught by DRC, and `guard_ring_deleted` by the layout check. The same fault on the mixer waits for the mixer layout.
   * - 7
     - Halving R1 to R4 barely moves IIP3, and if the replica keeps its resistors the current row moves instead.
     - The patch halves the replica's copies too, and the entry is expected to be a miss.
     - Not covered yet. The two-tone bench is not written.
   * - 8
     - lv NMOS devices that feed the replica see up to 2.1 V, and a single cascode sees up to 1.8 V.
     - Every lv NMOS drain that leads above about 1.2 V is cascoded by an npn13G2 with its base at VB, and the mode switch sits in the source leg.
     - The `soa` bench of `signoff/mixer.toml` on the schematic, at 16 points of each corner in both modes, and `doc/node_voltages.rst`. Case 10 later moved the cascode base from VB to the `iref` pin.
   * - 9
     - After extraction the short form would cost about 90 CPU-minutes, beyond 60 minutes on two cores.
     - Budgets kept in CPU-minutes from the first extracted mixer, with a list of cost cuts.
     - Started. `doc/budget.rst` records the CI run of the primitives. The mixer's budget is not measured yet.

Second set of cases
-------------------

A later reading of the plan gave five more cases, numbered 10 to 14 in the plan's review. Four held and were fixed in the plan and the locked specification. The fifth was partly wrong, because `signoff` runs a row's mismatch samples at the typical corner only, and its noise part held. No limit was eased. The figures below come from `signoff run signoff/mixer.toml` of 22 December 2026 on the schematic, since the mixer is not laid out yet.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Change to the plan
     - Covered by
   * - 10
     - The bias loop had a zero-current state. With the cascode of the scaled NMOS mirror based at VB, a ramp of the supply and the reference current from 0 V leaves VB and its decoupling uncharged, and every bench started from a solved operating point.
     - The cascode bases come from a node that `iref` raises on its own, never from VB, and a bench ramps the supply and the reference current from a zero state in both modes.
     - The `startup` bench of `signoff/mixer.toml`. The rows `startup_demanding` and `startup_relaxed` read 1.000 at all 16 points of each corner's supply and temperature limits, after the ramp and after a mode step. The fault entry `cascode_at_vb` puts the cascode base back at VB, and `startup_demanding` then reads 0.037 to 0.040, so the bench sees a dead bias. Both are on the schematic only.
   * - 11
     - The static noise check holds the LO at its peak, where each conducting quad device is a cascode, so a quad noise source that is missing or half size goes unseen.
     - A second static case with zero differential LO, held to the same 0.5 dB, and parasitic resistors ranked at both cases.
     - Not covered yet. The trnoise injector and its static check are not written, and the row `noise_model_error_balanced` stays pending.
   * - 12
     - Gain is worst with fast resistors at 85 C, and no CI bench read gain there.
     - A second gain row with each corner's models at both temperature limits.
     - The `conv` bench under the row `gain_demanding_extremes`, which runs each corner's models and supply at -40 C and 85 C. The worst is 1.06 dB at the fast corner and 85 C, against 1.55 dB at the fast corner's own -40 C. The row is met on the schematic and stays pending until the layout is extracted.
   * - 13
     - No binding row saw mismatch, and a current ratio of 0.49 fails once the switched mirror leg is 5 % low.
     - Current, ratio, gain, IIP3 and leakage rows on fixed-seed mismatch samples, every sample held, and a mirror ratio with margin.
     - Partly. The mode ratio of the mirror legs is 0.4, and the `op` bench runs 20 mismatch samples at each of the four corners. The worst samples read 4.05 mA against 5 mA for `idd_demanding_mismatch` and 0.444 against 0.5 for `idd_ratio_relaxed_mismatch`. The `conv` bench runs 10 samples at tt, whose worst gain is 1.33 dB. The IIP3 and leakage rows on mismatch wait for their benches.
   * - 14
     - The CI budget counted the running noise figure at T B of 210, while the bench may grow its record to 840 near a limit. The IIP2 part was wrong, because samples run at the typical corner only.
     - The budget counts every noise row at 840.
     - Not covered yet. The noise benches are not written.

Cases 15 to 18
--------------

The review as read here holds cases 1 to 14. The issue that drew the mixer schematic also names cases 15 and 18, for the cascode's headroom and for the mode switch, and the issue that added the gain bench names case 17, one bench a mode. The rules that they quote are in the plan's Mixer and CI sections. They are recorded here with what covers them.

.. list-table::
   :header-rows: 1

   * - Rule of the plan
     - What was built
     - Covered by
   * - The cascode base sits high enough that the cascode stays under 1.5 V at fast, 85 C and 2.625 V in the relaxed mode.
     - With the plan's 13 kOhm between the `iref` pin and the reference diode, this schematic's cascode reads 1.474 V there at DC, and the step from the demanding to the relaxed mode adds about 0.06 V for a moment. The resistor is therefore 17.9 kOhm (0.5 by 34.5 um of rppd), which holds the cascode to 1.386 V at DC. It raises the pin to 1.70 V at the cold corner and leaves the reference source 0.67 V of headroom at 2.375 V.
     - The `soa` bench at 16 points of each corner, and the node-voltage table in `doc/node_voltages.rst`. The worst cascode voltage at an operating point is 1.386 V. The worst collector-emitter voltage of the block, 1.460 V on Q5, falls during the start-up ramp at the slow corner, -40 C and 2.625 V.
   * - The `mode` input switches the scaled mirror's extra leg at its gate, so no switch carries leg current.
     - MPASS passes the mirror's gate line to the extra leg's gate, and MPULL grounds that gate, driven by a small inverter. Both legs share one cascode, because a leg's own cascode left its drain floating near 1.9 V after the gate was switched off, which the start-up ramp showed at the fast corner.
     - `tests/test_mixer.py` checks the connections, and the `startup` bench steps `mode` both ways.
   * - The mode ratio stays below 0.5 at the slow and cold corners by more than the mismatch spread.
     - The permanent leg has 4 fingers and the extra leg 6, a ratio of 0.4 for the core current, and 0.43 for the whole supply current with the bias.
     - The rows `idd_ratio_relaxed` (worst 0.433 at slow) and `idd_ratio_relaxed_mismatch` (worst 0.444).
   * - A bench is rerun whole at every `at` point and mismatch sample, so each bench measures one mode.
     - The conversion gain has two decks from one testbench, `conv` in the demanding mode and `conv_relaxed` in the relaxed mode, so the 8 temperature-limit runs and 10 mismatch samples of the demanding rows never run the relaxed mode.
     - `signoff/mixer.toml`, and the mode level of each deck in `tests/test_conv.py`.
