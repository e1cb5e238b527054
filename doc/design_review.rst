Design review
=============

The mixer plan was read six times, once before design work began and five times as the work went on, and the plan's design review holds the 31 rows that those readings gave. This page is the project's own record of them. Each row says what failed, the severity that the review gave it (serious, moderate or minor), how the plan or the design was fixed, and which test or run covers it in this repository. Where the covering test comes with a later part of the work, the row names that part. A row that nothing here covers yet says so.

.. list-table::
   :header-rows: 1

   * - Section
     - Rows
     - What was read
   * - First review
     - 1 to 9
     - The plan, before design work began
   * - Second set of cases
     - 10 to 14
     - The plan, read again against the requirements
   * - Review of the revised plan
     - 15 to 18
     - The plan as fixed after the second set of cases
   * - Review of the mixer layout plan
     - 19 to 23
     - The plan's section Mixer layout and its budgets, against the schematic as built
   * - Review of the landed schematic
     - 24 to 26
     - The schematic as built after the gain bench
   * - Review of the landed benches
     - 27 to 31
     - The schematic's benches as built after the two-tone, IIP2 and leakage benches

The What failed column gives the review's own figures. The mixer is not laid out yet, so the figures of the mixer in the Covered by column come from `signoff run signoff/mixer.toml` of 22 December 2026 on the schematic, unless the row names another run, such as a unit test or a prototype run outside the benches. A row of the specification that such a figure meets stays in `signoff/pending` until the extracted netlist meets it too.

First review
------------

