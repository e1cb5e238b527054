Micromixer
==========

The micromixer is the adaptive double-balanced mixer of "A Multi-Standard Adaptive Image-Reject Downconverter" (Section III.B, Fig. 3), redrawn for SG13G2 at 2.5 V. Its schematic is `xschem/mixer.sch`, and one sizing file, `sizing/default.toml`, gives every device size. The layout is not drawn yet, so every figure on this page comes from the schematic netlist.

Design
------

Input stage
~~~~~~~~~~~

The RF input reaches the emitter node `input` through the 9.7 pF coupling array CRF. Q1 is common-base with its base at VB, Q2 is diode-connected from `input`, and Q3 mirrors Q2 into `mirror_out`. Q4 is common-base at VB on the collector of Q3 and isolates the mirror from the quad. The RF current therefore splits into equal and opposite currents in Q1 and Q4, and the differential current into the quad equals the RF input current. Each of Q1 to Q4 is two npn13G2 units of Nx = 2, and every unit has its own emitter node and two rppd units of 2.5 by 0.655 um in parallel, so R1 to R4 are each 24 ohm. The input resistance is about half of the emitter resistance plus R, plus about 2 ohm from the base resistances and the mirror at 2.4 GHz. With the LO running it reads 21.6 ohm at the fast corner and 25.3 ohm at tt, from 1.5 mA in each branch.

Switching quad and loads
~~~~~~~~~~~~~~~~~~~~~~~~

Q5 to Q8 switch the tails `tail_a` and `tail_b` between the IF outputs. Each of them is drawn as the two npn13G2 units of Nx = 2 that the quad primitive draws, one in each of its rows, so the schematic holds XQ5A and XQ5B and so on, and LVS of the laid-out mixer compares like with like. The sizing key `quad.units` gives the count, and the build refuses any count but the primitive's two. Each IF output has a 200 ohm load of two rppd stages in series, each stage two 2 by 1.275 um units in parallel.

The LO inputs reach the quad bases through two 1.2 pF coupling arrays, and the 44 ohm rppd resistors RBP and RBN bias the bases from the LO common mode `lo_cm`. The bias resistors also divide the 0 dBm LO down to about 0.17 to 0.19 V peak at each base, which is still enough to switch the quad hard. A larger swing lets the on device's base rise so far above its collector under the largest RF signal that the collector-base junction is forward biased by more than 0.6 V at the cold corner, as the section on the cold corner below shows. The divider also turns the LO's phase at the bases about 30 degrees ahead of the LO source, so the IF's phase against the sources is about -30 degrees.

Bias
~~~~

The reference current flows into the `iref` pin, through the 17.9 kOhm resistor RREF and the diode QD, into the NMOS reference diode M0. The lv NMOS mirror M1 (4 fingers) and M2 (6 fingers) sink the scaled current from the PMOS diode MP0 through the cascode QC1. M3 (4 fingers) feeds the LO common-mode leg through its own cascode QC2. Both cascodes take their base from the `iref` pin, which the reference current raises on its own, so the loop starts whenever the supply and the reference current are present. The resistor raises the pin, and with it the NMOS drains, far enough that the cascodes stay under 1.5 V at the fast corner, 85 C and 2.625 V.

MP1 turns the scaled current round at VCC into the VB replica QR1, RR1, QR2 and RR2, which is one quarter of the Q1, R1, Q2 and R2 stack. Its transistors are npn13G2 of Nx = 1 against four emitters in each of Q1 and Q2, and each of its resistors is one unit of the input stage's resistor, so the input stage runs at four times the replica current. MP3 feeds a fixed 100 uA into the LO common-mode replica, the 4.25 kOhm resistor RM over the diodes QM1 and QM2, which puts `lo_cm` 0.25 to 0.28 V above VB over the corners in the demanding mode. Both nodes are referred to ground, and cap_cmim arrays of 5.4 pF decouple them. At the cold corner MP3 has 0.22 V across it, against a saturation voltage of 0.125 V, so it stays a current source.

Modes
~~~~~

The `mode` input switches the extra leg M2 at its gate. MPASS passes the mirror's gate line `ref_gate` to M2's gate when `mode` is high, and MPULL grounds that gate when `mode` is low, so no switch carries leg current. The inverter MINVN and MINVP that drives MPULL runs from `mode_supply`, the lower diode of the LO common-mode replica, because every lv device must stay within 1.32 V and that node sits near 0.8 V at every corner with no switched current in it. M1 and M2 share the cascode QC1, so M2's drain is held by M1 when its gate is off.

In the relaxed mode M1 alone, 4 of the 10 fingers, sets the input stage current. Most of the bias current stays, so the supply current falls to about 0.43 of the demanding figure rather than 0.4.

.. list-table::
   :header-rows: 1

   * - Mode
     - `mode`
     - Input stage current
     - Supply current at tt
   * - Demanding
     - high (1.2 V)
     - about 1.5 mA in each branch
     - 3.66 mA
   * - Relaxed
     - low (0 V)
     - about 0.6 mA in each branch
     - 1.58 mA

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - `rf`
     - input
     - Single-ended RF input, AC-coupled on chip, from a 50 ohm source. The device voltage rows are held up to two tones of -15 dBm each, the upper level of the two-tone benches. A larger input can take a quad device past 1.5 V.
   * - `lo_p`, `lo_n`
     - input
     - Differential LO, AC-coupled on chip and biased from `lo_cm`
   * - `if_p`, `if_n`
     - output
     - Differential IF, loaded on chip by 200 ohm per side. While `lo_p` is above `lo_n`, `if_p` minus `if_n` follows the RF voltage, so the IF's phase is the RF's less the LO's for an LO below the RF.
   * - `iref`
     - input
     - Reference current, 20 uA, fed into the pin from a source tied to VCC. Feed it from an on-chip current source beside the pin, because the pin oscillates when it is fed through a bond wire. The reference current must be present whenever VCC is up, from the start of the supply ramp. With VCC up and no reference current the block is off and its devices see more than the 1.5 V and 1.32 V limits, so removing the reference current is not a power-down. The pin sits at 1.41 to 1.70 V over the corners and their supply and temperature limits.
   * - `mode`
     - input
     - 1.2 V logic, high selects the demanding mode. The least high level is 1.0 V.
   * - `vcc`
     - supply
     - 2.5 V. The least supply ramp time from 0 V is 2 us, which the start-up and `soa` benches apply with the reference current ramping along.
   * - `gnd`
     - supply
     - Ground and substrate

