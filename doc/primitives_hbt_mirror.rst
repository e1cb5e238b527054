HBT mirror
----------

The mirror is the input stage's Q2 and Q3 with their emitter resistors R2 and R3. Q2 is diode-connected, with its collector and base on `in`. Q3 shares that base and delivers the mirrored current at `out`. Each npn13G2 unit of either device has its own emitter node and its own group of rppd units to `gnd`, so the mirror is a set of identical degenerated unit cells, joined at their collectors and bases. `wesmi/primitives/hbt_mirror.py` draws it, and `signoff/primitives.toml` builds it as `hbt_mirror` and `hbt_mirror_ratio2`.

.. image:: images/hbt_mirror.png

Design
~~~~~~

Q2 has `units` npn13G2 units and Q3 has `ratio` times as many, each of Nx = 2 by default, as in the quad. The units sit in one row at the 7.65 um pitch of shared PCell rings, with a dummy at each end whose collector, base and emitter are tied to `gnd`. The row is mirrored about its centre, so Q2 and Q3 share one centroid and a linear gradient across the row cancels. At ratio 1 the row reads Q3, Q2, Q2, Q3, which is ABBA with Q3 outside. ABBA was chosen over ABAB because ABAB leaves the two centroids one pitch apart, and a gradient in base-emitter voltage or sheet resistance along the row then shows up directly as ratio error. At ratio 2 with one unit of Q2 the row reads Q3, Q2, Q3. A row can only be mirrored when at most one of the two unit counts is odd, so ratio 3 with one unit of Q2 is drawn but shares no centroid.

The resistor row lies below the HBT row at the same pitch. Each HBT unit has the same count of rppd units directly beneath it, two for the default sizes, and the row ends in an rppd dummy at each end, shorted on Metal2 to the ground bus. R2 is the parallel of all Q2's units and R3 the parallel of all Q3's, so R3 is R2 over the ratio by construction, and the emitter drops of the two devices match. The unit is a straight rppd of `resistor_width`, 2 um by default, with b = 0. `HbtMirror` picks the least count under each HBT unit that fits in its pitch and gives a unit of at least the kit's 0.5 um length, sets the length from `wesmi.pcell.rppd_ohms` on the 5 nm grid, and checks that the result lies within 2 % of the asked degeneration. For both cells this is two units of 2 um by 0.655 um, 119.9 ohm each, which gives R2 = 29.97 ohm at ratio 1.

The wiring of every unit column is the same whatever device it belongs to.

* Each collector rises on Metal2 to a Metal3 track above the row, Q2's to `in` and Q3's to `out`, through four Via1 cuts on its bar.
* Each base drops on Metal2 to one Metal2 base track below the row. Metal5 straps at both ends of the active row join that track to the `in` track.
* Each emitter plate goes down through 4 by 2 arrays of Via2 and Via3 to a Metal4 strap, which ends on a Metal3 bar over that unit's own rppd units.
* Each rppd top rises on Metal2 to that bar, and each rppd bottom drops through Via1 to a ground bus of Metal2 and Metal3, each 1.44 um wide.
* A Metal3 strap through each dummy column ties the dummy and the ground bus together, and serves as the ground strap that `enclose` ties to the ring.

An earlier drawing joined the emitters of each device on one Metal3 track. Magic lumps all the wires that touch an npn13G2 into one node, so the extracted wiring from that node to the rppd units was about the same for Q2 and Q3 rather than scaled by the ratio. With `parasitics = "rc"` that drawing read -0.46 % at ratio 1 and -4.40 % at ratio 2 in `signoff sim signoff/primitives.toml mirror_dc --corner tt` on 22 December 2026. Separate emitter nodes make every extracted column alike, and the ratio-2 figure moved to +0.17 %.

The via arrays follow the kit's 0.4 mA per via at 105 C. Each HBT unit carries 0.75 mA, about 0.19 mA in each collector cut and 0.09 mA in each emitter cut, and each rppd unit carries 0.375 mA through four cuts at either end.

Inside a guard ring, the ring encloses both rows. `draw` returns the HBT row's Activ extent grown down over the resistor row and its ground bus, so `enclose` puts the ring 1 um from the HBT Activ on the top and the sides and 1 um below the ground bus. The ringed cell's substrate is `gnd`, which also takes the third terminal of every rppd.