Three reviewers worked through ordinary operation, limits and mode changes, and the budgets of the circuit and the flow, with hand cases and short ngspice decks. All nine findings were accepted and the plan was changed for each, with no limit eased.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 1
     - Shot sources sized from terminal currents. A quad device's base current swings negative under a 0 dBm LO, so ngspice aborts on the square root, and a clamp with abs() makes base shot noise about 12 dB too large.
     - serious
     - Shot sources follow the quasi-static collector and base currents from a DC table of the same instance, floored at zero, and the injector stops on a negative argument.
     - Started. `wesmi.noise` tabulates the root of each npn13G2's quasi-static collector and base current against its outer base-emitter voltage, floored at zero, so ngspice takes no root, and refuses a negative current in any root it takes itself (`tests/test_noise.py`). In the `noise` bench each table spans the device's swing in a noiseless run of the running mixer, and `tests/test_noise_figure_hand.py` holds a hard-switched pair's shot density to 2 q times its mean current.
   * - 2
     - The gain estimate used the short-circuit input. With the source in series, a matched input gives -0.91 dB, so a 50 ohm match fails the 0 dB row.
     - serious
     - Gain formula corrected, R_in at or below 22 ohm at the fast corner, R1 to R4 near 30 ohm at 1.5 mA, and the S11 stretch row expected to stay unmet.
     - `tests/test_conv.py` holds the gain measurement to -0.91 dB at 50 ohm and +5.11 dB at zero input resistance for an ideal transconductor and switch. After R1 to R4 went from 30 to 24 ohm, the `conv` bench reads the input resistance at the fast corner as 21.6 ohm, and `gain_demanding` reads 1.15 dB at worst, at the slow corner. The Micromixer page lists the sizing attempts in its section Input resistance attempts. The S11 stretch row reads -7.75 dB at fast from the `conv` bench, as row 31 gives, and stays on the pending list.
   * - 3
     - Noise records far too short. A fixed seed freezes the draw but every layout edit redraws it, so a design near its limit passes or fails by chance.
     - serious
     - Every noise figure carries its spread, the static check refuses T B below 840, and the running figure adds seeds while it lies within 4 sigma of its limit.
     - Started. `noise_check` prints its spread and refuses a record under T B of 840 (`tests/test_noise_check.py`), and pools two runs with distinct fixed seeds for each state. The `noise` bench prints each figure with its spread, starts its record at T B of 210 and doubles it while the figure lies within four spreads of its limit, up to 840 in CI (`tests/test_noise_figure.py`). Its long form, `doc/noise_long.py`, reads the band in sub-bands and at 60 to 80 MHz, and `doc/noise.rst` gives the readings.
   * - 4
     - The 50 ohm source at the corner temperature biases the noise figure by about 0.9 dB at 85 C and -40 C.
     - serious
     - The source resistor is held at 290 K in every noise run.
     - Covered on the schematic. The `noise_check` and `noise` benches hold the RF and LO source resistors at 290 K, and the `noise` bench refuses a source resistor that is not held there. With the deliberate bug `noise_source_at_corner.patch`, the ideal mixer of `tests/test_noise_figure_hand.py` reads 0.95 dB over its hand figure at 85 C. The attenuator case in `tests/test_noise_hand.py` gives F = 1 + (L - 1) T / 290 K at 85 C. ngspice 45 reads a resistor's temp= as that many degrees above 300.15 K for its noise, so `wesmi.noise` rewrites it as the dtemp= of the corner.
   * - 5
     - An LO common mode that tracks VCC saturates Q1 and Q4 when cold at low supply, and the headroom table used base-emitter voltages 30 to 50 mV low.
     - serious
     - The LO common mode is referred to ground through a replica, and the cold corner is in the locked specification.
     - The cold corner runs in every configuration, and the `conv` bench reads 1.71 dB of gain there. The Node voltages page gives the mixer schematic's headroom at the four corners in both modes. The LO common mode comes from the LO common-mode replica, and row 24 lowered it by about 0.07 V.
   * - 6
     - The npn13G2 PCell draws its own uncontacted ptap ring, and the substrate ties every ptap to ground, so a check that accepts any ring misses a deleted guard ring. A spacing cut that merges the rings breaks no rule.
     - serious
     - A guard ring is the primitive's shape, closed, contacted, on Metal1, outside each device's own pSD and tied to `gnd` in metal. The spacing patch sets a 0.10 um gap, never an overlap.
     - For the primitives. `wesmi/primitives/guard_ring.py` draws that shape, 0.8 um outside the PCell pSD in `hbt_quad_ring`. `wesmi.layout_check` counts only that shape, and `tests/test_layout_check.py` shows a bare PCell quad, a ring without contacts and a ring tied only through the substrate each failing. The fault entry `quad_ring_spacing_cut` is caught by DRC, and `guard_ring_deleted` by the layout check. The same fault on the mixer, `guard_ring_deleted_mixer`, comes with the mixer layout issue (see row 20).
   * - 7
     - Halving R1 to R4 barely moves IIP3, and if the replica keeps its resistors the current row moves instead.
     - moderate
     - The patch halves the replica's copies too, and the entry is expected to be a miss.
     - On the schematic. The fault entry `input_resistors_halved` of `signoff/mixer.toml` doubles the rppd units of R1 to R4 and of the replica's two resistors, and runs `iip3_demanding` at the four corners. IIP3 reads 9.92, 9.58, 10.06 and 9.15 dBm at tt, slow, fast and cold, against 9.11, 8.81, 9.29 and 9.04 dBm as designed, so the entry is a miss, listed in `signoff/pending` with both figures. `tests/test_mixer.py` checks that the halved sizing is still a scaled replica. The run on the extracted netlist, with the resistor room of row 23, comes with the mixer layout issue.
   * - 8
     - lv NMOS devices that feed the replica see up to 2.1 V, and a single cascode sees up to 1.8 V.
     - moderate
     - Every lv NMOS drain that leads above about 1.2 V is cascoded by an npn13G2 with its base at VB, and the mode switch sits in the source leg.
     - The `soa` bench of `signoff/mixer.toml` at the four supply and temperature limits of each corner, 16 points in all, in both modes, and the Node voltages page. The largest voltage across any lv MOS device is 1.201 V, the 1.2 V `mode` level across the mode inverter MINVN. Row 10 later moved the cascode base from VB to the `iref` pin, and row 18 moved the mode switch to the gate.
   * - 9
     - After extraction the short form would cost about 90 CPU-minutes, beyond 60 minutes on two cores.
     - serious
     - Budgets kept in CPU-minutes from the first extracted mixer, with a list of cost cuts.
     - Started. The CI budget page records the two-core CI runs of the schematic releases so far. The CPU-minute budget of the extracted mixer comes with the mixer layout issue, and row 21 makes each transient cheaper ahead of it.

