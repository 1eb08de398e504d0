Amplifier layout
================

``wittaper generate designs/dist_amp.toml`` draws the amplifier with klayout.db: the top cell ``dist_amp``, one unit cell for each distinct unit cell of the netlist, the gain cells as ``layout.gain_cell`` draws them, and the bias cell. Each layout cell has the name of the subcircuit that it matches, so that signoff checks every cell with its own layout and schematic. The same run writes the netlists, the LEF abstract and the joints report, all from one placement, so that the schematic's joint inductance follows the drawn layout.

.. image:: dist_amp_layout.png
   :width: 100%

The picture is made by ``python3 doc/layout_image.py`` from build/gds/dist_amp.gds, and the one shown is of ``make views`` at commit 68edaaa.

Floorplan
---------

Each line runs horizontally, with its spirals alternately below and above it. Both leads of a one-turn ring leave through the same edge of its marking, so each LB lead faces the LA lead of the next spiral across the line, and the joint between them is about half a marking long instead of a whole one. The gate line lies at the bottom and the drain line at the top. Their inner spirals stand in two rows, one over the other, with a channel between them. From the bottom up the channel holds the lower VSS rail, the row of gain cells, the upper VSS rail, and the VDD rail (Metal4) with the VGB rail (Metal3) beside it.

Each gain cell sits over the gap between two inner spirals. A TopMetal2 stub from its coupling capacitor runs down the gap to the gate line, and another from its drain runs up to the drain line, over the rails. The stubs are as long as a spiral row is high, and no netlist carries their inductance. The joints report gives their lengths, so that a model can add them.

Both ends of the block are launches for ground-signal-ground probes. RFIN enters the gate line at the left edge and RFOUT leaves the drain line at the right edge, each with a VSS pin 150 um above and 150 um below it on the same edge. The end spirals stand back from the edges to leave room for them, and the leads between the pins and the end spirals are longer by that much.

A VSS strip of Metal5 and TopMetal1 runs up each end of the block, and a VSS bus of the same metals runs along the bottom under the lower gate row from one strip to the other. The decoupling array lies under that bus, its bottom plates on VSS, eight top plates on VDD and four behind the damper, with the bias cell beside it.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Holds
   * - dist_amp
     - the unit cells, the joints between them, the terminations and their returns, the input and output leads, both launches, the strips and the bus, the ends of the rails, the VDD decoupling array with its damper, the bias cell and the pins
   * - dist_amp_unit1 to dist_amp_unit4
     - the four spirals of one cell, drawn in place with their leads and the joint inside the cell on each line, the gain cell with its stubs and its straps, and the channel's rails across the cell
   * - amp_cascode_1 to amp_cascode_3
     - the gain cells
   * - bias_cell
     - the bias cell, drawn from its netlist by ``bias_layout``: NMOS and PMOS in their tie rings, the resistor and the filter capacitor in a row, each terminal led up on Metal3 to one Metal4 track a net, and a Metal5 ground plate over the NMOS ring that takes every NMOS source on VSS (Bias cell supply)

The unit cells differ only in the joints that their netlists carry and in their gain cells: the first cell's also carry the input lead and the drain termination's lead, and the last cell's end at the gate termination and the output pin. A tapered description gives one unit cell for each distinct cell. The names that ``wittaper generate`` prints must each be listed in signoff/dist_amp.toml.

Launches
--------

Each RF pin has a TopMetal2 ground on each side of its lead, 20 um from the lead's edge, running from the lead gap to 5 um past the ground pin. Each ground is 30 um deep from the edge, so that none is a plate larger than 35 um by 35 um, for which the layout rules (Slt.i) ask for slits. Under each pair of grounds the block's strip runs, 10 um in from the edge, and TopVia2 groups join the grounds to it.