Sizing file
-----------

`sizing/default.toml` sizes the signed-off mixer. Lengths are in um, and every key below is required.

.. list-table::
   :header-rows: 1

   * - Table
     - Keys
     - What they set
   * - `input_stage`
     - `nx`, `resistor` (`w`, `l`, `parallel`)
     - Q1 to Q4 units and their emitter resistors, which the VB replica copies
   * - `quad`
     - `nx`, `units`
     - Q5 to Q8, each drawn as `units` npn13G2 units, which must be the quad primitive's 2
   * - `load`
     - `w`, `l`, `parallel`
     - The two stages of each 200 ohm load
   * - `coupling`
     - `rf`, `lo` (`w`, `l`, `units`), `lo_bias` (`w`, `l`)
     - CRF, CLOP and CLON in cap_cmim units, and RBP and RBN
   * - `decoupling`
     - `vb`, `lo_cm` (`w`, `l`, `units`)
     - CVB and CCM
   * - `reference`
     - `resistor`, `nmos` (`w`, `l`), `reference`, `permanent`, `extra`, `lo_cm`
     - RREF, the NMOS finger, and the fingers of M0, M1, M2 and M3
   * - `turnaround`
     - `pmos`, `lo_cm_pmos` (`w`, `l`), `diode`, `output`, `lo_cm_diode`, `lo_cm_output`
     - The PMOS fingers and the fingers of MP0 to MP3
   * - `replica`
     - `nx`, `parallel`
     - QR1 and QR2, and the units of the input stage's resistor in each of RR1 and RR2
   * - `lo_cm_replica`
     - `nx`, `resistor` (`w`, `l`)
     - QM1, QM2 and RM
   * - `mode_switch`
     - `w`, `l`
     - MPASS, MPULL and the inverter

Building the netlist
--------------------

`make netlists` runs `python3 -m wesmi.mixer sizing/default.toml`. It checks the sizing file, fills the sizing values into copies of the schematics under `build/xschem/`, and netlists them with xschem into `build/netlist/mixer.spice` and twelve bench decks under `build/benches/`. The conversion-gain and leakage decks come from one testbench, `xschem/conv_tb.sch`, and the `iip3`, `iip3_relaxed` and `iip2` decks from `xschem/two_tone_tb.sch`, each filled with its own mode and stimulus. The build refuses a sizing file with an unknown or missing key, a count that is not a whole number, a quad unit count other than the quad primitive's, a VB replica that is not a scaled copy of the input stage, and a sizing value that the schematic does not use. A MOS device's size is given as a finger width and a finger count, so you change a mirror ratio by changing its fingers.

Benches
-------

You run one bench at schematic level with `signoff sim signoff/mixer.toml op --schematic`, and the whole configuration with `signoff run signoff/mixer.toml`.

.. list-table::
   :header-rows: 1

   * - Bench
     - Source
     - What it does
   * - `op`
     - `xschem/op_tb.sch`
     - The operating point with `mode` high and then low, giving `idd_demanding_ma`, `idd_relaxed_ma` and `idd_ratio`. The reference current is included, because its source hangs from VCC.
   * - `startup`
     - `xschem/startup_tb.sch`
     - From a zero state (`uic`), the supply, the reference current and the `mode` level ramp together over the least supply ramp time of 2 us, the block settles for 40 time constants of the LO common-mode decoupling, and then `mode` steps to the other level and the block settles for 40 more. The time constant is RM times CCM, 23.1 ns for the default sizing, and the step is a tenth of it. The mode's high level is the least one of the port table, 1.0 V. The deck runs this once starting in each mode, and `wesmi.startup` reports each mode's reading farthest from one, after its ramp or after the step into it, over that mode's operating-point current at the 1.2 V logic level. The deck also prints both operating-point currents, `idd_op_demanding_ma` and `idd_op_relaxed_ma`, and the post refuses the run if either is missing, not finite or under 0.5 mA. See the section on dead operating points below.
   * - `soa`
     - `xschem/soa_tb.sch` and `wesmi.soa`
     - The largest npn13G2 collector-emitter voltage and the largest voltage between any two terminals of any lv MOS device, over the operating points of both modes, the whole start-up transient of both modes at a 1.2 V `mode` level, and a two-tone run. The two-tone run starts from the settled demanding mode and applies the `iip3` bench's tones at their upper level, 2.400 and 2.410 GHz at -15 dBm each, with the 0 dBm LO, for 80 LO periods. The tones' envelope crests at 60 periods, so the run holds one whole IF period about the crest. With `--forward-bias if_p,if_n` the command also prints `vbc_forward_max_v`, the largest collector-base forward bias of the npn13G2 devices whose collectors are the IF outputs, which is the quad.
   * - `conv`, `conv_relaxed`
     - `xschem/conv_tb.sch` and `wesmi.conv`
     - The conversion gain in one mode each, `gain_demanding_db` or `gain_relaxed_db`, with the port impedance at 2.4 GHz (`rin_<mode>_ohm` and `xin_<mode>_ohm`) and the conversion phase (`phase_<mode>_deg`). The same window gives the RF port's reflection, `s11_db` and `s11_deg` in the demanding mode and `s11_relaxed_db` and `s11_relaxed_deg` in the relaxed mode. See below.
   * - `iip3`, `iip3_relaxed`
     - `xschem/two_tone_tb.sch` and `wesmi.two_tone`
     - Two tones at two levels, giving `iip3_<mode>_dbm` and `im3_slope_<mode>` for one mode each. See the two-tone benches below.
   * - `iip2`
     - `xschem/two_tone_tb.sch` and `wesmi.two_tone`
     - The same tones at the upper level in the demanding mode, giving `iip2_dbm` from the product at 10 MHz.
   * - `leak`, `leak_relaxed`
     - `xschem/conv_tb.sch` and `wesmi.leak`
     - The LO-to-RF leakage in one mode each, `lo_rf_<mode>_db`, with the RF source at zero.
   * - `region`
     - `xschem/region_tb.sch` and `wesmi.region`
     - The operating points of both modes, giving `region_violations`, the count of devices out of their region, with the least npn13G2 collector-emitter voltage `vce_min_v` and the least VDS margin of a conducting lv MOS `mos_vds_margin_min_v`. See the region bench below.
   * - `noise_check`
     - `xschem/noise_check_tb.sch`, `wesmi.noise_check` and `wesmi.noise`
     - The random noise sources of the mixer against `.noise` at two static LO states, the running LO's peak and zero differential LO, over 20 MHz to 1 GHz, giving `error_db`, `error_balanced_db`, their `spread_db` and `generator_error_db`. The RF and LO source resistors are held at 290 K. `doc/noise_check.rst` gives the figures, the `rbp` share and the largest generators at each corner.
   * - `noise`
     - `xschem/noise_tb.sch`, `wesmi.noise_figure` and `wesmi.noise`
     - The SSB noise figure of the running mixer in both modes, `nf_ssb_demanding_db` and `nf_ssb_relaxed_db`, each with its `spread_db` and `tb`, read bin by bin over 20 to 440 MHz of IF and normalised by each bin's signal-sideband transfer from a noiseless multi-tone run. The RF and LO source resistors are held at 290 K. Each record starts at a T B of 210 and doubles while its figure lies within four spreads of its limit, up to 840. `doc/noise.rst` gives the figures at each corner with the largest static contributors.

