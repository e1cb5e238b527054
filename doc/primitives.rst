Layout primitives
=================

This page describes the six primitives of wesmi and the cells that `signoff/primitives.toml` builds from them. Each primitive is one Python file in `wesmi/primitives/`. It takes its sizes as arguments, draws its layout through Magic, and writes its schematic netlist from the intended connectivity, so that LVS compares two independent descriptions.

The devices are the kit's own npn13G2, rppd and cmim PCells from the SG13_dev library. `wesmi.pcell` exports each variant to GDS with `klayout -zz`, and `wesmi.magic` reads it into Magic after `gds readonly true`, so the PCell's layers reach the output unchanged. Magic draws only the wiring, the guard ring, the shields and the port labels.

.. list-table:: Primitives
   :header-rows: 1

   * - Primitive
     - File
     - Use in the mixer
     - Cells
   * - Common-centroid HBT quad
     - `hbt_quad.py`
     - Q5 to Q8
     - `hbt_quad`, `hbt_quad_nx1`, `hbt_quad_ring`, `hbt_quad_ring_least`
   * - Substrate guard ring
     - `guard_ring.py`
     - Around every HBT group
     - `guard_ring`, `guard_ring_wide`, `guard_ring_odd`, and every ringed cell
   * - Emitter-degenerated HBT mirror
     - `hbt_mirror.py`
     - Q2 and Q3 with R2 and R3
     - `hbt_mirror`, `hbt_mirror_ratio2`, and six cells of sizes from the sweep
   * - rppd array with end dummies
     - `rppd_array.py`
     - R1 to R4, the loads and the bias resistors
     - `rppd_array`, `rppd_array_30`
   * - cap_cmim unit array
     - `cmim_array.py`
     - RF and LO coupling, bias decoupling
     - `cmim_array`, `cmim_array_decap`
   * - Shielded differential LO route
     - `lo_route.py`
     - From the LO ports to the quad
     - `lo_route`, `lo_route_long`

HBT quad
--------

The quad holds the switching devices Q5 to Q8 of the micromixer. Q5 and Q6 form the pair on `tail_a`, and Q7 and Q8 the pair on `tail_b`. Each device is two npn13G2 units, one in each row.

.. image:: images/hbt_quad.png

The rows read ABBA over BAAB, where A is a device driven from `lo_p` (Q5 and Q8) and B one driven from `lo_n` (Q6 and Q7). Each pair then occupies a 2 by 2 block with its two devices on the diagonals, so both devices of a pair share one centroid, and the `lo_p` and `lo_n` groups, like the `out_p` and `out_n` groups, share the centre of the array. A dummy unit closes each end of each row, with its collector, base and emitter tied to `gnd`.

Neighbouring units share their PCell ptap rings, and the lower row is mirrored so that both rows turn their bases towards the middle. The wiring is layered as follows.

* Each collector rises on Metal2 to a Metal3 track in the channel outside its row.
* Each emitter rises on Metal3 to a Metal4 track in the same channel, nearer the row.
* Each base drops on Metal2 to one of the two Metal3 LO tracks between the rows. The base straps of the two rows are offset by 0.5 um either side of the unit's centre, so that they pass each other.
* Metal5 straps join the outer and the lower channel for `out_p`, `out_n`, `tail_a` and `tail_b`.
* One Metal3 strip runs through each dummy column and joins the `gnd` tracks of both channels.

The lower channel takes each pair of tracks in the opposite order to the upper one. Both sides of every pair therefore see the same neighbours and the same strap lengths, and their extracted wiring capacitance agrees to about 0.01 %. The fault entry `quad_channel_order` puts the lower channel back in the upper order, which leaves the connectivity correct and moves the `out` balance to 15 %.

The via arrays follow the kit's electromigration limit of 0.4 mA per via at 105 C, from the process specification's table of maximum current densities. In the mixer each tail carries 1.5 mA, so an on unit carries up to 0.75 mA. Each collector bar therefore takes four Via1 cuts, about 0.19 mA each at the peak, and every crossing of a collector, emitter or Metal5 strap with its track takes a 2 by 2 array. The straps and tracks are 0.72 um wide, which allows 1.44 mA on Metal2 to Metal5 at 2 mA per um. The kit's PCell carries the current from the emitter fingers to its own Metal2 plate.

.. list-table:: Ports of `hbt_quad`
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - `out_p`, `out_n`
     - Metal3
     - Collectors. `out_p` collects Q5 and Q7, and `out_n` collects Q6 and Q8.
   * - `lo_p`, `lo_n`
     - Metal3
     - Bases. `lo_p` drives Q5 and Q8, and `lo_n` drives Q6 and Q7.
   * - `tail_a`, `tail_b`
     - Metal4
     - Emitters of the Q5 and Q6 pair and of the Q7 and Q8 pair
   * - `gnd`
     - Metal3
     - Dummy ties
   * - `sub`
     - pSD
     - Substrate, labelled on the PCell ptap ring of the first dummy, which has no contact of its own

The size argument `nx` sets the emitter count of every unit, from 1 to 10 as the kit's model allows. `hbt_quad` uses units of Nx = 2, so each device has four emitters, and `hbt_quad_nx1` uses units of Nx = 1.

Guard ring
----------

The guard ring is a closed Activ and pSD ring with contacts along its whole length and Metal1 over all of it, labelled `gnd`. `wesmi.primitives.guard_ring.enclose` draws it around a drawn group at a set spacing from the group's outermost Activ, and ties the group's `gnd` straps to the ring through Metal1 tabs outside its top and bottom sides. Each tab takes 2 by 2 cuts of Via1 and Via2, so a group with two straps can return 6.4 mA through its four tabs at the kit's 0.4 mA per via. The mirror returns 3 mA.

.. image:: images/hbt_quad_ring.png

Inside a ring the group's substrate is `gnd`, so the ringed cell has no `sub` port. At the default spacing of 1 um from the PCell Activ, the ring lies 0.8 um outside the PCell's own pSD, as the plan asks of a guard ring.

The least spacing is 0.54 um, and `enclose` refuses anything closer. The npn13G2 PCell's pSD reaches 0.2 um past its Activ, Magic draws the ring's pSD 0.03 um past the ring's Activ, and the two must keep the kit's pSD space of 0.31 um (pSD.b). The table gives the spacings that were built around a unit of Nx = 1 and a quad of Nx = 2 on 22 December 2026, each run through the kit's DRC deck (`run_drc.py --no_density`) and the layout check. Below 0.435 um Magic fills the gap between the two pSD shapes, so DRC passes, but the ring then lies in a device's own pSD and does not count as a guard ring.