The ground pins are 150 um from the RF pin, and the grounds stay outside the ring rows. On the eight-cell design the pins beside RFIN landed on the bus and on the lower rail, about 150 um from the gate line. The six cells' larger rings put the bus 222.5 um below the gate line and the lower rail 222.5 um above it (``amplifier_layout.plan`` at commit 68edaaa), so RFIN's grounds now reach both through the left strip. A 100 um pitch would put both grounds halfway along a ring row, with longer TopMetal2 runs to the mesh and no gain in the block's size, which the end rings set.

Along its edge, 180 um to each side of each RF pin and 60 um in from the edge, the band beside the pin holds no spiral marking and no VDD or IBIAS pin. Every ground pin stays at least 50 um from every IND marking. The end rings move inward to keep their markings out of the bands, so the input lead of designs/dist_amp.toml is 162.36 um and the output lead 155.32 um. Both leads stay in series with their end spirals, and the joints report carries them into those spirals' lj as before.

Ground mesh
-----------

The lower and upper VSS rails run the length of the channel, 10 um wide, in Metal1 to TopMetal1 with cut groups between each pair of metals every 20 um. Where a strap of another net crosses the upper rail, the rail leaves out that strap's metal over 1 um on each side of it (Metal3 for the VGB strap, Metal4 for the VDD strap). A vertical strap of the same metals, 10 um wide, joins the rails at the right edge of each unit cell, between neighbouring gain cells. At the left end the rails meet the left strip, and at the right end the right strip, in Metal5 and TopMetal1.

Each gain cell is strapped to the mesh on the shortest paths:

.. list-table::
   :header-rows: 1

   * - Strap
     - From
     - To
     - Metals
   * - source strap
     - the common-source device's source band, up the left side of its tie ring
     - the upper rail
     - Metal1 and Metal2, 3.78 um wide
   * - bypass strap
     - the bottom of the bypass capacitor's Metal5 plate
     - the lower rail
     - Metal5, 4 um wide
   * - column strap
     - the foot of the bypass plate's Metal5 column, or the tie ring's lower right corner where the column would meet the drain's stack
     - the upper rail
     - Metal5, 2 um wide

The gate termination at the right end of the gate line returns to the right strip through 10 um of Metal5 and TopMetal1. The mesh has a VSS pin of its own at each end: the upper rail's left end and the lower rail's right end reach the block's edges. No ground or supply metal lies inside an IND marking, because the spiral model assumes none within the marking's clearance.

Supply
------

The VDD rail runs the length of the channel above the upper VSS rail, 6 um of Metal4, with VGB's 2 um of Metal3 under it. Each gain cell's common-gate network reaches the VDD rail through a Metal4 strap from a pad on the common-gate gate's line. The pad sits 4.3 um inside the line's right end, and moves along the line where the strap would otherwise meet the tie ring's corner stack or the drain's stack. The bias resistor's VGB terminal reaches the VGB rail through a Metal3 strap beside it.

At the left end the VDD rail meets a Metal4 riser under the left strip, which runs down to the decoupling array's stack under the bus and up to the left VDD pin. At the right end a Metal4 drop under the right strip leads the rail down to the right VDD pin, below RFOUT's band. The drain termination at the left end of the drain line returns straight down to the VDD rail through 215.35 um of Metal3 and Metal4, 10 um wide (designs/dist_amp.toml at commit 68edaaa), from its lower stack's centre to the rail's centre line. Before the mesh it ran 215.53 um of Metal4, 4.06 um wide, to a VDD rail under the gain cells. The decoupling array lies where it was under the bus, and starts 38 um further left because the strip above it moved with the launch.

Bias cell supply
----------------