The conversion-gain bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The RF source is a 2.4 GHz cosine at -30 dBm from 50 ohm, and the LO is a 2.33 GHz sine at 0 dBm from 100 ohm differential, 0.447 V peak on each side behind 50 ohm. The IF outputs carry 0.5 pF each. The run settles for 12 LO periods and saves the next 233, which are exactly 100 ns, one period of the 10 MHz grid on which every tone of the bench sits. The time step is one fiftieth of an LO period, the setting `wesmi.stimulus.POINTS_PER_PERIOD` that every transient bench of the mixer reads, though the `iip3` bench takes twice as many points. `wesmi.conv` resamples the window onto that exact grid and reads each tone by a coherent DFT (`wesmi.measure.phasor`), which refuses a window that is not a whole number of grid periods.

The gain is the power that the differential IF voltage at 70 MHz puts into the two loads, over the power available from the RF source. The loads' resistance comes from a replica of one load in the testbench, two rppd stages from `vcc` to a copy of `if_p`, with `mm_ok=0` so that mismatch samples leave it alone. The bench prints it as `load_ohm`, 199.8 ohm at tt, 184.1 ohm at fast and 216.7 ohm at slow and cold, with the replica's current as `replica_current_ma`. The post script also checks the sense of the IF pair. A conversion phase more than 90 degrees from the documented sense, as from a swapped IF pair or the image sideband's phase, stops the run with an error, because the I/Q tile's image rejection depends on it.

The step and the settling are each set by a test in `tests/test_bench_steps.py`, which runs the bench at the fast corner and 85 C, where the gain is least. With the step halved to 100 points an LO period, the gain must stay within 0.01 dB and the phase within 0.5 degree, and it reads 0.8906 dB at -32.45 degrees against 0.8887 dB at -32.44 degrees. With the settling doubled to 24 periods, the gain must stay within 0.001 dB, and it reads 0.8884 dB. In prototype runs at the same point, 6 periods of settling read 0.8894 dB and 47 periods 0.8886 dB, and 25 points an LO period left the RF source 0.7 % low in the window, which the post script refuses. Fifty points is therefore the least step that the bench accepts. Six periods of settling would pass the settling test at two thirds of its limit, and 12 periods pass it at a quarter, which leaves room for the numerical noise of the extracted netlist.

The two-tone benches
~~~~~~~~~~~~~~~~~~~~

The two tones sit at 2.400 and 2.410 GHz, each from its own source in series behind the 50 ohm RF source, with the LO and the IF loads of the conversion-gain bench. Both tones are cosines about 60 LO periods, so the envelope crests there, and the `soa` bench applies the same stimulus at the upper level up to 80 periods (`wesmi.stimulus.tone_tokens`). The `iip3` deck runs two transients in turn, at -20 and then -15 dBm a tone, each settling for 12 LO periods and saving the next 233, exactly 100 ns. The tones convert to 70 and 80 MHz, and the third-order products to 60 and 90 MHz, all on the 10 MHz grid.

`wesmi.two_tone` reads the differential IF at each frequency by coherent DFT and fits each product against its neighbouring tone, 60 MHz against 70 MHz and 90 MHz against 80 MHz. The fit gives the tone a slope of one and the product a slope of three, so each product's IIP3 is the mean over the two levels of Pin + (Pfund - Pim3) / 2, where Pin is the power available from the source for one tone. The IM3 slope is the product's own rise over the 5 dB between the levels. The bench prints the lesser IIP3 of the two products and the slope farthest from three, and lists both products in its log.

The `iip3` deck steps at one hundredth of an LO period, twice as finely as the other transient benches. The products lie about 58 dB below the tones at -20 dBm, and at 50 points an LO period the cold corner read a slope of 3.32 and 9.16 dBm, against 3.23 and 9.04 dBm at 100 points and 3.24 and 8.98 dBm at 200 points, in prototype runs on 22 December 2026. `tests/test_bench_steps.py` runs the bench at the cold corner with the step halved, where IIP3 must stay within 0.1 dB and the slope within 0.04, and reads 8.98 dBm and 3.237 against 9.04 dBm and 3.233. With the settling doubled it reads 9.08 dBm and 3.210. A slope of 0.04 is the same 0.1 dB of IIP3 spread over the 5 dB between the levels.

The `iip2` deck runs the upper level alone, at 50 points an LO period. The product at 10 MHz reaches the differential IF mostly through mismatch, so it stands 45 to 83 dB below the tones, and its step test on sample 15 reads 30.23 dBm against 30.27 dBm. IIP2 is Pin + Pfund - Pim2 against the weaker of the two tones.

The leakage bench and S11
~~~~~~~~~~~~~~~~~~~~~~~~~

The `leak` decks are the conversion-gain testbench with the RF source at zero. `wesmi.leak` reads the voltage across the 50 ohm source resistor at 2.33 GHz and gives the power it delivers over the power that the LO source makes available. The LO is taken as read in the window, after a check that the deck made 0 dBm, because linear interpolation reads both tones at 2.33 GHz equally low. A matched quad cancels the LO at its emitters, so the nominal corners read near -160 dB, which is the simulator's floor, and the mismatch samples are the real test.