Second set of cases
-------------------

A later reading of the plan gave five more cases, numbered 10 to 14 in the plan's review. Four held and were fixed in the plan and the locked specification. The fifth was partly wrong, because `signoff` runs a row's mismatch samples at the typical corner only, and its noise part held. No limit was eased.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 10
     - The bias loop had a zero-current state. With the cascode of the scaled NMOS mirror based at VB, a ramp of the supply and the reference current from 0 V leaves VB and its decoupling uncharged, and every bench started from a solved operating point.
     - serious
     - The cascode bases come from a node that `iref` raises on its own, never from VB, and a bench ramps the supply and the reference current from a zero state in both modes.
     - The `startup` bench of `signoff/mixer.toml`. The row `startup_relaxed` reads 1.000 at all 16 points, the four supply and temperature limits of each corner. The row `startup_demanding` reads 0.995 at the slow and cold corners at -40 C, where the 1.0 V `mode` level of row 26 settles slowest, and 1.000 at the other points. The fault entry `cascode_at_vb` puts the cascode base back at VB, and `startup_demanding` then reads 0.037 to 0.040, so the bench sees a dead bias. Both are on the schematic only.
   * - 11
     - The static noise check holds the LO at its peak, where each conducting quad device is a cascode, so a quad noise source that is missing or half size goes unseen.
     - serious
     - A second static case with zero differential LO, held to the same 0.5 dB, and parasitic resistors ranked at both cases.
     - Covered on the schematic. `noise_model_error_balanced` reads zero differential LO at every corner, and the fault entry `noise_shot_halved` fails it, at -0.63 dB at tt, while the peak state reads -0.13 dB and would pass. The row stays pending only for the extracted netlist.
   * - 12
     - Gain is worst with fast resistors at 85 C, and no CI bench read gain there.
     - serious
     - A second gain row with each corner's models at both temperature limits.
     - The `conv` bench under the row `gain_demanding_extremes`, which runs each corner's models and supply at -40 C and 85 C. The worst is 0.89 dB at the fast corner and 85 C, against 1.47 dB at the fast corner's own -40 C. The row is met on the schematic and stays pending until the mixer layout issue gives it an extracted netlist.
   * - 13
     - No binding row saw mismatch, and a current ratio of 0.49 fails once the switched mirror leg is 5 % low.
     - serious
     - Current, ratio, gain, IIP3 and leakage rows on fixed-seed mismatch samples, every sample held, and a mirror ratio with margin.
     - Partly. The mode ratio of the mirror legs is 0.4, and the `op` bench runs 20 mismatch samples at each of the four corners. The worst samples read 3.99 mA against 5 mA for `idd_demanding_mismatch` and 0.442 against 0.5 for `idd_ratio_relaxed_mismatch`. The `conv` bench runs 10 samples at tt, whose worst gain is 1.24 dB, the `iip3` bench 10 samples, whose worst is 8.85 dBm, and the `leak` bench 10 samples, whose worst is -99.2 dB against a nominal -159.3 dB. All are on the schematic, and the extracted mixer comes with the mixer layout issue.
   * - 14
     - The CI budget counted the running noise figure at T B of 210, while the bench may grow its record to 840 near a limit. The IIP2 part was wrong, because samples run at the typical corner only.
     - serious
     - The budget counts every noise row at 840.
     - Started. The budget page counts the `noise` bench on the schematic at T B of 840 for both modes at every corner, beside the cost of the records that the bench ran. The budget of the extracted mixer comes with the mixer layout issue.

Review of the revised plan
--------------------------