The replica in the bias cell must sit at the same ground as the gain cells, because VGB sets their current. Every NMOS source on VSS is therefore stacked from its Metal2 strap through Metal3 and Metal4 down to the tie ring's outer edge, with Via2, Via3 and Via4 arrays across the device's width, and the stack reaches a Metal5 plate that covers the NMOS ring and runs up to the cell's top edge. Where no drain metal lies beside it, a source stripe carries Via1 cuts along its whole finger. Beside a drain strap wider than 0.39 um both ways and taller than 1 um, that means no drain metal within the wide-line space of 0.24 um (M2.e), and elsewhere within the ordinary 0.21 um. The NMOS ring's two upright sides and its bottom side are stacked from Metal1 to Metal5 with cut arrays along their length, and the PMOS ring's upright sides from Metal1 to Metal3, each led up on a Metal3 riser as wide as the ring to the VDD track. The plate meets the VSS track through a Via4 array, and in the amplifier a Metal5 strap as wide as the plate joins its top to the VSS bus (the second "bias ground" piece) beside the lead from the lane.

A MOS no longer than 0.5 um copies a gain cell's device and carries many mirror units, so its drain and a source off VSS leave on 0.8 um Metal3 risers with cut arrays. Its drain pads run down the finger to the source strap's spacing, with Via1 along them and a Via2 column under the riser, so that the drain's cuts carry the whole replica current. The two risers run side by side up to the tracks, so they keep the wide-line space of 0.24 um (M3.e) between them, and a narrow riser's pad keeps the same space from a wide riser. Where the source riser on the first stripe would come closer to the drain riser, it steps out toward the gate's riser by the shortfall, as long as it stays 0.24 um from the gate's pad, which leaves it 0.06 um to step. The design's replica, two 7.5 um fingers at 0.13 um, has a common-gate device of four fingers whose risers would stand 0.23 um apart, so its source riser steps 0.01 um. Where the step would be longer, the source riser leaves from the last source stripe instead, 0.24 um clear of the drain riser. The VSS and VDD tracks and every track that such a riser reaches are 2 um of Metal4, and the others stay at 0.6 um. The amplifier's VSS and VDD leads from the bias cell take the tracks' height.

Every DC path is held to half of the kit's limits for 11 years at 105 C (process specification, section "Maximum Current Densities"), for operation at 125 C. That is 0.2 mA a cut for Via1 to Via4, 0.15 mA a contact, and 1 mA/um for Metal2 to Metal5 above 0.3 um (0.3 mA at and below it). ``kit.CUT_CURRENT_MAX`` and ``kit.line_current_max`` give the kit's figures, and ``bias_layout.DERATING`` the factor. At the 100 uA reference and mirror ratio 9 of designs/dist_amp.toml, the replica pair carries 0.9 mA and the cell draws 1.2 mA from VSS and 1.1 mA from VDD. The 0.8 um risers are rated for 0.8 mA at half the kit's 2 mA/um, so the replica's 0.9 mA on them is a listed miss in tests/test_bias_layout.py. A wider riser meets the gate risers beside it.

.. list-table:: Bias cell DC paths (drawn cell, tests/test_bias_layout.py)
   :header-rows: 1

   * - Path
     - Current (mA)
     - Fewest cuts at a level
     - Most current a cut (mA)
   * - replica source (XMrcs) to the ground plate
     - 0.9
     - 28 Via1, 42 each of Via2 to Via4
     - 0.032
   * - replica drain and common-gate source (mid), each end
     - 0.9
     - 10 Via1 and 9 Via2 at XMrcs, 8 Via2 and 8 Via3 at the common-gate source
     - 0.113
   * - common-gate drain (top)
     - 0.9
     - 13 Via2, 8 Via3
     - 0.113
   * - ground plate to the VSS track
     - 1.2
     - 220 Via4
     - 0.005
   * - each mirror or PMOS unit
     - 0.1
     - 1 Via2 and 1 Via3
     - 0.100

The replica's source reaches the VSS track through 1.079 ohm by hand at 9 ohm a cut and 0.088 ohm a square: 28 Via1 (0.321 ohm), 42 each of Via2, Via3 and Via4 (0.643 ohm), and 1.305 squares of the 26.21 um plate (0.115 ohm). tests/test_bias_layout.py counts the cuts of each path from the cell's GDS with ``bias_layout.cut_loads``, which refuses a path past the limit, and holds the replica's path to 1.3 ohm.