S11 comes from the conversion-gain run itself. `wesmi.conv` takes the port's voltage and the source resistor's current at 2.4 GHz from the window that gives the gain, and gives S11 against 50 ohm. The demanding mode prints it as `s11_db`, which the stretch row `s11` reads, and the relaxed mode as `s11_relaxed_db`, which no row reads. An earlier `match` bench reran the demanding `conv` deck for this figure alone, and row 31 of the design review found that its input resistance equalled the `conv` bench's to the last digit, so the bench was removed. On the tt run folder of `signoff sim signoff/mixer.toml conv --schematic --corner tt` of 22 December 2026, its post and `wesmi.conv` both read -9.37199 dB at -158.53 degrees, and `tests/test_port_decks.py` holds `wesmi.conv` to that reading on the same deck, kept in `tests/fixtures/conv_tt`.

The step test holds the leakage at 50 points an LO period on the worst leakage sample, and S11 with the conversion gain at the fast corner and 85 C. There S11 reads -9.2392 dB, and -9.2385 dB with the step halved, against an allowance of 0.01 dB (`tests/test_bench_steps.py`, 22 December 2026).

Dead operating points
~~~~~~~~~~~~~~~~~~~~~

Two posts divide by a DC figure of the deck's operating point, and each refuses the run when that point is dead, since a ratio over almost no current means nothing. Row 29 of the design review found that with an LO coupling array opened, the start-up deck's operating point carried almost no current, and the start-up ratio read -1.97e17 without complaint.

.. list-table::
   :header-rows: 1

   * - Post
     - It divides by
     - The deck prints
     - Floor
     - Least live figure
   * - `wesmi.startup`
     - each mode's operating-point supply current
     - `idd_op_demanding_ma`, `idd_op_relaxed_ma`
     - 0.5 mA
     - 1.537 mA, relaxed, slow and cold, 85 C, 2.375 V
   * - `wesmi.conv`
     - the load replica's current, which gives `load_ohm`
     - `replica_current_ma`
     - 0.2 mA
     - 0.607 mA, relaxed, slow and cold, 85 C

Each floor is a third of the least live figure. The start-up figures come from `signoff sim signoff/mixer.toml startup --schematic --corner tt,slow,fast,cold` at the row's 16 points, and the replica's from `signoff sim signoff/mixer.toml conv_relaxed --schematic --corner tt,slow,fast,cold --at temp=-40,27,85`, both of 22 December 2026. In the demanding mode the replica carries 1.40 to 1.60 mA over the 10 mismatch samples at tt. A dead input stage with the bias loop alive leaves about 0.14 mA of supply current, which is also under the start-up floor. Both posts also refuse a current that is missing, printed twice or not a finite number.

The leakage and two-tone posts divide only by tones of the window, each checked against its source's level. The `op` bench has no post, so a dead operating point there would meet the lone maximum of `idd_demanding`. Only the start-up and `conv` posts refuse one.

The region bench
~~~~~~~~~~~~~~~~

The `region` bench checks that every device of the mixer works in the region that the design gives it at DC. Row 30 of the design review found that Q1A or Q2B wired with collector and emitter swapped passed every other bench, and this bench catches both faults. The testbench `xschem/region_tb.sch` holds the sources and loads of the `op` bench and writes the operating point with `mode` at 1.2 V and then at 0 V, each to an ascii raw file. `wesmi.region` reads the devices from the netlist that it is given, so it never relies on an instance name and also serves the extracted netlist, whose devices are renumbered. It adds a `.save` card of each device's operating-point values to its run deck, runs ngspice once, and counts two kinds of device at each mode's operating point.

* An npn13G2 counts unless it conducts at least 1 uA forward active, with VBE of 0.5 V or more and VCE of 0.2 V or more. The collector current is the kit model's own `ic`, and VBE and VCE are taken at the device's outer nodes.
* An lv MOS counts if it conducts at least 1 uA and its VDS is smaller than its VDSAT. The drain current and VDSAT are the PSP model's `ids` and `vdss`, and VDS is taken at the outer nodes. The model gives a PMOS device's `ids`, `vds` and `vdss` as positive numbers, so the command compares magnitudes.

A device counts once in each mode in which it fails. The command prints `region_violations`, `vce_min_v` and `mos_vds_margin_min_v`, then a line naming the device and mode behind each least value, and a line for each counted device with its values and the reasons. It writes the same, with every device's values in both modes, to `region.json` in the run folder. A failed simulation, a missing or garbled raw file, a plot that is not one operating point, and a missing node or device value each stop it with an error, so a missing value never reads as a pass.

You run it by hand after `make netlists` with `python3 -m wesmi.region --cell mixer --bench build/benches/region.sp`, giving the netlist, a corner header and a run folder with `--netlist`, `--header` and `--dir`. Each of them defaults to the variable that `signoff` sets, `SIGNOFF_NETLIST`, `SIGNOFF_HEADER` and `SIGNOFF_DIR`. One run is two operating points and took 0.44 s of CPU time at tt on one core on 22 December 2026, measured with `/usr/bin/time`.

`tests/test_region.py` puts a small cell of kit devices just past each limit on both sides, and holds the least VCE of a collector on a resistor divider to the hand figure of 1.0 V less 500 ohm times the collector current, over its emitter at 0.3 V. It also checks the command's MOS values against a separate ngspice run that prints the kit's own values, and counts an npn13G2 whose collector and emitter are swapped.

The rows that hold the start-up, safe-operating-area and DC region figures carry an `at` key, so `signoff` runs those benches with each corner's models at all four pairs of supply and temperature limits. The row `gain_demanding_extremes` runs `conv` with each corner's models and supply at -40 C and 85 C.

Results at schematic level
--------------------------