One reviewer worked the plan, as fixed after the second set of cases, through short ngspice decks on the kit's models and through the ngspice 45 source. The four faults below were shown and accepted, and the plan and the locked specification were fixed. No limit was eased.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 15
     - With the cascode bases moved off VB to the `iref` pin, above one diode-connected npn13G2 and the NMOS reference diode, the pin is only 1.12 V with fast models at 85 C. The NMOS drain falls to 0.4 V, and the cascode sees 1.6 V in the relaxed mode, over the 1.5 V limit.
     - serious
     - An rppd between the `iref` pin and the diode raises the cascode bias. With the plan's 13 kOhm, this schematic's cascode read 1.474 V at DC in an earlier run at the fast corner, 85 C and 2.625 V in the relaxed mode, and the mode step adds about 0.06 V for a moment. RREF is therefore 17.9 kOhm (0.5 by 34.5 um of rppd). It raises the pin to 1.70 V at the cold corner and leaves the reference source 0.67 V of headroom at 2.375 V.
     - The rows `vce_max` and `mos_lv_max` on the `soa` bench at the four supply and temperature limits of each corner, 16 points in all, and the node-voltage table of the Node voltages page. The worst cascode voltage at an operating point is 1.386 V on QC1, in the relaxed mode at the fast corner, 85 C and 2.625 V. The worst collector-emitter voltage of the block is 1.448 V on QC1 at the same point, during the step from the relaxed into the demanding mode.
   * - 16
     - The npn13G2 is a VBIC model whose collector and base shot sources sit at the internal emitter node, inside its emitter resistance. Sources at the external terminals count the collector shot noise about 1.8 times too strongly in a balanced quad, and ngspice 45 places the thermal noise of `rbp` across the emitter resistance. Two injectors, one right and one wrong, gave the same total within 0.5 dB, so the totals alone cannot accept a sizing.
     - serious
     - Each generator is injected where ngspice places it, as a terminal current with a fully correlated series voltage in the emitter lead. Every generator above 5 % of the total is compared by `.ac` transfer against `.noise` and held to 0.5 dB, and the share of the `rbp` artefact is reported.
     - Covered on the schematic. `noise_model_generator_error` compares every generator of 5 % or more, and the fault entry `noise_collector_shot_outside` fails it at +1.52 dB at tt. `doc/noise_check.rst` gives the `rbp` share, and the long form of the `noise` bench reads the figure with `rbp` in the base lead for information (`doc/noise.rst`). The row stays pending only for the extracted netlist.
   * - 17
     - Every `at` point and every mismatch sample reruns a whole bench. With both modes in one deck, the start-up, safe-operating-area and mismatch rows ran both modes each time, about 197 CPU-minutes on the extracted mixer.
     - serious
     - One bench a mode, start-up in its own bench, the `op` bench at DC only, and the relaxed stretch rows at the typical corner. The conversion gain has two decks from one testbench, `conv` in the demanding mode and `conv_relaxed` in the relaxed mode, so the 8 temperature-limit runs and 10 mismatch samples of the demanding rows never run the relaxed mode.
     - The bench list of `signoff/mixer.toml`, and the mode level of each deck in `tests/test_conv.py`. The `iip3` and `iip3_relaxed` decks come from one two-tone testbench and the `leak` and `leak_relaxed` decks from the conversion-gain testbench, so the 10 mismatch samples of each demanding row never run the relaxed mode. The CI budget page records the two-core CI time of each schematic release, and the extracted mixer's comes with the mixer layout issue.
   * - 18
     - A mode switch in the source leg of the extra mirror leg drops several millivolts at the slow corner and leaves the leg 1 to 5 % low. With the cascodes' base currents that pushes the relaxed current ratio over 0.5 at the slow corner.
     - moderate
     - The extra leg M2 is switched at its gate. MPASS passes the mirror's gate line to M2's gate, and MPULL, driven by a small inverter, grounds that gate, so no switch carries leg current. Both legs share one cascode, because a leg's own cascode left its drain floating near 1.9 V after the gate was switched off, which the start-up ramp showed at the fast corner. The permanent leg has 4 fingers and the extra leg 6, a ratio of 0.4 for the core current and about 0.43 for the whole supply current with the bias.
     - The row `idd_ratio_relaxed` at the four corners, worst 0.433 at the slow corner, and `idd_ratio_relaxed_mismatch` on 20 samples at each corner, worst 0.442 at the slow corner. `tests/test_mixer.py` checks the switch's connections, and the `startup` bench steps `mode` both ways.

Review of the mixer layout plan
-------------------------------