Before this layout every terminal left through one Via2 cut, a 0.2 um Metal3 riser and one Via3 cut to a 0.6 um track, and each ring through one such pad at its top left corner, so the replica's current ran at three times the cut limit or more. You can repeat the figures below with ``make pex`` and then, on build/pex/dist_amp.spice, an operating point (``op``) of the deck that ``spbench.deck`` builds at fast_cold, and ``spbench.run(text, corner, folder).figures`` at each corner. The voltages are above the VSS port, and the VSS track's is read at the filter capacitor's bottom plate, which carries no DC. The first column is commit af15858, the second commit d5ff63e, both on the eight-cell design with mirror ratio 6 that was then designs/dist_amp.toml, and the last column is that design's extracted netlist with capacitance only (Post-layout figures). The six-cell design's own figures are in Post-layout figures.

.. list-table:: Bias cell ground and power, extracted amplifier
   :header-rows: 1

   * - Figure
     - af15858
     - d5ff63e
     - Capacitance only
   * - replica source at fast_cold (mV)
     - 25.75
     - 1.70
     -
   * - bias cell's VSS track at fast_cold (mV)
     - 5.64
     - 0.69
     -
   * - IBIAS mirror sources at fast_cold (mV)
     - 7.32 to 8.52
     - 1.02 to 1.03
     -
   * - gain cells' common-source sources at fast_cold (mV)
     - 4.64 to 6.16
     - 3.97 to 5.27
     -
   * - DC power at tt (mW)
     - 26.21
     - 22.84
     - 23.66
   * - DC power at slow_hot (mW)
     - 19.77
     - 19.20
     - 20.02
   * - DC power at fast_cold (mW)
     - 30.85
     - 26.63
     - 27.80
   * - S21 at 5 GHz at slow_hot (dB)
     - 5.565
     - 5.435
     -

The replica now sits 1.00 mV above its own VSS track and the track 0.69 mV above the VSS port, but the gain cells' sources sit 4 to 5.3 mV above the port on their own mesh. The cells are therefore degenerated a little more than the replica, and the power at fast_cold is 4.2% under the 27.80 mW of the netlist without wiring resistance, outside the 3% that was aimed for. Closing that gap needs the replica's ground taken from the mesh beside the gain cells' sources rather than from the bus, which this layout does not do.

Pins
----

Every pin is a TopMetal2 shape at the block's edge, labelled in the top cell. The positions are those of designs/dist_amp.toml in the block's frame, whose outline starts at (0, 0), from ``make views`` at commit 68edaaa, as build/lef/dist_amp.lef gives them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Centre (um)
     - Metal under it
   * - VSS
     - left, 150 um below RFIN
     - (1.50, 163.83)
     - RFIN's lower ground
   * - RFIN
     - left, on the gate line
     - (1.50, 313.83)
     - the input lead to the first gate spiral
   * - VSS
     - left, 150 um above RFIN
     - (1.50, 463.83)
     - RFIN's upper ground
   * - VSS
     - left, the mesh's end
     - (2.00, 608.27)
     - the upper rail's TopMetal1, TopVia2
   * - VDD
     - left
     - (1.00, 648.27)
     - a stack down to the riser's Metal4
   * - VSS
     - right, the mesh's end
     - (1544.32, 536.33)
     - the lower rail's TopMetal1, TopVia2
   * - VDD
     - right
     - (1545.32, 599.42)
     - a stack down to the drop's Metal4
   * - VSS
     - right, 150 um below RFOUT
     - (1544.82, 687.52)
     - RFOUT's lower ground
   * - RFOUT
     - right, on the drain line
     - (1544.82, 837.52)
     - the output lead from the last drain spiral
   * - VSS
     - right, 150 um above RFOUT
     - (1544.82, 987.52)
     - RFOUT's upper ground
   * - IBIAS
     - bottom, under the bias cell
     - (937.40, 1.50)
     - a stack down to the bias cell's Metal3 lane

