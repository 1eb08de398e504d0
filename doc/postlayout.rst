Post-layout figures
===================

The amplifier is signed off on the project's extracted netlist of the laid-out block (``wittaper pex designs/dist_amp.toml``, described in the README). These figures are those of designs/dist_amp.toml, the search's design of eight cells, and ``signoff run signoff/dist_amp.toml`` ends in SIGNOFF PASS on it.

Extracted netlist
-----------------

``wittaper pex`` writes the extracted netlist of every cell that holds spirals, the amplifier and each unit cell, from a flat copy of the cell's layout in which every sub-cell's nets carry the schematic's names and the spiral bodies are cut away. Magic extracts the copy with the resistance of every net's wiring, so the netlist carries the lines' leads and joints, the stubs, the rails and straps, the VSS and VDD networks and the terminations' leads as resistors, beside the devices and the capacitance. One ``inductor2`` goes between the two lead ends of each spiral, with its joint and half of the spiral body's own capacitance at each end. The netlist keeps the schematic's ports in the schematic's order, and every drawn pin of a port is the port's own node, so a testbench that ties VSS to its ground ties every VSS pin.

Magic runs these commands on the flat copy, and the last two write the netlist with the wiring and the capacitance of the same extraction::

    extract all
    extresist skip pwell
    extresist skip nwell
    extresist simplify off
    extresist all
    ext2spice extresist on
    ext2spice extresist off

The substrate and the wells stay out of the resistance network, because Magic models them as a sheet of 3 kohm per square, which would put kilohms in series with every bulk. Each device's bulk therefore sits on its net's own node, which for the gain cells is the VSS port, where the substrate capacitance returns as well.

Magic makes a node only at a device terminal or a pin, so a lead that ends where a spiral body is cut away would hang off its net without one. The last 3 um of each lead inside the IND marking therefore stay in the copy, with a lead marker under them. The marker is a MIM 1.2 um square whose top plate meets the lead through Vmim and whose Metal5 plate is a net of its own. The spiral goes between the two marker nodes, and the markers are left out of the netlist. Magic starts a net's network only at a source, a drain or a pin, and the top plate of a MIM is neither, so a net that only spiral leads join (each joint between two unit cells) gets a pin of its own name at one lead end, and Magic extracts the copy a second time. These 3 um are left out of the spiral body's own extraction, so their capacitance is counted once.

The capacitors are those of the capacitance extraction, as before. Magic's resistance output spreads each net's capacitance over the net's nodes, but it puts each coupling capacitor to ground as well (on a unit cell it put 51.7 fF from VGB to VSS, where the capacitance extraction gives 18.7 fF, and kept the 31.1 fF from VGB to VDD besides). Each net's capacitance is therefore placed on the node where Magic's resistance output puts most of that net's capacitance, and a port's on the port.

No resistance is merged by a tolerance. Magic's own simplification is turned off, and with it on, at Magic 8.3.629's threshold of 0, the amplifier's first extraction gave the same 7,067 resistors. The fingers of each device are joined into the schematic's device, with the nodes of their terminals, and each net's network is then reduced exactly to the nodes that matter (device terminals, pins, lead ends and the node that carries the net's capacitance), so that the reduced network draws the same currents at the same voltages. A coupling of the reduced network is left out only where its conductance times the resistance between its two nodes is below 1e-6, which moves no resistance between any two nodes by more than one part in a million, far inside the kit's own spread of sheet resistance.

.. list-table:: Wiring resistors, printed by ``make views pex`` at commit 5babb9e
   :header-rows: 1

   * - Cell
     - Resistors in the netlist
     - Resistors from Magic
   * - dist_amp
     - 687
     - 9,257
   * - dist_amp_unit1 to dist_amp_unit4, each
     - 27
     - 856 to 868
   * - each test spiral
     - 2
     - 2

Extraction fails and leaves no netlist where Magic is missing, crashes or cannot extract a net, where a port has no drawn pin, or where a spiral's marking and the schematic's inductor do not share their two nets.