One reviewer worked the plan's section Mixer layout and its budgets against the schematic that the project has built, with `signoff` runs on the primitive layouts and short ngspice decks. The five faults below were shown and accepted, and the plan was fixed. No limit was eased. Most of the fixes belong to the mixer layout, so most of these rows are covered only when the mixer layout issue lands.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 19
     - The quad primitive draws each of Q5 to Q8 as two npn13G2 units of Nx = 2, while the mixer schematic had one Nx = 2 device each. LVS of the ringed quad against a four-device schematic failed on XQ5, with 2 emitters in the schematic and 4 in the layout, and no extracted netlist is written after that.
     - serious
     - The schematic draws each quad device as the units that the quad primitive draws, XQ5A and XQ5B and so on, from the sizing key `quad.units` (2). The schematic build refuses any other value, because the primitive draws one unit of each device in each of its two rows.
     - `tests/test_mixer.py` matches each unit's nets and emitter count to the quad primitive's devices (`test_quad_units_are_the_ones_that_the_quad_primitive_draws`) and refuses other unit counts (`test_quad_units_other_than_the_primitives_are_refused`). The gain rows on this page come from the new schematic. LVS of the mixer comes with the mixer layout issue, and the noise rows with the noise benches.
   * - 20
     - The layout check cannot pass a correct mixer, and it passes a net that it cannot find. An rppd head on `lo_base_p` fails for lack of metal below on Metal1, and a coupling array between `lo_p` and `lo_base_p` fails because the Metal5 below its top plate is the LO plate itself. With `--lo lo_base_p lo_base_n` on a cell without those labels, the check printed pass and exited 0, so the ring-deleted fault on the mixer would catch nothing.
     - serious
     - The check leaves the outlines of cap_cmim and rppd devices out of the shield test, as it does the quad, and tests the wiring between devices. A named LO label that the layout lacks exits 2. The mixer labels `lo_base_p` and `lo_base_n` on metal.
     - Partly. The check now leaves cap_cmim and rppd outlines out of the shield test and exits 2 on a named LO label that the layout lacks. `tests/test_layout_check.py` builds a coupling array with `lo_p` on its top plate and `lo_base_p` on its Metal5 plate, wired on Metal3 to the head of a 4.5 by 0.5 um rppd. The shielded case passes, a 5 um hole in the plane or in one side line fails with 5.0 um unshielded, and the case checked with `--lo lo_p lo_n lo_base_p lo_base_n` is refused. The check run on the mixer with `make check-layout` and the fault entry `guard_ring_deleted_mixer` come with the mixer layout issue.
   * - 21
     - The budget took 29 CPU-seconds for an extracted transient, 4.7 times a 6.2 s prototype. The project's `conv` deck took 10 to 12 s on the schematic, so at the same factor an extracted transient takes about 56 s, and the recount comes to 190 to 215 CPU-minutes, 110 to 123 minutes on two cores. One two-tone run for each mismatch sample cannot stand in for the benches, because the locked figures name four benches, leakage is defined with no RF signal and IIP3 needs two levels.
     - serious
     - Each transient is made cheaper before the layout enters the configuration, with fewer points in each LO period and a shorter settling time, each proven by a halving check. A reduced parasitic netlist, signed off through the `extracted` key of `signoff`, must match the schematic, hold at least half of Magic's capacitance, and agree within 0.1 dB of gain, IIP3 and noise figure and 1 % of current. The layout enters the configuration only when the recount is under 50 minutes on two cores.
     - Partly. Every transient bench of the mixer takes its points in each LO period from one setting, `wesmi.stimulus.POINTS_PER_PERIOD`, now 50 in place of 100. The `conv` bench settles for 12 LO periods in place of 47, and the start-up and `soa` benches step at a tenth of the LO common-mode decoupling time constant. `tests/test_bench_steps.py` holds each of them to its figures with the step halved, and `conv` also with its settling doubled, as the table below shows. The reduced parasitic netlist and the two-core recount of the extracted mixer come with the mixer layout issue. The CI budget page records the two-core CI times.
   * - 22
     - The DC tail current is 1.54 mA at tt, 1.57 mA at fast and 1.67 mA on the worst mismatch sample, and each IF net carries the same. The quad's 0.72 um tracks allow 1.44 mA at 2 mA per um, so a track that carries a whole tail runs at 2.1 to 2.3 mA per um. The plan set a current-density rule for `vcc` and `gnd` only.
     - moderate
     - Every net that carries bias current is sized from its largest DC current over corners and mismatch at the kit's limit for its layer at 105 C, the quad's tracks included. Tails are kept short rather than narrow, since a 1 um tail 30 um long adds only a few fF.
     - Not covered yet. No tool checks electromigration, so the project's own test of the drawn widths and via counts against the largest currents of the `op` bench comes with the mixer layout issue.
   * - 23
     - The mirror primitive at the Nx = 2 pitch draws no R2 under 15.13 ohm at any resistor width, and `HbtMirror(degeneration=12.0, resistor_width=2.5)` raises. The input-resistors-halved patch therefore crashes the layout build, `signoff` counts the crash as no catch, and the planned miss with both figures can never be shown.
     - serious
     - The input stage's resistor rows have room for four units under each HBT unit, so that half of R1 to R4 is drawn from the same unit.
     - Not covered yet. The room for four resistor units comes with the mixer layout issue, and the fault entry `input_resistors_halved`, built and simulated on the extracted netlist, with the two-tone bench issue.

