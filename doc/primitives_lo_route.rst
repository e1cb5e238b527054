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

Cells and results
~~~~~~~~~~~~~~~~~

The figures below come from `signoff run signoff/primitives.toml` on 22 December 2026, which ended in SIGNOFF PASS. In that run the area, wiring capacitance, balance and worst off fraction of the five earlier cells matched `doc/primitives.rst`.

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

What is not checked here
~~~~~~~~~~~~~~~~~~~~~~~~

The project's layout check `wesmi.layout_check` is not in this tree, so only `tests/test_lo_route.py` holds the route to the shield rules. `signoff` extracts capacitance only, so neither the lines' resistance nor any inductance is in the extracted netlist, and the loss of the route at 2.33 GHz has not been simulated. Electromigration is not checked by any tool, so the line width and the via counts rest on the drawing code and the figures above. The route is drawn westward only, with its first turn to the right, which is all that the two cells need.