build/lef/dist_amp.lef gives every pin shape as a port of its own, so that each VSS and VDD pin shows, and covers every other metal of the block with OBS rectangles.

Checks
------

``amplifier_layout.draw`` checks the drawn block before it returns it, and refuses it with a message that names the pin and the marking or pin that it meets:

- every pin lies on the block's edge and is a port of the block,
- no IND marking reaches into either RF pin's band (180 um to each side of the pin along its edge, 60 um deep),
- no VDD or IBIAS pin lies in a band,
- each RF pin has a VSS pin exactly 150 um to each side of it on its edge,
- every VSS pin is at least 50 um from every IND marking, and the message names the nearest,
- pins of different nets are at least 20 um apart, and the message names the closest pair.

The same run checks that the drawn outline is the one that the plan computed. tests/test_amplifier_layout.py holds each rule to a case just past its limit, traces every gain cell's source to every VSS pin with klayout.db's net extraction, and reads the pins back from the LEF.

Wiring export
-------------

``amplifier_layout.wiring(plan)`` returns every drawn piece of wiring that carries DC or return current, and each line's joints, stubs and leads, as ``Piece`` records in the block's frame. ``amplifier_layout.wiring_text(plan, source)`` writes them as TOML, one ``[[piece]]`` table a piece and one ``[[pin]]`` table with each pin's centre, and ``wittaper generate`` writes that text beside the joints report (build/netlists/dist_amp.wiring.toml). The post-layout bench takes the same pieces from ``amplifier_layout.wiring`` (Post-layout figures, section "Post-layout bench").

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - net
     - the net as the cell that holds the piece names it (VSS, VDD, RFIN, G and D inside a unit cell, g1 and d1 between cells)
   * - layers
     - the metals that carry the piece side by side
   * - width
     - its width across its centre line (um)
   * - start, end
     - the ends of its centre line (um); pieces that meet share an end point on each other's centre line
   * - role
     - what the piece is, from the table below
   * - cell
     - the number, from 1, of the amplifier's cell that the piece belongs to, where it belongs to one

The roles are mesh lower rail, mesh upper rail, mesh strap, source strap, bypass strap, column strap, vss strip, vss bus, launch ground, gate termination return, vdd rail, vdd strap, vdd riser, vdd pin lead, drain termination return, decoupling lead, bias ground, bias supply, ibias lead, gate stub, drain stub, gate joint, drain joint, lead, gate termination lead and drain termination lead. The joints and leads are already in each spiral's lj, so a bench that adds their inductance must take them out of lj first.

Joints, taps and loops
----------------------

Every length is measured along the centre line, in um, and written to build/netlists/dist_amp.joints.toml, of which netlists/dist_amp.joints.toml is the committed copy. A joint runs from the LB lead at its marking's edge to the next LA lead at its marking's edge. The wiring of each segment is the sum of the joint at its LB lead and, in the end cells, the lead to the pin or termination, and the netlist gives each spiral its partial inductance as lj. ``amplifier.read_report`` reads the report back for the model and the benches.

The figures below were written by ``wittaper generate designs/dist_amp.toml`` (``make views``) at commit 68edaaa, and the taps are those of the generator's plan (``amplifier_layout.plan``).

.. list-table:: Line wiring by segment (um)
   :header-rows: 1

   * - Cell
     - gate_left
     - gate_right
     - drain_left
     - drain_right
   * - 1
     - 278.44 (input lead 162.36, joint 116.08)
     - 103.36
     - 150.055 (termination lead 33.975, joint 116.08)
     - 103.36
   * - 2 to 5
     - 116.08
     - 103.36
     - 116.08
     - 103.36
   * - 6
     - 116.08
     - 23.2 (to the termination)
     - 116.08
     - 155.32 (to RFOUT)

