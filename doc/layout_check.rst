Layout check
============

RC extraction cannot see a missing guard ring or a missing LO shield, because neither changes the netlist. `wesmi.layout_check` reads a cell's GDS with KLayout and fails when an npn13G2 lies outside a guard ring, or when an LO net runs outside the quad without grounded metal beside and below it. It is the project's own check, not part of `signoff`, and CI runs it on every ringed cell with `make check-layout`.

Running it
----------

Give the check one or more GDS files. Each file must have one top cell, or you name it with `--cell`.

::

   python3 -m wesmi.layout_check build/gds/hbt_quad_ring.gds
   python3 -m wesmi.layout_check build/gds/mixer.gds --lo lo_p lo_n lo_base_p lo_base_n
   make check-layout

For each cell the check prints two figures and its verdict, such as

::

   hbt_quad_ring_unringed_hbt = 0
   hbt_quad_ring_unshielded_lo_um = 0.000
   layout_check: hbt_quad_ring: 12 npn13G2 devices, 1 guard rings that count, 0 cap_cmim and rppd outlines, 0.0 um of LO metal outside them
   layout_check: hbt_quad_ring: pass

A failing cell gets one line for each reason, with the place where it starts in the cell's own um.

.. list-table:: Exit codes
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - Every cell passed
   * - 1
     - At least one cell failed the check
   * - 2
     - At least one file could not be checked. It is missing or unreadable, has no single top cell, has no `gnd` label on metal, lacks an LO label that it must carry, or holds neither an npn13G2 nor an LO label.

The options `--ground` and `--lo` name the ground label and the LO labels. The ground label is `gnd` by default. Every label that you name with `--lo` must be on the layout, so a misspelt or missing LO net exits 2 and is never a pass. Without `--lo` the check looks for `lo_p` and `lo_n`, and a layout must carry both or neither, as a group without LO inputs does.

Guard rings
-----------

An npn13G2 is found by the PCell's TRANS marker (26/0). It passes when it lies inside the opening of a guard ring that counts. A ring counts when it is a closed Activ shape that lies wholly in pSD, when it touches no pSD that holds a device, when every point of it lies within 0.5 um of a contact that overlaps it, when Metal1 covers all of it, and when that Metal1 is on the net of the `gnd` label. The 0.5 um is a true distance, so a point 0.49 um from a contact both across and along the ring, 0.69 um away on the diagonal, is not contacted. When devices lie outside every ring, the check gives the reason for each ring that does not count, and names a ptap Activ that is not closed around the devices inside its outline, such as a ring whose Activ was cut. The check traces nets through Metal1 to TopMetal2 and their vias only. Contacts, diffusion and the substrate join nothing, so a ring that reaches ground only through the substrate does not count. The npn13G2 PCell's own ptap ring lies inside its device's pSD and has no contact, so it never counts.

LO shields
----------

The LO nets are the nets that carry an LO label. The check looks at every piece of their metal outside the quad and outside the outlines of cap_cmim and rppd devices. The quad is the area inside the outer edge of each guard ring that counts, together with the outline of each HBT group's own pSD, so a bare group's inner LO tracks are not also reported as routes. A coupling array's lower plate is itself an LO net, and an rppd head has no metal below it, so the devices on the LO path are left out and the wiring between them is checked. A cap_cmim's outline is its MIM grown by the 0.6 um of the PCell's Metal5 plate, and an rppd's outline is the box around the EXTBlock on its PolyRes. Outlines less than 1 um apart are joined, so the straps between the units of one array count as part of it. Outside the quad, on each metal layer, the LO metal must have grounded metal on the layer directly below it over its whole area. The two lines of a pair, when they are at most 2 um apart, are taken as one outline, and grounded metal on the same layer must close that outline on both sides within 1 um of its edge. The shield may stay open only within about 1 um of a pair end, which is an outline edge of at most 8 um. LO metal on Metal1 outside the quad always fails, since no metal lies below it.

The figure `unshielded_lo_um` adds up the LO line length that lacks its shield. A stretch without side shield counts once, for the line beside the gap. A stretch without the plane below counts for each line over the hole.

Tests
-----

`tests/test_layout_check.py` runs the check on the built cells and on small layouts that `tests/cases/layout_check_cases.py` writes around an exported npn13G2 PCell. No GDS is committed.

The results below are those of `pytest tests/test_layout_check.py` on 22 December 2026.