These figures come from `signoff run signoff/mixer.toml` of 22 December 2026 on the schematic netlist. The rows fail as a whole, because the mixer has no layout yet, and each stays in `signoff/pending` with the figure below until the extracted netlist meets it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - `idd_demanding`
     - 5 mA or less
     - 3.73 mA
     - fast
   * - `idd_ratio_relaxed`
     - 0.5 or less
     - 0.433
     - slow
   * - `idd_demanding_mismatch`
     - 5 mA or less on each of 20 samples at each corner
     - 3.99 mA
     - fast, sample 11
   * - `idd_ratio_relaxed_mismatch`
     - 0.5 or less on each of 20 samples at each corner
     - 0.442
     - slow, sample 14
   * - `gain_demanding`
     - 0 dB or more
     - 1.15 dB
     - slow
   * - `gain_demanding_extremes`
     - 0 dB or more at -40 C and 85 C
     - 0.89 dB
     - fast, 85 C
   * - `gain_demanding_mismatch`
     - 0 dB or more on each of 10 samples at tt
     - 1.24 dB
     - tt, sample 4
   * - `gain_relaxed` (stretch)
     - 0 dB or more
     - 0.02 dB
     - tt
   * - `iip3_demanding`
     - 2 dBm or more
     - 8.81 dBm
     - slow
   * - `im3_slope_demanding`
     - 2.7 to 3.3
     - 3.23
     - cold
   * - `iip3_demanding_mismatch`
     - 2 dBm or more on each of 10 samples at tt
     - 8.85 dBm
     - tt, sample 2
   * - `lo_rf_leakage_demanding`
     - -40 dB or less
     - -155.9 dB
     - fast
   * - `lo_rf_leakage_demanding_mismatch`
     - -40 dB or less on each of 10 samples at tt
     - -99.2 dB
     - tt, sample 9
   * - `iip3_relaxed` (stretch)
     - 2 dBm or more
     - 5.69 dBm
     - tt
   * - `lo_rf_leakage_relaxed` (stretch)
     - -40 dB or less
     - -160.5 dB
     - tt
   * - `s11` (stretch)
     - -10 dB or less
     - -7.75 dB, unmet at three of the four corners
     - fast
   * - `iip2` (stretch)
     - 51 dBm or more on each of 40 samples at tt
     - 30.3 dBm, unmet on 32 of the 40 samples
     - tt, sample 15
   * - `startup_demanding`
     - 0.95 to 1.05
     - 0.995
     - slow and cold, -40 C, both supplies, after the step to 1.0 V
   * - `startup_relaxed`
     - 0.95 to 1.05
     - 1.000 at all 16 points
     -
   * - `vce_max`
     - 1.5 V or less
     - 1.448 V on QC1, at the step into the demanding mode
     - fast, 85 C, 2.625 V
   * - `mos_lv_max`
     - 1.32 V or less
     - 1.201 V across MINVN, at the mode step
     - fast, 85 C, 2.375 V
   * - `dc_region_violations`
     - 0 devices or fewer at each supply and temperature limit
     - 0 devices at all 16 points
     -

Against the same run before the repairs for the cold corner, the current rows moved by 0.06 mA and 0.002 or less, since the bias was not touched. `startup_demanding` fell from 1.000 to 0.995, because the bench now steps `mode` to its least high level of 1.0 V, where MPASS passes the gate line slowly at the slow and cold corners. `vce_max` fell from 1.460 V during the ramp to 1.448 V at the mode step, because the 2 us ramp no longer lifts the quad above its operating points. The gain rows fell by 0.1 to 0.2 dB with the smaller LO swing, as the section on conversion gain below shows.

The `soa` bench also prints the quad's collector-base forward bias, which the locked row `quad_forward_bias_max` holds to 0.6 V, the forward bias that the kit's model carries without a loss of current gain. `signoff` judges it at the four supply and temperature limits of every corner, 16 points in all. The table below gives each point from the signoff run of 22 December 2026 that brought the row in. The worst point is 0.566 V at -40 C and 2.375 V with the slow models, which the cold corner shares.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C, 2.375 V
     - -40 C, 2.625 V
     - 85 C, 2.375 V
     - 85 C, 2.625 V
   * - tt
     - 0.486 V
     - 0.258 V
     - 0.226 V
     - 0.047 V
   * - slow and cold
     - 0.566 V
     - 0.342 V
     - 0.297 V
     - 0.058 V
   * - fast
     - 0.400 V
     - 0.168 V
     - 0.143 V
     - 0.039 V

Each figure falls under the two tones, where the on device's base rides the LO's crest while its collector swings down with the largest IF current, except at 85 C and 2.625 V, where it falls during the ramp.

The largest collector-emitter voltage of the block is 1.448 V, on the cascode QC1 for a moment after the step from the relaxed into the demanding mode at the fast corner, 85 C and 2.625 V. QC1 holds 1.386 V there at the relaxed operating point. The quad's largest is 1.409 V, under the two tones at the same point, where the LO common mode is lowest and the IF outputs highest. The start-up ramp no longer sets the peak. Over the 2 us ramp the quad reads at most 1.37 V, below its own operating-point figure in the relaxed mode. The largest lv MOS voltage is the 1.2 V logic level of `mode` across the mode inverter.

The `region` bench counts no device at any of its 16 points, the four pairs of supply and temperature limits at each of the four corners. The least VCE and the least MOS margin of each corner over its four points are below, from the same run. The slow and cold corners share their models, and the `at` key sets the same supply and temperature for both, so they read the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least VCE
     - Where
     - Least VDS margin of a conducting lv MOS
     - Where
   * - tt
     - 0.269 V on Q4A
     - demanding, 85 C, 2.375 V
     - 0.126 V on MP3
     - relaxed, -40 C, 2.375 V
   * - slow and cold
     - 0.276 V on Q4A
     - demanding, 85 C, 2.375 V
     - 0.083 V on MP3
     - relaxed, -40 C, 2.375 V
   * - fast
     - 0.251 V on Q4A
     - demanding, 85 C, 2.375 V
     - 0.149 V on M0
     - demanding, 85 C, either supply

The common-base Q1 and Q4 run closest to the 0.2 V floor, in the demanding mode, with Q1 within 0.1 mV of Q4. Their least VCE is 0.251 V at the fast corner, 85 C and 2.375 V, where VBE is lowest, and their collector-base junction is forward biased by 0.51 to 0.62 V over the 16 points. MP3, which feeds the LO common-mode replica, has the least MOS margin, 83 mV in the relaxed mode at the slow and cold corners, -40 C and 2.375 V, where it holds 0.208 V against a VDSAT of 0.125 V.

The fault entries `q1a_collector_emitter_swapped` and `q2b_collector_emitter_swapped` draw Q1A or Q2B with collector and emitter swapped. Each is counted in both modes, so `dc_region_violations` reads 2 devices at all 16 points and catches both entries. In a run at tt on the same day, the swapped Q1A ran in reverse with a negative collector current and VCE, and the swapped Q2B had its base and emitter on the `input` node, so its VBE read zero.