.. list-table:: Ring spacings tried, 0.5 um ring
   :header-rows: 1

   * - Spacing
     - Kit DRC
     - Layout check
   * - 0.22, 0.25, 0.35 and 0.43 um
     - pass
     - fail, the ring lies in a device's own pSD
   * - 0.435, 0.44, 0.5 and 0.535 um
     - fail, pSD.b
     - pass
   * - 0.54 and 0.6 um
     - pass
     - pass

`wesmi.layout_check` holds every ringed cell to this shape, and the page `doc/layout_check.rst` describes it. The ring takes any width on the 5 nm grid from 0.3 um up. It refuses a narrower width, which has no room for a contact with its 0.07 um Activ enclosure, and a width or spacing off the grid.

.. image:: images/guard_ring.png

The `guard_ring` cells hold the ring around a single npn13G2, drawn by `wesmi/primitives/hbt_unit.py`, because `signoff` refuses to run LVS on a schematic that holds no device. `guard_ring` is a 0.5 um ring at 1 um from a unit of Nx = 1, `guard_ring_wide` a 1 um ring at 2 um from a unit of Nx = 4, and `guard_ring_odd` a 0.445 um ring at 0.85 um from a unit of Nx = 6. A width that is an odd multiple of 5 nm once put the `gnd` label off the grid, and `guard_ring_odd` keeps that case built. `hbt_quad_ring_least` rings the quad at the least spacing. The `guard_ring` cells' ports are `c`, `b`, `e` and `gnd`.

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
* Each rppd top rises on Metal2 to that bar, and each rppd bottom drops through Via1 to a ground bus of Metal2 and Metal3, each 1.44 um wide. The Metal3 bus also covers the Via2 arrays of the end resistors. With a single rppd unit of 2 um or wider under each HBT unit, the end resistor sits under the dummy's strap and its four cuts are wider than the strap, and the mirror then failed the Metal3 end-cap enclosure of Via2 (M3.c1).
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
     - Width of each rppd unit in um, from 0.5 to 1.85 Nx + 2.95, which is 4.8 at Nx = 1, 6.65 at Nx = 2, 10.35 at Nx = 4 and 21.45 at Nx = 10

The sizes are refused with a message that names the key when the ratio or the unit count is not a whole number of 1 or more, when the degeneration is not a positive number, and when no count of rppd units that fits under an HBT unit can make it. With the default pitch that range is 24.95 ohm to about 32 kohm at two units of Q2. Units of Nx = 1 leave room for only one 2 um rppd under each HBT unit, so they cannot make 30 ohm.

A resistor wider than one unit's pitch allows is refused under `resistor_width`, and the message gives the widest width for that Nx. One rppd unit under each HBT unit needs its width, its outline of 0.2 um on each side and the 0.6 um gap to its neighbour, so the widest is the pitch less 1.0 um. The pitch is 5.8 um at Nx = 1 and grows by 1.85 um for each further emitter. A mirror at the widest width for Nx = 1, 2 and 4, one unit of Q2 at ratio 1 with 1151.38 ohm in a 0.695 um ring at 1.01 um, passed DRC, LVS and extraction in a scratch configuration (`signoff run --only drc,lvs,pex`, 22 December 2026).

Cells
~~~~~

The figures below come from the sign-off run named in the section Cells and results. Both cells run with `parasitics = "rc"`.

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
     - +0.39 %
     - +0.05 %
     - +0.44 %
     - +0.08 %
   * - `hbt_mirror_ratio2`
     - +0.18 %
     - -0.35 %
     - +0.32 %
     - -0.12 %

The corner figures come from `signoff sim signoff/primitives.toml mirror_dc --corner NAME` on 22 December 2026, after the guard ring's tabs took 2 by 2 cuts. With `--schematic` the tt figures are +0.33 % and +0.20 %. With the cells extracted as `parasitics = "c"` they were the same as on the schematic in an earlier run, so the wiring resistance moves them by about 0.06 % at ratio 1 and 0.02 % at ratio 2.

Hand check at tt
~~~~~~~~~~~~~~~~

An op of the schematic deck at tt shows 0.99 uA of base current in each unit, a beta of 754, and each Q2 unit at 3.80 K and each Q3 unit at 4.38 K above ambient. The temperature step of 0.58 K is the 0.55 K of the estimate. Four base currents come out of 1.5 mA, which leaves 0.7480 mA for each Q2 unit, 0.26 % short. Each Q3 unit carries 0.7525 mA, 0.60 % above Q2's, which is what a base-emitter voltage 0.49 mV lower gives across the loop's 82 mV. The two give (1 + 0.0060) (1 - 0.0026) - 1 = +0.34 %, against +0.33 % from the bench on the schematic. The estimate's +0.8 % assumed 1.5 mV/K for the base-emitter voltage, where the model's step implies about 0.85 mV/K at this current and degeneration.

Not checked
~~~~~~~~~~~

Mismatch is not simulated, so the figures above are systematic errors only. In the extracted netlist each unit's emitter net carries about 8 ohm of wiring and via resistance between the npn13G2's terminal and its two rppd units, and the two extracted forms of that net, one for Q2's columns and one for Q3's, agree within 0.01 ohm. `signoff` notes that Magic extracts no resistance in the wires that touch an npn13G2, so part of the Via2 and Via3 arrays on each emitter plate, roughly 3 ohm by the kit's 9 ohm per cut, may be missing from that figure. They are alike in every column, so they would move the degeneration and not the ratio.

Electromigration is not checked by any tool. The ground bus carries the whole mirror current, 3 mA at ratio 1. The four Metal1 tabs that `enclose` draws to the ring take 2 by 2 cuts of each via, 1.6 mA each, so the ring can return that current. The mixer should still take the mirror's ground current from the ground straps or the bus, so that it does not flow round the ring. The heating of one unit by its neighbours is not in the kit's model.

No standalone mirror is a cell of `signoff/primitives.toml`. `tests/test_hbt_mirror.py` builds one and checks its four labels, and a standalone mirror at ratio 1 and one at ratio 3 passed DRC, LVS and extraction once in a scratch configuration on 22 December 2026.

