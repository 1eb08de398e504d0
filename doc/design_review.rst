Design review
=============

This page keeps the findings of the plan's design review, held before any design work by reviewers who had no part in the plan. Each row below gives a case that failed under the plan, its severity, the fix now in the plan, and the test or run that covers it. Where that test is not built yet, the row names the part that will build it. signoff/pending lists every part that is not built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A series coupling capacitor at RFIN large enough for 0.1 GHz puts about 0.6 pF of bottom plate across the 50 ohm input, so S11 is -7.4 dB at 5 GHz.
     - high
     - Each gain cell holds its own 1 pF coupling capacitor and 15 kohm bias resistor. The gate line sits at 0 V, RFIN is DC-coupled and the gate termination returns to VSS.
     - Both elements are in every gain cell and are checked by signoff lvs on cascode_w20 and cascode_w60. The input_match row holds on the schematic of the starting design at all three corners, S11 at most -22.9 dB (doc/starting_design.rst). The model carries each coupling MIM's bottom plate (tests/test_model.py); its agreement with ngspice on the amplifier is not built yet.
   * - Two 100 pF capacitors in series with the termination give S11 of -9.0 dB at 0.1 GHz at fast_cold, and the search sees only typical passives.
     - high
     - The capacitors are removed by the fix above. The model and the search evaluate each corner with its own MIM and rppd values.
     - input_match at fast_cold on the schematic, -25.1 dB (doc/starting_design.rst). The extractor measures each corner's MIM and resistor values (extract.passives). The model agreement test at fast_cold and slow_hot is not built yet.
   * - The kit's LVS deck reads a spiral drawn as one winding with one underpass with the wrong turns and a diameter 31 to 91% high.
     - high
     - Spirals are drawn in the kit's topology, one TopMetal2 ring per turn, and the schematic writes w, s, d and nr_r by the deck's definitions.
     - signoff lvs of the nine test spirals in designs/spirals.toml, one to four turns at the smallest and largest width and diameter on which the spiral model holds, on every landing, and signoff lvs of dist_amp and each unit cell, whose spirals the kit's deck reads back as inductor2 with no property error.
   * - A unilateral fit gives S12 = 0, so K is infinite and the maximum available gain undefined.
     - high
     - A drain-to-gate capacitance is fitted per unit width.
     - tests/test_perwidth.py: the scalable-fit test at nine fitted geometries and one geometry left out of the fit, at every corner, K and MAG from scikit-rf (worst K 5.3% and MAG 0.74 dB, on the unfitted cell; doc/extractor.rst).
   * - The node between the cascode devices puts a pole at 30 to 60 GHz, and a gm with delay alone overstates S21 by up to 4 dB at 40 GHz.
     - high
     - The cell is modelled as its two devices, with the middle node, each device's junctions behind the well resistance, and the transconductance's delay, all per unit width. A single pole behind gm was tried first and missed S12 by 7 to 10 dB and K by up to 700%, because the cascode's output resistance falls a hundredfold over the band.
     - tests/test_perwidth.py, the scalable-fit test, worst S-parameter error 0.35 dB at 40 GHz. The model agreement test on the amplifier is not built yet.
   * - With the local bypass capacitor directly on the common-gate gate, its wiring leaves the gate inductive near 40 GHz, and a wide cell shows negative drain conductance.
     - high
     - 10 to 30 ohm of rppd sits in series between the bypass capacitor and the common-gate gate. The description refuses a damper outside that range.
     - tests/test_description.py (damper just past each limit), tests/test_gain_cell_stability.py at fast_cold, the search's ngspice screen at fast_cold with the wiring inductance (tests/test_search.py, three of the widest cells with this case's wiring, mu 2.29 on the octave grid), and the stability row on the extracted amplifier, mu at least 1.66 at every corner and 1.58 with the wiring (doc/postlayout.rst).
   * - Two 100 pF arrays and a 100 pF VDD array exceed the kit's total MIM area of 174,800 um2.
     - high
     - Reading a description checks each MIM device against 5,625 um2 and all MIM against 174,800 um2.
     - tests/test_description.py (cases just past each limit) and signoff drc on each cell.
   * - The VDD bond wire and its decoupling resonate near 0.5 GHz in series with the drain termination and put a 1.35 dB bump into S21.
     - medium
     - At least 60 pF of VDD decoupling, damped by a second array behind a few ohms of rppd, carried in the model. The sp bench resolves the resonance, on 32 points an octave since the grid finding of the review of the changes after the first signed-off amplifier.
     - The sp bench runs with 1 nH and 0.5 ohm on VDD and IBIAS. On the starting design's schematic, at the 20 points a decade of that run, output_match holds at every corner (at most -23.2 dB). gain_ripple (2.2 to 3.0 dB) and group_delay_spread (92 to 124 ps) stay unmet, mostly from the lines' loss across the band, and are printed by every signoff run.
   * - A via missing inside a spiral passes LVS, one via missing from a tap array leaves the net connected, and at one turn every turns exponent gives the same inductance.
     - medium
     - drain_via_removed omits every via of one drain tap outside any IND marking. The inductance test uses three and four turns. crossover_via_removed is caught by the project's own continuity check.
     - signoff faults: cs_width_halved (half the common-source width in one cell of the amplifier) and drain_via_removed (every via of the last unit cell's drain stack, outside all markings) by signoff lvs, crossover_via_removed by ``wittaper continuity``, which also runs on the amplifier's 20 spirals, turns_exponent by the Greenhouse comparison at three and four turns in tests/test_inductance.py.
   * - The CI budget left out the per-width extraction and the project's own parasitic extraction.
     - medium
     - The budget holds every step and sums to 50 minutes on 2 cores.
     - .ci/run prints its wall time and the time of each signoff run.

Second review
-------------

These cases were found by reading the plan and the specification. Each was run with the shortest simulation that would show it, or is left for the part that will build it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The signed-off netlist carries no inductance in the common-gate bypass loop, so a cell whose damper is too small for its wiring would pass the stability row and oscillate. The case holds for the plan: with the damper shorted, cascode_w60 at fast_cold shows a drain conductance of -1.4 mS with 50 pH of loop inductance and -0.32 mS with 200 pH.
     - high
     - With its 20 ohm damper the cell keeps a positive drain conductance from 0.25 GHz to 60 GHz for loop inductances of 50 pH to 1 nH. The loop drawn in cascode_w60 runs about 120 um, which at about 1 pH/um is near 0.1 nH. That is an estimate from the drawn length, not an extraction. No ideal inductor is put into the signed-off netlists.
     - tests/test_gain_cell_stability.py, both gain cells at fast_cold, with the shorted damper as the control that must go negative. The search's screen and the post-layout bench put each cell's drawn bypass loop, with its mutual terms, into the schematic and into the extracted amplifier at every corner (Search, and Post-layout figures, section "Post-layout bench").
   * - The search varies the finger width, but parameters fitted against total width alone give two trials of equal width the same gain, with about 1 dB of error on the gain row.
     - high
     - The extractor must extract at several finger widths, fit Rg against finger width and count, put the geometry into its cache key, and be judged at one geometry not used for fitting.
     - tests/test_perwidth.py fits at finger widths of 2.5, 5 and 10 um, puts widths and finger widths in the cache key, and judges the geometry W 45 um, F 7.5 um, which no law was fitted on, within the bounds at every corner. The cell model's form was chosen with that cell's errors in view.
   * - The oscillator's delay would be predicted from cascode parameters, while its stages are plain differential pairs, so drain and Miller capacitances are wrong by different amounts across the control range.
     - medium
     - The extractor must also extract a plain sg13_lv_nmos at the same widths, with its gate-drain capacitance, and the oscillator's delays must come from that set.
     - Not built yet: the frequency_prediction row (ring oscillator). The rule is written into its row of signoff/pending.

Review of the line-segment change
---------------------------------

The spiral cell showed that the current-sheet L agrees with a rings-alone Greenhouse sum only on spirals of 0.6 nH or more, which left the amplifier's line segments nothing to draw. The comparison was changed to run from pin to pin and the ring width was allowed up to 20 um. The plan's own review record gives the review of that change, by one reviewer, and its findings are copied below with what covers them here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A lead-free current-sheet L compared with a sum from pin to pin moves with the marking margin alone. A ring 4 um wide and 27.23 um across reads +16.7% with a 5 um margin and -2.8% with a 20 um margin, while the netlist keeps the same L.
     - high
     - The model carries the partial self and mutual inductance of the two drawn leads, in Python and in the inductor2 subcircuit, and is compared with the Greenhouse sum over every drawn segment from LA to LB. The spiral range is narrowed to where the two agree, so the smallest segment is a one-turn ring of 165 pH (15 um wide, 80.34 um across).
     - tests/test_inductance.py: the model against the sum on the nine test spirals at the 10 um margin and again at 20 um with the same verdict, the lead inductance and the sum against hand calculations (a bar, a rectangle), the range check just inside and just past the bound, and the sweep's own tests. doc/spiral_model.rst gives the sweep.
   * - Magic applies only the plate term of TopMetal2 under the marking's no-fill layer. A ring 10 um wide extracts about a third of its capacitance, so the line impedance and S21 come out high while signoff passes on the same netlist.
     - high
     - The spiral body is extracted from a copy without the no-fill and PWell block layers, and the model's estimate and the subcircuit's default cp add the kit's fringe term.
     - tests/test_pex.py: Magic against plate and fringe by hand within 15% on a two-turn spiral and on one ring, where the fringe is two thirds of the total. The model's estimate is held to Magic on the ring within 15%.
   * - The joints between neighbouring spirals carry inductance that the extracted netlist does not, 8 to 12% of a small segment.
     - medium
     - Rings alternate sides of the line so that the pins face each other, and the model adds each joint's partial inductance to its segment.
     - Each inductor2 line of the amplifier's netlists carries lj, the partial inductance of the drawn joint at its LB end, which models/wittaper.lib adds to L (tests/test_amplifier_netlist.py holds one by hand). Rings alternate sides of each line, so the joints are 65.5 and 78.3 um rather than about 131 um, and the layout writes every length to netlists/dist_amp.joints.toml (doc/layout.rst). The gain cells reach their lines through stubs of 149 um (gate) and 146 um (drain), about 0.1 nH each, which no netlist carries; their size and effect are stated with the post-layout figures.

Review of the build's changes
-----------------------------

The bias cell, the cell model, the joints, the floorplan, the extraction and the search changed the plan while the amplifier was built. One reviewer who had no part in them read the requirements, the plan and a summary of the changes, and worked the cases below with ngspice and Magic probes of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With pre_layout=0 on the extracted devices the kit's model drops its own overlap and fringe capacitance, and Magic's rules put back about 2 fF of it. A 35 um device loses 28% of Cgg and 25% of Cgd, so the extracted netlist reads S21 about 1.5 dB high at 10 GHz and the bandwidth 9 GHz wide, more than the search's gain margin.
     - high
     - The extracted devices keep pre_layout=1, and the capacitors from each MOS gate to its own drain or source, which the model already holds, are left out; the gate's wiring to ports and supplies stays. The search's model now carries the stubs' and joints' own capacitance, and the design was sized again with it.
     - tests/test_pex.py (joined fingers keep the kit's pre_layout, and which capacitors go), and signoff's spec rows on the extracted netlist, where the gain at slow_hot is 6.35 dB against 8.96 dB on the schematic for the six-cell design (Post-layout figures, section "Schematic and extracted netlist").
   * - The stubs from the lines to each gain cell (0.12 nH and 0.17 nH), the bypass loops, the VDD rail and the drain termination's return to VDD (0.23 to 0.38 nH over about 305 um) are in no signed-off netlist. Together they move S22 and the ripple and lower mu.
     - medium
     - The post-layout bench adds all of them as drawn, with their mutual terms, to a copy of the extracted netlist at all three corners, and Post-layout figures gives its binding rows beside signoff's. The gain cells were not moved to the taps.
     - ``python -m wittaper.studies postlayout`` and tests/test_postlayout.py. On the bench the largest S22 is -18.28 dB and mu 1.552 at worst, and the bench misses the gain at slow_hot, the gain at 90 uA and the DC power at fast_cold, which the extracted netlist misses as well.
   * - A drain-ring taper moves the drain taps away from the gate taps, so fixed stub and joint lengths would be wrong.
     - low
     - None needed: the search measures every trial's joints, stubs and area on the floorplan that the generator would draw, and its screen gives each cell its own stubs.
     - tests/test_studies.py holds the search's area to the drawn block within 2%.
   * - A coupling MIM of 18 um (0.49 pF) with 15 kohm puts the gate's high-pass corner at 21.7 MHz, against the plan's 10 MHz.
     - low
     - The search's coupling range starts at 27 um.
     - designs/spec.toml; the chosen design's coupling MIMs are 31 um.
   * - The changed extractor has no drain-to-source capacitance, though the requirements name Cds.
     - low
     - Not changed: the two-device model meets the scalable-fit bounds without it, and the drain's capacitance is reported as the effective Cds of each cell beside Rg, Cgs, Rds and gm.
     - tests/test_perwidth.py and doc/extractor.rst (effective elements at 5 GHz).
   * - The bias cell's text claimed that the replica's common-gate device stays out of triode. It runs at 0.27 V VDS at tt and 0.14 V at fast_cold.
     - low
     - doc/bias.rst now states it; the cells still run within 2% of the replica.
     - tests/test_bias.py, density at every corner.

Found sound by the same review: the bias cell's DC point and loop stability (phase margin about 90 degrees), the rppd values of the level shift and the terminations at every corner, the power budget, the amplifier at the corner crossings, the common-gate damping with a 0.3 nH loop, the CI budget and the joints' lj values.

Review of the changes after the first signed-off amplifier
----------------------------------------------------------

The first amplifier was signed off on an sp grid of 20 points a decade. One reviewer who had no part in the changes that followed read the requirements and the changed plan, and worked the cases with copies of the signed-off decks and the extracted netlist. The plan's review record gives the whole review, and its findings on inductors in the extracted netlist and on the sp grid are copied below with what covers them here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - signoff's pex check refuses any inductor in a netlist named as extracted. A 50 pH wire inductor added to the passing netlist of a test spiral, as an element, inside a subcircuit or from spice.include, fails with "is no kit device, resistor or capacitor" or "is not defined", so the wiring's inductance cannot go into the signed-off netlist. Summing partial selfs also doubles a loop: two 60 um return bars 10 um apart have 40.6 pH self each and 19.7 pH mutual, 81 pH summed against 42 pH as a loop.
     - high
     - The signed-off netlist carries Magic's R and C and one inductor2 a spiral, with the wiring in series with a spiral folded into its lj. The stubs, bypass loops, VSS and VDD networks and the drain termination's return go into the project's own post-layout bench as loops with their mutual terms, which reports every binding row beside signoff's and holds them in CI. The layout keeps that wiring short until the two netlists agree within 0.2 dB in S21, 1 dB in S11 and S22 and 0.05 in mu, and a pending row whose reason starts with 'tool:' states any larger gap.
     - tests/test_postlayout.py holds the binding rows on the bench and the bench's agreement with the extracted netlist. The two part by up to 0.76 dB in S21 and 2.75 dB in S22, which the test lists as expected failures and signoff/pending states in a 'tool:' row (Post-layout figures, section "Post-layout bench").
   * - Doubling the grid hides mu's band-edge error, and no log grid from 0.1 GHz holds 5 and 40 GHz. On the fast_cold extracted deck mu_min reads 1.6856 at 100, 200 and 400 points a decade and 1.6703 at 800, because mu falls toward 40 GHz and is read at 39.81 GHz.
     - low
     - An octave grid through 5 GHz and 40 GHz with 31 points an octave or more, and band-edge figures taken at the edge itself. The sp bench runs 32 points an octave from 5 GHz / 2^6 to 40 GHz, the coarsest grid on which every figure converged, and its post script refuses a coarser grid. At a band edge that is no grid point, each figure is interpolated in log frequency.
     - tests/test_spbench.py: test_doubling_the_points_moves_no_figure (32 against 64 points an octave on the extracted amplifier at every corner, largest move 0.24 ps of group-delay spread at fast_cold) and test_figures_against_a_dense_second_simulation (a deck of its own at 1000 points a decade). tests/test_figures.py: test_mu_min_reads_40_ghz_itself_on_a_decade_grid (the same mu at 100, 200, 400 and 800 points a decade), test_mu_min_reads_0_1_ghz_itself, test_largest_match_reads_both_band_edges, test_ripple_in_both_orders, test_group_delay_reads_both_band_edges and test_grid_too_coarse_or_too_short_fails. mu_min at fast_cold is now 1.6606, read at 40 GHz itself (Post-layout figures).

Review of the ground, supply and current density section
--------------------------------------------------------

A second reviewer read the plan's section on ground, supply and current density alone, with the layout, the kit's table of current densities and signoff runs on a test spiral. Its findings on the reference current, the ground pins and the common ground inductance are copied below with what covers them here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reference current at IBIAS is an input that varies by about 10% untrimmed, and the specification's rows hold only 100 uA. signoff's own fast_cold operating point on the extracted netlist gives 27.80 mW at 100 uA and 30.25 mW at 110 uA, and at slow_hot 90 uA leaves S21 at 6.22 dB. The search scored the nominal current only.
     - high
     - Two rows that only tighten the specification's, the power at fast_cold with 110 uA and S21 at slow_hot with 90 uA, set through the sp testbench's ``iref``. The search scores both in its model and its screen.
     - gain_low_reference in signoff/dist_amp.toml, 6.22 dB at slow_hot, met. The power row misses at 30.25 mW and is not added until the redesigned layout meets it (Post-layout figures, section "Reference current and common ground"). tests/test_benches.py holds ``iref`` to a hand calculation of the power on a pad. tests/test_search.py refuses stand-ins that miss either row only at the shifted current, holds the model's scaling by 1.1 to the bias cell's operating point (1.08% high) and its S21 step at 90 uA to ngspice's (0.360 against 0.357 dB).
   * - No ground-signal-ground pin fits beside RFOUT on the first floorplan. RFOUT is at y = 620.92 um and the last lower drain ring's IND marking runs to y = 611.42 um, so a ground pin at a 100 um or 150 um pitch falls inside that marking, 11 um from the ring. At RFIN a 150 um pitch puts the ground pin 16.7 um from the VDD pin.
     - medium
     - A band of about 180 um each side of each RF pin is kept free of spirals and DC pins, and the generator checks every ground pin against every IND marking.
     - Not built yet: the redesigned layout, with its ground pins beside RFIN and RFOUT, the generator's pin check and its test, which another part builds.
   * - One point at 0.1 nH of common ground inductance proves little about stability. 0.2 nH took the first amplifier's mu below 1, a bond wire is 0.5 to 1 nH, and in a ladder mu went 2.58, 1.92, 1.11 and 0.41 at 0, 25, 50 and 100 pH.
     - medium
     - The datasheet gives the largest inductance between VSS and the bench ground for which mu stays above 1 at every corner, from a sweep of 0 to 500 pH, and the project adds a stability row at 0.2 nH, set through the sp testbench's ``lvss``.
     - ``wittaper ground`` and tests/test_studies.py (the largest passing inductance on monotone and non-monotone tables in both corner orders, a missing netlist and a failed run, and a short sweep against a run with ``lvss`` set in the deck), and the datasheet's reader in tests/test_datasheet.py (a missing or garbled file fails). On this layout mu holds to 140 pH, bounded by fast_cold. The row at 0.2 nH misses (mu 0.515 at fast_cold, 0.769 at tt) and is not added until the redesigned layout meets it (Post-layout figures).

Review of a single-row floorplan
--------------------------------

To shorten the stubs, a change was proposed that put the gate line and the drain line on either side of one channel of gain cells, with every gate ring below the gate line and every drain ring above the drain line. One reviewer who had no part in the proposal read the requirements and the plan with the proposal, wrote a schematic-level netlist of the proposed floorplan from the sized cells, and ran it on the project's sp bench at every corner with the project's own partial-inductance code. The change was rejected, and the ground and supply networks are drawn into the two-row floorplan instead (Amplifier layout).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A bench that adds the mesh and the VDD rail but keeps each joint inside its spiral's lj cannot couple the joints to a rail 14.5 um beside them (67.9 pH mutual against 80.1 pH self). It reports mu of 0.15, 0.44 and 0.02 and S11 of -4.9 dB, where the same wiring with every mutual term gives mu of 2.18, 2.45 and 1.98 and S11 of -11.6 dB.
     - high
     - The post-layout bench carries every partial self inductance together with its mutual terms to the conductors beside it, joints included wherever they run beside other wiring, and its matrix is checked to be positive definite.
     - Not built yet: the post-layout bench, which another part builds.
   * - Even with every mutual term the proposed floorplan misses the agreement goal by 1.0 to 1.4 dB in S21, because the block is about twice as long (2.4 to 2.7 mm) and every cell's ground returns over up to 1.1 mm of mesh to pins at the ends. The VDD rail's loop to the middle cell is 0.78 nH and costs 0.8 in mu.
     - high
     - The proposal is rejected and the two-row floorplan, 1.36 mm long, is kept. A pending row whose reason starts with 'tool:' states the gap that remains between signoff's netlist and the post-layout bench.
     - Not built yet: the post-layout bench and its comparison with signoff's netlist.
   * - The row at 0.2 nH of common ground inductance fails on today's schematic (mu 0.87 at fast_cold) and worse on the proposal (0.48). The largest inductance with mu above 1 falls from 182 pH to 111 pH. A decoupling plate at every cell or a bypass capacitor four times larger does not recover it.
     - high
     - A change to the circuit, sized against 0.2 nH on the post-layout bench and scored by the search. Until it holds, the row is measured and not added.
     - ``wittaper ground`` on the extracted amplifier gives 140 pH, bounded by fast_cold (Post-layout figures). The circuit change is not built yet.
   * - Magic's resistance extraction of every net of the top cell gives 8,739 resistors and 323 one-finger devices without rfmode=1, puts 179 ohm of poly on each common-source gate (which rfmode=1 already models) and substrate resistors of up to 313 kohm on VSS, and takes S21 from 8.71, 6.58 and 9.91 dB to 4.90, 3.11 and 5.65 dB.
     - high
     - The resistance is extracted on the wiring only, each device's fingers are merged before their terminals are joined, and tests refuse a gain device without rfmode=1 and a resistor on a gate net.
     - The project's extraction with resistance, src/wittaper/pex.py and tests/test_pex.py (Post-layout figures, section on the extracted netlist).
   * - Rings side by side in one row lower each other's inductance. Each inner ring loses 9.9 pH, so the model reads 14.7% above the Greenhouse sum against the 10% bound, while a ring alone reads 8.6%.
     - medium
     - Not needed on the two-row floorplan, whose alternate rows change a ring by 0.72 pH. A one-row layout considered for the area row must run the inductance check over a ring with its neighbours.
     - The record of attempts at the area row, which is not built yet.
   * - The CI budget is not recomputed for a netlist with resistance. On the top cell with every net's resistance, p1db runs 209 s against 22 s and twotone 154 s against 11 s.
     - medium
     - The resistance network is kept to the wiring, and the CI run's steps are measured again with it.
     - The time of the whole CI run on a clean clone with the extraction's resistance.
   * - The proposal's area leaves out the decoupling, which takes another 229 um of length, so the block would measure 1.04 to 1.20 mm2.
     - low
     - A floorplan's area is computed from its markings, arrays and launches before it is drawn.
     - The rejected floorplan was not drawn. The area row's attempts, which are not built yet.
