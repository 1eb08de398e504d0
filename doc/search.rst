Search
======

``wittaper size designs/spec.toml`` sizes the amplifier against the specification and writes designs/dist_amp.toml, from which every view is built. The search is an Optuna study with the TPE sampler, a fixed seed and a fixed number of trials. Each trial is scored by the cell-by-cell model at every corner, the best trials are then simulated with the sp testbench in ngspice, and the first of them that holds every binding row is written as the design. The study is kept in build/size/study.db, so a run that is stopped can be started again and carries on where it stopped.

You run it as follows:

    wittaper size designs/spec.toml [--workers N] [--storage URL] [--out FILE]

.. list-table:: Exit codes
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - a design was accepted and written
   * - 1
     - no trial holds every row with its margin, and the best trial was written to build/size/best_refused.toml
   * - 2
     - bad input or a failed run, with a message that names the file and the field

Settings
--------

designs/spec.toml holds the settings. Paths in it are relative to the project folder. A key that the search does not read is refused, so a misspelt setting cannot be silently ignored.

.. list-table:: Settings file
   :header-rows: 1

   * - Key
     - Meaning
   * - limits
     - limits file whose binding rows and corners are scored (signoff/dist_amp.limits.toml)
   * - template
     - description that gives every part that the search does not vary (designs/start.toml)
   * - design
     - where the accepted design is written (designs/dist_amp.toml), in a folder that must exist
   * - [study] seed, trials, accept, progress
     - seed, trial count, number of best trials screened, and trials between progress lines
   * - [margin]
     - margin asked of each model row at its worst corner, beyond its limit, in the row's unit
   * - [scale]
     - shortfall of each row that counts as one unit of the score
   * - [cost] power, area
     - weights of the cost
   * - [space]
     - ranges of the variables
   * - [screen] corner
     - corner of the ngspice screen

Each binding row of the limits file must name the figure and unit in which the search measures it. A limits file with a row in another unit is refused, because a bandwidth limit in MHz would otherwise be read as GHz.

.. list-table:: Binding rows
   :header-rows: 1

   * - Row
     - Figure
     - Unit
   * - gain
     - sp.s21_db
     - dB
   * - bandwidth
     - sp.bw_ghz
     - GHz
   * - input_match
     - sp.s11_max_db
     - dB
   * - output_match
     - sp.s22_max_db
     - dB
   * - dc_power
     - sp.pdc_mw
     - mW
   * - stability
     - sp.mu_min
     - none (the row has no unit key)

The settings, the limits file, the template, the screen corner and the folder of the design are all checked before the first trial runs, so a fault in any of them costs you no study. The limits file must also have the corners fast_cold and slow_hot, where the reference current's rows are scored (section "Reference current").

.. list-table:: Variables
   :header-rows: 1

   * - Variable
     - Range
   * - number of unit cells N
     - 3 to 8
   * - finger width
     - 5, 7.5 or 10 um
   * - first cell's common-source fingers, and a width taper from cell to cell
     - 3 to 12, and 0.85 to 1.15
   * - one-turn ring of each line, width and diameter
     - 15 to 20 um, 80 to 160 um
   * - drain ring diameter taper from cell to cell
     - 0.95 to 1.1
   * - gate and drain termination rppd width (0.5 um long)
     - 3 to 6 um
   * - coupling MIM side
     - 27 to 34 um, which holds the gate's high-pass corner below 10 MHz

Trials and score
----------------

Each trial builds the description and refuses it when the description or the spiral range does. A drain ring that the taper would take past the description's 300 um is refused in this way, and so is a gain cell outside the geometry of the per-width fit. It then evaluates the cell-by-cell model at tt, slow_hot and fast_cold, with that corner's extracted cells and passives, the joints, stubs and area of the floorplan that the generator would draw, the stubs' and joints' own capacitance, and the testbench's bond wire and VDD decoupling. Power comes from the extractor's current densities and the bias cell's own current.