rppd resistor array
-------------------

The rppd array builds a resistor from identical straight rppd units. You choose the unit's width and length, the number of units in series in each string and the number of strings in parallel, and the array's nominal value is series over parallel times the value of one unit. The mixer uses it for R1 to R4 (about 30 ohm at 1.5 mA), for the two 200 ohm IF loads and for the LO bias resistors of a few kOhm. The class is `RppdArray` in `wesmi/primitives/rppd_array.py`, and its property `ohms` gives the nominal value at tt from `wesmi.pcell.rppd_ohms`. The netlist's title comment prints the same figure.

.. image:: images/rppd_array.png

Design
~~~~~~

The units are the kit's rppd PCell with `b = 0`, placed in one row with their bodies 0.82 um apart. That is the closest spacing at which the SalBlock of neighbouring units keeps its 0.42 um space. Closer units would have to merge their SalBlock, and the pSD and EXTBlock of their heads would then sit 0.04 um apart, under the 0.31 um rules. One dummy unit closes each end of the row by default, and both its heads are tied to `gnd`.

The row is built from blocks of two series positions. In each block the strings run forward and then back, so two strings read ABBA and three read ABCCBA. With an even series count, every string then has its centroid at the centre of the row, and a linear gradient of sheet resistance along the row moves every string by the same amount, so the strings share the current equally. With an odd series count, the last unit of every string stands in a final block in forward order. The strings' centroids are then 1/series of a unit pitch apart. A single string, or strings of one unit each, have no order to choose. The default 200 ohm load reads D A B B A D, where A and B are the two strings and D the dummies.

The same order lets every signal net run on Metal1 alone. Series units are joined in metal, since wesmi uses no bent PCell. Each link joins two heads on the same side of the row, and on each side the links and port bars nest inside one another without crossing. Each net has a bar at its nesting level outward from the heads, and pad-wide Metal1 stubs join the heads to their bar. No via lies on the path from `a` to `b`. Magic extracts 9 ohm for each Via1 cut, so even two cuts at each head of a 240 ohm unit would add about 3.8 % to the 30 ohm array. The dummies of each end meet a Metal1 strip outside the row, and a Metal2 bus above the upper bars joins the two strips through two Via1 cuts at each end. The drawing code refuses an order in which two nets would cross.

The rppd third terminal is the substrate. A standalone array has no substrate tie, so the netlist names that terminal `sub` inside the subcircuit and leaves it off the port list, and the extraction reports it as `untied_substrate`. The array does not take a guard ring, and `draw` refuses to be drawn inside one.

.. list-table:: Ports of `rppd_array`
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - `a`
     - Metal1
     - First terminal, on the bar below the first block's heads
   * - `b`
     - Metal1
     - Second terminal, below the last block for an even series count and above it for an odd one
   * - `gnd`
     - Metal2
     - Dummy ties, on the bus above the row

Sizes
~~~~~

.. list-table:: Arguments of `RppdArray`
   :header-rows: 1

   * - Argument
     - Meaning
     - Range
   * - `w`, `l`
     - Width and length of one unit's body in um
     - 0.5 to 50 um and 0.5 to 500 um, on the 5 nm grid
   * - `series`
     - Units in each string
     - 1 or more
   * - `parallel`
     - Strings between `a` and `b`
     - 1 or more
   * - `dummies`
     - Dummy units at each end
     - 1 or more

A count of zero, a count that is not a whole number and a length that is off the grid or outside its range are refused before anything is drawn.

The bars are sized for 1.5 mA, the largest current that the mixer puts through an array, at the kit's 1 mA per um of Metal1 at 105 C. The port bars are 2 um wide. A link carries one string's share and is 1 um wide, or wider where 1.5 mA over the string count needs it. The stubs are as wide as the PCell's Metal1 pad, 0.04 um narrower than the unit. The kit rates rppd at 1.2 mA per um of width, the `Imax` of its PCell, so a 2 um unit carries up to 2.4 mA. The kit also allows 0.3 mA for each head contact, and counts six contacts across a 2 um head, which allows 1.8 mA, although the PCell's `Imax` takes only the width limit. The property `rated_ma` gives the smallest of these limits, contacts included, for the whole array. It is 2.0 mA for both cells below, where the port bars set it, and 0.3 mA for a single string of 0.5 um units, where the one contact of each head sets it.

Cells
~~~~~

`rppd_array` is the 200 ohm IF load and `rppd_array_30` the 30 ohm emitter resistor. Both are extracted with `parasitics = "rc"` so that the wiring's resistance reaches the bench. The figures below come from the sign-off run named in the section Cells and results.

.. list-table:: rppd cells of `signoff/primitives.toml`
   :header-rows: 1

   * - Cell
     - Units
     - Nominal (ohm)
     - DRC, LVS, extraction
     - Area (um2)
     - Wiring capacitance (fF)
   * - `rppd_array`
     - 2 series by 2 parallel, 2 by 1.275 um, one dummy at each end
     - 200.25
     - pass, 6 devices and 3 ports, 12 wiring resistors
     - 143.8
     - 12.3
   * - `rppd_array_30`
     - 1 series by 8 parallel, 2 by 1.58 um, one dummy at each end
     - 29.97
     - pass, 10 devices and 3 ports, 34 wiring resistors
     - 229.5
     - 19.6

Wiring share
~~~~~~~~~~~~

The deck `benches/rppd_dc.sp` forces 1.5 mA through each extracted array and prints its resistance. The deck knows the corner only through the models, so it runs a bare kit rppd unit of the same size beside each array at one string's current, and takes that unit's resistance times series over parallel as the nominal. The wiring share is the array's resistance over that nominal, minus one. The limits are the project's own, set before the corners were run from the hand estimate below. They are 1 % for the load, twice its estimate of 0.5 %, and 2 % for the 30 ohm array, which is what the input stage can spare against its estimate of 0.9 %.

.. list-table:: `rppd_dc` in the run above
   :header-rows: 1

   * - Corner
     - Load (ohm)
     - Load nominal (ohm)
     - Load wiring share
     - 30 ohm array (ohm)
     - Its nominal (ohm)
     - Its wiring share
   * - tt
     - 200.65
     - 199.76
     - 0.44 %
     - 30.18
     - 29.90
     - 0.93 %
   * - slow
     - 217.48
     - 216.34
     - 0.53 %
     - 32.83
     - 32.52
     - 0.95 %
   * - fast
     - 184.69
     - 184.09
     - 0.33 %
     - 27.65
     - 27.40
     - 0.89 %
   * - cold
     - 217.33
     - 216.73
     - 0.28 %
     - 32.70
     - 32.46
     - 0.75 %