The wiring that matters most is each gain cell's source return. The unit cell straps VSS to the bypass capacitor's Metal5 plate, so the sources reach VSS through the gain cell's Metal1 substrate ring and the stack of 2 by 2 cuts at the ring's corner. A hand count gives about 15 ohm, of which 9 ohm are in the stack (four levels of 9 ohm cuts, four in parallel), 1.8 ohm in the plate's Metal5 column, 1.7 ohm in the ring and 2.5 ohm in the Via1 cuts, contacts and strap. The extracted unit cell gives 16.3 ohm from the common-source device's source to the VSS port, and the top cell 17.0 to 18.2 ohm to its VSS pin. The drain termination meets the drain line through 3.3 ohm and VDD through 10.4 ohm, and the gate termination meets the gate line through 2.7 ohm and VSS through 3.8 ohm. A joint between two spirals is about 0.05 ohm.

Figures with the wiring
~~~~~~~~~~~~~~~~~~~~~~~

Both columns are from ``signoff run signoff/dist_amp.toml`` on the build of ``make views pex``, before at commit 8162bf2, whose extraction carried capacitance only, and with the wiring at commit 5babb9e (build/signoff/dist_amp/spec/values.csv). The run with the wiring ended in SIGNOFF FAIL on the rows gain, gain_mismatch, gain_mismatch_slow_hot and gain_low_reference. Every check of the extracted netlists themselves (pex and lvs) passed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt before / with wiring
     - slow_hot before / with wiring
     - fast_cold before / with wiring
   * - gain (dB)
     - 6 or more
     - 8.71 / 4.48
     - 6.58 / 2.67
     - 9.91 / 5.25
   * - gain_mismatch, least of 30 (dB)
     - 6 or more
     - 8.43 / 4.30
     -
     -
   * - gain_mismatch_slow_hot, least of 30 (dB)
     - 6 or more
     -
     - 6.41 / 2.58
     -
   * - gain_low_reference, 90 uA (dB)
     - 6 or more
     -
     - 6.22 / 2.55
     -
   * - bandwidth (GHz)
     - 10 or more
     - 15.59 / 14.68
     - 15.22 / 14.07
     - 15.64 / 14.77
   * - input_match (dB)
     - -10 or less
     - -20.33 / -23.70
     - -21.30 / -23.43
     - -19.15 / -23.33
   * - output_match (dB)
     - -10 or less
     - -23.32 / -15.77
     - -22.35 / -15.29
     - -24.01 / -16.33
   * - dc_power (mW)
     - 30 or less
     - 23.66 / 18.92
     - 20.02 / 15.22
     - 27.80 / 21.59
   * - stability (mu)
     - above 1
     - 1.68 / 1.90
     - 1.70 / 1.93
     - 1.66 / 1.89

The gain falls by about 4 dB at every corner. To find where from, the sp testbench (``spbench.run``) was run on the netlist with the wiring with some of its resistors shorted, at commit 5babb9e:

.. list-table::
   :header-rows: 1

   * - Netlist
     - S21 at slow_hot (dB)
     - largest S22 at slow_hot (dB)
     - DC power at fast_cold (mW)
   * - before (capacitance only)
     - 6.58
     - -22.35
     - 27.80
   * - with the wiring, every resistor shorted
     - 6.29
     - -22.23
     - 27.80
   * - VSS wiring only
     - 3.38
     - -22.09
     - 22.58
   * - VDD wiring only
     - 5.80
     - -17.58
     - 26.36
   * - wiring of every other net only
     - 6.01
     - -19.33
     - 28.05
   * - with the wiring
     - 2.67
     - -15.29
     - 21.59

The capacitance alone costs 0.28 dB, mostly because the capacitance extraction dropped each joint between two unit cells (about 13 fF to VSS) as a net with no device, and the lead markers now give those nets a node. The source return costs 2.9 dB. About 17 ohm under each common-source device degenerates it (gm times 17 ohm is about 0.3) and lowers its current, so the DC power falls by a fifth. The VDD network costs 0.5 dB and most of the rise in S22, because the drain termination returns to VDD through it. The layout must therefore strap VSS at the gain cells' sources and shorten the terminations' returns before the amplifier is signed off again on this netlist. The figures in the sections below are of the extraction with capacitance only.

On 2 cores (``taskset -c 0,1`` on this machine, at commits 8162bf2 and 5babb9e) the wiring costs CI about 2 minutes in all, because ``make check`` runs ``make pex`` twice:

.. list-table::
   :header-rows: 1

   * - Step
     - Before (s)
     - With the wiring (s)
   * - ``make pex`` (views included)
     - 14
     - 27
   * - ``make edge``
     - 34
     - 67
   * - signoff's spec step
     - 69
     - 93
   * - tests/test_pex.py
     - 1.6
     - 19.7