The model is evaluated on the sp testbench's own octave grid, 32 points an octave from 78.125 MHz to 40 GHz with 5 GHz and 40 GHz on the grid. Every frequency figure that the search scores is read on it, because the VDD resonance near 0.5 GHz is only about 0.1 GHz wide and a coarser grid can step over it.

The score is 100 times the shortfall against the asked margins, each in units of its scale, plus the cost. The cost is the power weight times the worst-corner power over 30 mW, plus the area weight times the floorplan's area over 0.8 mm2.

Reference current
-----------------

The reference current into IBIAS is an input, and an untrimmed reference varies by about 10%. The search therefore holds two more figures to the power and gain rows: the power at fast_cold with 110 uA and S21 at slow_hot with 90 uA. Each is scored as one more corner of its row, with the row's own limit, margin and scale, so the row's margin is the worse of the nominal corners and the reference run.

.. list-table::
   :header-rows: 1

   * - Run
     - Model
     - Screen
   * - power at fast_cold, 110 uA
     - the power at fast_cold with every current scaled by 1.1, because the bias cell is a replica mirror and each cell's current follows IBIAS
     - the sp testbench at fast_cold with ``iref`` set to 110u
   * - S21 at slow_hot, 90 uA
     - the model with per-width parameters extracted at slow_hot with 90 uA fed to every bias cell, extracted once and cached in build/extract beside the others
     - the sp testbench at slow_hot with ``iref`` set to 90u

Both were compared with ngspice once, and tests/test_search.py repeats each comparison. The bias cell driving the first gain cell of designs/dist_amp.toml at fast_cold gives the cell 2.2720 mA at 100 uA and 2.4725 mA at 110 uA, 1.088 times, so the scaling by 1.1 reads the cells' current 1.08% high. On the whole schematic with the floorplan's joints and stubs, the model gives 27.88 mW and 30.67 mW at fast_cold, and ngspice 27.80 mW and 30.25 mW, so the model's power at 110 uA is 1.4% high, on the safe side of the row. From 100 uA to 90 uA at slow_hot the model's S21 falls from 7.182 dB to 6.822 dB (0.360 dB), and ngspice's from 8.008 dB to 7.651 dB (0.357 dB) on the same netlist. The model reads about 0.8 dB below ngspice on this netlist at both currents, so the comparison judges the step.

Screen
------

The model is unilateral and cannot see instability, so the six best trials are simulated with the sp testbench at fast_cold. The netlist is a testbench copy of the schematic with the floorplan's joints and with the wiring that the generator would draw, built as the post-layout bench builds it (Post-layout figures, section "Post-layout bench"): each cell's stubs and common-gate bypass loop in series at their devices, and the VSS and VDD networks from every device's supply terminal to the pins, every piece with its resistance, its capacitance to the substrate and its inductance with the mutual terms. The testbench instantiates the amplifier by the template's own name, so a template that is not named dist_amp is screened the same way. Each of the six is also simulated at fast_cold with 110 uA into IBIAS and at slow_hot with 90 uA (section "Reference current"). A trial is accepted only when every binding row holds in the first run, mu included, the power row holds at 110 uA, the gain row holds at 90 uA, and the model left no shortfall. Each run that misses is named in the refusal, for example ``dc_power 30.25 outside its limit at fast_cold at 110 uA``. The wiring makes the screen's netlist of designs/dist_amp.toml 187 inductors and 10,761 K elements. One sp run of it at fast_cold took 9.6 s on this machine, where the schematic with its joints alone took 0.28 s (``spbench.run`` on ``search.screen_netlist`` at commit 18f4a08), so the 18 runs of a screen of six trials take about three minutes. ``wittaper size designs/spec.toml --out build/check.toml`` at commit 27a6137 ran 800 trials in 199 s and took 6 min 3 s in all. Its screen with the wiring accepted trial 700 with mu 1.033, S21 9.65 dB and 25.26 mW at fast_cold, 27.50 mW at fast_cold with 110 uA and S21 6.35 dB at slow_hot with 90 uA.