The nominal at tt is 199.76 ohm for the load, 0.25 % below the 200.25 ohm of `rppd_ohms` and of the PCell's label. The kit's model gives this lower figure for a bare unit at any current, which agrees with its 6 nm width offset being applied twice, once in the subcircuit's `weff` and again as the model's `xw`. The bench compares like with like, so the share is not moved by it.

Hand check at tt
~~~~~~~~~~~~~~~~

Magic extracts 2.51 ohm from each head of a 2 um unit to its Metal1, which matches its 15 ohm poly contact shared among six contact squares. The extracted units run with `postsim=1`, which takes 4.5 ohm um over the width, 2.25 ohm, off each head of the model. Each unit therefore gains about 0.52 ohm over the bare unit. Metal1 is 0.110 ohm per square in Magic's typical table.

In the load, string A joins units at the two ends of the row through the outer link, a 1 um bar three pitches (8.46 um) long with two 1.4 um stubs, about 1.09 ohm. String B joins its two middle units through the inner link, 2.82 um of the same bar, about 0.31 ohm. With the bench's 199.76 ohm unit, string A is 401.65 ohm and string B 400.87 ohm, 200.63 ohm in parallel. Each 2 um port bar feeds its two heads 1.41 um either side of its label and adds 0.04 ohm, which gives 200.71 ohm against the bench's 200.65 ohm.

In the 30 ohm array each unit is 239.18 ohm at tt plus its 0.52 ohm of heads, 29.96 ohm for eight in parallel. Each port bar is 21.7 um long and feeds four heads on either side of its label, which averages to 0.107 ohm, so both bars add 0.21 ohm. The hand figure is 30.18 ohm, as the bench reads.

Not checked
~~~~~~~~~~~

LVS merges series and parallel units and does not compare resistor bodies, so it proves the array's terminals but neither the order of the units nor their value. The order and the joins are checked by `tests/test_rppd_array.py`, which rebuilds the array from the Metal1 of the built GDS and compares its value in units with series over parallel, and the value at each corner by the bench. The extracted wiring has the same resistance at every corner and no temperature coefficient, so the metal's part of the share at 85 C is understated. Mismatch is not simulated, and electromigration is checked by no tool, so the bar widths rest on the drawing code and on the tests.

Only the two cells above are signed off. Arrays of 3 by 2, 4 by 2 with two dummies at each end, 3 by 3, 1 by 1 and 5 by 1 with three dummies, in units of 0.5 and 1 um, passed DRC and LVS in a run of `signoff run signoff/primitives.toml --only drc,lvs` on 22 December 2026 with the sizing file and configuration edited, and were then removed. The LO bias resistors and the 13 kOhm bias resistor will be cells of their own when the mixer sizes them.

cap_cmim unit array
-------------------

The array holds the coupling and decoupling capacitors of the micromixer. It is a grid of identical cap_cmim units, so its value is a whole number of units, and every unit is the kit's own cmim PCell from the SG13_dev library. `wesmi/primitives/cmim_array.py` draws it as class `CmimArray`, and you size it with the unit's `w` and `l` in um, the unit count `units` and the column count `columns`.

.. image:: images/cmim_array.png

Design
~~~~~~

The units sit in rows of `columns`, and `units` must fill every row. Each unit's TopMetal1 plate is its top plate, the model's PLUS terminal, and its Metal5 plate is the bottom plate, MINUS. Because TopMetal1 is the top plate itself, no TopMetal1 wiring may cross another unit's MIM. The top plates are therefore joined only to their neighbours, by 2 um TopMetal1 straps across the gaps between the units, in every row and every column. The bottom plates are joined by one Metal5 sheet under the whole array, which keeps the kit's 0.6 um Metal5 enclosure of the MIM (Mim.c) at the outer edge.

The gap between the MIMs is 1.2 um, twice the enclosure, unless the plates need more. The PCell's TopMetal1 plate does not always sit inside its MIM. At 10 um a side it overhangs the MIM by 0.04 um on every side, so the drawing code widens the gap to 1.72 um there to keep the 1.64 um TopMetal1 space of TM1.b between neighbouring plates. The MIM space of Mim.b (0.6 um) is then met with room to spare.

The netlist lists each unit as its own `cap_cmim` instance, top plate first, with no `m=`, as LVS asks. `CmimArray.capacitance` gives the nominal value at tt and 27 C from the kit's `cmim_core` model in `capacitors_mod.lib`. The model's area term is `cap_carea`, 1.5 fF/um2 at tt in `cornerCAP.lib`, and its sidewall term is 40 aF/um over the unit's perimeter. A unit of 7 by 7 um is therefore 73.5 fF plus 1.12 fF, or 74.62 fF. The PCell reports 74.6 fF for its default of 6.99 um a side, to which it adds a line-width delta of 0.01 um, so the two agree for the same 7 um unit. The wcs and bcs corners scale the area term by 1.1 and 0.9 and leave the sidewall term alone.

.. list-table:: Sizes of `CmimArray`
   :header-rows: 1

   * - Argument
     - Default
     - Range
   * - `w`, `l`
     - 10 um
     - 2.4 to 75 um on the 5 nm grid
   * - `units`
     - 4
     - 1 or more
   * - `columns`
     - 2
     - 1 or more, dividing `units`

The lower limit of 2.4 um keeps two TopVia1 columns in the PCell. Below it the PCell's TopMetal1 plate is 1.26 um wide, under the 1.64 um of TM1.a. The upper limit of 75 um is the kit's largest MIM, 5625 um2 by Mim.g. The class refuses a count that is not a whole number, a count below 1, a column count that does not divide the units, and a side that is garbled, off the grid or out of range.

Ports
~~~~~

.. list-table:: Ports of `cmim_array`
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - `top`
     - TopMetal1
     - Top plates, labelled on the plate of the first unit
   * - `bottom`
     - Metal5
     - Bottom plates, labelled on the bare Metal5 rim left of the first unit

The bottom plate carries most of the array's capacitance to the substrate, so in a coupling path you should connect `bottom` to the side with the lower impedance. Reach `top` on TopMetal1 or through TopVia2, and reach `bottom` through Via4 on the rim outside the MIMs.

