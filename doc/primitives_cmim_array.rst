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

The figures below come from `make layouts && signoff run signoff/primitives.toml` on 22 December 2026, which ended in SIGNOFF PASS.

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

What is not checked here
~~~~~~~~~~~~~~~~~~~~~~~~

The cells are extracted with capacitance only, so the resistance of the plates and straps, the array's self-resonance and its Q at 2.4 GHz are not simulated, and the kit's cap_rfcmim model is not used. The bottom plate's capacitance to the substrate is printed and gates nothing. Mismatch between units is not simulated. Density rules are not run on these cells, so the tile that holds them must bring its own fill. Neither the voltage across the MIM nor the current in the straps is checked by any tool here. `tests/test_cmim_array.py` checks the nominal values by hand, the netlist, the refused arguments, and the unit count, the joined plates, the enclosures and the labels in the built GDS.
