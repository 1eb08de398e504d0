Amplifier layout
================

``wittaper generate designs/dist_amp.toml`` draws the amplifier with klayout.db: the top cell ``dist_amp``, one unit cell for each distinct unit cell of the netlist, the gain cells as ``layout.gain_cell`` draws them, and the bias cell. Each layout cell has the name of the subcircuit that it matches, so that signoff checks every cell with its own layout and schematic. The same run writes the netlists, the LEF abstract and the joints report, all from one placement, so that the schematic's joint inductance follows the drawn layout.

.. image:: dist_amp_layout.png
   :width: 100%

The picture is made by ``python3 doc/layout_image.py`` from build/gds/dist_amp.gds.

Floorplan
---------

Each line runs horizontally, with its spirals alternately below and above it. Both leads of a one-turn ring leave through the same edge of its marking, so each LB lead faces the LA lead of the next spiral across the line, and the joint between them is about half a marking long instead of a whole one. The gate line lies at the bottom and the drain line at the top. Their inner spirals stand in two rows, one over the other, with a channel between them that holds the gain cells and, under the gain cells, the rails of VSS (TopMetal1 and Metal5), VDD (Metal4) and VGB (Metal3).

Each gain cell sits over the gap between two inner spirals. A TopMetal2 stub from its coupling capacitor runs down the gap to the gate line, and another from its drain runs up to the drain line. The stubs are as long as a spiral row is high, and no netlist carries their inductance. The joints report gives their lengths, so that a model can add them.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Holds
   * - dist_amp
     - the unit cells, the joints between them, the terminations, the input and output leads, the VSS strip and bus, the VDD decoupling array with its damper, the bias cell and the pins
   * - dist_amp_unit1 to dist_amp_unit3
     - the four spirals of one cell, drawn in place with their leads and the joint inside the cell on each line, the gain cell with its stubs, and the channel's rails
   * - amp_cascode_w60
     - the gain cell
   * - bias_cell
     - the bias cell, drawn from its netlist by ``bias_layout``: NMOS and PMOS in their tie rings, the resistor and the filter capacitor in a row, each terminal led up on Metal3 to one Metal4 track a net

The unit cells differ only in the joints that their netlists carry: the first cell's also carry the input lead and the drain termination's lead, and the last cell's end at the gate termination and the output pin. A tapered description gives one unit cell for each distinct cell. The names that ``wittaper generate`` prints must each be listed in signoff/dist_amp.toml.

A strip on the left feeds the channel's rails from the VSS bus under the lower gate row. The decoupling array lies under that bus, its bottom plates on VSS, eight top plates on VDD and four behind the damper, with the bias cell beside it. The gate termination at the right end of the gate line returns to the VSS bus, and the drain termination at the left end of the drain line to the VDD rail.

Pins
----

Every pin is a TopMetal2 shape at the block's edge, labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal under it
   * - RFIN
     - left, on the gate line
     - the input lead to the first gate spiral
   * - RFOUT
     - right, on the drain line
     - the output lead from the last drain spiral
   * - VSS
     - left, at the VSS bus
     - TopMetal1 bus, TopVia2
   * - VDD
     - left, under the VSS bus
     - a stack down to the strip's Metal4
   * - IBIAS
     - left, under the VDD pin
     - a stack down to the bias cell's track on Metal3

build/lef/dist_amp.lef gives these pins and covers every other metal of the block with OBS rectangles.

Joints, taps and loops
----------------------

Every length is measured along the centre line, in um, and written to build/netlists/dist_amp.joints.toml, of which netlists/dist_amp.joints.toml is the committed copy. A joint runs from the LB lead at its marking's edge to the next LA lead at its marking's edge. The wiring of each segment is the sum of the joint at its LB lead and, in the end cells, the lead to the pin or termination, and the netlist gives each spiral its partial inductance as lj. ``amplifier.read_report`` reads the report back for the model and the benches.

The figures below were printed by ``wittaper generate designs/dist_amp.toml`` for the starting design.