Cells
~~~~~

`cmim_array` is the coupling size for the RF and LO inputs, four units of 10 by 10 um in two columns, 606.4 fF nominal. `cmim_array_decap` is the bias decoupling size, nine units of 20 by 20 um in three columns, 5.43 pF nominal.

The figures below come from the sign-off run named in the section Cells and results.

.. list-table:: Results of the cap_cmim arrays
   :header-rows: 1

   * - Cell
     - DRC, LVS, extraction
     - Area (um2)
     - Wiring capacitance (fF)
   * - `cmim_array`
     - pass, 4 devices and 2 ports
     - 525.3
     - 15.1
   * - `cmim_array_decap`
     - pass, 9 devices and 2 ports
     - 4045.0
     - 62.1

In runs of `signoff run signoff/primitives.toml --only drc,lvs,pex -v` on the same day with the sizing file edited, four more arrays also passed all three checks. They were three units of 2.4 by 75 um in one row, six units of 7.5 by 12 um in three rows of two, a single unit of 75 by 75 um, and four units of 2.4 by 2.4 um in two columns.

Bench
~~~~~

The deck `benches/cmim_ac.sp` drives the `top` of each extracted array with a 1 V AC source, holds `bottom` at ground, and reads the capacitance from the imaginary part of the source current at 70 MHz and at 2.4 GHz. The same deck holds one bare kit `cap_cmim` of each unit size, and prints the wiring share, which is the extracted array's capacitance over its units times the bare unit, less one, in percent. It also drives each array at `bottom` with `top` at ground, and at both plates together, and prints the bottom plate's capacitance to the substrate as half of the bottom-driven and both-driven readings less the top-driven one.

The two `[[spec]]` rows on the wiring share are the project's own, with limits set here and not in the specification. The coupling array's limit is 3 % and the decoupling array's 1.5 %, and both rows also ask for a share of at least 0, since a negative share means lost capacitance.

.. list-table:: `cmim_ac` on the extracted arrays, from the run above
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
   * - `cmim_array` at 70 MHz and at 2.4 GHz (fF)
     - 615.27
     - 675.41
     - 555.14
     - 675.12
   * - Bare 10 by 10 um unit (fF)
     - 151.60
     - 166.64
     - 136.57
     - 166.56
   * - `cmim_array` wiring share, limit 0 to 3 %
     - 1.46 %
     - 1.33 %
     - 1.62 %
     - 1.33 %
   * - `cmim_array` bottom plate to substrate (fF)
     - 6.27
     - 6.27
     - 6.27
     - 6.27
   * - `cmim_array_decap` at 70 MHz and at 2.4 GHz (fF)
     - 5455.0
     - 5996.3
     - 4913.9
     - 5993.6
   * - Bare 20 by 20 um unit (fF)
     - 603.20
     - 663.34
     - 543.07
     - 663.05
   * - `cmim_array_decap` wiring share, limit 0 to 1.5 %
     - 0.48 %
     - 0.44 %
     - 0.54 %
     - 0.44 %
   * - `cmim_array_decap` bottom plate to substrate (fF)
     - 35.87
     - 35.87
     - 35.87
     - 35.87

The two frequencies read the same to five figures. The extraction gives the wiring capacitance only, and the kit's 55 mohm series resistor in each unit moves nothing at 2.4 GHz. The share is largest at the fast corner, where the units are 10 % smaller and the wiring is not. The slow and cold columns differ only by the model's temperature coefficient.

Hand check
~~~~~~~~~~

The limits come from a hand estimate made with the capacitance coefficients of the kit's Magic extraction rules, before the corners were run. TopMetal1 over Metal5 is 42.7 aF/um2 with a fringe of 65.9 aF/um from each TopMetal1 edge, TopMetal1 to the substrate has a fringe of 37.4 aF/um, and Metal5 to the substrate is 7.14 aF/um2 and 27.5 aF/um. With `bottom` at ground, the bench sees the top plate's wiring to the bottom plate and to the substrate.

.. list-table:: Hand estimate of the wiring that the bench sees, upper bounds
   :header-rows: 1

   * - Part
     - `cmim_array` (fF)
     - `cmim_array_decap` (fF)
   * - TopMetal1 over bare Metal5, straps and plate overhang
     - 0.86
     - 1.23
   * - Fringe of the TopMetal1 edges onto Metal5, all of it counted
     - 10.43
     - 43.55
   * - Fringe of the outer plate edges to the substrate
     - 3.01
     - 8.48
   * - Sum
     - 14.31
     - 53.25
   * - Share at tt
     - 2.36 %
     - 0.98 %
   * - Share at the fast corner
     - 2.62 %
     - 1.09 %

The extraction finds 5.68 fF from the top plate to the bottom plate and 3.19 fF from the top plate to the substrate in `cmim_array`, 8.87 fF in all, which lies below the bound, since the bound counts every fringe in full. The tt reading of the bench is then the nominal 4 times 151.6 fF, or 606.4 fF, plus 8.87 fF, which is 615.27 fF, as the deck prints. For `cmim_array_decap` the nominal 5428.8 fF plus the extracted 15.38 fF and 10.84 fF gives 5455.02 fF, also as printed.

The bottom plate's capacitance to the substrate is the Metal5 sheet's. The coupling array's sheet is 22.92 um square, so 525.3 um2 at 7.14 aF/um2 and 91.7 um of edge at 27.5 aF/um give 6.27 fF, which is 1.0 % of the array. The decoupling array's 63.6 um sheet gives 35.87 fF, or 0.7 %. Both agree with the bench and with the extracted netlist to the last figure printed.

Not checked
~~~~~~~~~~~

The cells are extracted with capacitance only, so the resistance of the plates and straps, the array's self-resonance and its Q at 2.4 GHz are not simulated, and the kit's cap_rfcmim model is not used. The bottom plate's capacitance to the substrate is printed and gates nothing. Mismatch between units is not simulated. Density rules are not run on these cells, so the tile that holds them must bring its own fill. Neither the voltage across the MIM nor the current in the straps is checked by any tool here. `tests/test_cmim_array.py` checks the nominal values by hand, the netlist, the refused arguments, and the unit count, the joined plates, the enclosures and the labels in the built GDS.

Shielded LO route
-----------------

