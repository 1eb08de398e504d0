Post-layout figures
===================

The amplifier is judged by signoff on the project's extracted netlist of the laid-out block (``wittaper pex designs/dist_amp.toml``, described in the README). These figures are those of designs/dist_amp.toml, the search's design of six cells (trial 562 of seed 20261222). ``signoff run signoff/dist_amp.toml`` on the build of ``make views pex`` at commit 68edaaa met every binding row of the specification and the project's four rows at every corner and over mismatch, and missed the stretch rows of ripple, group-delay spread and area. It ended in SIGNOFF FAIL on its faults step alone, because one listed miss of the model's tests had changed, and commit 68edaaa brings that list up to date. signoff has not been run again on this page's build.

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

.. list-table:: Wiring resistors, printed by ``make views pex`` at commit 68edaaa
   :header-rows: 1

   * - Cell
     - Resistors in the netlist
     - Resistors from Magic
   * - dist_amp
     - 706
     - 21,748
   * - dist_amp_unit1 to dist_amp_unit6, each
     - 28
     - 2,759 to 2,777
   * - each test spiral
     - 2
     - 2

Extraction fails and leaves no netlist where Magic is missing, crashes or cannot extract a net, where a port has no drawn pin, or where a spiral's marking and the schematic's inductor do not share their two nets.

The wiring that matters most is each gain cell's source return. On the eight-cell layout before the ground mesh, the unit cell strapped VSS to the bypass capacitor's Metal5 plate, so the sources reached VSS through the gain cell's Metal1 substrate ring and the stack of 2 by 2 cuts at the ring's corner, about 15 ohm by hand and 16.3 to 18.2 ohm extracted. The present layout straps each gain cell's sources to the VSS mesh along the channel, and the extracted netlist gives 1.20 to 1.72 ohm from each common-source source to the VSS port (``PYTHONPATH=src .venv/bin/python -m pytest tests/test_wiring.py -s`` at commit 2310f81). A joint between two spirals is about 0.05 ohm.

Figures with the wiring
~~~~~~~~~~~~~~~~~~~~~~~

Both columns are from ``signoff run signoff/dist_amp.toml`` on the build of ``make views pex``. The first is the eight-cell design on the floorplan before the ground mesh, at commit 8162bf2, whose extraction carried capacitance only. The second is the six-cell design on the present layout, at commit 68edaaa, whose extraction carries every wire's resistance (build/signoff/dist_amp/spec/values.csv). The figures of stability_ground_inductance and dc_power_high_reference before are from ``signoff run signoff/dist_amp.toml --only spec`` with those rows written into a copy of signoff/dist_amp.toml, at commit bde27e2, whose other figures equal those of commit 8162bf2.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt before / now
     - slow_hot before / now
     - fast_cold before / now
   * - gain (dB)
     - 6 or more
     - 8.71 / 8.35
     - 6.58 / 6.35
     - 9.91 / 9.37
   * - gain_mismatch, least of 30 (dB)
     - 6 or more
     - 8.43 / 8.10
     -
     -
   * - bandwidth (GHz)
     - 10 or more
     - 15.59 / 12.84
     - 15.22 / 12.55
     - 15.64 / 12.85
   * - input_match (dB)
     - -10 or less
     - -20.33 / -18.27
     - -21.30 / -18.95
     - -19.15 / -17.45
   * - output_match (dB)
     - -10 or less
     - -23.32 / -18.73
     - -22.35 / -18.43
     - -24.01 / -19.16
   * - dc_power (mW)
     - 30 or less
     - 23.66 / 22.28
     - 20.02 / 18.81
     - 27.80 / 25.84
   * - stability (mu)
     - 1.001 or more
     - 1.677 / 1.030
     - 1.704 / 1.030
     - 1.661 / 1.030
   * - gain_mismatch_slow_hot, least of 30 (dB)
     - 6 or more
     -
     - 6.41 / 6.14
     -
   * - gain_low_reference, 90 uA (dB)
     - 6 or more
     -
     - 6.22 / 6.04
     -
   * - stability_ground_inductance, 0.2 nH (mu)
     - 1.001 or more
     - 0.769 / 1.049
     - 1.269 / 1.048
     - 0.515 / 1.049
   * - dc_power_high_reference, 110 uA (mW)
     - 30 or less
     -
     -
     - 30.25 / 28.06

