Micromixer
==========

The micromixer is the adaptive double-balanced mixer of "A Multi-Standard Adaptive Image-Reject Downconverter" (Section III.B, Fig. 3), redrawn for SG13G2 at 2.5 V. Its schematic is `xschem/mixer.sch`, and one sizing file, `sizing/default.toml`, gives every device size. The layout is not drawn yet, so every figure on this page comes from the schematic netlist.

Design
------

Input stage
~~~~~~~~~~~

The RF input reaches the emitter node `input` through the 9.7 pF coupling array CRF. Q1 is common-base with its base at VB, Q2 is diode-connected from `input`, and Q3 mirrors Q2 into `mirror_out`. Q4 is common-base at VB on the collector of Q3 and isolates the mirror from the quad. The RF current therefore splits into equal and opposite currents in Q1 and Q4, and the differential current into the quad equals the RF input current. Each of Q1 to Q4 is two npn13G2 units of Nx = 2, and every unit has its own emitter node and two rppd units of 2.5 by 0.655 um in parallel, so R1 to R4 are each 24 ohm. The input resistance is about half of the emitter resistance plus R, plus about 2 ohm from the base resistances and the mirror at 2.4 GHz. With the LO running it reads 21.5 ohm at the fast corner and 25.3 ohm at tt, from 1.5 mA in each branch.

Switching quad and loads
~~~~~~~~~~~~~~~~~~~~~~~~

Q5 to Q8 (npn13G2, Nx = 2) switch the tails `tail_a` and `tail_b` between the IF outputs. Each IF output has a 200 ohm load of two rppd stages in series, each stage two 2 by 1.275 um units in parallel. The LO inputs reach the quad bases through two 1.2 pF coupling arrays, and 2.2 kOhm rppd resistors bias the bases from the LO common mode `lo_cm`.

Bias
~~~~

The reference current flows into the `iref` pin, through the 17.9 kOhm resistor RREF and the diode QD, into the NMOS reference diode M0. The lv NMOS mirror M1 (4 fingers) and M2 (6 fingers) sink the scaled current from the PMOS diode MP0 through the cascode QC1. M3 (4 fingers) feeds the LO common-mode leg through its own cascode QC2. Both cascodes take their base from the `iref` pin, which the reference current raises on its own, so the loop starts whenever the supply and the reference current are present. The resistor raises the pin, and with it the NMOS drains, far enough that the cascodes stay under 1.5 V at the fast corner, 85 C and 2.625 V.

MP1 turns the scaled current round at VCC into the VB replica QR1, RR1, QR2 and RR2, which is one quarter of the Q1, R1, Q2 and R2 stack. Its transistors are npn13G2 of Nx = 1 against four emitters in each of Q1 and Q2, and its resistors are single units of the input stage's resistor, so the input stage runs at four times the replica current. MP3 feeds a fixed 100 uA into the LO common-mode replica, RM over the diodes QM1 and QM2, which puts `lo_cm` about 0.3 V above VB at every corner in the demanding mode and 0.41 to 0.47 V above it in the relaxed mode. Both nodes are referred to ground, and cap_cmim arrays of 5.4 pF decouple them.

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
     - 3.67 mA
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
     - Single-ended RF input, AC-coupled on chip, from a 50 ohm source
   * - `lo_p`, `lo_n`
     - input
     - Differential LO, AC-coupled on chip and biased from `lo_cm`
   * - `if_p`, `if_n`
     - output
     - Differential IF, loaded on chip by 200 ohm per side. While `lo_p` is above `lo_n`, `if_p` minus `if_n` follows the RF voltage, so the IF's phase is the RF's less the LO's for an LO below the RF.
   * - `iref`
     - input
     - Reference current, 20 uA, fed into the pin from a source tied to VCC. The pin sits at 1.41 to 1.70 V over the corners and their supply and temperature limits.
   * - `mode`
     - input
     - 1.2 V logic, high selects the demanding mode
   * - `vcc`
     - supply
     - 2.5 V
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
     - `nx`
     - Q5 to Q8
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
     - `nx`
     - QR1 and QR2
   * - `lo_cm_replica`
     - `nx`, `resistor` (`w`, `l`)
     - QM1, QM2 and RM
   * - `mode_switch`
     - `w`, `l`
     - MPASS, MPULL and the inverter

Building the netlist
--------------------