The LO route carries `lo_p` and `lo_n` from the LO ports to the switching quad. It runs as a pair of Metal4 lines with a grounded Metal4 side line on each side and a grounded Metal3 plane under the whole bundle, from the quad's guard ring out to the port end. `wesmi/primitives/lo_route.py` draws it, and the cell builder adds it to a ringed group that has LO inputs.

.. image:: images/lo_route.png

Design
~~~~~~

The pair leaves the quad westward at the height of its LO tracks. At the first bend it turns right, at the next one left, and so on, so the route climbs in a staircase. At each bend the inner line is shorter than the outer one by twice the line pitch, and `lo_p` is the inner line at the first bend of every pair and the outer line at the second. The two lines therefore come out equally long for every even count of bends. An odd count cannot be balanced this way, and `LoRoute` refuses it.

The length is measured along the pair's centre line from the guard ring's outer edge to the port end. It is split into equal straight runs, with the last run taking the few nanometres of remainder. Each run must be at least as long as the shielded bundle is wide, 6.64 um, so that no two corners touch. A route of N bends is therefore at least (N + 1) times 6.64 um long.

.. list-table:: Cross-section of the route
   :header-rows: 1

   * - Feature
     - Layer
     - Size
   * - LO lines
     - Metal4
     - 1.6 um wide, 0.48 um apart, 2.08 um pitch
   * - Side lines on `gnd`
     - Metal4
     - 1.0 um wide, 0.48 um from the outer edge of each line
   * - Plane on `gnd`
     - Metal3
     - 6.64 um wide, under both lines and both side lines
   * - Stitches
     - Via3
     - 2 by 2 cuts at every corner of each side line and at most 4 um apart
   * - Landing on the quad
     - Via3
     - 2 by 6 cuts on each LO track

The side lines and the plane start at the ring's inner edge and end 1 um past the port end. Over the ring's west side, a Metal2 strip and single Via1 and Via2 cuts every 0.42 um tie the plane to the ring's Metal1, so the shield reaches `gnd` through metal and not through the substrate. The cuts leave out the middle of the ring's side, where the ring carries its `gnd` label.

Inside the ring the lines cross the ring and the west dummy column on Metal4, above the dummy's Metal3 gnd strip, and land on the west ends of the quad's Metal3 LO tracks. The lines' inner edges line up with the tracks' inner edges, which are also 0.48 um apart, so no jog is needed. On the way in, both lines pass under the Metal5 strap that joins the two `out_p` channels at the first column. To keep `out_p` and `out_n` alike, the route mirrors the part of its lines inside the ring onto two Metal4 stubs under the `out_n` strap of the last column, tied by Via3 to the east dummy's gnd strip. In a run of `signoff run signoff/primitives.toml --only drc,lvs,pex` on 22 December 2026 without the stubs, `out_p` carried 19.56 fF against 19.20 fF on `out_n`, which is 1.9 % apart.

Both lines see the same neighbours along the whole route. Each has the plane below, a neighbour at 0.48 um on either side, and the same landing, and the bends come in pairs of opposite sense.

Line sizes
~~~~~~~~~~

At 0 dBm into a matched 100 ohm differential load, the LO carries 3.2 mA rms. A 1.6 um line carries that at the kit's limit of 2 mA per um on Metal4, and the 12 Via3 cuts of each landing carry 4.8 mA at 0.4 mA per via. These are the kit's DC limits, which bound the AC case. The quad's own LO tracks are 0.72 um wide, so the route is not the narrowest part of the LO path.

At 0.088 ohm per square, the figure in the kit's ITF file, each line has about 2.8 ohm at 50 um and 8.3 ohm at 150 um. The wavelength at 2.33 GHz in oxide of relative permittivity 4.1 is about 64 mm, so even a 150 um route is 0.24 % of it and acts as a lumped capacitance of about 0.35 fF per um on each side. That is far from a 100 ohm line, which this stack cannot give with the plane 0.54 um below, and at this length it does not need to be one. The 63.7 fF on each side of `lo_route_long` and the 50 ohm on each side of the source put the pole near 50 GHz.

Using the route
~~~~~~~~~~~~~~~

You add the route to a ringed group in the sizing file with the key `lo_route`, a table of the length in um and the count of bends.

::

   [lo_route]
   primitive = "hbt_quad"
   nx = 2
   guard_ring = { spacing = 1.0, ring = 0.5 }
   lo_route = { length = 50.0, bends = 2 }

The builder draws the group with its LO labels left off, encloses it in its ring, and draws the route from the group's LO tracks, which `HbtQuad` keeps in `lo_tracks` as it draws them. The netlist is the ringed group's own, because the route adds wiring and no device. The quad gives LVS the devices that `signoff` needs in a cell. The route is therefore not a primitive of its own in `wesmi.build.GROUPS`.

The builder refuses a `lo_route` key without a `guard_ring`, on a group with no `lo_p` and `lo_n` ports, or with any keys other than `length` and `bends`. `LoRoute` refuses a length that is not a positive number on the 5 nm grid, a route too short for its bends, and a count of bends that is negative, odd or not a whole number.

.. list-table:: Ports of a quad behind its LO route
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - `lo_p`, `lo_n`
     - Metal4
     - LO inputs, labelled on the last 1 um of each line at the port end. The route ends heading west with `lo_p` as the northern line.
   * - `out_p`, `out_n`
     - Metal3
     - Collectors, as in `hbt_quad`
   * - `tail_a`, `tail_b`
     - Metal4
     - Emitters, as in `hbt_quad`
   * - `gnd`
     - Metal1
     - Guard ring, plane, side lines and dummies

Cells
~~~~~

The figures below come from the sign-off run named in the section Cells and results.

.. list-table:: Route cells of `signoff/primitives.toml`
   :header-rows: 1

   * - Cell
     - Route
     - DRC, LVS, extraction
     - Area (um2)
     - Wiring capacitance (fF)
   * - `lo_route`
     - 50 um, 2 bends
     - pass, 12 devices and 7 ports
     - 2531.8
     - 95.0
   * - `lo_route_long`
     - 150 um, 4 bends
     - pass, 12 devices and 7 ports
     - 10330.0
     - 154.6

The benches `lo_route_balance` and `lo_route_long_balance` run `python3 -m wesmi.measure` on the extracted netlist. They print the balance of each pair and, with `--total`, the whole capacitance of each LO net. The spec rows of the project's own hold both balances to 1 %.