`tests/test_bench_steps.py` runs each check below at the point where its figure has the least margin. Each bench runs at its own step and at half of it, or with its settling doubled, and every figure must agree within the tolerance. These readings come from one run of the test on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Point
     - Change
     - Tolerance
     - At the bench's own step and settling
     - With the change
   * - `conv`
     - fast, 85 C
     - Step halved, 100 points an LO period
     - 0.01 dB of gain, 0.5 degree of phase
     - 0.8887 dB, -32.438 degrees
     - 0.8906 dB, -32.451 degrees
   * - `conv`
     - fast, 85 C
     - Settling doubled, 24 LO periods
     - 0.001 dB of gain
     - 0.88871 dB
     - 0.88844 dB
   * - `startup`
     - cold, -40 C, 2.375 V
     - Step halved, a twentieth of the time constant
     - 0.001 in each ratio
     - 0.99518 after the step into the demanding mode
     - 0.99518
   * - `soa`
     - fast, 85 C, 2.625 V
     - Step halved in the ramps and in the two-tone run
     - 5 mV in each figure
     - 1.448 V collector-emitter, 1.201 V lv MOS
     - 1.451 V collector-emitter, 1.200 V lv MOS

Review of the landed schematic
------------------------------

One reviewer worked the schematic as built after the gain bench, with ngspice decks at the four corners and on mismatch samples, and found one serious fault and two minor ones. All three were accepted, and no limit was eased. The fixes changed the sizing and the start-up and `soa` benches, and the port table of the Micromixer page now gives the least supply ramp time and the least `mode` high level.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 24
     - At the cold corner in the demanding mode, with the 0 dBm LO and two tones at 2.400 and 2.410 GHz, the on quad device's base reached `lo_cm` (2.22 V) plus 0.43 V while `if_p` swung down to 1.77 V. Its collector-base junction was forward biased by 0.63 V at -30 dBm a tone and by 0.82 V at -15 dBm, past the plan's 0.6 V, and the IM3 slope between -20 and -15 dBm a tone read 3.63 against the row's 2.7 to 3.3. IIP3 read at -15 dBm alone fell to +7.8 dBm, so the IIP3 row hid the fault. MP3, which feeds the LO common-mode replica, had only 0.135 to 0.165 V across it at cold, which pinned `lo_cm` near VCC less 0.155 V.
     - serious
     - The LO bias resistors RBP and RBN went from 2.2 kOhm to 44 ohm (rppd 4.5 by 0.5 um), which divides the LO to about 0.19 V peak at each quad base at the cold corner, against 0.43 V before. The LO common-mode replica resistor RM went from 5.0 to 4.25 kOhm (0.5 by 8 um), which lowers `lo_cm` by about 0.07 V and takes MP3 out of triode, with 0.22 V across it at cold against 0.125 V of saturation voltage, where it had 0.155 V before. The `soa` bench now applies the two tones at -15 dBm each with the 0 dBm LO, from a settled operating point up to 80 LO periods, past the envelope's crest at 60, and `wesmi.soa` reports `vbc_forward_max_v`, the quad's largest collector-base forward bias. The review's own suggestion, about 0.29 V at the bases and `lo_cm` 88 mV lower, still read 0.607 V at cold in a prototype run. A 60 ohm bias resistor with `lo_cm` about 0.11 V lower read 0.551 V at cold, but put 1.485 V across the quad at the fast corner, 85 C and 2.625 V under the tones. The common mode therefore came down by only 0.07 V, and the swing went lower than the review proposed. The Micromixer page lists the attempts.
     - The locked row `quad_forward_bias_max`, which row 27 added, holds `vbc_forward_max_v` to 0.6 V at all 16 points, the four supply and temperature limits of each corner. It reads at most 0.566 V, at the slow and cold corners, -40 C and 2.375 V. `tests/test_soa.py` holds the figure's measurement, and `tests/test_mixer.py` the tones' crest, stop and step. The row itself is judged by the IM3 slope of the `iip3` bench between -20 and -15 dBm a tone, which reads 3.23 at cold and 3.06 to 3.16 at the other corners in the signoff run of 22 December 2026, against the row's 2.7 to 3.3. At 50 points an LO period the cold corner read 3.32, so the bench steps at 100 points, which its step test holds. The noise figure recheck comes with the noise bench issue.
   * - 25
     - The start-up bench ramped the supply over 545 ns. A 200 ns ramp puts 2.29 V across Q5 and a 100 ns ramp 2.62 V, for 170 to 180 ns, while the quad carries no current.
     - minor
     - The start-up and `soa` benches ramp the supply over 2 us, the least supply ramp time that the port table of the Micromixer page gives. In prototype runs at the slow corner, -40 C and 2.625 V, a 0.55 us ramp put 1.46 V across Q5, and 1.78 V with CCM doubled. At 2 us the ramp's peak stayed at or below the DC maximum with CCM and CVB each doubled, and reached 1.26 V with both tripled.
     - The `soa` bench at the 2 us ramp, whose worst collector-emitter voltage at the slow corner, -40 C and 2.625 V is 1.191 V, under the two tones and not during the ramp. `tests/test_mixer.py` holds the benches' ramp to 2 us. The datasheet repeats the ramp time when the datasheet is written, and its generator is not written yet.
   * - 26
     - At the cold corner a `mode` high of 0.9 V reached only 0.75 of the demanding current after 1.1 us, while 1.08 V settled to 0.995 within 0.1 us.
     - minor
     - The port table of the Micromixer page gives 1.0 V as the least `mode` high level, and the start-up bench steps `mode` to 1.0 V. At the cold corner, -40 C and 2.375 V, the bench reads 0.995 of the demanding current 40 time constants (0.92 us) after a step to 1.0 V, and prototype runs read 0.89 after a step to 0.95 V and 0.74 after one to 0.9 V.
     - The `startup` bench's mode step at 1.0 V, under the row `startup_demanding`, which reads 0.995 at worst, at the slow and cold corners at -40 C. `tests/test_mixer.py` holds the bench's mode level to 1.0 V.