Four things changed between the two runs. The layout gained a VSS mesh along the channel, strapped to each gain cell's sources, and ground-signal-ground launches with VSS pins 150 um to each side of RFIN and RFOUT (Layout, sections "Launches" and "Ground mesh"). The extracted netlist gained every wire's resistance from Magic (section "Extracted netlist" above). The bias cell's supply connections were redrawn (Layout, section "Bias cell supply"). On that netlist the eight-cell design missed the gain at slow_hot (5.57 dB) and the power at fast_cold (30.85 mW), so the search was run again with a gain margin of 2.1 dB, a power margin of -0.3 mW and match margins of 3 dB (Search, section "The accepted design"). The six cells' rings are larger (152 um across against 90 um), which brings the lines' cut-off down and the bandwidth with it, and mu now holds 1.001 by 0.029 where it held it by 0.66. With 0.2 nH of common ground the six-cell design holds mu at 1.048, where the eight-cell design before the mesh fell to 0.515.

The gain fell by about 4 dB at every corner when the wiring's resistance was first extracted, on the eight-cell layout before the mesh (commit 5babb9e). To find where from, the sp testbench (``spbench.run``) was run on that netlist with some of its resistors shorted, at commit 5babb9e. The table is kept as the record of that layout.

.. list-table:: Shorting study, eight-cell layout before the mesh, at commit 5babb9e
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

The capacitance alone costs 0.28 dB, mostly because the capacitance extraction dropped each joint between two unit cells (about 13 fF to VSS) as a net with no device, and the lead markers now give those nets a node. The source return costs 2.9 dB. About 17 ohm under each common-source device degenerates it (gm times 17 ohm is about 0.3) and lowers its current, so the DC power falls by a fifth. The VDD network costs 0.5 dB and most of the rise in S22, because the drain termination returns to VDD through it. The present layout therefore straps VSS at the gain cells' sources and shortens the terminations' returns.

The CI times below are of that eight-cell layout, at commits 8162bf2 and 5babb9e, and were not measured again on the present one. On 2 cores (``taskset -c 0,1`` on this machine) the wiring cost CI about 2 minutes in all, because ``make check`` runs ``make pex`` twice:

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

The spec step grew because the amplifier's netlist held 896 nodes where it had held 148. The tests extract the amplifier once, which takes most of their time.

Schematic and extracted netlist
-------------------------------

Both columns were printed by ``spbench.run`` on build/netlists/dist_amp.spice and build/pex/dist_amp.spice after ``make views pex`` at commit 68edaaa, on the sp bench's grid of 32 points an octave (Benches, section "S-parameter bench"), from a short script outside the repository. The extracted figures equal those of ``signoff run signoff/dist_amp.toml`` on the same build (build/signoff/dist_amp/spec/values.csv) to the digits shown. Both netlists carry the drawn joints.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt schematic / extracted
     - slow_hot schematic / extracted
     - fast_cold schematic / extracted
   * - gain (dB)
     - 6 or more
     - 11.10 / 8.35
     - 8.96 / 6.35
     - 12.32 / 9.37
   * - bandwidth (GHz)
     - 10 or more
     - 12.49 / 12.84
     - 12.62 / 12.55
     - 11.51 / 12.85
   * - input_match (dB)
     - -10 or less
     - -10.80 / -18.27
     - -11.11 / -18.95
     - -10.46 / -17.45
   * - output_match (dB)
     - -10 or less
     - -10.98 / -18.73
     - -11.54 / -18.43
     - -10.41 / -19.16
   * - dc_power (mW)
     - 30 or less
     - 23.35 / 22.28
     - 19.83 / 18.81
     - 27.38 / 25.84
   * - stability (mu)
     - 1.001 or more
     - 1.064 / 1.030
     - 1.063 / 1.030
     - 1.064 / 1.030
   * - gain_ripple (dB), stretch
     - 1 or less
     - 3.11 / 1.93
     - 2.59 / 2.21
     - 3.65 / 1.88
   * - group_delay_spread (ps), stretch
     - 10 or less
     - 121.8 / 60.2
     - 97.7 / 55.4
     - 148.4 / 74.9