.. list-table:: Ports of `hbt_mirror`
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - `in`
     - Metal3
     - Input current, into the collectors and bases of Q2 and the bases of Q3
   * - `out`
     - Metal3
     - Mirrored current, the collectors of Q3
   * - `gnd`
     - Metal3, or the ring's Metal1
     - Ground bus of the rppd units and the dummies, labelled on the bus when standalone and on the ring inside a guard ring
   * - `sub`
     - pSD
     - Substrate of every npn13G2 and rppd, labelled on the first dummy's PCell ring, standalone only

.. list-table:: Sizes of `HbtMirror`
   :header-rows: 1

   * - Argument
     - Default
     - Meaning
   * - `ratio`
     - 1
     - Q3's unit count over Q2's, a whole number of 1 or more
   * - `degeneration`
     - 30.0
     - R2 in ohm. R3 is R2 over the ratio.
   * - `units`
     - 2
     - Q2's unit count
   * - `nx`
     - 2
     - Emitter count of every npn13G2 unit, 1 to 10
   * - `resistor_width`
     - 2.0
     - Width of each rppd unit in um, 0.5 to 50

The sizes are refused with a message when the ratio or the unit count is not a whole number of 1 or more, when the degeneration is not a positive number, and when no count of rppd units that fits under an HBT unit can make it. With the default pitch that range is 24.95 ohm to about 32 kohm at two units of Q2. Units of Nx = 1 leave room for only one 2 um rppd under each HBT unit, so they cannot make 30 ohm.

Cells and results
~~~~~~~~~~~~~~~~~

The figures below come from `make layouts && signoff run signoff/primitives.toml` on 22 December 2026, which ended in SIGNOFF PASS. Both cells run with `parasitics = "rc"`.

.. list-table:: Mirror cells of `signoff/primitives.toml`
   :header-rows: 1

   * - Cell
     - Sizes
     - DRC, LVS, extraction
     - Area (um2)
     - Wiring capacitance (fF)
   * - `hbt_mirror`
     - ratio 1, 30 ohm, two units of Q2, 0.5 um ring at 1 um
     - pass, 16 devices and 3 ports, 128 wiring resistors
     - 743.6
     - 28.3
   * - `hbt_mirror_ratio2`
     - ratio 2, 60 ohm, one unit of Q2, 0.5 um ring at 1 um
     - pass, 13 devices and 3 ports, 110 wiring resistors
     - 628.6
     - 21.9

The ratio-2 cell keeps 0.75 mA in every unit and 60 ohm under every unit, as in the default cell. Its R3 is then 30 ohm at 1.5 mA, the values of the mixer's output branch.

Ratio bench
~~~~~~~~~~~

The `mirror_dc` deck feeds each extracted mirror 0.75 mA for each unit of Q2, which is 1.5 mA into `hbt_mirror` and 0.75 mA into `hbt_mirror_ratio2`. It holds `out` at 1.0 V, near the level that Q4's emitter sets on Q3's collector in the mixer, and prints the out current over the ratio times the in current, minus one, in percent. Both base currents are drawn from `in`, so they are part of the figure. The rows `mirror_ratio_error` and `mirror_ratio2_error` hold it within plus or minus 3 % at every corner, a limit set here and not in the specification. The mirror has no supply, so the corners' supply voltages do not enter.

Hand estimate of the ratio error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This estimate sets the limit of the `mirror_dc` rows and was written before the bench was run at any corner.

The base currents of Q2 and Q3 both come out of the `in` current, so a mirror of ratio M delivers M / (1 + (1 + M) / beta) times its input, an error of about -(1 + M) / beta. An op of one npn13G2 unit of Nx = 2 at 0.75 mA, with its collector on its base, gives beta as follows on the kit's HBT models.