.. list-table:: Line wiring by segment (um)
   :header-rows: 1

   * - Cell
     - gate_left
     - gate_right
     - drain_left
     - drain_right
   * - 1
     - 155.78 (input lead 77.53, joint 78.25)
     - 65.53
     - 104.65 (termination lead 26.40, joint 78.25)
     - 65.53
   * - 2 to 4
     - 78.25
     - 65.53
     - 78.25
     - 65.53
   * - 5
     - 78.25
     - 21.20 (to the termination)
     - 78.25
     - 65.53 (to RFOUT)

.. list-table:: Taps and loops (um)
   :header-rows: 1

   * - Figure
     - Length
   * - gate stub, from the gate line to the coupling capacitor
     - 149.14
   * - drain stub, from the drain to the drain line
     - 145.83
   * - common-gate bypass loop of amp_cascode_w60, from the gate through the damper and the bypass capacitor's centre to the common-source device's source
     - 134.39

The two joints of each line differ by twice the 6.36 um by which the outer spirals sit before the stubs, which keeps each stub 5 um clear of the neighbouring lead.

Layout rules and clearances
---------------------------

Every DRC rule that the drawing code relies on is a constant of ``wittaper.kit`` named as the kit's deck names it, with the dot written as an underscore, so TV1.a (the TopVia1 width) is ``kit.TV1_a``. The cut table ``kit.VIAS`` is built from them. Every clearance that the generator chooses is a named constant, in um, at the top of the module that draws it: ``amplifier_layout`` for the floorplan, stubs, rails, decoupling and terminations, ``gain_layout`` for the gain cell and ``bias_layout`` for the bias cell. When you add a shape, give each new number a name in one of these places.

.. list-table:: Rules that the drawing code uses
   :header-rows: 1

   * - Rule
     - Meaning
     - Value
   * - Cnt.a, Cnt.b, Cnt.c
     - Cont width, space, Activ enclosure
     - 0.16, 0.18, 0.07 um
   * - M1.a, M1.c1
     - Metal1 width, endcap enclosure of Cont
     - 0.16, 0.05 um
   * - V1.a, V1.b1, V1.c1
     - Via1 width, space in an array, Metal1 endcap enclosure
     - 0.19, 0.29, 0.05 um
   * - Vn.a, Vn.b1, Vn.c1
     - Via2 to Via4 width, space in an array, endcap enclosure by the metal below
     - 0.19, 0.29, 0.05 um
   * - Mn.a, Mn.b, Mn.c1
     - Metal2 to Metal5 width, space, endcap enclosure of the via below
     - 0.2, 0.21, 0.05 um
   * - TV1.a, TV1.b, TV1.c, TV1.d
     - TopVia1 width, space, Metal5 and TopMetal1 enclosure
     - 0.42, 0.42, 0.1, 0.42 um
   * - TM1.a, TM1.b
     - TopMetal1 width, space
     - 1.64 um
   * - TV2.a, TV2.b, TV2.c, TV2.d
     - TopVia2 width, space, TopMetal1 and TopMetal2 enclosure
     - 0.9, 1.06, 0.5, 0.5 um
   * - TM2.a, TM2.b
     - TopMetal2 width, space
     - 2.0 um
   * - pSD.c1, NW.c
     - pSD enclosure of a substrate tie, NWell enclosure of P+ Activ
     - 0.03, 0.31 um
   * - MIM.a, MIM.c, MIM.f, MIM.g, MIM.gR
     - MIM width, Metal5 enclosure, least and most area of one device, most area of the chip
     - 1.14 um, 0.6 um, 1.3 um2, 5,625 um2, 174,800 um2
   * - GFil.i
     - side of a GatPoly nofill area
     - 400 um

Two arrays of one cut layer must never overlap or touch, because the merged cuts then fail both the width and the space rule. Each array is therefore drawn inside its own box, inset by the rule's enclosure, and two boxes that carry cuts are kept apart. The gate termination's return to the VSS bus is one such place. Its Metal5 and TopMetal1 run from the bus up to the termination's lower stack, and their TopVia1 groups stop where that stack begins, because the stack carries TopVia1 cuts of its own. Before this was done, widening one gate ring of the signed-off design from 90 to 100 um moved the bus so that a group touched the stack's cuts, and DRC found TV1.a and TV1.b errors at (1311.38, 250.96).

