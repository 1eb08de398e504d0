Search
======

``wittaper size designs/spec.toml`` sizes the amplifier against the specification and writes designs/dist_amp.toml, from which CI builds every view. It is an Optuna study (TPE sampler) with a fixed seed and a fixed number of trials, kept in build/size/study.db. ``--workers N`` runs N processes that share the study, each with a seed of its own, and ``--storage URL`` points it at an Optuna RDB server that you run. A progress line is printed every fixed number of trials with the best score and its worst-corner margins.

designs/spec.toml holds the settings: the limits file, the template that gives the parts the search does not vary, the trial count and seed, the margins asked of each binding row, the cost weights and the variables' ranges.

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

Each trial builds the description and refuses it when the description or the spiral range does. It then evaluates the cell-by-cell model at tt, slow_hot and fast_cold, with that corner's extracted cells and passives, the joints, stubs and area of the floorplan that the generator would draw, the stubs' and joints' own capacitance, and the bench's bond wire and VDD decoupling. Power comes from the extractor's current densities and the bias cell's own current. The score is 100 times the shortfall against the asked margins (each in units of its scale) plus the cost, power over 30 mW and 1.5 times the area over 0.8 mm2.

The model is unilateral and cannot see instability, so the six best trials run the sp bench at fast_cold on a bench copy of the schematic with the floorplan's joints, each cell's stubs, 0.15 nH in each common-gate bypass loop and 0.05 nH of VDD rail to each cell. A trial is accepted only when every binding row holds in that run, mu included, and when the model left no shortfall. If none is, the search ends with exit code 1 and prints the best trial's margin of each row.

The accepted design
-------------------

``wittaper size designs/spec.toml`` ran 800 trials with seed 20261222 in 119 s and accepted trial 781.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - unit cells
     - 8, common-source widths 35, 35, 35, 40, 40, 40, 40, 45 um in 5 um fingers
   * - coupling MIMs
     - 31 x 31 um, about 1.6 pF
   * - gate segments
     - one-turn rings 16 um wide and 90 um across
   * - drain segments
     - one-turn rings 17 um wide and 89.99 um across, the same in every cell
   * - terminations
     - rppd 5.15 x 0.5 um to VSS on the gate line and 4.1 x 0.5 um to VDD on the drain line
   * - bias cell
     - replica of two 5 um fingers on 6 x 100 uA
   * - area of the floorplan
     - 1.05 mm2

Its figures on the schematic and after extraction are in doc/postlayout.rst. On the schematic at fast_cold with the wiring, the screen gave mu 2.04, S21 11.36 dB and 27.80 mW.

Speed
-----

``PYTHONPATH=src .venv/bin/python -m wittaper.search --benchmark designs/spec.toml`` measures, in one run: 8.27 trials a second over 40 trials, 6.16 ms for the model at one corner, and 0.215 s for one ngspice sp run of the same design, so the model is 35 times faster than ngspice and a trial costs about 20 model corners, most of it in the floorplan.

Tests
-----

tests/test_search.py runs a study of 60 trials twice with the same seed and holds the two designs to the same bytes, runs a specification whose S21 limit is 20 dB and holds the search to exit 1 with the margins printed, makes ngspice fail in the screen and holds the trial refused, and runs the sp bench on an unstable stand-in that the screen must refuse. It also runs three of the widest cells with the wiring of finding 6 of the plan's review (bypass MIM straight on the common-gate gate, damper in the DC feed); in the whole amplifier that case stays stable, mu 2.30 at fast_cold, because the drain line loads the cells.