The spec step grows because the amplifier's netlist holds 896 nodes where it held 148. The tests extract today's amplifier once, which takes most of their time.

Schematic and extracted netlist
-------------------------------

Both columns were printed by ``spbench.run`` on build/netlists/dist_amp.spice and build/pex/dist_amp.spice after ``make views pex`` at commit 47cb546, on the sp bench's grid of 32 points an octave (Benches, section "S-parameter bench"). The extracted figures are also those of ``signoff run signoff/dist_amp.toml`` on the same build, which ended in SIGNOFF PASS (build/signoff/dist_amp/spec/table.md). Both netlists carry the drawn joints.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt schematic / extracted
     - slow_hot schematic / extracted
     - fast_cold schematic / extracted
   * - gain (dB)
     - 6 or more
     - 10.04 / 8.71
     - 7.90 / 6.58
     - 11.23 / 9.91
   * - bandwidth (GHz)
     - 10 or more
     - 14.65 / 15.59
     - 14.46 / 15.22
     - 14.65 / 15.64
   * - input_match (dB)
     - -10 or less
     - -12.79 / -20.33
     - -13.15 / -21.30
     - -12.35 / -19.15
   * - output_match (dB)
     - -10 or less
     - -17.50 / -23.32
     - -18.92 / -22.35
     - -16.22 / -24.01
   * - dc_power (mW)
     - 30 or less
     - 23.66 / 23.66
     - 20.02 / 20.02
     - 27.80 / 27.80
   * - stability (mu)
     - above 1
     - 2.73 / 1.68
     - 2.80 / 1.70
     - 2.67 / 1.66
   * - gain_ripple (dB), stretch
     - 1 or less
     - 1.86 / 1.28
     - 1.76 / 1.46
     - 2.39 / 1.26
   * - group_delay_spread (ps), stretch
     - 10 or less
     - 106.7 / 106.6
     - 83.4 / 84.1
     - 131.9 / 130.8

The grid moved mu and the group-delay spread most. The sp bench used to run 20 points a decade from 0.1 GHz to 45 GHz. On that grid mu at fast_cold was read at 39.81 GHz, the last point below 40 GHz, and came out 1.6856 where it is 1.6606 at 40 GHz itself. The VDD resonance near 0.5 GHz fell between points, so the spread read 71.3 to 105.1 ps where it is 84.1 to 130.8 ps, and the largest S22 at tt read -23.61 dB where it is -23.32 dB. These earlier figures are from ``signoff run signoff/dist_amp.toml --only spec`` on the same build with benches/sp.sp and src/wittaper/figures.py of commit 9002cb0.

Over the 30 mismatch samples at tt, S21 at 5 GHz of the extracted netlist runs from 8.43 dB to 9.03 dB. signoff also prints the noise figure (at most 5.35 dB, slow_hot), the output P1dB (at least 3.51 dBm) and the OIP3 (at least 13.84 dBm) of the extracted netlist, and the block's area, 1363.3 by 774.4 um or 1.056 mm2, which misses the 0.8 mm2 stretch row.

The extracted netlist loses about 1.3 dB at 5 GHz against the schematic. It carries the coupling MIMs' bottom plates, which the kit's cap_cmim does not simulate, the stubs' and joints' capacitance, and every cell's own wiring. Its devices keep the kit's pre_layout=1, and the capacitors from each gate to its own drain and source are left out because the kit's model holds them (the review of the build's changes, doc/design_review.rst).

Post-layout bench
-----------------

signoff accepts no inductor in the extracted netlist but each spiral's ``inductor2``, so that netlist carries the wiring's resistance and, beyond the joints and leads in each spiral's lj, none of its inductance. The post-layout bench is a copy of the extracted netlist with the rest of the wiring's inductance added, every part with its mutual terms. You build and run it at every corner with::

    PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout build/signoff/dist_amp/spec/values.csv

which prints every binding row from the bench beside signoff's figure and keeps the runs in build/studies/postlayout. Without the file, the extracted netlist's own sp run stands in for signoff's figures. The bench is built in memory from ``amplifier_layout.wiring``, the same description of the drawn wiring that ``wittaper generate`` writes to build/netlists/dist_amp.wiring.toml, and from Magic's raw wiring with its node positions, which ``wittaper pex`` writes beside the extracted netlist (build/pex/dist_amp.wiring.json). The search's screen puts the same wiring into the schematic through the same builder (Search), with each piece's resistance from the kit's sheet resistance and its capacitance from the kit's Magic rules, because no extraction runs for a trial.

