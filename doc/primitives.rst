Layout primitives
=================

This page describes the first two primitives of wesmi, the common-centroid HBT quad and the substrate guard ring, and the cells that `signoff/primitives.toml` builds from them. Each primitive is one Python file in `wesmi/primitives/`. It takes its sizes as arguments, draws its layout through Magic, and writes its schematic netlist from the intended connectivity, so that LVS compares two independent descriptions.

The transistors are the kit's own npn13G2 PCells from the SG13_dev library. `wesmi.pcell` exports each variant to GDS with `klayout -zz`, and `wesmi.magic` reads it into Magic after `gds readonly true`, so the PCell's layers reach the output unchanged. Magic draws only the wiring, the guard ring and the port labels.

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

The guard ring is a closed Activ and pSD ring with contacts along its whole length and Metal1 over all of it, labelled `gnd`. `wesmi.primitives.guard_ring.enclose` draws it around a drawn group at a set spacing from the group's outermost Activ, and ties the group's `gnd` straps to the ring through Metal1 tabs outside its top and bottom sides.

.. image:: images/hbt_quad_ring.png

Inside a ring the group's substrate is `gnd`, so the ringed cell has no `sub` port. At the default spacing of 1 um from the PCell Activ, the ring lies 0.8 um outside the PCell's own pSD, as the plan asks of a guard ring. In runs of `signoff run signoff/primitives.toml --only drc` on 21 December 2026 with the sizing file edited, the kit's DRC deck also passed the ringed quad at spacings of 0.22, 0.4 and 0.55 um, but below 0.2 um the ring's Activ enters the PCell's pSD, and below 0.21 um it breaks the Activ space rule.

The ring refuses a width below 0.3 um, which has no room for a contact with its 0.07 um Activ enclosure, and `enclose` refuses a negative spacing.

.. image:: images/guard_ring.png

The two `guard_ring` cells hold the ring around a single npn13G2, drawn by `wesmi/primitives/hbt_unit.py`, because `signoff` refuses to run LVS on a schematic that holds no device. `guard_ring` is a 0.5 um ring at 1 um from a unit of Nx = 1, and `guard_ring_wide` a 1 um ring at 2 um from a unit of Nx = 4. Their ports are `c`, `b`, `e` and `gnd`.

Cells and results
-----------------

The figures below come from `signoff run signoff/primitives.toml` on 21 December 2026, on the sources of this release, which ended in SIGNOFF PASS. The off fractions at each corner come from `signoff sim signoff/primitives.toml quad_dc --corner NAME` on the same day.

.. list-table:: Cells of `signoff/primitives.toml`
   :header-rows: 1

   * - Cell
     - DRC, LVS, extraction
     - Area (um2)
     - Wiring capacitance (fF)
   * - `hbt_quad`
     - pass, 12 devices and 8 ports
     - 958.5
     - 69.0
   * - `hbt_quad_nx1`
     - pass, 12 devices and 8 ports
     - 716.1
     - 54.1
   * - `hbt_quad_ring`
     - pass, 12 devices and 7 ports
     - 1012.9
     - 60.9
   * - `guard_ring`
     - pass, 1 device and 4 ports
     - 91.4
     - 0.9
   * - `guard_ring_wide`
     - pass, 1 device and 4 ports
     - 228.7
     - 2.9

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

`tests/test_guard_ring.py` also builds the ringed quad from the patched sizing file and measures the gap between the ring and the PCell Activ at 0.10 um on all four sides, against 1.00 um without the patch.

What is not checked here
------------------------

The layout check that proves every HBT group lies inside a guard ring of this shape is not written yet, so nothing but the drawing code puts the ring there. The guard ring cells are measured by no bench, and `signoff` prints them as such. Mismatch is not simulated for the primitives. Electromigration is not checked by any tool here, so the via counts above rest on the drawing code and on `tests/test_hbt_quad.py`, which counts the cuts.

The balance figure compares each net's total capacitance, not how that total divides among the other nets. In the extraction of `hbt_quad` from the run above, `lo_p` couples 0.31 fF to `out_p` and 0.13 fF to `out_n`, and `lo_n` the reverse. That leaves 0.18 fF of differential coupling from the LO into the IF pair. At 2.33 GHz into the 200 ohm loads it carries about 5e-4 of the LO voltage, 66 dB down, and it lies far outside the IF band. Its source in the wiring has not been traced.

Regenerate the pictures with `make figures`, which runs `doc/render_layouts.py` inside `klayout -zz` on the built GDS.
