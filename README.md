# wittaper

wittaper sizes, generates and signs off cascode distributed amplifiers on the IHP SG13G2 PDK. You describe an amplifier of N unit cells in a TOML file, and wittaper writes its ngspice netlists and its layout, drawn with klayout.db, and hands them to `signoff`.

This release sizes, lays out and signs off one amplifier, designs/dist_amp.toml, and proves the flow on a ring oscillator sized from the same kind of per-width parameters. The amplifier is six cascode cells between lines of one-turn spirals, 1.55 by 1.05 mm. Its extracted netlist meets every binding row of the specification and the project's four rows (mismatch at slow_hot, 10% less and 10% more reference current, and 0.2 nH of common ground, for mu alone) at every corner and over mismatch. The post-layout bench, which adds the wiring's inductance, misses the gain at 90 uA and parts from the extracted netlist by more than its goal, and signoff/pending holds those misses. The oscillator is schematic only in this release. signoff/pending lists everything that is not met.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and Python 3.11 with the `klayout` module. Sign-off needs the `signoff` command, which must be on your PATH. Only a run whose last line is `SIGNOFF PASS` is signed off.

Two commands set up and check the project:

    make amplifier
    make check

`make amplifier` installs the package and its dependencies into `.venv`, sizes the amplifier with `wittaper size designs/spec.toml` (about five minutes), generates every view and extracts the amplifier, printing what it did. The search writes designs/dist_amp.toml as it is committed (trial 562 of seed 20261222). `make check` installs, generates and extracts every view, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

Every command writes under build/, and `wittaper COMMAND --help` explains its arguments and exit codes. A command given bad input names the file and the field or cell, and exits with 2.

| step | command | writes |
| --- | --- | --- |
| per-width parameters | `wittaper extract` | build/extract/ (cached by kit, corner and geometry) |
| search | `wittaper size designs/spec.toml` | designs/dist_amp.toml, build/size/study.db (resumed by the next run), build/size/best_refused.toml when no trial is accepted |
| views | `wittaper generate FILE ...` | build/netlists/CELL.spice, build/gds/CELL.gds, build/lef/dist_amp.lef, build/netlists/dist_amp.joints.toml, build/netlists/dist_amp.wiring.toml, build/veriloga/CELL.va and .osdi, build/manifests/ |
| extracted netlists | `wittaper pex FILE ...` | build/pex/CELL.spice, and beside it CELL.wiring.json with Magic's wiring before reduction |
| post-layout bench | `PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout [build/signoff/dist_amp/spec/values.csv]` | build/studies/postlayout/, and prints every binding row from the bench beside signoff's figure |
| headroom | `wittaper headroom designs/gain_cells.toml` | build/headroom/CELL/ |
| sign-off | `signoff run signoff/dist_amp.toml` | build/signoff/dist_amp/report.json and spec/table.md |
| common ground inductance | `wittaper ground` | build/studies/ground.json, the largest inductance between VSS and the bench ground for which mu stays above 1 at every corner |
| datasheet | `wittaper datasheet` (after `wittaper ground`) | doc/datasheet.rst |

`wittaper generate` reads and checks every file it is given before it writes anything, and writes each view under a temporary name that it renames only when every view of the run is written. A run that fails leaves the earlier views as they were. For each description it writes a manifest under build/manifests/ that holds the description's digest and every file written. When you generate a description again, the views of cells that it no longer has are removed, and a view that another description's manifest holds is never written over. `wittaper pex` checks the description and its views against the manifest before it runs Magic, and tells you to run generate when they differ. A build folder made before manifests existed must be deleted once, because its files are in no manifest.