`make netlists` runs `python3 -m wesmi.mixer sizing/default.toml`. It checks the sizing file, fills the sizing values into copies of the schematics under `build/xschem/`, and netlists them with xschem into `build/netlist/mixer.spice` and the bench decks `build/benches/op.sp`, `startup.sp`, `soa.sp`, `conv.sp` and `conv_relaxed.sp`. The two conversion-gain decks come from one testbench, `xschem/conv_tb.sch`, filled once for each mode. The build refuses a sizing file with an unknown or missing key, a count that is not a whole number, a VB replica that is not a scaled copy of the input stage, and a sizing value that the schematic does not use. A MOS device's size is given as a finger width and a finger count, so you change a mirror ratio by changing its fingers.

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
     - From a zero state (`uic`), the supply, the reference current and the `mode` level ramp together over 20 time constants of the LO common-mode decoupling, the block settles for 40, and then `mode` steps to the other level and the block settles for 40 more. The time constant is RM times CCM, 27.3 ns for the default sizing, so the ramp takes 0.55 us. The deck runs this once starting in each mode, and `wesmi.startup` reports each mode's reading farthest from one, after its ramp or after the step into it, over that mode's operating-point current.
   * - `soa`
     - `xschem/soa_tb.sch` and `wesmi.soa`
     - The largest npn13G2 collector-emitter voltage and the largest voltage between any two terminals of any lv MOS device, over the operating points of both modes and the whole start-up transient of both modes.
   * - `conv`, `conv_relaxed`
     - `xschem/conv_tb.sch` and `wesmi.conv`
     - The conversion gain in one mode each, `gain_demanding_db` or `gain_relaxed_db`, with the input resistance at 2.4 GHz (`rin_<mode>_ohm`) and the conversion phase (`phase_<mode>_deg`). See below.

The conversion-gain bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The RF source is a 2.4 GHz cosine at -30 dBm from 50 ohm, and the LO is a 2.33 GHz sine at 0 dBm from 100 ohm differential, 0.447 V peak on each side behind 50 ohm. The IF outputs carry 0.5 pF each. The run settles for 47 LO periods and saves the next 233, which are exactly 100 ns, one period of the 10 MHz grid on which every tone of the bench sits. The time step is one hundredth of an LO period. `wesmi.conv` resamples the window onto that exact grid and reads each tone by a coherent DFT (`wesmi.measure.phasor`), which refuses a window that is not a whole number of grid periods.

The gain is the power that the differential IF voltage at 70 MHz puts into the two loads, over the power available from the RF source. The loads' resistance comes from a replica of one load in the testbench, two rppd stages from `vcc` to a copy of `if_p`, with `mm_ok=0` so that mismatch samples leave it alone. The bench prints it as `load_ohm`, 199.8 ohm at tt, 184.1 ohm at fast and 216.7 ohm at slow and cold. The post script also checks the sense of the IF pair. A conversion phase more than 90 degrees from the documented sense, as from a swapped IF pair or the image sideband's phase, stops the run with an error, because the I/Q tile's image rejection depends on it.

The gain is settled and resolved well inside its margin. Moving the window to start after 94 or 141 LO periods changed the gain at the fast corner and 85 C by less than 0.0001 dB, and 200 points an LO period in place of 100 changed the tt gain by 0.002 dB. Both checks ran on a prototype of the deck outside the benches on 22 December 2026.

The rows that hold the start-up and safe-operating-area figures carry an `at` key, so `signoff` runs those benches with each corner's models at all four pairs of supply and temperature limits. The row `gain_demanding_extremes` runs `conv` with each corner's models and supply at -40 C and 85 C.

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
     - 4.05 mA
     - fast, sample 14
   * - `idd_ratio_relaxed_mismatch`
     - 0.5 or less on each of 20 samples at each corner
     - 0.444
     - slow, sample 14
   * - `gain_demanding`
     - 0 dB or more
     - 1.28 dB
     - slow
   * - `gain_demanding_extremes`
     - 0 dB or more at -40 C and 85 C
     - 1.06 dB
     - fast, 85 C
   * - `gain_demanding_mismatch`
     - 0 dB or more on each of 10 samples at tt
     - 1.33 dB
     - tt, sample 1
   * - `gain_relaxed` (stretch)
     - 0 dB or more
     - 0.11 dB
     - tt
   * - `startup_demanding`
     - 0.95 to 1.05
     - 1.000 at all 16 points
     -
   * - `startup_relaxed`
     - 0.95 to 1.05
     - 1.000 at all 16 points
     -
   * - `vce_max`
     - 1.5 V or less
     - 1.460 V on Q5, during the demanding start-up ramp
     - slow, -40 C, 2.625 V
   * - `mos_lv_max`
     - 1.32 V or less
     - 1.201 V across MINVN, at the mode step
     - slow, -40 C, 2.375 V