Conversion gain
~~~~~~~~~~~~~~~

The gain and the input resistance at each corner and temperature limit are below, from the same run. A corner's own temperature is one of its limits, so its nominal figure appears in its row. The gain is least with the fast resistors at 85 C, where the emitter resistance rises while the loads stay low, as the plan's review expected.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Gain at -40 C
     - Gain at 27 C
     - Gain at 85 C
     - Input resistance at -40 C and 85 C
   * - tt
     - 2.5 V
     - 1.61 dB
     - 1.32 dB
     - 1.05 dB
     - 23.5 and 27.0 ohm, 25.3 ohm at 27 C
   * - slow
     - 2.375 V
     - 1.71 dB
     - not a limit of this corner
     - 1.15 dB
     - 25.5 and 29.0 ohm
   * - fast
     - 2.625 V
     - 1.47 dB
     - not a limit of this corner
     - 0.89 dB
     - 21.6 and 25.1 ohm
   * - cold
     - 2.375 V
     - 1.71 dB
     - not a limit of this corner
     - 1.15 dB
     - 25.5 and 29.0 ohm

The slow and cold corners share their models and supply, so they read the same at each temperature. The 10 mismatch samples at tt read 1.24 to 1.46 dB, against 1.32 dB without mismatch, and their input resistance reads 24.6 to 25.7 ohm. The relaxed mode reads 0.02 dB at tt with an input resistance of 37.8 ohm, which meets its stretch row by a very small margin.

The gain is 0.1 to 0.2 dB lower than before the repairs for the cold corner, and all of it comes from the smaller LO swing at the quad bases. Prototype runs of the `conv` deck on 22 December 2026 added the repairs one at a time at tt and at the fast corner and 85 C. The landed schematic read 1.426 and 1.065 dB. Drawing the quad as its units, with 50 points an LO period and 12 periods of settling, read 1.440 and 1.075 dB. The 44 ohm LO bias resistors then read 1.321 and 0.891 dB, and the lower LO common mode 1.320 and 0.889 dB, which are the bench's figures.

As a second simulation, `tests/test_conv_ac.py` holds the bench's gain against a static quad. An `.ac` run with a DC current holding `lo_p` high gives the RF-to-IF transfer at 2.4 GHz, the IF impedance at 2.4 GHz and at 70 MHz, and the LO's transfer from its source to the quad bases at 2.33 GHz. The hard-switching factor 2/pi and the impedance ratio, with the phase of the LO at the bases taken out, predict 1.460 dB at -30.1 degrees at tt, and the transient bench reads 1.320 dB at -29.3 degrees. The LO at the bases leads its source by 30.0 degrees. The test allows 0.5 dB and 20 degrees, which a factor of two in power, a swapped IF pair or the image sideband's phase would each exceed. The transient reads 0.14 dB below the hard-switching prediction, where it read 0.03 dB below it with the larger LO swing before the repairs, because the quad now spends more of each LO period between its states. The unit tests of `wesmi.conv` hold the measurement to the plan's ideal transconductor and switch, -0.91 dB at a 50 ohm input resistance and +5.11 dB at zero.

The fault entry `lo_pair_crossed` bases both units of Q7 on `lo_base_p` and both units of Q8 on `lo_base_n`, so both quad pairs switch the same way. The gain at the four corners then reads -38.9 to -34.2 dB, so `gain_demanding` catches the entry.

The fault entry `cascode_at_vb` bases QC1 at VB, as the earlier plan had it. The operating point still finds the live state, while the start-up ramp leaves the input stage dead, and `startup_demanding` reads 0.037 to 0.040 at the 16 points, so the entry is caught. As a hand check of that figure, a dead input stage leaves only the reference current, the LO common-mode leg and its replica, about 140 uA, which is 0.038 of the 3.65 mA operating point at the cold corner.

Linearity, leakage and match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures at each corner are below, from the same run. The S11 and port impedance columns come from the `conv` bench in `signoff run signoff/mixer.toml --only spec` of 22 December 2026, made after the `match` bench was removed, and they read as the `match` bench did in the full run. IIP3 is the lesser of the two products and the slope the one farthest from three.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3
     - IM3 slope
     - LO-to-RF leakage
     - S11
     - Port impedance at 2.4 GHz
   * - tt
     - 9.11 dBm
     - 3.10
     - -159.3 dB
     - -9.37 dB
     - 25.3 - j7.1 ohm
   * - slow
     - 8.81 dBm
     - 3.06
     - -168.2 dB
     - -11.12 dB
     - 29.0 - j6.6 ohm
   * - fast
     - 9.29 dBm
     - 3.16
     - -155.9 dB
     - -7.75 dB
     - 21.6 - j7.8 ohm
   * - cold
     - 9.04 dBm
     - 3.23
     - -159.5 dB
     - -9.51 dB
     - 25.5 - j6.5 ohm

The slope is steepest at the cold corner, where the on quad device's collector-base junction is most forward biased under the tones, as row 24 of the design review found. The relaxed mode reads 5.69 dBm at tt with a slope of 2.58, which no row judges. The 10 mismatch samples at tt read 8.85 to 9.52 dBm with slopes of 3.06 to 3.13.

The leakage at the nominal corners is the simulator's floor, since the matched quad cancels the LO at its emitters. The 10 mismatch samples at tt read -120.0 to -99.2 dB, so the worst sample leaves 59 dB of margin on the schematic. The coupling that the layout adds between the LO and RF routes comes with the mixer layout.

S11 reads -7.75 to -11.12 dB over the corners, a little better than the plan's estimate of about -7 dB, and is worst at the fast corner, where the input resistance is lowest. The stretch row is unmet at the tt, fast and cold corners, and it is left unmet, since the binding gain row needs the low input resistance, as the plan decided. The relaxed mode reads -15.77 dB at tt, with a port impedance of 37.8 - j7.6 ohm, which no row judges.

IIP2 is set by mismatch. Without mismatch the `iip2` deck reads 67.5 dBm at tt, in a prototype run on 22 December 2026, since the differential IF cancels a product that reaches both sides alike. The 40 samples at tt read 30.3 to 68.2 dBm with a median near 44 dBm, and 32 of them fall under the stretch row's 51 dBm. In prototype runs of samples 15 and 2 at both levels on 22 December 2026, the product rose by 1.99 and 2.09 dB per dB between -20 and -15 dBm, and IIP2 read at -20 dBm lay within 0.5 dB of the bench's figure, so the product is of second order and not a settling artefact.

