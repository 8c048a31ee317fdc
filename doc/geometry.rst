Geometry and the matching rules
===============================

Matching is checked on the layout as drawn, because an extraction of resistance and capacitance cannot see a misplaced unit or a missing dummy: LVS drops a dummy, whose terminals are all on one rail, and merges the units of each device. Two commands do the check. ``kotta-sizer geometry`` reads a built GDS and writes the position of every transistor to a position file, and ``kotta-sizer rules`` judges every matched array of that file against the rules below (architecture: Geometry checker and Patterns).

The position file
-----------------

``kotta-sizer geometry --cell CELL`` reads build/gds/CELL.gds with KLayout, flattens it, extracts nfet and pfet devices from the drawn diffusion, poly, implant and well layers, and names the nets from the metal labels. It writes build/geometry/CELL.json and exits 0 once the GDS is read, whatever the layout holds, so that a fault's build can rebuild the file without failing (DR-11). Each device has these fields:

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - kind
     - nfet or pfet
   * - gate
     - net of the gate
   * - source_drain
     - nets of the diffusion on the two sides of the gate, left then right when the channel runs along x, below then above when it runs along y
   * - x, y
     - centre of the gate in um
   * - w, l
     - channel width and length in um
   * - rotation
     - 0 when the channel length runs along x, 90 when it runs along y

The transistors of one kind and gate that lie on one line along their channel, 0.29 um apart edge to edge with one net on the shared stripe between them, are the fingers of one unit. A unit's centre is the mean of its fingers, and its orientation is its whole source and drain sequence along the channel. The flattened layout keeps no instance transforms, so a unit turned by 180 degrees or mirrored shows up only as its source and drain swapped. That is what the orientation rule compares.

The judge
---------

``kotta-sizer rules build/geometry/CELL.json`` reads the sizes file of the position file's cell (sizes/CELL.toml, or the file given by ``--sizes``) and judges each of its arrays. A unit belongs to a device of the sizes file when its kind, its gate net and its pair of source and drain nets are those of the device. Every other unit of the array's kind that stands at a place of the ring around the array's grid is taken as that array's dummy. The grid is found from the active units: units whose centres lie within half of the device's W or L of each other along an axis share a row or column. Along an axis with more than one line of units, a place of the ring lies one pitch of the array beyond its outer line, and a unit stands at it when its centre lies less than half a pitch away. Places are counted from 0 at the lower left corner of the ring, as the layout writer names its units (DUM_r1c0 is row 1, column 0).

The judge holds units and dummies to the size of the sizes file, never to one unit of the layout, so that a single odd unit is named by itself. A unit of the array's kind that stands at no place of the ring is a stray of the array when it lies within the ring's bounds. These reach to the window of one more place beyond the ring along an axis of several lines, and to the ring's own window along an axis of one line. A stray fails the dummy-ring rule, and so a dummy moved half a pitch out of its place is reported as a ring incomplete at that place, beside the stray unit and its distance from the place.

When several items share one fault, such as twelve dummies of one wrong W, the line gives their count, the first three and the number of the others.

The judge prints one line per rule and array, beginning with pass, FAIL or info, and a last line with the count of broken rules. It exits 0 when every rule holds, 1 when a rule is broken, and 2 when it cannot judge. It cannot judge a missing, empty or garbled position file, a sizes file that cannot be read, an array of the sizes file with no unit in the layout, a device whose unit count differs from its multiplier, a unit whose finger count differs from its device's, and a unit that belongs to no device of the sizes file and lies outside the bounds of every ring of its kind.

All distances are compared in whole nm (the GDS database unit) against one step of the kit's 5 nm manufacturing grid.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - rule
     - holds when
     - message when broken
   * - centroids
     - the mean positions of the devices' units lie within 5 nm of each other in x and in y. With more than two devices the pair farthest apart is reported.
     - off-centre, with the distance in x, in y and in total
   * - one-dimensional
     - for an ABBA array, x1 + x4 equals x2 + x3 within 5 nm, both sums printed. Other patterns are printed as not judged.
     - both sums and their difference
   * - unit-size
     - the W and L of every active unit lie within 5 nm of those of its device in the sizes file
     - each unit whose size differs from its device's, with its W or L and the device's
   * - dummy-ring
     - a dummy stands at every place of the ring, of the units' kind and rotation. Its W lies within 5 nm of the device's in the sizes file, and its L within 5 nm of the device's, or of the sizes file's end_l at the two ends of the channel length when the ring is short_ends. No stray unit lies within the ring's bounds. Each gate edge of a dummy lies from its neighbour's at the edge-to-edge spacing found between the active units of the device's size, within 5 nm, and in line with it within 5 nm. Along an axis with one line of active units there is no spacing inside the array, so a unit counts as the ring there only when its gate edge lies within 3 um of the array's, and the ring's spacings along that axis must agree with each other.
     - dummy ring incomplete, with the place; a stray unit, with its distance from the nearest place and that place's window; off pitch, rotated, or W or L other than allowed, with the figures
   * - dummy-ties
     - the gate, source and drain of every dummy are on the array's body net (VSS for nfet_01v8, VDD for pfet_01v8)
     - the terminal and the net it is on
   * - orientation
     - every active unit has the channel along the same axis and the same one of source and drain first, that of most units
     - rotated or mirrored, with the unit
   * - moments
     - printed only: each device's second moments of position (xx, yy, xy in um²) about the centre of all active units (DR-8)
     -