The largest collector-emitter voltage falls during the start-up ramp, not at a settled operating point, where the worst is 1.386 V on QC1 in the relaxed mode at the fast corner, 85 C and 2.625 V. While the supply passes about 1.6 V at -40 C, the bias legs have too little headroom to charge the LO common-mode decoupling, so the quad bases and tails lag while the IF outputs follow the supply through the loads. In a DC sweep of the supply from 0 to 2.625 V at the same corner and temperature, run once outside the benches on 22 December 2026, the quad's largest collector-emitter voltage is 0.94 V, at the end of the sweep. The peak therefore comes from the speed of the ramp, and a slower supply ramp than the bench's 20 time constants gives less. The margin of 40 mV is the smallest of any row here. The bench does not yet apply the two-tone stimulus of the `iip3` bench, which the plan adds when that bench exists. The largest lv MOS voltage is the 1.2 V logic level of `mode` across the mode inverter.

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
     - 1.68 dB
     - 1.43 dB
     - 1.20 dB
     - 23.5 and 27.0 ohm, 25.3 ohm at 27 C
   * - slow
     - 2.375 V
     - 1.77 dB
     - not a limit of this corner
     - 1.28 dB
     - 25.5 and 29.0 ohm
   * - fast
     - 2.625 V
     - 1.55 dB
     - not a limit of this corner
     - 1.06 dB
     - 21.5 and 25.1 ohm
   * - cold
     - 2.375 V
     - 1.77 dB
     - not a limit of this corner
     - 1.28 dB
     - 25.5 and 29.0 ohm

The slow and cold corners share their models and supply, so they read the same at each temperature. The 10 mismatch samples at tt read 1.33 to 1.50 dB, against 1.43 dB without mismatch, and their input resistance reads 24.8 to 26.5 ohm. The relaxed mode reads 0.11 dB at tt with an input resistance of 37.8 ohm, which meets its stretch row by a small margin.

As a second simulation, `tests/test_conv_ac.py` holds the bench's gain against a static quad. An `.ac` run with a DC current holding `lo_p` high gives the RF-to-IF transfer at 2.4 GHz, and the IF impedance at 2.4 GHz and at 70 MHz. The hard-switching factor 2/pi and the impedance ratio, applied by hand, predict 1.458 dB at 0.0 degrees at tt, and the transient bench reads 1.426 dB at 0.2 degrees. The test allows 0.5 dB and 20 degrees, which a factor of two in power, a swapped IF pair or the image sideband's phase would each exceed. The unit tests of `wesmi.conv` hold the measurement to the plan's ideal transconductor and switch, -0.91 dB at a 50 ohm input resistance and +5.11 dB at zero.

The fault entry `lo_pair_crossed` bases Q7 on `lo_base_p` and Q8 on `lo_base_n`, so both quad pairs switch the same way. The gain at the four corners then reads -39.0 to -34.3 dB, so `gain_demanding` catches the entry.

The fault entry `cascode_at_vb` bases QC1 at VB, as the earlier plan had it. The operating point still finds the live state, while the start-up ramp leaves the input stage dead, and `startup_demanding` reads 0.037 to 0.040 at the 16 points, so the entry is caught. As a hand check of that figure, a dead input stage leaves only the reference current, the LO common-mode leg and its replica, about 140 uA, which is 0.038 of the 3.65 mA operating point at the cold corner.

`doc/node_voltages.rst` gives every node and every device's terminal voltages at the four corners in both modes.

Against the plan
----------------

The schematic follows the plan's Mixer section, with five changes that the simulations asked for.

* The resistor between the `iref` pin and the reference diode is 17.9 kOhm, not the plan's 13 kOhm, because 13 kOhm left the cascode at 1.474 V at DC at the fast corner, 85 C and 2.625 V in the relaxed mode, and the mode step adds about 0.06 V.
* Both legs of the scaled mirror share one cascode. With a cascode of its own, the extra leg's drain floated up to 1.96 V after its gate was switched off during the start-up bench at the fast corner, -40 C and 2.625 V, which put 1.99 V across M2.
* The mode inverter runs from the lower diode of the LO common-mode replica, since no port gives a 1.2 V supply.
* The LO common-mode replica has its own fixed 100 uA, so the drop above VB does not change with the mode. Its source MP3 has 0.14 to 0.16 V across it at the cold corner, the least headroom of any device in the bias, so the LO common mode sits 30 mV lower at 2.375 V than at 2.625 V there.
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

Kit mismatch library
~~~~~~~~~~~~~~~~~~~~

Under the kit's mismatch library (`res_typ_mismatch`), an rppd unit reads about one standard deviation of its local variation away from its nominal value even with `mm_ok=0`. The library sets the number of standard deviations to `gauss(1, 1, ...)`, whose mean is 1 rather than 0, and with `mm_ok=0` it is exactly 1. One stage of the load reads 100.50 ohm there against 99.88 ohm in the nominal library, and eight seeds with `mm_ok=1` read 99.82 to 100.85 ohm, in ngspice runs of a lone resistor on 22 December 2026. The load replica therefore reads 201.0 ohm on the mismatch samples against 199.8 ohm at tt, which makes each sample's gain 0.03 dB low. The shift makes the mismatch rows pessimistic, so it is left as the kit gives it.

