The slice's own cells
=====================

``kotta-sizer cell --name CELL`` draws one of the slice's own cells from sizes/comparator_slice.toml and layout/cells.toml, the hand-written floorplan that names each cell's ports and, for the cells that the slice's netlist holds at its top level, their devices. It writes layout/CELL.tcl, the cell's abstract (outline and pins) to build/abstracts/CELL.json and, for tail and az_switches, their schematic in cells/CELL/CELL.spice. Magic then draws build/gds/CELL.gds from the script (``--from-script``). ``make layout`` does both for every cell. The pair cells (input_pair and its two variants) keep their own writer, ``kotta-sizer layout``.

Every device is one call of Magic's sky130 generator per unit, turned so that L runs along the strip, with its gate contact on the side. Matched units are drawn alike, so they share one orientation. The spacing values come from one table of named rules in kotta_sizer/rules.py: the kit's rules by the kit's names, what the generator draws, and the layout's own choices. A lookup of an unknown name fails and lists the known ones.

Placement
---------

A cell is a stack of bands along the strip, a band channel (1.98 um, the area model's) apart. Each matched array of the sizes file is a band, in its pattern with its dummy ring, the pattern's columns across the strip and its rows along it. With a short_ends ring the dummies of the first and last rows, the L ends, have the ring's end_l. The rows of an array keep one edge-to-edge spacing, so the ring stands at the array's own spacing. The devices of a cell that are in no array form one band of nfets and one of pfets, their units placed in rows across the strip as they fit. The units of a band sit 0.62 um apart between diffusions and gates (a pfet's generator cell carries its own nwell, 0.18 um beyond it). Each band has a tap ring 0.6 um wide at 0.6 um from its units, a p tap on VSS around nfets and an n tap on VDD in an nwell around pfets. The bands are centred across the strip.

A cell must fit inside the rails: 11.4 um, the specification's 12 um strip less one 0.6 um rail. A cell's outline takes in the nwell 0.18 um beyond a pfet ring and the implant that the GDS grows 0.125 um beyond a p tap ring, so it equals the bounding box of the drawn GDS. The writer refuses a wider band or cell before any script is written, and names its width.

Routing
-------

Routing follows placement and joins terminals by net name. Each row of a band holds horizontal metal 2 tracks. Every terminal of a unit (each diffusion stripe and the gate pad, the pads of several fingers joined along the unit) reaches its net's track by a straight metal 1 stub and a via. A stripe's stub cannot pass the next stripe of its unit, so the terminals of one net in a row share as few tracks as their reaches allow, placed over the units where room allows and in a channel beside the row where it does not. Every net then has one metal 3 link across the tracks, with a via at each. The links of VDD and VSS lie over the tap rings of their bands and join them through a via stack. Dummies are tied to their ring by a metal 1 plate over the whole unit.

Every net, port or inner, is labelled on its metal 3 link in the top cell, so the geometry checker can name it. cds_cap is the kit's cap_mim_m3_1 from the generator, turned so that its bottom plate's contact strip lies along the strip. Its top plate is labelled on metal 4 over the capacitor and its bottom plate on the metal 3 margin.

The cells
---------

These figures are printed by ``make layout`` and written to build/abstracts in this tree, on the sizes of sizes/comparator_slice.toml. ``signoff run`` reports the same areas as CELL.area_um2 from the GDS. With the input pair (10.67 by 32.50 um) the own cells take 2264.8 um2 for one copy each and 2388.1 um2 with the slice's second CDS capacitor, before the channels between them and the rails.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - width (um)
     - along the strip (um)
     - area (um2)
   * - cds_cap
     - C1
     - 10.40
     - 11.86
     - 123.3
   * - load_pair
     - MP1/MP2 (cc2x2, two fingers to a unit), MN1/MN2 (cc2x2), MC1, MC2
     - 9.98
     - 80.35
     - 801.9
   * - second_stage
     - MQ1/MQ2 (cc2x2), ML1/ML2 (cc2x2), MT2
     - 10.67
     - 40.86
     - 436.0
   * - bias
     - MB1, MB2, MPB, MPC
     - 8.41
     - 21.36
     - 179.6
   * - latch
     - the twelve devices of cells/latch
     - 10.66
     - 16.71
     - 178.1
   * - tail
     - MT
     - 8.41
     - 11.93
     - 100.3
   * - az_switches
     - MS1, MS2, MS1P, MS2P, MAZN, MAZP
     - 6.86
     - 14.39
     - 98.7

load_pair, second_stage, bias, latch and cds_cap are checked against their subcircuits in the slice's netlist (cells/comparator_slice/comparator_slice.spice). tail and az_switches are groups of the slice's top-level devices, so their schematics are written by the cell writer from the same sizes. The whole slice's LVS compares the flattened layout, so it does not need these two as subcircuits of its schematic.

Matching and balance
--------------------

``make rules`` judges the arrays of load_pair and second_stage by the slice's sizes file, as it judges the pair cells (doc/geometry.rst). All four arrays keep every rule: their centroids coincide, each dummy ring stands at its array's own spacing (1.20 um along the strip, 1.07 um or 1.19 um across it), and every unit has one orientation. ``make balance`` compares the wiring capacitance of each array's halves. The slots of the links are symmetric about the cell's centre line, with the halves of an array in mirrored slots, and the halves trade track heights from one active row to the next. MN1/MN2 comes to 0.232 fF and MP1/MP2 to 6.218 fF, and the second stage's Z against ZM to 5.095 fF, where ZM also joins the gates of the mirror load. All miss the 0.05 fF limit and are listed on signoff/pending.

Fingers in the extraction (DR-16)
---------------------------------

``signoff extract signoff/comparator.toml load_pair`` was run on the load_pair layout, where each unit of MP1 and MP2 is one generator call of two fingers. Magic does not merge the fingers: build/extracted/load_pair.spice holds each finger as its own device of W = 0.89 um and L = 7.13 um, four for MP1 and four for MP2, as the schematic writes them (one kit instance per finger, nf = 1). The predictor divides each pair's sigma by the root of its instance count, so the predictor, the schematic and the extraction follow the same geometry.

Build time
----------

``make layout`` drew the seven cells in 11.2 s of wall time on this machine (8 cores, nothing else running), the scripts and abstracts included. Magic alone took 6.3 s, from 0.7 s for cds_cap and bias to 1.3 s for load_pair. In a clean clone's .ci/run the step ``make all``, which also writes the netlists, draws the pair cells and reads the position files, took 14 s.

What the slice still lacks
--------------------------

The cells are not yet placed in the strip: the VDD and VSS rails on the long edges, the shared signals RAMP, AZ, VB and RST across the full width, COL and OUT at the short edges, the mirrored neighbour, and the slice's own extraction and benches (signoff/pending, kotta:cell:comparator_slice).