``make rules`` runs the judge on every pair cell (input_pair, input_pair_abba and input_pair_cc4x4) and fails when any rule is broken in any of them. Its run on the layouts of 189fc93 printed:

.. list-table::
   :header-rows: 1

   * - cell
     - pattern
     - dummies
     - edge to edge, x and y
     - second moments xx, yy, xy of M1 and M2 (um²)
   * - input_pair
     - cc2x2
     - 12
     - 1.200, 2.000 um
     - 1.210, 9.000, -3.300 and 1.210, 9.000, 3.300
   * - input_pair_abba
     - ABBA
     - 14
     - 1.200, 2.000 um
     - 10.890, 0, 0 and 1.210, 0, 0
   * - input_pair_cc4x4
     - cc4x4
     - 20
     - 1.200, 2.000 um
     - 6.050, 20.000, 0 and 6.050, 20.000, 0

The centroids of both devices coincide exactly in all three. The cc2x2 pair differs only in its xy moment, which is the diagonal term of DR-8, and the cc4x4 pair has equal moments.

The reference documents' cases
------------------------------

Each case is a sizes file in tests/cases/geometry, drawn by the project's layout writer with nfet_01v8 units of W = 2 um and L = 0.5 um, whose pitch along x is 0.5 + 2 x 0.29 + 0.62 = 1.70 um (L, the diffusion beyond the gate on both sides, and the gap between units). ``make document-cases`` draws them into build/cases, reads their positions back and judges them, and fails unless the first two pass and the third is reported off-centre. tests/test_matching.py draws the same files and asserts the same verdicts. The run of ``make document-cases`` at 189fc93 printed:

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - case
     - source
     - judged
   * - doc_cc2x2, M1a M2a over M2b M1b
     - Layout floorplanning and symmetry (chapter 4), section 6
     - both centroids at (2.550, 6.155) um, the centre of the four units
   * - doc_abba, A B B A in one row
     - Layout floorplanning and symmetry (chapter 4), section 2
     - x1 + x4 = 8.500 um and x2 + x3 = 8.500 um
   * - doc_four_to_one, A A A A B in one row
     - Matching and symmetry: differential pairs, current mirrors, common-centroid layout and dummy devices (chapter 4), section 4.3
     - off-centre, B lies 4.250 um from A in x

By hand, the four A units stand at pitches 1 to 4 of the ring's grid and B at pitch 5, so B lies 5 - 2.5 = 2.5 pitches, or 4.250 um, from the centroid of A, which is what the judge reports.

The deleted_dummy fault
-----------------------

tests/faults/deleted_dummy.patch removes the dummy at row 1, column 0 of the input pair's ring (beside M2, at one end of its channel length) from layout/input_pair.tcl. Its build draws the GDS from the patched script and writes the position file again, and ``make rules`` then prints, in the signoff run of 2026-12-26 at the chosen sizes::

   FAIL dummy-ring input_pair M1 M2: dummy ring incomplete, no dummy at row 1 column 0 near (0.000, 7.975) um

signoff's faults check plants the patch in a copy of the project and expects this message from ``make rules``, which passes on the clean project. DRC, LVS and the extracted netlist are expected to stay clean under this fault. ``signoff run signoff/comparator.toml --only drc,lvs,pex``, run in a copy of the project at be36b00 after applying the patch and running ``make build/geometry/input_pair.json``, passed all three on the three pair cells. Magic extracted 15 devices from the patched input_pair, and netgen compared two devices on each side, because it removed the dummies and merged the units of M1 and of M2.

Limits
------

The layout writer draws one finger per unit, so the judge has only been run on such units. A unit of several fingers is extracted as one device per finger, and the judge expects multiplier times fingers devices of each array device on one regular grid, which no built cell has tried yet. The slice is not laid out yet, so the judge has only seen the three pair cells and the documents' cases.