Over the 30 mismatch samples at tt, S21 at 5 GHz of the extracted netlist runs from 8.10 dB to 8.53 dB, and over the 30 at slow_hot from 6.14 dB to 6.49 dB. signoff also prints the noise figure (at most 5.87 dB, slow_hot), the output P1dB (at least 2.52 dBm, slow_hot) and the OIP3 (at least 13.10 dBm, slow_hot) of the extracted netlist, and the block's area, 1546.32 by 1051.77 um or 1.626 mm2, which misses the 0.8 mm2 stretch row.

The extracted netlist loses 2.6 to 3.0 dB at 5 GHz against the schematic, and draws 1.0 to 1.5 mW less. It carries every cell's own wiring with its resistance, the supply mesh, the coupling MIMs' bottom plates, which the kit's cap_cmim does not simulate, and the stubs' and joints' capacitance. The resistance from each common-source source to the VSS port degenerates the gain cells a little and lowers their current. The schematic leaves out the stubs' and plates' capacitance at the taps, with which the search sized the lines (Search), so its match lies only 0.4 to 1.5 dB inside its limits, where the extracted netlist's lies 7.4 dB or more inside. The devices keep the kit's pre_layout=1, and the capacitors from each gate to its own drain and source are left out because the kit's model holds them (Design review).

A finer grid moved mu and the group-delay spread most on the eight-cell design. The sp bench used to run 20 points a decade from 0.1 GHz to 45 GHz, and on that grid mu at fast_cold was read at 39.81 GHz, the last point below 40 GHz, and the VDD resonance near 0.5 GHz fell between points. Those figures are from ``signoff run signoff/dist_amp.toml --only spec`` on the build of commit 47cb546 with benches/sp.sp and src/wittaper/figures.py of commit 9002cb0.

Post-layout bench
-----------------

signoff accepts no inductor in the extracted netlist but each spiral's ``inductor2``, so that netlist carries the wiring's resistance and, beyond the joints and leads in each spiral's lj, none of its inductance. The post-layout bench is a copy of the extracted netlist with the rest of the wiring's inductance added, every part with its mutual terms. You build and run it at every corner with::

    PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout build/signoff/dist_amp/spec/values.csv

which prints every binding row from the bench beside signoff's figure and keeps the runs in build/studies/postlayout. Without the file, the extracted netlist's own sp run stands in for signoff's figures. The bench is built in memory from ``amplifier_layout.wiring``, the same description of the drawn wiring that ``wittaper generate`` writes to build/netlists/dist_amp.wiring.toml, and from Magic's raw wiring with its node positions, which ``wittaper pex`` writes beside the extracted netlist (build/pex/dist_amp.wiring.json). The search's screen puts the same wiring into the schematic through the same builder (Search), with each piece's resistance from the kit's sheet resistance and its capacitance from the kit's Magic rules, because no extraction runs for a trial.

What the bench adds
~~~~~~~~~~~~~~~~~~~

.. list-table:: The post-layout bench of designs/dist_amp.toml, at commit 2310f81
   :header-rows: 1

   * - Part
     - Where it goes
     - Inductors
   * - gate and drain stubs
     - in series at the coupling capacitor's plate and at the common-gate drain, from the line's band edge to the device
     - 12
   * - common-gate bypass loops
     - in series at the damper's VDD end (the gate's Metal2 line), at the bypass capacitor's top plate (the damper's island) and at its bottom plate (the plate, the column and the ring to the common-source source), from the gain cell's record of the loop
     - 18
   * - VSS and VDD networks
     - in place of Magic's supply wiring: the mesh, straps, strips, bus, launch grounds, the gate termination's return, the VDD rail, straps, riser, drop and pin leads, the drain termination's return and the bias cell's leads
     - 176