What the bench adds
~~~~~~~~~~~~~~~~~~~

.. list-table:: The post-layout bench of designs/dist_amp.toml
   :header-rows: 1

   * - Part
     - Where it goes
     - Inductors
   * - gate and drain stubs
     - in series at the coupling capacitor's plate and at the common-gate drain, from the line's band edge to the device
     - 16
   * - common-gate bypass loops
     - in series at the damper's VDD end (the gate's Metal2 line), at the bypass capacitor's top plate (the damper's island) and at its bottom plate (the plate, the column and the ring to the common-source source), from the gain cell's record of the loop
     - 24
   * - VSS and VDD networks
     - in place of Magic's supply wiring: the mesh, straps, strips, bus, launch grounds, the gate termination's return, the VDD rail, straps, riser, drop and pin leads, the drain termination's return and the bias cell's leads
     - 195

Each supply piece is cut where another piece of its net ends on it and where Magic's wiring leaves it for a device, and each part is a resistor of the kit's sheet resistance (the typical ITF stack) in series with its inductor. Every VSS pin is the VSS port's own node and every VDD pin the VDD port's, so the sp bench's ``Lvss`` and supply bond wire reach every pin. Of Magic's 14,539 raw supply resistors, 13,255 lie on the drawn pieces and are replaced. The 159 that leave the pieces meet them at the nearest point, less the pieces' own resistance between the two ends, and the cells' own supply wiring is reduced as the extraction reduces it, to 394 resistors. The 700 supply resistors of the extracted netlist give way to these 394 and the 195 of the drawn parts, and the other 249 resistors stay as they are.

Each piece's partial self inductance is Grover's formula for a rectangular bar, and a piece of several metals is taken as one bar with the geometric mean distance of its metals, each weighted by its share of the current. Parallel pieces couple at the geometric mean distance of their cross-sections, and pieces at right angles do not couple. The matrix of all 235 inductors is refused unless it is positive definite, and it is written as 16,371 K elements. The lines' joints and leads are not added, because the generator already folds them into each spiral's lj. The deck ends in ``.options klu``, ngspice's sparse solver.

