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

Cells and results
~~~~~~~~~~~~~~~~~

`rppd_array` is the 200 ohm IF load and `rppd_array_30` the 30 ohm emitter resistor. Both are extracted with `parasitics = "rc"` so that the wiring's resistance reaches the bench. The figures below come from `signoff run signoff/primitives.toml` on 22 December 2026, which ended in SIGNOFF PASS.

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

What is not checked
~~~~~~~~~~~~~~~~~~~

LVS merges series and parallel units and does not compare resistor bodies, so it proves the array's terminals but neither the order of the units nor their value. The order and the joins are checked by `tests/test_rppd_array.py`, which rebuilds the array from the Metal1 of the built GDS and compares its value in units with series over parallel, and the value at each corner by the bench. The extracted wiring has the same resistance at every corner and no temperature coefficient, so the metal's part of the share at 85 C is understated. Mismatch is not simulated, and electromigration is checked by no tool, so the bar widths rest on the drawing code and on the tests.

Only the two cells above are signed off. Arrays of 3 by 2, 4 by 2 with two dummies at each end, 3 by 3, 1 by 1 and 5 by 1 with three dummies, in units of 0.5 and 1 um, passed DRC and LVS in a run of `signoff run signoff/primitives.toml --only drc,lvs` on 22 December 2026 with the sizing file and configuration edited, and were then removed. The LO bias resistors and the 13 kOhm bias resistor will be cells of their own when the mixer sizes them.

Render the picture with `doc/render_layouts.py` inside `klayout -zz`, given `-rd cells=rppd_array` and the built GDS, as the `figures` target of the Makefile does.