Each supply piece is cut where another piece of its net ends on it and where Magic's wiring leaves it for a device, and each part is a resistor of the kit's sheet resistance (the typical ITF stack) in series with its inductor. Every VSS pin is the VSS port's own node and every VDD pin the VDD port's, so the sp bench's ``Lvss`` and supply bond wire reach every pin. Of Magic's 16,424 raw supply resistors, 12,965 lie on the drawn pieces and are replaced. The 143 that leave the pieces meet them at the nearest point, less the pieces' own resistance between the two ends, and the cells' own supply wiring is reduced as the extraction reduces it, to 281 resistors. The 514 supply resistors of the extracted netlist give way to these 281 and the 176 of the drawn parts, and the other 192 resistors stay as they are. The counts are those of ``wiring.post_layout_bench`` on the build of ``make views pex`` at commit 68edaaa, with the tests of commit 2310f81.

Each piece's partial self inductance is Grover's formula for a rectangular bar, and a piece of several metals is taken as one bar with the geometric mean distance of its metals, each weighted by its share of the current. Parallel pieces couple at the geometric mean distance of their cross-sections, and pieces at right angles do not couple. The matrix of all 206 inductors is refused unless it is positive definite, and it is written as 11,995 K elements. The lines' joints and leads are not added, because the generator already folds them into each spiral's lj. The deck ends in ``.options klu``, ngspice's sparse solver.