Every name that becomes a file or a subcircuit (the amplifier's, each gain cell's and each spiral's) must be a lower-case ASCII letter followed by lower-case letters, digits and underscores, because ngspice folds case where Magic, KLayout and netgen do not.

## Gain cell

Each gain cell contains a cascode of two sg13_lv_nmos devices (L = 0.13 um, rfmode=1). The common-gate device is twice as wide as the common-source device and is drawn with the same finger width. The cell also contains its gate coupling capacitor, its gate bias resistor and the common-gate network.

| port | purpose |
| --- | --- |
| G | gate-line node, on the bottom plate (Metal5) of the coupling capacitor |
| D | drain of the common-gate device, to the drain line |
| VGB | gate bias from the replica bias cell, through the bias resistor |
| VDD | common-gate gate, and the damper of its bypass capacitor |
| VSS | ground and substrate ties |

| element | device | typical value |
| --- | --- | --- |
| coupling capacitor, gate line to common-source gate | cap_cmim | about 1 pF |
| bias resistor, VGB to common-source gate | rhigh | 15 kohm or more |
| damper, common-gate gate to bypass capacitor | rppd | 10 to 30 ohm |
| bypass capacitor, damper to VSS | cap_cmim | about 1 pF |

The common-gate gate sits on VDD, and its bypass capacitor returns through the damper, which damps the resonance of the capacitor with its wiring. A description is checked against the PDK's limits when it is read (finger width and count, length, resistor sizes, each MIM side at least 2.4 um, which the PDK's cmim PCell draws clean, each MIM device at most 5,625 um2 and all MIM together at most 174,800 um2), and an error names the field. In an amplifier each gain cell must also lie where the per-width model was fitted: finger widths of 2.5 to 10 um, three fingers or more and L = 0.13 um. An amplifier has 1 to 12 unit cells.

The gain cells signed off on every landing are in designs/gain_cells.toml. `wittaper generate` writes their netlists to build/netlists and their GDS to build/gds, and the committed copies in netlists/ must equal the built ones.

## Spiral

Every line segment is a spiral drawn by wittaper in the topology that the PDK's KLayout LVS deck measures. Each turn is one octagonal TopMetal2 ring, and neighbouring rings are joined at a crossover by a TopMetal2 jog and a TopMetal1 bridge through TopVia2. Both leads run on TopMetal1 from the lower edge of the IND marking to the innermost ring. Every vertex lies on the 5 nm grid and every edge runs at 0, 45 or 90 degrees.

| field | meaning | range |
| --- | --- | --- |
| turns | rings, one per turn | 1 to 4 |
| width | TopMetal2 width of each ring (um) | 2 to 20 |
| spacing | space between rings (um) | 2 to 10 |
| diameter | inner width across flats of the innermost ring (um) | 20 to 300, and enough for the crossovers and leads |

Generation further holds every spiral to the range on which the model's inductance agrees with the Greenhouse sum of the drawn path from pin to pin within the specification's bound. The smallest spiral left is a one-turn ring of about 165 pH, 15 um wide, and the reason is given in doc/spiral_model.rst.

These are the deck's own definitions of w, s, d and nr_r, so the schematic's `inductor2` line carries the description's values. A one-turn spiral has no space between rings, and the deck reads s as the gap between the two lead ends, which the schematic then carries. The smallest diameter at which a spiral fits is given by `wittaper.spiral.least_diameter`.

The deck builds each inductor from the merged metal inside the marking, so it cannot see a missing TopVia2. `wittaper continuity FILE.gds` traces LA to LB through TopMetal2, TopVia2 and TopMetal1 of every drawn spiral and fails when a lead or a crossover is open. The electrical model is described in doc/spiral_model.rst.

## Wide-line space

The kit's KLayout deck, which `signoff` runs, measures the rules on the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) between a metal and its own part that is wider than the rule's width, with KLayout's default shielding. Measured so, a narrow line too close to a wide one is found, but two wide lines too close, or a notch between two wide arms of one shape, give nothing (Layout, section Sign-off). `wittaper widespace FILE.gds` measures the same rules with the kit's values and no shielding, and fails on every space below its rule. `make test` runs it on every layout in build/gds, and `make edge` on every layout in build/edge.