As a second simulation, `tests/test_port_decks.py` holds the running port against an `.ac` analysis at a static LO, both with `lo_p` held high by a DC current and at zero differential LO. At tt the `.ac` gives 25.27 - j7.15 and 25.30 - j7.15 ohm, and the `conv` bench 25.30 - j7.12 ohm, with S11 of -9.36, -9.37 and -9.37 dB. The test allows 0.5 ohm and 0.1 dB. The same file runs the `conv` deck with a 25 ohm resistor in place of the mixer, which reads 25.000 ohm and a reflection of a third at 180 degrees, so the sense of the port's current is right, and the `leak` deck with a 10 kOhm resistor from `lo_p` to the RF port, which reads -49.107 dB, as a nodal solution by hand does, and must stay within 0.01 dB of it. `tests/test_two_tone_deck.py` runs the two-tone decks' stimulus and post on an ideal mixer whose transconductor is x - 4/3 x^3, with a square-law term straight to the IF. It reads 9.970 dBm against 9.973 dBm by hand, with the fundamental's compression counted, and a slope of 2.996, and its IIP2 reads 50.91 dBm against 50.92 dBm by hand.

The fault entry `input_resistors_halved` doubles the rppd units of R1 to R4 and of the replica's two resistors in the sizing, so R1 to R4 halve and the branch currents stay. As row 7 of the design review expected, IIP3 does not fall. It rises by 0.1 to 0.8 dB, so `iip3_demanding` cannot catch the entry, and the miss stays in `signoff/pending`. The design is not moved toward the limit to catch it.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 as designed
     - IIP3 with R1 to R4 halved
     - IM3 slope with R1 to R4 halved
   * - tt
     - 9.11 dBm
     - 9.92 dBm
     - 2.86
   * - slow
     - 8.81 dBm
     - 9.58 dBm
     - 2.88
   * - fast
     - 9.29 dBm
     - 10.06 dBm
     - 2.85
   * - cold
     - 9.04 dBm
     - 9.15 dBm
     - 3.09

`doc/node_voltages.rst` gives every node and every device's terminal voltages at the four corners in both modes.

Against the plan
----------------

The schematic follows the plan's Mixer section, with seven changes that the simulations asked for.

* The resistor between the `iref` pin and the reference diode is 17.9 kOhm, not the plan's 13 kOhm, because 13 kOhm left the cascode at 1.474 V at DC at the fast corner, 85 C and 2.625 V in the relaxed mode, and the mode step adds about 0.06 V.
* Both legs of the scaled mirror share one cascode. With a cascode of its own, the extra leg's drain floated up to 1.96 V after its gate was switched off during the start-up bench at the fast corner, -40 C and 2.625 V, which put 1.99 V across M2.
* The mode inverter runs from the lower diode of the LO common-mode replica, since no port gives a 1.2 V supply.
* The LO common-mode replica has its own fixed 100 uA, so the drop above VB does not change with the mode. Its resistor is 4.25 kOhm, which puts `lo_cm` 0.25 to 0.28 V above VB rather than the plan's 0.3 V, so that MP3 stays out of triode at the cold corner. The LO common mode then sits 22 mV lower at 2.375 V than at 2.625 V at the cold corner.
* The LO bias resistors are 44 ohm, not the 2.2 kOhm of the landed schematic, so that the LO swing at the quad bases is about 0.19 V peak rather than 0.43 V at the cold corner. The section on the cold corner below gives the reason and the attempts.
* The supply must ramp over 2 us or more, and a `mode` high level must be 1.0 V or more. The sections below give the reasons.
* R1 to R4 are 24 ohm, not the plan's 30 ohm, so that the input resistance at the fast corner meets the plan's gain budget of 22 ohm or less. The plan's hand estimate left out about 2 ohm of base resistance and mirror loading at 2.4 GHz. The attempts are listed below.

Input resistance attempts
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was run with the `conv` bench's sources and window in a prototype deck outside the benches on 22 December 2026, and the chosen sizing was then run by the bench itself. The noise column is the static noise figure at 2.4 GHz with `lo_p` held high by a DC current, from ngspice's `.noise` at tt. It is not the mixer's noise figure, but it shows how each change moves the input stage's noise against the source's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - R1 to R4
     - Branch current
     - Input resistance at fast, -40 C
     - At fast, 85 C
     - Static noise figure at tt
   * - 1, the plan
     - 30 ohm (2 by 0.655 um units)
     - 1.5 mA
     - 24.3 ohm
     - 27.8 ohm
     - 8.50 dB
   * - 2
     - 30 ohm
     - 1.7 mA (17 output fingers of MP1 in place of 15)
     - 23.6 ohm
     - not run
     - 8.58 dB
   * - 3, chosen
     - 24 ohm (2.5 by 0.655 um units)
     - 1.5 mA
     - 21.5 ohm
     - 25.1 ohm
     - 8.68 dB
   * - 4
     - 21.8 ohm (2.75 by 0.655 um units)
     - 1.5 mA
     - 20.5 ohm
     - 24.1 ohm
     - 8.76 dB

More branch current moves the input resistance only through the emitter resistance, 0.7 ohm for 13 % more current, and costs supply current and load headroom. The third attempt meets the budget with the least change to the noise, 0.18 dB in the static figure. It leaves 0.5 ohm for the layout's wiring in the emitter paths, which the extracted netlist will show. The loads were left at 200 ohm, since the gain rows already hold with more than 1 dB of margin.

Headroom at the cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quad's collector-base junction is forward biased most at the cold corner and the low supply. There the LO common mode is highest, because it follows two base-emitter voltages, and the IF outputs are lowest. Under the `iip3` bench's tones at -15 dBm each, the input stage carries up to about 3 mA into one tail, so `if_p` swings down to about 1.77 V while the on device's base rides the LO's crest. The plan holds this forward bias to 0.6 V. At the other end of the range, at the fast corner, 85 C and 2.625 V, the LO common mode is lowest and the off device's collector highest, so a lower common mode raises the quad's collector-emitter voltage toward the 1.5 V row. The two limits leave a narrow window, and the swing at the bases and the common mode were set between them.