When no trial is accepted, the run prints the best trial's margin for each row, writes that trial to build/size/best_refused.toml and ends with exit code 1. The file is an ordinary description whose header gives the seed, the trial, each row's worst-corner margin against the asked margin with its shortfall, and the screen's reasons for refusing it. You can generate and simulate it like any design, but it is not a design to sign off. A later run that accepts a design removes it.

Stopping and resuming
---------------------

One run at a time can use a run folder. A run holds build/size/study.lock while it works, and a second ``wittaper size`` on the same folder is refused with exit code 2 and the process number of the run that holds it.

The study is never deleted. A run that finds build/size/study.db carries on from the trials that it holds. Trials that an interrupted run left unfinished are marked failed and are not counted, and the run adds trials until the study holds ``trials`` finished ones. It then screens and writes the design as usual. To extend a study, raise ``trials`` and run again. A study that was run with another seed, other margins, scales, cost or variables, or another limits file or template, is refused, and you must delete build/size/study.db to start afresh. A study from before the reference runs were scored is refused in the same way, because its scores were taken without them.

A resumed run gives the same design as one that ran straight through. The sampler is seeded again before every trial, from the seed and the number of trials already finished, so a trial's values depend only on the trials before it and not on when the process started. Only the trial numbers in the design's header can differ, by the trials that were cut off. ``wittaper size designs/spec.toml --out build/check.toml`` was stopped by SIGTERM after 209 trials and started again, and it wrote the same bytes as a run of the same settings straight through (both accepted trial 769).

``--workers N`` runs N processes that share the study, each with a seed stream of its own. Which trials they draw then depends on how the processes interleave, so such a run is not repeatable. ``--storage URL`` points the study at an Optuna RDB server that you run, so that several machines can share it. Each machine must use a run folder of its own, and the run stops adding trials when the shared study holds ``trials`` finished ones.

The accepted design
-------------------

designs/dist_amp.toml was written by ``PYTHONPATH=src .venv/bin/python -m wittaper size designs/spec.toml`` with the code of commit 834a3eb and the margins of commit 68edaaa (2.1 dB of gain, -0.3 mW of power and 3 dB of match). The run took 800 trials with seed 20261222 on one worker, evaluated in 164.2 s and 4 min 39 s in all on 2 shared cores, and accepted trial 562 with a score of 3.944. The committed design is the file that this run wrote.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - unit cells
     - 6, common-source widths 67.5, 60, 52.5, 45, 37.5, 37.5 um in 7.5 um fingers
   * - coupling MIMs
     - 33.5 x 33.5 um
   * - gate segments
     - one-turn rings 17 um wide and 152 um across, the same in every cell
   * - drain segments
     - one-turn rings 15.5 um wide, 154.5, 151.685, 148.92, 146.205, 143.54 and 140.925 um across from the input end
   * - terminations
     - rppd 4.85 x 0.5 um to VSS on the gate line and 4.4 x 0.5 um to VDD on the drain line
   * - bias cell
     - replica of two 7.5 um fingers, mirror ratio 9 on the 100 uA reference (VGB 0.697 V)
   * - block
     - 1546.32 x 1051.77 um, 1.626 mm2

The model's worst margins of trial 562 were +2.10 dB of gain, +6.37 GHz of bandwidth, +3.73 dB of input match, +3.08 dB of output match and -0.20 mW of power, each at its worst corner or reference run. Its screen gave mu 1.087, S21 11.00 dB and 27.19 mW at fast_cold, 29.61 mW at fast_cold with 110 uA and S21 7.82 dB at slow_hot with 90 uA. The log shows six screened trials, each accepted, and the design written is trial 562, the first of them. The figures of the design on the schematic and after extraction are given in Post-layout figures.

Speed
-----