.. list-table:: Cases of the layout check
   :header-rows: 1

   * - Case
     - Expected
     - Result
   * - `hbt_quad_ring`, `guard_ring`, `guard_ring_wide`
     - pass
     - pass
   * - `hbt_quad`, `hbt_quad_nx1`, bare PCell quads
     - fail, 12 devices outside a ring
     - fail, and the PCell ring is named as not counting
   * - PCell with a gnd tab and no ring
     - fail
     - fail
   * - Ring without contacts
     - fail
     - fail, no contact along 35.5 um of the ring's 36 um
   * - Ring tied to ground only through the substrate
     - fail
     - fail, not tied in metal
   * - Opened ring, its Activ cut over 0.5 um on one side
     - fail, the open ring named
     - fail, the open ring named
   * - Contacts 0.935 um and 0.945 um apart on the centre line of a 0.5 um ring
     - pass and fail
     - pass and fail
   * - A 1 um ring with one row of contacts 0.35, 0.355 and 0.49 um in from its outer edge
     - pass, fail and fail
     - pass, fail and fail
   * - Shielded route with one bend
     - pass
     - pass
   * - The route with 5 um of one side line removed
     - fail, 5 um unshielded
     - fail, 5.0 um
   * - The route with a 5 um hole in the plane under the pair
     - fail, 10 um unshielded
     - fail, 10.0 um
   * - The route with one side line stopping 5 um short of the port
     - fail
     - fail, 4.0 um
   * - The route with one side line stopping 0.8 um short of the port
     - fail
     - pass, a listed miss
   * - The route with its shields tied to nothing
     - fail
     - fail
   * - Side shields 1.0 um and 1.005 um from the pair
     - pass and fail
     - pass and fail
   * - Lines 2.0 um and 2.005 um apart with shields outside both
     - pass and fail
     - pass and fail
   * - Pair ends 8.0 um and 8.005 um wide
     - pass and fail
     - pass and fail
   * - A 10 by 10 um cap_cmim with `lo_p` on its top plate, its Metal5 plate on `lo_base_p`, and a Metal3 line over a grounded Metal2 plane between grounded side lines to the head of a 4.5 by 0.5 um rppd
     - pass, 19.2 um of LO line checked
     - pass, 19.2 um
   * - The same with a 5 um hole in the plane, or 5 um of one side line removed
     - fail, 5 um unshielded
     - fail, 5.0 um each
   * - The same checked with `--lo lo_p lo_n lo_base_p lo_base_n`, or with the default pair
     - refused, exit 2, `lo_n` named
     - refused
   * - Missing or garbled GDS, no ground label, nothing to check, no or two top cells
     - refused, exit 2
     - refused

The 5 um and 10 um figures were worked by hand from the cut's length and the number of lines above it, and the test holds the check to them within 0.01 um. The 19.2 um is the distance from the cap's Metal5 plate to the rppd's EXTBlock. The contact limits were worked by hand as well. On a 0.5 um ring with 0.16 um contacts on its centre line, the ring's edge midway along a gap G lies sqrt((G / 2)^2 + 0.17^2) um from the nearest contact, which is 0.5 um at G = 0.940 um. With a row of contacts an inset d in from the outer edge of a 1 um ring, the outer corner lies d times sqrt(2) from the corner contact, which is 0.5 um at d = 0.354 um. The check measured the reach as a square before this release, and then passed the 0.49 um inset. The route that stops short reads 4.0 um, because the first micron from the port lies in the pair end, where the shield may stay open.

The fault entry `guard_ring_deleted` of `signoff/primitives.toml` builds the quad-in-ring cell without its ring and runs the check on it, which must say that the devices lie outside a guard ring. The same fault is to be planted on the mixer when the mixer is drawn.

What it does not see
--------------------

The check finds HBTs only by the PCell's TRANS marker, so an HBT drawn without it is not checked. It finds LO nets only by their labels. Inside a cap_cmim or rppd outline the LO metal is not checked at all, so an LO line that crosses over a resistor or capacitor of another net is not reported over that stretch. A side shield that stops less than about 1 um short of a pair end is not reported, and the test case for it is kept as a listed miss. Every outline edge of 8 um or less is taken as a pair end, so a jog of that size in the middle of a route, such as a via landing pad, opens a zone of about 1 um around it where a cut in the shield is not seen. Metal above the LO is neither required nor looked at. Only the layer directly below counts as the lower shield, so a plane two layers down with nothing between fails.