Review of the landed benches
----------------------------

The fourth review ran the benches of the landed schematic, a second two-tone simulation, a static noise probe, a random draw of circuit faults on the new benches and an IIP2 mismatch probe. It found three serious faults, one moderate and one minor, and all five were accepted. The specification gained the rows `quad_forward_bias_max` and `dc_region_violations`, and the `s11` row now reads the `conv` bench. No limit was eased.

.. list-table::
   :header-rows: 1

   * - #
     - What failed
     - Severity
     - Fix
     - Covered by
   * - 27
     - The quad's collector-base forward bias, the figure that set the cold corner's sizing in row 24, was held to 0.6 V only by a unit test at three of the 16 supply and temperature points. An extracted netlist that pushed it past 0.6 V would still have signed off. The schematic reads 0.566 V at slow, -40 C and 2.375 V.
     - serious
     - The locked row `quad_forward_bias_max` holds `soa.vbc_forward_max_v` to 0.6 V at the four supply and temperature limits of every corner. The unit test's own copy of the limit at three points was removed, and the tests of the measurement stay, the listed miss of a bench set exactly at 0.6 V among them.
     - The row at all 16 points, which reads at most 0.566 V at the slow and cold corners, -40 C and 2.375 V, in the signoff run of 22 December 2026. It stays in `signoff/pending` until the extracted netlist meets it. `tests/test_soa.py` holds the measurement.
   * - 28
     - Two stretch rows missed on the schematic and were printed only among the notes of `signoff`. IIP2 read 30.3 dBm on the worst of 40 samples against +51 dBm, and S11 read -7.75 dB at fast against -10 dB. `signoff` refuses a `mixer:spec:` pending row under a stretch row, because nothing fails there.
     - moderate
     - The locked pending list holds `stretch:mixer:iip2` and `stretch:mixer:s11`, each with its worst figure and run, until the row is met or analysis and three recorded attempts show it out of reach.
     - The printed pending list. IIP2 reads 30.3 dBm on sample 15 at tt, with 32 of 40 samples under the row, and S11 reads -7.75 dB at fast, in the signoff run of 22 December 2026. No attempt on either row has been made yet.
   * - 29
     - With an LO coupling array opened, the start-up deck's operating point carried almost no current, and `wesmi.startup` printed a start-up ratio of -1.97e17 without complaint. The row failed, but for a wrong reason.
     - moderate
     - Each post that divides by an operating-point figure refuses a dead or non-finite one with a clear error and a non-zero exit. The start-up deck prints the operating-point supply current of each mode, and `wesmi.startup` refuses one under 0.5 mA, a third of the least relaxed current of 1.537 mA at the slow and cold corners, 85 C and 2.375 V. The `conv` deck prints the load replica's current, and `wesmi.conv` refuses one under 0.2 mA, a third of the least of 0.607 mA. The leakage post divides by no operating-point figure, but a dead mixer would read as low leakage and pass, so it refuses the same replica current.
     - `tests/test_startup.py`, `tests/test_conv.py` and `tests/test_leak.py`, each with a current just past its floor on both sides, and a log with the current missing, garbled or not finite. The start-up case also holds the review's -1.97e17 ratio over a dead operating point.
   * - 30
     - Q1A or Q2B drawn with collector and emitter swapped passed every bench. Q1A moved the current by -3.7 %, the gain by -0.22 dB and IIP3 by -0.58 dB. Q2B moved the gain by +0.37 dB and IIP3 by -0.91 dB. Each stayed inside every limit, and LVS of a layout drawn from that schematic would pass too.
     - serious
     - The locked row `dc_region_violations` on `region.region_violations`, at most 0, from the DC-only command bench `region`. At the operating point of each mode it counts every npn13G2 that does not conduct 1 uA forward active with VBE of 0.5 V or more and VCE of 0.2 V or more, and every lv MOS that conducts 1 uA with VDS under its VDSAT. It reads the devices from the netlist, so it also serves the extracted netlist. The netlist and raw-file readers that it shares with `soa` moved to `wesmi.spice`. Two fault entries draw Q1A and Q2B with collector and emitter swapped.
     - The row at all 16 points, which counts no device in the signoff run of 22 December 2026. The least VCE is 0.251 V on Q4A at fast, 85 C and 2.375 V in the demanding mode, and the least lv MOS margin 0.083 V on MP3 at slow and cold, -40 C and 2.375 V in the relaxed mode. The fault entries `q1a_collector_emitter_swapped` and `q2b_collector_emitter_swapped` each read 2 devices at all 16 points and are caught. `tests/test_region.py` holds each threshold just past on both sides, and the least VCE against a hand calculation.
   * - 31
     - The `match` bench reran the `conv` deck to read S11, and its input resistance equalled the `conv` bench's `rin_demanding_ohm` to the last digit, so four transients a run bought a figure that the `conv` run already held.
     - minor
     - `wesmi.conv` prints `s11_db` from its own window, the locked `s11` row reads `conv.s11_db`, and the `match` bench, its deck and its post were removed.
     - `tests/test_conv.py` holds the post's S11 of a 25 ohm port to the hand value, 20 log10(1/3) dB, and `tests/test_port_decks.py` holds it to the reading of the removed `match` post on the same deck, -9.37199 dB at tt. The `s11` row reads -7.75 dB at fast in the signoff run of 22 December 2026, as the `match` bench did.