The bench's figures rest on these hand calculations (tests/test_wiring.py, ``PYTHONPATH=src .venv/bin/python -m pytest tests/test_wiring.py -s`` at commit 7d716ee):

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - By hand
   * - cell 1's gate stub, 158.1 um of TopMetal2, 6 um wide
     - 128.97 pH
     - 128.8 pH (Grover's bar)
   * - the lower VSS rail's right end, 132.0 um of Metal5 and TopMetal1, 10 um wide
     - 92.50 pH
     - 95.3 pH (TopMetal1 alone as Grover's bar)
   * - two TopMetal1 bars 60 um long, 5 um wide and 10 um apart as a go-and-return loop, measured by ngspice
     - 41.30 pH
     - 2 (40.41 - 19.74) = 41.34 pH, where the selfs alone sum to 80.8 pH
   * - the drain termination's return, 154.59 um of Metal3 and Metal4, 10 um wide
     - 0.6802 ohm
     - 0.6802 ohm (sheet resistance)
   * - each gain cell's common-source source to the VSS port, through the drawn network
     - 1.19 to 1.40 ohm
     - Magic's wiring gives 1.22 to 1.42 ohm, and the two agree within 2.4%

Binding rows on the bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The signoff column is from ``signoff run signoff/dist_amp.toml`` on the build of ``make install views pex`` at commit b83a8e5, with the extraction's side file of commit daa546e, which leaves the netlist as it was (build/signoff/dist_amp/spec/values.csv). A run at commit a9144be, with the row of signoff/pending below, gave the same values. Both runs ended in SIGNOFF FAIL on the rows gain, dc_power, gain_mismatch_slow_hot and gain_low_reference. The bench column was printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout`` with that file, at commit 7d716ee, on the same extracted netlist.

.. list-table:: Binding rows, signoff / bench
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - gain (dB)
     - 6 or more
     - 8.17 / 7.54
     - 5.57 / 5.18
     - 9.35 / 8.60
   * - gain_mismatch, least of 30 (dB)
     - 6 or more
     - 7.94 / not run
     -
     -
   * - gain_mismatch_slow_hot, least of 30 (dB)
     - 6 or more
     -
     - 5.44 / not run
     -
   * - gain_low_reference, 90 uA (dB)
     - 6 or more
     -
     - 5.42 / 5.05
     -
   * - bandwidth (GHz)
     - 10 or more
     - 14.19 / 16.61
     - 13.72 / 15.82
     - 14.21 / 16.72
   * - input_match (dB)
     - -10 or less
     - -22.05 / -22.98
     - -21.72 / -23.51
     - -22.02 / -23.01
   * - output_match (dB)
     - -10 or less
     - -19.73 / -18.58
     - -18.65 / -18.85
     - -21.03 / -18.28
   * - dc_power (mW)
     - 30 or less
     - 26.21 / 26.36
     - 19.77 / 19.88
     - 30.85 / 31.05
   * - stability (mu)
     - above 1
     - 1.605 / 1.552
     - 1.632 / 1.552
     - 1.593 / 1.555

The bench misses the same rows as signoff, by more: the gain at slow_hot by 0.82 dB, the gain at 90 uA by 0.95 dB and the DC power at fast_cold by 1.05 mW. The 30 mismatch samples were not run on the bench, because the project has no mismatch run of its own and signoff samples mismatch only on the netlists that it judges. The noise figure, P1dB and two-tone rows, which are stretch rows, were not run on the bench either.

Agreement with the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The goal is that the bench and the extracted netlist that signoff judges agree within 0.2 dB in S21, 1 dB in the largest S11 and S22 and 0.05 in mu at every corner. They do not. The differences below (bench less extracted netlist) are from the same run, and the part-by-part columns were printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies parts`` at commit 7d716ee, which builds the bench with one part at a time.

.. list-table:: Bench less extracted netlist, tt / slow_hot / fast_cold
   :header-rows: 1

   * - Wiring added
     - S21 (dB)
     - largest S11 (dB)
     - largest S22 (dB)
     - mu
   * - stubs, without mutual terms
     - +0.14 / +0.13 / +0.14
     - +0.11 / +0.15 / -0.04
     - 0.00 / 0.00 / 0.00
     - -0.094 / -0.121 / -0.081
   * - bypass loops, without mutual terms
     - +0.01 / +0.01 / +0.01
     - 0.00 / -0.01 / +0.02
     - 0.00 / 0.00 / 0.00
     - -0.001 / -0.001 / -0.001
   * - VSS and VDD networks, without mutual terms
     - -0.35 / -0.23 / -0.42
     - -2.03 / -2.08 / -1.75
     - +0.09 / -0.25 / +0.96
     - +0.031 / +0.024 / +0.034
   * - VSS and VDD networks
     - -0.84 / -0.57 / -0.98
     - -1.77 / -2.56 / -1.89
     - +1.37 / -0.12 / +3.00
     - +0.037 / +0.030 / +0.040
   * - the whole bench
     - -0.63 / -0.38 / -0.76
     - -0.93 / -1.78 / -0.99
     - +1.16 / -0.20 / +2.75
     - -0.052 / -0.080 / -0.038
   * - bound
     - 0.2
     - 1
     - 1
     - 0.05

The supply networks set most of the gap. Their inductance lies between each common-source source and the VSS pins, where it degenerates the gain cells, and their mutual terms more than double the loss of S21. The supplies also lower the largest S11 by about 2 dB, and the stubs lower mu. S21 at every corner, S11 at slow_hot, S22 at tt and fast_cold, and mu at tt and slow_hot lie outside the goal, so signoff, which cannot simulate the inductance, does not judge this wiring. signoff/pending holds the row ``wittaper:postlayout:agreement`` with a reason that starts with 'tool:', and ``signoff run signoff/dist_amp.toml --only lock`` accepts the file with it.

Checks in CI
~~~~~~~~~~~~

tests/test_postlayout.py builds the bench from build/pex/dist_amp.spice and fails when the netlist is missing. It runs the sp bench on the extracted netlist and on the bench at the three corners, and on the bench at slow_hot with 90 uA, seven runs that took 48 s on this machine at commit b27a2f7 (``PYTHONPATH=src .venv/bin/python -m pytest tests/test_postlayout.py``) and 71 s within the whole test suite at commit a8bbe0d, which took 11 min 11 s in all. It holds every binding row of the sp bench at every corner and gain_low_reference on the bench, and holds the bench to the agreement goal. The rows and figures that miss are listed as strict expected failures with their figures, so a change that meets one of them fails the test until the list is updated. The same file checks that the extracted netlist's VSS is a network of resistors from each common-source source to the VSS port, not one node. The mismatch rows, noise, P1dB and two-tone benches are not run on the bench in CI.

The former wiring study
~~~~~~~~~~~~~~~~~~~~~~~

An earlier study added fixed inductors to the extracted netlist of the layout before the mesh: each stub as a TopMetal2 bar of its tap's length, 0.15 nH of bypass loop and 0.05 nH of rail in series with each gain cell's damper, and 0.3 nH at the drain termination's VDD end. The bench keeps that form in ``wiring.lumped_bench``. On the extracted netlist of commit 47cb546, rebuilt with ``make views pex`` at that commit, ``PYTHONPATH=src .venv/bin/python -m wittaper.studies lumped EXTRACTED JOINTS`` at commit 7d716ee, with that build's extracted netlist and joints report, reproduces every figure of the study's table to its last printed digit:

.. list-table:: Former study, without / with the fixed inductors, reproduced
   :header-rows: 1

   * - Corner
     - mu_min
     - S21 (dB)
     - largest S22 (dB)
     - bandwidth (GHz)
     - ripple (dB)
   * - tt
     - 1.677 / 1.579
     - 8.712 / 9.014
     - -23.316 / -15.339
     - 15.59 / 18.14
     - 1.276 / 1.072
   * - slow_hot
     - 1.704 / 1.577
     - 6.577 / 6.861
     - -22.345 / -16.245
     - 15.22 / 17.55
     - 1.464 / 1.077
   * - fast_cold
     - 1.661 / 1.580
     - 9.912 / 10.233
     - -24.010 / -14.512
     - 15.64 / 18.18
     - 1.259 / 1.588

On today's extracted netlist the same fixed inductors (``python -m wittaper.studies lumped``) raise S21 by 0.21 to 0.24 dB and the largest S22 by 2.5 to 5.8 dB, and lower mu to 1.51, where the bench lowers S21 by 0.38 to 0.76 dB. The fixed study put no inductance between the sources and the VSS pins, which costs the most gain on the bench, and its 0.3 nH of termination return was taken for a return of about 305 um that is now 154.59 um of Metal3 and Metal4, 10 um wide, in the VDD network.

Model beside the extracted netlist
----------------------------------

The search's model, with the floorplan's joints, stubs and their capacitance, predicts S21 at 5 GHz about 0.6 dB above the extracted netlist, because the cells' own wiring is in the extraction and not in the model. The search's gain margin of 1.1 dB covers it, and the extracted gain at slow_hot is 0.58 dB above its limit.

Ripple and group delay
----------------------

The stretch rows of gain ripple (1 dB) and group-delay spread (10 ps) are not met. Their causes were separated on the schematic with the drawn joints, by running the sp bench as drawn, with each gate bias resistor 20 times longer, with the VDD bond wire shorted in a copy of the bench, and with both. The longer resistor moves the coupling capacitor's high-pass corner from about 5 MHz to about 0.3 MHz, and the shorted bond wire removes the VDD resonance near 0.5 GHz. The figures were printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies delay`` at commit 47cb546.

.. list-table:: Ripple (dB) and group-delay spread (ps) from 0.1 GHz to 10 GHz, schematic
   :header-rows: 1

   * - Corner
     - As drawn
     - Bias resistors x20
     - Ideal VDD
     - Both
   * - tt
     - 1.86 / 106.7
     - 1.80 / 107.0
     - 1.88 / 72.4
     - 1.81 / 21.0
   * - slow_hot
     - 1.76 / 83.4
     - 1.78 / 83.3
     - 1.77 / 64.9
     - 1.79 / 16.2
   * - fast_cold
     - 2.39 / 131.9
     - 2.31 / 132.9
     - 2.41 / 90.7
     - 2.33 / 26.0

Neither change alone narrows the spread much, because each leaves the other's delay peak at the bottom of the band. Together they bring it to 16 to 26 ps, which still misses 10 ps. S21 and mu move by less than 0.05 dB and 0.05. The ripple does not move with either, because it comes from the lines: S21 falls across the band without line shaping. Both rows therefore need shaped lines as well as a lower high-pass corner and a quieter supply, and they stay in signoff/pending with the extracted figures.

Reference current and common ground
-----------------------------------

Two inputs of the sp testbench are set by parameters, so that a row can run at another value with signoff's ``at``. ``iref`` is the reference current into IBIAS (100u by default) and ``lvss`` is the inductance between the block's VSS pin and the bench ground (0 by default, which ties VSS to the bench ground). The extracted netlist has one VSS port, so every VSS pin of the block reaches the bench ground through ``lvss``.

An untrimmed reference varies by about 10%, and a package or a shared pad puts inductance in series with the ground. The project therefore adds four rows that only tighten the specification's:

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Figure
     - Status
   * - stability_ground
     - 0.2 nH between VSS and the bench ground, every corner
     - mu 1.001 or more
     - tt 0.769, slow_hot 1.269, fast_cold 0.515
     - missed at tt and fast_cold
   * - gain_mismatch_slow_hot
     - 30 mismatch samples at slow_hot
     - 6 dB or more
     - 6.41 to 6.77 dB
     - met
   * - dc_power_high_reference
     - 110 uA into IBIAS, fast_cold
     - 30 mW or less
     - 30.25 mW
     - missed
   * - gain_low_reference
     - 90 uA into IBIAS, slow_hot
     - 6 dB or more
     - 6.22 dB
     - met

The figures are from ``signoff run signoff/dist_amp.toml --only spec`` with all four rows written into a copy of signoff/dist_amp.toml, on the build of ``make views pex`` at commit bde27e2, whose nominal figures are those of the first table above. Only gain_mismatch_slow_hot and gain_low_reference are in signoff/dist_amp.toml, because a row that the layout misses would fail CI. ``signoff run signoff/dist_amp.toml`` with both ended in SIGNOFF PASS on the same build. The other two rows will be added with the redesigned layout, whose ground mesh and ground pins beside RFIN and RFOUT are drawn for them. The two rows add 31 sp runs to signoff's spec step, about 37 s of processor time. On this 8-core machine the step took 31 s and 35 s with them, against 26 s and 29 s without.

The power row misses by 0.25 mW. At fast_cold the cells' current rises 8.8% for 10% more reference (the bias cell's operating point, Search, section "Reference current"), and the whole block goes from 27.80 mW to 30.25 mW. The gain row holds by 0.22 dB at 90 uA, against 0.58 dB at 100 uA.

Common ground inductance
~~~~~~~~~~~~~~~~~~~~~~~~

``wittaper ground`` runs the sp testbench on build/pex/dist_amp.spice at every corner with ``lvss`` from 0 to 500 pH in 10 pH steps, then halves the step between the last inductance that holds and the first that fails down to 2.5 pH. It writes mu_min at each step and corner, and the largest inductance up to which every step holds mu at every corner, to build/studies/ground.json, which ``wittaper datasheet`` reads. A step that holds again above a failing one does not raise the figure. The command fails with exit code 2 on a missing netlist or a failed run, and leaves no file.

On the build above it ran 53 steps in 55 s. mu holds 1.001 at every corner up to 140 pH, and fast_cold bounds it:

.. list-table:: mu_min with inductance between VSS and the bench ground
   :header-rows: 1

   * - Inductance (pH)
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 1.677
     - 1.704
     - 1.661
   * - 100
     - 1.413
     - 1.422
     - 1.407
   * - 140
     - 1.280
     - 1.353
     - 1.014
   * - 142.5
     - 1.252
     - 1.349
     - 0.985
   * - 200
     - 0.769
     - 1.269
     - 0.515
   * - 500
     - 0.045
     - 0.520
     - -0.134

tt falls below 1.001 at 170 pH and slow_hot at 270 pH. Without inductance the least mu of every corner is at 40 GHz. At 200 pH it is at 19.6 to 20 GHz at every corner, and at 140 pH already so at tt and fast_cold. ``signoff sim signoff/dist_amp.toml sp --corner fast_cold --samples 0 --at lvss=140p,142.5p,200p`` on the same build gave mu_min 1.0137, 0.98453 and 0.51499, which equal the sweep's figures to the digits that signoff prints.