Magic cannot extract an `inductor2`, so `wittaper pex` writes the extracted netlist of each spiral cell. It extracts a copy of the layout with the spiral bodies cut away, adds one `inductor2` per spiral between the lead nets, and splits the spiral's own capacitance, from Magic's extraction of the body alone (plate and fringe), half to each end.

## Headroom

`wittaper headroom designs/gain_cells.toml` runs the operating point of each gain cell at the three corners of the specification, biased by the project's bias cell as in the amplifier (doc/bias.rst). It prints VDS and VDS - VDSAT of both devices and fails if either margin is below 50 mV.

## Amplifier

The amplifier's design is described in these documents:

| document | subject |
| --- | --- |
| doc/datasheet.rst | the signed-off figures, generated from signoff's report |
| doc/search.rst | the search, its settings and the accepted design |
| doc/layout.rst | the floorplan, joints and stubs |
| doc/postlayout.rst | schematic against extracted netlist, and the post-layout bench with the wiring's inductance |
| doc/crossings.rst | the corner crossings |
| doc/extractor.rst | the per-width cell model and its fit |
| doc/model.rst | the cell-by-cell model and its agreement with ngspice |
| doc/bias.rst | the replica bias cell |
| doc/flow.rst | the path from a specification to a signed-off GDS, step by step |
| doc/benches.rst | the sp, noise, compression and two-tone benches |
| doc/veriloga.rst | the Verilog-A view |
| doc/starting_design.rst | the hand-sized design that came before the search |
| doc/oscillator.rst | the ring oscillator and its frequency prediction |
| doc/design_review.rst | the reviews of the plan and what covers each finding |

`wittaper pex designs/dist_amp.toml` writes the project's extracted netlist of the amplifier and of each unit cell, because Magic cannot extract an `inductor2`. It flattens each cell with every sub-cell's nets named as the schematic names them, has Magic extract it with the spiral bodies cut away, joins each device's fingers as the schematic draws them, and adds one `inductor2` per spiral with its joint and its body's own capacitance. signoff accepts no other inductor in an extracted netlist, so the inductance of the stubs, the bypass loops and the VSS and VDD networks goes into the project's own post-layout bench, a copy of the extracted netlist that `PYTHONPATH=src .venv/bin/python -m wittaper.studies postlayout` builds and runs at every corner (Post-layout figures, section "Post-layout bench").

## Sign-off

The project's sign-off is the `signoff` command installed on the machine; only a run whose last line is `SIGNOFF PASS` is signed off. signoff/dist_amp.toml configures it for the amplifier and all its cells, and includes the locked specification in signoff/dist_amp.limits.toml. signoff/ring_vco.toml does the same for the ring oscillator. signoff/edge_cases.toml holds the layout generator to DRC and LVS on the descriptions at the ends of every range it accepts (tests/cases/edge/), which `make edge` generates into build/edge.

The sp bench sweeps 32 points an octave through 5 GHz and 40 GHz, from 78.125 MHz to 40 GHz, and reads every figure of a band at the band's own edges. Doubling the points moves no figure by more than 1 ps, 0.05 dB or 0.5% (tests/test_spbench.py). signoff/pending holds every row of the specification, cell, view and planted fault that is not met or not built yet, with its best figure.

Planted faults are patches in tests/faults/ that signoff applies to a copy of the project. Each one must make a check fail.

| fault | caught by |
| --- | --- |
| cs_width_halved | signoff lvs, half the common-source width in one cell of the amplifier |
| drain_via_removed | signoff lvs, every via of one cell's drain stack |
| crossover_via_removed | the spiral continuity check |
| turns_exponent | the test of the spiral model against the Greenhouse sum at three and four turns |
| reflection_sign | the test of the amplifier model against ngspice |
| wide_riser_space | the wide-line space check, the bias cell's 0.8 um replica risers 0.23 um apart on Metal3 |

## Packages

wittaper imports numpy, scipy, scikit-rf, optuna and klayout from PyPI, as pyproject.toml names them. Every package named in the requirements was served.