.. list-table:: Base-current error from beta
   :header-rows: 1

   * - Corner
     - beta
     - Ratio 1, -2 / beta
     - Ratio 2, -3 / beta
   * - tt, 27 C
     - 755
     - -0.26 %
     - -0.40 %
   * - slow, wcs at 85 C
     - 298
     - -0.67 %
     - -1.01 %
   * - fast, bcs at -40 C
     - 2640
     - -0.08 %
     - -0.11 %
   * - cold, wcs at -40 C
     - 804
     - -0.25 %
     - -0.37 %

The kit's model heats each device on its own thermal resistance, 6.1 K/mW for a unit of Nx = 2. Q2's collector sits one base-emitter drop above its emitter, about 0.83 V, while `out` holds Q3's collector about 0.95 V above its emitter. Each Q3 unit therefore dissipates about 0.09 mW more than a Q2 unit and runs about 0.55 K hotter, which lowers its base-emitter voltage by about 0.8 mV. Each unit's loop resistance is its 35 ohm of re, the model's 14 ohm of emitter resistance and 60 ohm of rppd, which carry 82 mV at 0.75 mA, so Q3 runs about 1 % high. The Early effect adds 0.12 V over the model's 189 V, cut to about 0.02 % by the degeneration.

The sum lies between +0.8 % at tt and 0 % for ratio 2 at the slow corner. The rows allow plus or minus 3 %, which is what a designer of the input stage would ask at every corner, and they leave about 2 % for the wiring and for what the estimate misses.

.. list-table:: Ratio error of `mirror_dc`, limit plus or minus 3 %
   :header-rows: 1

   * - Cell
     - tt
     - slow
     - fast
     - cold
   * - `hbt_mirror`
     - +0.37 %
     - +0.04 %
     - +0.42 %
     - +0.07 %
   * - `hbt_mirror_ratio2`
     - +0.17 %
     - -0.36 %
     - +0.31 %
     - -0.13 %

The corner figures come from `signoff sim signoff/primitives.toml mirror_dc --corner NAME` on 22 December 2026, on the layouts of the sign-off run above. With `--schematic` the tt figures are +0.33 % and +0.20 %. With the cells extracted as `parasitics = "c"` they were the same as on the schematic, so the wiring resistance moves them by about 0.04 %.

Hand check at tt
~~~~~~~~~~~~~~~~

An op of the schematic deck at tt shows 0.99 uA of base current in each unit, a beta of 754, and each Q2 unit at 3.80 K and each Q3 unit at 4.38 K above ambient. The temperature step of 0.58 K is the 0.55 K of the estimate. Four base currents come out of 1.5 mA, which leaves 0.7480 mA for each Q2 unit, 0.26 % short. Each Q3 unit carries 0.7525 mA, 0.60 % above Q2's, which is what a base-emitter voltage 0.49 mV lower gives across the loop's 82 mV. The two give (1 + 0.0060) (1 - 0.0026) - 1 = +0.34 %, against +0.33 % from the bench on the schematic. The estimate's +0.8 % assumed 1.5 mV/K for the base-emitter voltage, where the model's step implies about 0.85 mV/K at this current and degeneration.

What is not checked here
~~~~~~~~~~~~~~~~~~~~~~~~

Mismatch is not simulated, so the figures above are systematic errors only. In the extracted netlist each unit's emitter net carries about 8 ohm of wiring and via resistance between the npn13G2's terminal and its two rppd units, and the two extracted forms of that net, one for Q2's columns and one for Q3's, agree within 0.01 ohm. `signoff` notes that Magic extracts no resistance in the wires that touch an npn13G2, so part of the Via2 and Via3 arrays on each emitter plate, roughly 3 ohm by the kit's 9 ohm per cut, may be missing from that figure. They are alike in every column, so they would move the degeneration and not the ratio.

Electromigration is not checked by any tool. The ground bus carries the whole mirror current, 3 mA at ratio 1. The Metal1 tabs that `enclose` draws to the ring carry two cuts of each via, about 0.8 mA each, so the mixer must take the mirror's ground current from the ground straps or the bus rather than through the ring alone. The heating of one unit by its neighbours is not in the kit's model.

No standalone mirror is a cell of `signoff/primitives.toml`. `tests/test_hbt_mirror.py` builds one and checks its four labels, and a standalone mirror at ratio 1 and one at ratio 3 passed DRC, LVS and extraction once in a scratch configuration on 22 December 2026.