The generator refuses what it cannot draw clean, and names the part. The gain cell's layout refuses a MIM with a side under 2.4 um, because the kit's cmim PCell then draws one Vmim under 1.26 um of TopMetal1, which fails TM1.a. The floorplan refuses a decoupling damper wider than the two plates that it joins.

Sign-off
--------

``signoff run signoff/dist_amp.toml`` checks DRC on the kit's full deck, LVS with the kit's KLayout deck for every cell that holds a spiral, and the LEF. ``wittaper continuity build/gds/dist_amp.gds`` traces every spiral of the top cell from LA to LB, and ``make test`` runs it. A whole run of ``signoff run signoff/dist_amp.toml`` on this machine took 82 s, of which DRC took 14 s and LVS 14 s for all 17 cells side by side. The top cell alone takes 6 s of DRC and 4 s of LVS. The run gives the block's area as 644,948 um2 (809.23 um by 796.99 um), which meets the stretch row's 0.8 mm2.

The amplifier and its unit cells hold spirals, which Magic cannot extract, so their pex and every row of the specification wait for the project's own extracted netlist of the whole amplifier.

Two planted faults in tests/faults/ must fail LVS. drain_via_removed draws the last unit cell's drain stack without its vias, outside any marking. cs_width_halved draws the last unit cell with a copy of its gain cell whose common-source device has half its fingers.

Edge cases
----------

The descriptions in tests/cases/edge/ lie at the ends of the ranges that the description, the search and the spiral model allow. ``make edge`` generates them into build/edge, one ``wittaper generate`` run for each amplifier because each writes a bias_cell of its own, extracts the amplifiers with ``wittaper pex`` and traces their spirals with ``wittaper continuity``. ``make signoff`` then runs ``signoff run signoff/edge_cases.toml`` beside the amplifier's own configuration, so that every landing checks DRC, LVS, the extracted netlist and the LEF of every edge cell. The configuration's only specification rows are the gate bias VGB of each amplifier, measured at its operating point by tests/cases/edge/op.sp, which must lie between 0.6 and 0.8 V at every corner.

.. list-table:: Edge cases
   :header-rows: 1

   * - Description
     - Cells
     - Holds
   * - edge_one
     - 1
     - the fewest cells, the one-turn ring of least inductance (15 um wide, 80.34 um across) on the gate line, the smallest marking (two turns of 2 um at 8 um, 79.11 um across) on the drain line, three fingers of 2.5 um, 3 um terminations
   * - edge_many
     - 12
     - the search's smallest rings, gain cells of 3 x 5 um, 32 x 10 um, 64 x 2.5 um and 64 x 10 um, couplings of 27 and 34 um, 6 um terminations
   * - edge_large
     - 2
     - four and three turns of 20 um at 2 um, 300 um across, in the first cell, one turn of 20 um and two turns at 10 um spacing, 300 um across, in the second, gain cells of 3 x 10 um and 10 x 7.5 um
   * - edge_parts
     - 2
     - MIM squares of 2.4 and 75 um in the gain cells, dampers of about 10 and 30 ohm, a 0.5 um gate termination and a 20 um drain termination, one decoupling plate on each side of the damper
   * - edge_gain_cells
     - 
     - stand-alone gain cells of 2 x 1.48 um, 64 x 1.48 um, 2 x 10 um and 64 x 10 um

The description sets no upper bound on the number of cells, so edge_many takes twelve, four more than the search's settings allow. ``wittaper generate`` refuses an amplifier whose fingers are narrower than 2.5 um or number fewer than three, where the Verilog-A view has no fit, so the least finger width and count are held by the stand-alone gain cells, which have no Verilog-A view.

Signoff places every listed cell in one layout for DRC, so the MIM area of all of them is held to MIM.gR together. The edge cases therefore use 20 um decoupling plates, and their cells hold about 58,850 um2 of MIM in all. Keep this sum under 174,800 um2 when you add a case.

On this machine, at commit 5f75880 and held to two cores with ``taskset -c 0,1``, ``make edge`` took 35 s and a whole run of ``signoff run signoff/edge_cases.toml`` took 37 s. On eight cores the same run took 26 s, of which DRC took 26 s and LVS 10 s side by side.