.. list-table:: Wiring capacitance of the route cells, balance limit 1 %
   :header-rows: 1

   * - Cell
     - `lo_p` to `lo_n`
     - `out_p` to `out_n`
     - `lo_p`
     - `lo_n`
   * - `lo_route`
     - 0.024 %
     - 0.013 %
     - 28.80 fF
     - 28.80 fF
   * - `lo_route_long`
     - 0.011 %
     - 0.013 %
     - 63.68 fF
     - 63.69 fF

Each LO net of `hbt_quad_ring` carries 8.74 fF in the same run, so the route adds 20.1 fF on each side at 50 um and 54.9 fF at 150 um.

Hand check
~~~~~~~~~~

The difference between the two cells is 100 um of straight and bent route on each line, with the quad, the ring crossing and the landing in common. In the extraction it adds 24.67 fF from `lo_p` to `gnd` and 10.22 fF from `lo_p` to `lo_n`, which is 247 aF per um to ground and 102 aF per um to the other line, 349 aF per um in all.

The kit's ITF file gives Metal3 and Metal4 a thickness t of 0.49 um and leaves h = 0.54 um of oxide of relative permittivity 4.1 between them, so the permittivity is 36.3 aF per um. The gap s to each neighbour is 0.48 um and the line width w is 1.6 um.

.. list-table:: Hand estimate of one line's capacitance
   :header-rows: 1

   * - Term
     - Formula
     - aF per um
   * - Plate to the plane
     - ε w / h
     - 107.6
   * - Edge fringe of an isolated line over a plane, from Sakurai and Tamaru
     - ε (0.15 w / h + 2.80 (t / h)^0.222)
     - 115.6
   * - Sidewalls facing the side line and the other line
     - 2 ε t / s
     - 74.1
   * - Total
     -
     - 297.3

The estimate is 15 % below the extraction. The plate term agrees with Magic's Metal4 to Metal3 rule of 67.2 aF per um2. The difference lies in the lateral terms. Each neighbour sits closer than the plane, so it draws field over the top of the line that an isolated line's fringe leaves out. Magic's sidewall rule for Metal4 gives 102 aF per um to a neighbour at 0.48 um, where the facing sidewalls alone give 37 aF per um. The hand estimate thus reads low where the neighbours are close, and it confirms the plate and the order of the whole.

Shield-cut cases
~~~~~~~~~~~~~~~~

`tests/cases/lo_route_cases.py` makes failing inputs for the layout check from a built route cell. Call `make_case(source_gds, cell, kind, out_gds)` with the kind "side" to cut 5 um of the side line beside `lo_p`, or "below" to cut 5 um of the plane under the pair. You can also run it as a script with the same four arguments. It finds the port labels, follows `lo_p` back along the last straight run, and cuts half way along that run, away from the port end and from the last bend. It also removes the Via3 stitches inside a cut side line, keeps every label of the cell, and refuses a source that has no route.

.. list-table:: Shield-cut cases of `lo_route`
   :header-rows: 1

   * - Kind
     - Cut
     - Where
   * - side
     - 5.0 um2 of Metal4 gnd, the whole side line for 5 um
     - 6.5 um to 11.5 um from the port labels
   * - below
     - 18.4 um2 of Metal3 gnd, the plane under both lines for 5 um
     - 6.5 um to 11.5 um from the port labels

`tests/test_lo_route.py` checks the built cells against the shield rules with klayout.db. It traces nets through metal and vias only, so a shape counts as grounded only if it reaches the `gnd` label in metal. It then requires ground metal on Metal4 at 0.98 to 1 um from the pair's outline along its whole length up to the port end, and ground metal on Metal3 under the pair, under the side lines and 0.5 um past the port end. Both built cells pass, and each cut case fails the rule that its cut breaks by exactly the cut's length and passes the other.

Not checked
~~~~~~~~~~~

`make check-layout` holds both route cells to the shield rules of `wesmi.layout_check`, and `tests/test_layout_check.py` runs the check on both kinds of shield-cut case of both cells, which must fail by 5 um beside and 10 um below. `signoff` extracts capacitance only, so neither the lines' resistance nor any inductance is in the extracted netlist, and the loss of the route at 2.33 GHz has not been simulated. Electromigration is not checked by any tool, so the line width and the via counts rest on the drawing code and the figures above. The route is drawn westward only, with its first turn to the right, which is all that the two cells need.

Layout check
------------

RC extraction cannot see a missing guard ring or LO shield. `wesmi.layout_check` reads each ringed cell's GDS and fails when an npn13G2 lies outside a contacted guard ring tied to `gnd` in metal, or when LO metal outside the quad lacks grounded metal beside and below it. `make check-layout` runs it on every ringed cell, and `.ci/run` runs that target after the build. The page `doc/layout_check.rst` gives its rules, its cases and what it does not see.

Cells and results
-----------------

The figures on this page come from `make layouts && signoff run signoff/primitives.toml` on 22 December 2026, on the sources of this release, which ended in SIGNOFF PASS, unless a figure names another run. `make check-layout` passed every ringed cell in the same build.