``PYTHONPATH=src .venv/bin/python -m wittaper.search --benchmark designs/spec.toml`` times the model at one corner, one ngspice sp run of the spec's design and a study of 40 trials, all in one run. ``--trials N`` sets the study's length and ``--folder DIR`` its run folder. Three runs of this search gave 9.4 to 9.7 trials a second, 9.0 to 9.5 ms for the model at one corner on 289 points and 0.28 to 0.30 s for one sp run. Six runs of the earlier search, on 76 points, gave 7.0 to 7.6 trials a second and 6.2 to 8.1 ms for the model, and three runs of the earlier search with only the grid changed gave 5.8 to 7.3 trials a second and 9.2 to 11.5 ms. The finer grid therefore costs about 3 ms a corner. Every run was made on the same 8-core machine while other jobs shared it. A trial costs more than the model because most of it is spent planning the floorplan, and the trials of each 40-trial study differ, which moves the rate by as much as the grid does. The reference runs add one model corner to each trial (S21 at slow_hot with 90 uA) and two sp runs to each screened trial. Three runs of the search with them gave 4.6 to 5.9 trials a second, and two runs of the search without them, in the same hour on the same loaded machine, 5.6 and 6.4.

Tests
-----

tests/test_search.py holds the search's tests. Its short studies use tests/cases/search/short.toml, the settings of designs/spec.toml with 20 trials and small margins. The studies that must accept a design use tests/cases/reference/short.toml and renamed.toml, the same settings with seed 20261227, because 20 trials of seed 20261222 accept no design once the power is held at 110 uA.

.. list-table::
   :header-rows: 1

   * - Test
     - Checks
   * - settings and limits
     - unknown keys, a screen corner that is not a corner of the limits, counts below 1, a zero scale, missing files, and limits rows in another unit or with another figure, each refused with the file and the field
   * - outputs and workers
     - a design path in a missing folder, an ``--out`` that is a folder and ``--workers`` 0 or -1, each refused before the study starts
   * - model grid
     - the model is read on the sp testbench's octave grid, with at least 31 points an octave and 15 points from 0.4 GHz to 0.6 GHz
   * - screen
     - an unstable stand-in is refused on stability, and three of the widest cells stay stable with the bypass MIM straight on the common-gate gate through 100 pH and the damper in the DC feed
   * - same seed
     - two runs of the short study write the same bytes
   * - resume
     - a run stopped by SIGTERM in its 13th evaluated trial and started again gives the same trials and design as a run straight through
   * - lock and settings digest
     - a second run on a held folder is refused, a study of other settings is not resumed, and more trials still resume
   * - another name
     - a short study on a template named wide_amp is screened and writes a design of that name
   * - no design
     - an S21 limit of 20 dB ends with exit code 1, its margins printed and the best trial written with its shortfall, and a trial that ngspice cannot simulate is refused
   * - workers
     - two workers share one study of 20 trials
   * - reference runs
     - the testbench copy sets ``iref`` and ``lvss`` on their own lines and refuses an unknown parameter, a negative or NaN value and a testbench without the line, a limits file without slow_hot is refused, a stand-in that meets the power row at 100 uA and misses it at 110 uA is refused (tests/cases/reference/power_dist_amp.spice), and so is one that meets S21 at 100 uA and misses it at 90 uA, and a reference run that ngspice cannot simulate is named in the error
   * - model at the reference currents
     - the power at 110 uA by hand, the worst of each row with the reference run in both orders, the model's worst power and gain on designs/dist_amp.toml are the reference runs, the scaling by 1.1 against the bias cell's operating point (within 2% and high), and S21 from 100 to 90 uA against ngspice within 0.05 dB
   * - module command line
     - ``python -m wittaper.search --benchmark`` exits with 0 on designs/spec.toml, and with 2 and a message on a missing file

The widest-cell case describes one cell's hazard. With the bypass MIM straight on the common-gate gate through 100 pH and the damper in the DC feed, the gate is inductive near 40 GHz and the common-gate drain shows a negative conductance there. The damper between the gate and the bypass MIM removes it. In the whole amplifier the drain line loads the cells, so that case stays stable, with mu 2.29 at fast_cold in the test.