Each attempt below ran in prototype decks outside the benches on 22 December 2026, with the two tones at -15 dBm each and the 0 dBm LO, at 50 points an LO period over the `conv` bench's 100 ns window. The forward bias is at the cold corner, the collector-emitter voltage is the quad's under the tones at the fast corner, 85 C and 2.625 V, and the gain is the change of the 70 MHz output at the fast corner and 85 C at -20 dBm a tone. The chosen sizing was then run by the `soa` bench itself.

.. list-table::
   :header-rows: 1

   * - Attempt
     - RBP and RBN
     - RM
     - Swing at the bases, cold
     - Forward bias, cold
     - Quad VCE, fast, 85 C, 2.625 V
     - Gain change
   * - 1, as landed
     - 2.2 kOhm
     - 5.0 kOhm
     - 0.43 V
     - 0.825 V
     - 1.377 V
     - 0
   * - 2, the review's suggestion
     - 96 ohm
     - 3.7 kOhm
     - 0.28 V
     - 0.607 V
     - not run
     - -0.08 dB
   * - 3
     - 60 ohm
     - 3.7 kOhm
     - 0.23 V
     - 0.551 V
     - 1.485 V
     - -0.16 dB
   * - 4
     - 60 ohm
     - 4.0 kOhm
     - 0.23 V
     - 0.575 V
     - 1.462 V
     - not run
   * - 5
     - 50 ohm
     - 4.25 kOhm
     - 0.21 V
     - 0.576 V
     - 1.439 V
     - -0.22 dB
   * - 6
     - 40 ohm
     - 4.25 kOhm
     - 0.18 V
     - 0.548 V
     - 1.437 V
     - -0.31 dB
   * - 7, chosen
     - 44 ohm
     - 4.25 kOhm
     - 0.19 V
     - 0.566 V in the `soa` bench
     - 1.409 V in the `soa` bench
     - -0.18 dB in the `conv` bench

The review's suggestion left the forward bias just past the limit, and the third attempt met it only by pushing the quad within 15 mV of the collector-emitter row. The chosen sizing keeps 34 mV below the forward-bias limit and 91 mV below the collector-emitter limit. The common mode cannot come down further without eating the second margin, so the rest of the forward bias is taken from the swing, at the cost of 0.1 to 0.2 dB of gain. The smaller swing also slows the switching, which may raise the noise figure. That is measured when the noise bench exists.

The same prototype decks read the IM3 slope between -20 and -15 dBm a tone with 100 points an LO period. The landed schematic read 3.60 at the cold corner, against the row's 2.7 to 3.3. The chosen sizing reads 3.20 at the cold corner, 3.06 at tt, 3.03 at slow and 3.11 at fast, and IIP3 at -15 dBm a tone reads 8.8 to 9.3 dBm. The `iip3` bench judges the slope when it is built. With 50 points an LO period the second attempt's slope at the cold corner read 0.15 higher than with 100, so that bench's own halving test decides its step.

MP3 feeds the LO common-mode replica. In the landed schematic it had 0.155 V across it at the cold corner against its saturation voltage of 0.125 V, so it sat at the edge of triode and pinned `lo_cm` near VCC less 0.155 V. With the 4.25 kOhm resistor it has 0.22 V across it and carries 99.3 uA of its 100 uA, and `lo_cm` moves by 22 mV when the supply moves from 2.375 to 2.625 V at the cold corner, against 34 mV before.

Supply ramp and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~

A fast supply ramp lets VB lead the LO common mode, because the PMOS turnaround charges CVB with about 375 uA while MP3 charges CCM with 100 uA. Q1 and Q4 then conduct while the quad's bases lag, and they pull the tails down toward the input node while the IF outputs follow the supply through the loads. The peak grows with the decoupling capacitance and falls with the ramp time, so the port table gives a least supply ramp time, and the start-up and `soa` benches ramp over exactly that time. The table gives the largest collector-emitter voltage of the chosen sizing over a demanding-mode ramp, in prototype runs at the slow corner, -40 C and 2.625 V on 22 December 2026, with CCM and CVB at their drawn value and scaled up.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Drawn
     - CCM doubled
     - CVB doubled
     - Both doubled
     - Both tripled
   * - 0.55 us, the landed bench's
     - 1.455 V
     - 1.774 V
     - 1.661 V
     - 1.774 V
     - 1.973 V
   * - 1 us
     - 1.205 V
     - 1.233 V
     - 1.388 V
     - 1.400 V
     - 1.567 V
   * - 2 us, the least ramp time
     - 1.153 V
     - 1.153 V
     - 1.156 V
     - 1.157 V
     - 1.259 V

At 2 us the ramp adds nothing to the operating point's 1.153 V even with both decoupling arrays doubled, and tripling both still leaves 0.24 V of margin. The layout's own capacitance on `vb` and `lo_cm` is small against 5.4 pF, so the peak keeps its margin after extraction. A slower ramp only lowers the peak.

Least mode level
~~~~~~~~~~~~~~~~

MPASS passes the mirror's gate line to the extra leg's gate when `mode` is high, and its gate drive is least at the cold corner. The `startup` bench steps `mode` to the least high level of the port table, 1.0 V, and reads the current 40 time constants (0.92 us) after the step. At the cold corner, -40 C and 2.375 V, 1.0 V reads 0.995 of the demanding current. Prototype runs of the bench on 22 December 2026 read 0.89 after a step to 0.95 V and 0.74 after one to 0.9 V, so 1.0 V is the least level that settles within the row's 0.95.

Kit mismatch library
~~~~~~~~~~~~~~~~~~~~

Under the kit's mismatch library (`res_typ_mismatch`), an rppd unit reads about one standard deviation of its local variation away from its nominal value even with `mm_ok=0`. The library sets the number of standard deviations to `gauss(1, 1, ...)`, whose mean is 1 rather than 0, and with `mm_ok=0` it is exactly 1. One stage of the load reads 100.50 ohm there against 99.88 ohm in the nominal library, and eight seeds with `mm_ok=1` read 99.82 to 100.85 ohm, in ngspice runs of a lone resistor on 22 December 2026. The load replica therefore reads 201.0 ohm on the mismatch samples against 199.8 ohm at tt, which makes each sample's gain 0.03 dB low. The shift makes the mismatch rows pessimistic, so it is left as the kit gives it.