.. list-table:: Taps and loops (um)
   :header-rows: 1

   * - Figure
     - Length
   * - gate stub, from the gate line to the coupling capacitor
     - 224.875 (cell 1), 223.6 (cell 2), 222.325 (cell 3), 222.1 (cells 4 to 6)
   * - drain stub, from the drain to the drain line
     - 236.49
   * - common-gate bypass loop, from the gate through the damper and the bypass capacitor's centre to the common-source device's source
     - 155.87 (amp_cascode_1), 156.38 (amp_cascode_2 and amp_cascode_3), 156.89 (amp_cascode_4 and amp_cascode_5)

The drain stub is longer than the gate stub, because the upper VSS rail and the VDD rail lie between the gain cells and the drain row. Each gate stub is 222.1 um of TopMetal2 from the gate line's band edge, and in cells 1 to 3 a short jog of 2.775, 1.5 and 0.225 um leads it to the coupling capacitor. The two joints of each line differ by twice the 6.36 um by which the outer spirals sit before the stubs, which keeps each stub 5 um clear of the neighbouring lead.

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
   * - Slt.i
     - slits required in a metal plate larger than 35 um by 35 um (not run by the kit's KLayout deck)
     - 35 um

Two arrays of one cut layer must never overlap or touch, because the merged cuts then fail both the width and the space rule. Each array is therefore drawn inside its own box, inset by the rule's enclosure, and two boxes that carry cuts are kept apart. Every rail, strap and strip draws its cuts in groups along its own length, at least 1 um (``CUT_MARGIN``) from its ends and from the pieces that cross it, so the junctions of the mesh carry no cuts. The terminations' returns start their groups beside their lower stacks, which carry cuts of their own. An earlier floorplan returned the gate termination down to the bus, and there, before its groups stopped short of the stack, widening one gate ring of the signed-off design from 90 to 100 um made a group touch the stack's cuts, and DRC found TV1.a and TV1.b errors at (1311.38, 250.96).

The generator refuses what it cannot draw clean, and names the part. The gain cell's layout refuses a MIM with a side under 2.4 um, because the kit's cmim PCell then draws one Vmim under 1.26 um of TopMetal1, which fails TM1.a. The floorplan refuses a decoupling damper wider than the two plates that it joins.

Sign-off
--------

``signoff run signoff/dist_amp.toml`` checks DRC on the kit's full deck, LVS with the kit's KLayout deck for every cell that holds a spiral, and the LEF. ``wittaper continuity build/gds/dist_amp.gds`` traces every spiral of the top cell from LA to LB, and ``make test`` runs it. In the run of ``signoff run signoff/dist_amp.toml`` on the commit that added ``wittaper widespace``, DRC took 55 s and LVS 33 s for all 24 cells side by side, and the run gave the block's area as 1,626,400 um2, which misses the stretch row's 0.8 mm2 (signoff/pending).

The amplifier and its unit cells hold spirals, which Magic cannot extract, so signoff reads the project's own extracted netlists of them, which ``wittaper pex`` writes.

The kit's deck measures the rules on the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) between a metal and its own part that is wider than the rule's width, with KLayout's default shielding. Measured so in ``klayout.db``, a narrow Metal3 line 0.23 um beside a 0.8 um one is found, and two 0.8 um lines 0.23 um apart, or the two 0.8 um arms of one U around a 0.23 um notch, give nothing. Without shielding all three are found. The kit's ``run_drc.py --table=metaln``, deep and flat, passed the bias cell of commit 5f74d33, whose replica risers are 0.8 um of Metal3 0.23 um apart over 38.8 um. ``wittaper widespace`` measures the same rules with the kit's values and no shielding. ``make test`` runs it on every layout in build/gds and ``make edge`` on every layout in build/edge, and the planted fault wide_riser_space, which gives the bias cell's wide risers and straps the ordinary 0.21 um space, must fail it. Drawn with each replica of one to four 7.5 um fingers at 0.13 um and at 0.14 um, the bias cell passes it (tests/test_bias_layout.py).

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