The bench's figures rest on these hand calculations (tests/test_wiring.py, ``PYTHONPATH=src .venv/bin/python -m pytest tests/test_wiring.py -s`` at commit 2310f81):

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - By hand
   * - cell 1's gate stub, 222.1 um of TopMetal2, 6 um wide
     - 196.03 pH
     - 195.8 pH (Grover's bar)
   * - the lower VSS rail's right end, 155.96 um of Metal5 and TopMetal1, 10 um wide
     - 114.33 pH
     - 117.8 pH (TopMetal1 alone as Grover's bar)
   * - two TopMetal1 bars 60 um long, 5 um wide and 10 um apart as a go-and-return loop, measured by ngspice
     - 41.30 pH
     - 2 (40.41 - 19.74) = 41.34 pH, where the selfs alone sum to 80.8 pH
   * - the drain termination's return, 215.35 um of Metal3 and Metal4, 10 um wide
     - 0.9475 ohm
     - 0.9475 ohm (sheet resistance)
   * - each gain cell's common-source source to the VSS port, through the drawn network
     - 1.164 to 1.697 ohm
     - Magic's wiring gives 1.200 to 1.717 ohm, and the two agree within 3.0%

The bias replica's source misses that comparison. Through the drawn network it reaches the VSS port through 2.097 ohm, where Magic's wiring gives 1.826 ohm (+14.8% against 5%), so the test is a listed miss with that figure. Each common-gate gate reaches the VDD port within 1.0% of Magic's figure.

Binding rows on the bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The signoff column is from ``signoff run signoff/dist_amp.toml`` on the build of ``make views pex`` at commit 68edaaa (build/signoff/dist_amp/spec/values.csv), which met every binding row. The bench column was printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout build/signoff/dist_amp/spec/values.csv`` at commit 68edaaa, on the same extracted netlist, in 40 s.

.. list-table:: Binding rows, signoff / bench
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - gain (dB)
     - 6 or more
     - 8.35 / 7.83
     - 6.35 / 6.02
     - 9.37 / 8.74
   * - gain_mismatch, least of 30 (dB)
     - 6 or more
     - 8.10 / not run
     -
     -
   * - gain_mismatch_slow_hot, least of 30 (dB)
     - 6 or more
     -
     - 6.14 / not run
     -
   * - gain_low_reference, 90 uA (dB)
     - 6 or more
     -
     - 6.04 / 5.73
     -
   * - bandwidth (GHz)
     - 10 or more
     - 12.84 / 14.80
     - 12.55 / 14.44
     - 12.85 / 14.80
   * - input_match (dB)
     - -10 or less
     - -18.27 / -15.85
     - -18.95 / -16.18
     - -17.45 / -15.56
   * - output_match (dB)
     - -10 or less
     - -18.73 / -15.82
     - -18.43 / -16.08
     - -19.16 / -15.77
   * - dc_power (mW)
     - 30 or less
     - 22.28 / 22.42
     - 18.81 / 18.92
     - 25.84 / 26.02
   * - stability (mu)
     - 1.001 or more
     - 1.030 / 1.036
     - 1.030 / 1.035
     - 1.030 / 1.037

The bench holds every binding row at every corner except gain_low_reference, which it misses by 0.27 dB (5.73 dB at slow_hot with 90 uA). Its gain at slow_hot holds by 0.02 dB. The 30 mismatch samples were not run on the bench, because the project has no mismatch run of its own and signoff samples mismatch only on the netlists that it judges. The noise figure, P1dB and two-tone rows, which are stretch rows, were not run on the bench either.

Agreement with the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The goal is that the bench and the extracted netlist that signoff judges agree within 0.2 dB in S21, 1 dB in the largest S11 and S22 and 0.05 in mu at every corner. They do not. The differences below (bench less extracted netlist) are from the run above, and the part-by-part rows were printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies parts`` at commit 68edaaa (1 min 22 s), which builds the bench with one part at a time.

.. list-table:: Bench less extracted netlist, tt / slow_hot / fast_cold
   :header-rows: 1

   * - Wiring added
     - S21 (dB)
     - largest S11 (dB)
     - largest S22 (dB)
     - mu
   * - stubs, without mutual terms
     - +0.26 / +0.25 / +0.27
     - -0.16 / -0.18 / -0.13
     - +0.94 / +0.53 / +1.14
     - +0.009 / +0.008 / +0.009
   * - bypass loops, without mutual terms
     - +0.01 / +0.01 / +0.01
     - +0.01 / +0.01 / +0.01
     - +0.01 / +0.01 / 0.00
     - 0.000 / 0.000 / 0.000
   * - VSS and VDD networks, without mutual terms
     - -0.48 / -0.36 / -0.56
     - +1.80 / +2.24 / +1.20
     - +2.55 / +2.18 / +3.03
     - -0.001 / -0.001 / -0.001
   * - VSS and VDD networks
     - -0.87 / -0.65 / -1.00
     - +1.96 / +2.36 / +1.40
     - +3.55 / +2.95 / +4.06
     - -0.001 / -0.001 / -0.001
   * - the whole bench
     - -0.51 / -0.33 / -0.63
     - +2.41 / +2.76 / +1.89
     - +2.91 / +2.34 / +3.39
     - +0.006 / +0.005 / +0.007
   * - bound
     - 0.2
     - 1
     - 1
     - 0.05

The supply networks set most of the gap. Their inductance lies between each common-source source and the VSS pins, where it degenerates the gain cells, and their mutual terms nearly double the loss of S21. On this layout the supplies raise the largest S11 by 1.2 to 2.4 dB and the largest S22 by 2.2 to 4.1 dB, and the stubs win back about 0.25 dB of S21. mu now agrees within 0.007 at every corner. S21, S11 and S22 lie outside the goal at every corner, so signoff, which cannot simulate the inductance, does not judge this wiring. signoff/pending holds the row ``wittaper:postlayout:agreement`` with a reason that starts with 'tool:' and the gaps above.

Checks in CI
~~~~~~~~~~~~

tests/test_postlayout.py builds the bench from build/pex/dist_amp.spice and fails when the netlist is missing. It runs the sp bench on the extracted netlist and on the bench at the three corners, and on the bench at slow_hot with 90 uA, seven runs that took 48 s on this machine at commit b27a2f7 (``PYTHONPATH=src .venv/bin/python -m pytest tests/test_postlayout.py``) and 71 s within the whole test suite at commit a8bbe0d, which took 11 min 11 s in all. It holds every binding row of the sp bench at every corner and gain_low_reference on the bench, and holds the bench to the agreement goal. At commit 2310f81 the listed misses are gain_low_reference on the bench and S21, S11 and S22 at every corner against the goal, and ``PYTHONPATH=src .venv/bin/python -m pytest tests/test_postlayout.py tests/test_wiring.py -q`` took 41 s with 44 tests passed and 11 expected failures. The rows and figures that miss are listed as strict expected failures with their figures, so a change that meets one of them fails the test until the list is updated. The same file checks that the extracted netlist's VSS is a network of resistors from each common-source source to the VSS port, not one node. The mismatch rows, noise, P1dB and two-tone benches are not run on the bench in CI.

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

On the eight-cell design's extracted netlist with the mesh, at commit 7d716ee, the same fixed inductors (``python -m wittaper.studies lumped``) raised S21 by 0.21 to 0.24 dB and the largest S22 by 2.5 to 5.8 dB, and lowered mu to 1.51, where the bench lowered S21 by 0.38 to 0.76 dB. The lumped study was not run on the six-cell design. The fixed study put no inductance between the sources and the VSS pins, which costs the most gain on the bench, and its 0.3 nH of termination return was taken for a return of about 305 um that is now 215.35 um of Metal3 and Metal4, 10 um wide, in the VDD network.

Model beside the extracted netlist
----------------------------------

The search's model, with the floorplan's joints, stubs and their capacitance, reads the gain about 2 dB above the extracted netlist. The search's log (``PYTHONPATH=src .venv/bin/python -m wittaper size designs/spec.toml`` with the code of commit 834a3eb, 4 min 39 s on 2 shared cores) gives trial 562 a gain margin of +2.10 dB over the 6 dB row. The model's worst gain over the three corners and the run at slow_hot with 90 uA is therefore 8.10 dB, and its S21 at slow_hot with 90 uA is at least that. The log's screen line, an ngspice sp run of the schematic with the floorplan's wiring, gives 7.82 dB at slow_hot with 90 uA. The extracted netlist gives 6.04 dB there (gain_low_reference), at least 2.06 dB under the model and 1.78 dB under the screen. The wiring inside each gain cell and unit cell, with its resistance, is in the extraction and in neither the model nor the screen. The search's gain margin of 2.1 dB covers the gap, and the extracted gain at 90 uA is 0.04 dB above its limit.

The power goes the other way. The model's worst power is 30.20 mW (a margin of -0.20 mW over 30 mW) and the screen's at fast_cold with 110 uA is 29.61 mW, where the extracted netlist draws 28.06 mW, because the wiring degenerates the cells.

Ripple and group delay
----------------------

The stretch rows of gain ripple (1 dB) and group-delay spread (10 ps) are not met. On the six-cell design the extracted netlist spreads 1.88 to 2.21 dB and 55.4 to 74.9 ps (signoff at commit 68edaaa). The study below is of the eight-cell design and was not run again. Its causes were separated on the schematic with the drawn joints, by running the sp bench as drawn, with each gate bias resistor 20 times longer, with the VDD bond wire shorted in a copy of the bench, and with both. The longer resistor moves the coupling capacitor's high-pass corner from about 5 MHz to about 0.3 MHz, and the shorted bond wire removes the VDD resonance near 0.5 GHz. The figures were printed by ``PYTHONPATH=src .venv/bin/python -m wittaper.studies delay`` at commit 47cb546.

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

Neither change alone narrows the spread much, because each leaves the other's delay peak at the bottom of the band. Together they bring it to 16 to 26 ps, which still misses 10 ps. S21 and mu move by less than 0.05 dB and 0.05. The ripple does not move with either, because it comes from the lines: S21 falls across the band without line shaping. Both rows therefore need shaped lines as well as a lower high-pass corner and a quieter supply, and they stay in signoff/pending with the six-cell design's extracted figures.

Reference current and common ground
-----------------------------------

Two inputs of the sp testbench are set by parameters, so that a row can run at another value with signoff's ``at``. ``iref`` is the reference current into IBIAS (100u by default) and ``lvss`` is the inductance between the block's VSS pin and the bench ground (0 by default, which ties VSS to the bench ground). The extracted netlist has one VSS port, so every VSS pin of the block reaches the bench ground through ``lvss``.

An untrimmed reference varies by about 10%, and a package or a shared pad puts inductance in series with the ground. The project therefore adds four rows to signoff/dist_amp.toml that only tighten the specification's. All four were met by ``signoff run signoff/dist_amp.toml`` on the build of ``make views pex`` at commit 68edaaa (build/signoff/dist_amp/spec/values.csv):

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Figure
   * - gain_mismatch_slow_hot
     - 30 mismatch samples at slow_hot
     - 6 dB or more
     - 6.14 to 6.49 dB
   * - gain_low_reference
     - 90 uA into IBIAS, slow_hot
     - 6 dB or more
     - 6.04 dB
   * - stability_ground_inductance
     - 0.2 nH between VSS and the bench ground, every corner
     - mu 1.001 or more
     - tt 1.049, slow_hot 1.048, fast_cold 1.049
   * - dc_power_high_reference
     - 110 uA into IBIAS, fast_cold
     - 30 mW or less
     - 28.06 mW

At fast_cold the block goes from 25.84 mW at 100 uA to 28.06 mW at 110 uA, 8.6% more for 10% more reference, and holds the power row by 1.94 mW. At slow_hot the gain goes from 6.35 dB at 100 uA to 6.04 dB at 90 uA, and holds by 0.04 dB. On the eight-cell design before the mesh the power row missed at 30.25 mW and the ground row at tt and fast_cold (section "Figures with the wiring").

Common ground inductance
~~~~~~~~~~~~~~~~~~~~~~~~

``wittaper ground`` runs the sp testbench on build/pex/dist_amp.spice at every corner with ``lvss`` from 0 to 500 pH in 10 pH steps, then halves the step between the last inductance that holds and the first that fails down to 2.5 pH. It writes mu_min at each step and corner, and the largest inductance up to which every step holds mu at every corner, to build/studies/ground.json, which ``wittaper datasheet`` reads. A step that holds again above a failing one does not raise the figure. The command fails with exit code 2 on a missing netlist or a failed run, and leaves no file.

``PYTHONPATH=src .venv/bin/python -m wittaper ground`` on the build of ``make views pex`` at commit 68edaaa ran 53 steps in 1 min 14 s. mu holds 1.001 at every corner up to 265 pH, and fast_cold bounds it, first failing at 267.5 pH:

.. list-table:: mu_min with inductance between VSS and the bench ground
   :header-rows: 1

   * - Inductance (pH)
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 1.030
     - 1.030
     - 1.030
   * - 100
     - 1.038
     - 1.038
     - 1.039
   * - 200
     - 1.049
     - 1.048
     - 1.049
   * - 265
     - 1.056
     - 1.055
     - 1.006
   * - 267.5
     - 1.056
     - 1.055
     - 0.991
   * - 300
     - 1.060
     - 1.058
     - 0.808
   * - 500
     - 0.493
     - 1.059
     - 0.256

Up to about 250 pH the inductance raises mu a little at every corner. tt falls below 1.001 between 320 pH and 330 pH, and slow_hot holds 1.001 up to 500 pH. The sweep's figure at 200 pH equals that of the stability_ground_inductance row to the digits that signoff prints. On the eight-cell design before the mesh the same sweep held mu only up to 140 pH.