.. list-table:: Cells of `signoff/primitives.toml`
   :header-rows: 1

   * - Cell
     - DRC, LVS, extraction
     - Layout check
     - Area (um2)
     - Wiring capacitance (fF)
   * - `hbt_quad`
     - pass, 12 devices and 8 ports
     - bare by design
     - 958.5
     - 69.0
   * - `hbt_quad_nx1`
     - pass, 12 devices and 8 ports
     - bare by design
     - 716.1
     - 54.1
   * - `hbt_quad_ring`
     - pass, 12 devices and 7 ports
     - pass
     - 1012.9
     - 60.9
   * - `guard_ring`
     - pass, 1 device and 4 ports
     - pass
     - 91.4
     - 0.9
   * - `guard_ring_wide`
     - pass, 1 device and 4 ports
     - pass
     - 228.7
     - 2.9
   * - `hbt_mirror`
     - pass, 16 devices and 3 ports
     - pass
     - 743.6
     - 28.3
   * - `hbt_mirror_ratio2`
     - pass, 13 devices and 3 ports
     - pass
     - 628.6
     - 21.9
   * - `rppd_array`
     - pass, 6 devices and 3 ports
     - no HBT or LO
     - 143.7
     - 12.3
   * - `rppd_array_30`
     - pass, 10 devices and 3 ports
     - no HBT or LO
     - 229.5
     - 19.6
   * - `cmim_array`
     - pass, 4 devices and 2 ports
     - no HBT or LO
     - 525.3
     - 15.1
   * - `cmim_array_decap`
     - pass, 9 devices and 2 ports
     - no HBT or LO
     - 4045.0
     - 62.1
   * - `lo_route`
     - pass, 12 devices and 7 ports
     - pass, 100 um of LO line shielded
     - 2531.8
     - 95.0
   * - `lo_route_long`
     - pass, 12 devices and 7 ports
     - pass, 300 um of LO line shielded
     - 10330.0
     - 154.6
   * - `guard_ring_odd`
     - pass, 1 device and 4 ports
     - pass
     - 170.4
     - 4.3
   * - `hbt_quad_ring_least`
     - pass, 12 devices and 7 ports
     - pass
     - 994.1
     - 60.9
   * - `hbt_mirror_60`
     - pass, 12 devices and 3 ports
     - pass
     - 743.6
     - 23.7
   * - `hbt_mirror_nx1`
     - pass, 12 devices and 3 ports
     - pass
     - 612.2
     - 21.0
   * - `hbt_mirror_wide`
     - pass, 12 devices and 3 ports
     - pass
     - 926.6
     - 33.7
   * - `hbt_mirror_nx7`
     - pass, 12 devices and 3 ports
     - pass
     - 4586.7
     - 104.9
   * - `hbt_mirror_nx1_wide`
     - pass, 12 devices and 3 ports
     - pass
     - 876.1
     - 34.5
   * - `hbt_mirror_ratio3`
     - pass, 28 devices and 3 ports
     - pass
     - 1136.6
     - 57.1

The last eight cells hold sizes that a random sweep of the primitives at review found broken: a ring width off the 10 nm grid, mirrors with a single wide rppd unit under each HBT unit, and mirrors of Nx = 1 with wide resistors. The sweep drew the last two at ring spacings of 0.505 and 0.445 um, where they failed pSD.b. The builder now refuses those spacings, so the cells hold the same mirrors at the least spacing of 0.54 um. They are extracted with capacitance only and measured by no bench.

The benches of each primitive are described in its section. The quad's two benches follow.

Quad benches
~~~~~~~~~~~~

The configuration holds two benches of the project's own on the extracted quads, with limits set here and not in the specification. The `quad_dc` deck feeds 1.5 mA into `tail_a` and none into `tail_b`, holds the LO at plus and minus 160 mV per side, the least that the LO buffer is to deliver, and reads the share of the tail current that reaches the off collector. The `quad_*_balance` commands run `python3 -m wesmi.measure` on the extracted netlist and print the difference of the wiring capacitance of each pair of nets over their mean.

.. list-table:: Off fraction of `quad_dc`, the worse LO phase, limit 0.001
   :header-rows: 1

   * - Cell
     - tt
     - slow
     - fast
     - cold
   * - `hbt_quad`
     - 8.7e-6
     - 6.9e-5
     - 2.3e-7
     - 3.1e-7
   * - `hbt_quad_nx1`
     - 1.4e-5
     - 1.1e-4
     - 3.5e-7
     - 6.5e-7
   * - `hbt_quad_ring`
     - 8.7e-6
     - 6.9e-5
     - 2.3e-7
     - 3.1e-7

An ideal pair driven 320 mV apart leaves 1 / (1 + exp(0.32 / VT)) of its current in the off device, which is 4.2e-6 at 27 C and 3.1e-5 at 85 C. The extracted quad reads about twice that, because about 19 mV of the drive is lost across the on device's emitter and base resistance at 1.5 mA. The units of Nx = 1 have twice that resistance and leak about 1.6 times as much again.

.. list-table:: Wiring capacitance balance, limit 1 %
   :header-rows: 1

   * - Cell
     - `out_p` to `out_n`
     - `lo_p` to `lo_n`
     - `tail_a` to `tail_b`
   * - `hbt_quad`
     - 0.013 %
     - 0 %
     - 0 %
   * - `hbt_quad_nx1`
     - 0.018 %
     - 0 %
     - 0 %
   * - `hbt_quad_ring`
     - 0.013 %
     - 0 %
     - 0 %

In `hbt_quad` the extracted wiring capacitance is 18.7 fF on each collector net, 8.7 fF on each LO net and 18.9 fF on each tail net. The balance measurement is checked in `tests/test_measure.py` against a small netlist in `tests/cases/` whose sums were worked by hand.

Faults
------

.. list-table:: Fault entries of `signoff/primitives.toml`
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result in the run above
   * - Quad-to-ring spacing cut
     - The ring of `hbt_quad_ring` moved to 0.10 um from the PCell rings, below the 0.21 um Activ space rule, with the shapes kept apart
     - `drc:hbt_quad_ring`
     - caught by Act.b
   * - Channel order of the lower row
     - The lower channel's tracks in the upper channel's order
     - `spec:quad_balance_out`
     - caught, 15.1 % against 1 %
   * - Guard ring deleted
     - `hbt_quad_ring` built without its guard ring
     - the layout check on `hbt_quad_ring`, which must say that the devices lie outside a guard ring
     - caught

`tests/test_guard_ring.py` also builds the ringed quad from the patched sizing file and measures the gap between the ring and the PCell Activ at 0.10 um on all four sides, against 1.00 um without the patch.

What is not checked here
------------------------

Mismatch is not simulated for the primitives. Electromigration is not checked by any tool here, so the via counts and wire widths rest on the drawing code and on the tests that count the cuts and measure the bars. The guard ring cells are measured by no bench, and `signoff` prints them as such. Each primitive's section lists what its own benches leave out, and `doc/layout_check.rst` lists what the layout check does not see.

The balance figure compares each net's total capacitance, not how that total divides among the other nets. In the extraction of `hbt_quad` from the run above, `lo_p` couples 0.31 fF to `out_p` and 0.13 fF to `out_n`, and `lo_n` the reverse. That leaves 0.18 fF of differential coupling from the LO into the IF pair. At 2.33 GHz into the 200 ohm loads it carries about 5e-4 of the LO voltage, 66 dB down, and it lies far outside the IF band. Its source in the wiring has not been traced.

Regenerate the pictures with `make figures`, which runs `doc/render_layouts.py` inside `klayout -zz` on the built GDS.
