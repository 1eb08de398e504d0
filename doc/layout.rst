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

Sign-off
--------

``signoff run signoff/dist_amp.toml`` checks DRC on the kit's full deck, LVS with the kit's KLayout deck for every cell that holds a spiral, and the LEF. ``wittaper continuity build/gds/dist_amp.gds`` traces every spiral of the top cell from LA to LB, and ``make test`` runs it. A whole run of ``signoff run signoff/dist_amp.toml`` on this machine took 82 s, of which DRC took 14 s and LVS 14 s for all 17 cells side by side. The top cell alone takes 6 s of DRC and 4 s of LVS. The run gives the block's area as 644,948 um2 (809.23 um by 796.99 um), which meets the stretch row's 0.8 mm2.

The amplifier and its unit cells hold spirals, which Magic cannot extract, so their pex and every row of the specification wait for the project's own extracted netlist of the whole amplifier.

Two planted faults in tests/faults/ must fail LVS. drain_via_removed draws the last unit cell's drain stack without its vias, outside any marking. cs_width_halved draws the last unit cell with a copy of its gain cell whose common-source device has half its fingers.
