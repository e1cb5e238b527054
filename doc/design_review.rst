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
     - Not covered yet. The gain bench and its unit test are not written.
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
     - Partly. The cold corner runs in every configuration, the primitives' `quad_dc` bench included. The headroom itself waits for the mixer and its node-voltage table.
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
     - Not covered yet. The SOA rows wait for the mixer schematic.
   * - 9
     - After extraction the short form would cost about 90 CPU-minutes, beyond 60 minutes on two cores.
     - Budgets kept in CPU-minutes from the first extracted mixer, with a list of cost cuts.
     - Started. `doc/budget.rst` records the CI run of the primitives. The mixer's budget is not measured yet.

Second review
-------------

The second review read the plan and the specification without simulating. Its five cases are entered below with what was found here. No mixer part that they concern is built yet, so each rule below is carried into the reason of the pending row that the part will close, and the part's issue must meet it.

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Rule for the part
     - Status
   * - 1. The bias loop can rest at zero current
     - Holds for the plan. The VB cascode takes its base from VB, which nothing charges when the loop is dead, and every bench starts from a solved operating point.
     - Bias the cascode in VB's own feed from a node that `iref` or VCC raises without VB. Add a bench that ramps the supply from a zero state at every corner in both modes and checks the final current and the device voltages.
     - Not built yet, carried in `mixer:spec:idd_demanding`
   * - 2. The static noise check cannot see the quad's noise
     - Holds for the plan. With the LO held at its peak, each conducting quad device is a cascode whose own noise barely reaches the output, so a missing or half-size quad source passes the 0.5 dB check.
     - Add a second static comparison at zero differential LO, where all four quad devices conduct, held to the same 0.5 dB at every corner, and rank the parasitic resistors at both points before any is pruned.
     - Not built yet, carried in `mixer:spec:noise_model_error`
   * - 3. Gain is never read at low rppd and 85 C
     - Holds. With R1 to R4 at 27 ohm, r_e at 20.6 ohm and 180 ohm loads, the plan's formula gives 1.27 dB before losses, 0.43 dB below its worst locked corner, and that crossing is run only with the `op` bench.
     - Run `conv` in the demanding mode at every remaining crossing and hold it to 0 dB. Run the other binding benches there once before the corners are closed.
     - Not built yet, carried in `unbuilt:mixer:crossings`
   * - 4. No binding mixer row sees mismatch
     - Holds for the locked specification. Only the IIP2 stretch row uses mismatch samples.
     - Run `op`, `conv`, `leak` and `iip3` on fixed-seed mismatch samples before release, and hold every sample to the binding limits.
     - Not built yet, carried in `mixer:spec:idd_ratio_relaxed`
   * - 5. The CI budget undercounts IIP2 and noise
     - Wrong for IIP2. `signoff` runs a row's mismatch samples at the typical corner only. A probe row with `samples = 3`, added to the primitives configuration for one run on 21 December 2026 and then taken out, ran its command three times, at tt with seeds 1 to 3 and at no other corner. 40 IIP2 samples therefore cost 40 runs, as the budget has it. Holds for noise. The plan's bench table gives the running noise short form as T B of 840 or more, while its budget assumes 210.
     - Settle the running noise record length when the noise bench is built, and budget it at the longest record the bench may grow to.
     - Not built yet, carried in `mixer:spec:nf_ssb_demanding`
