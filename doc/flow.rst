From specification to signed-off GDS
====================================

The amplifier starts as a specification and ends as a GDS that ``signoff`` has passed. The specification is the locked limits file signoff/dist_amp.limits.toml, and designs/spec.toml holds the search's settings and margins. The signed-off layout is build/gds/dist_amp.gds, with its netlists, extracted netlists, abstract and datasheet beside it. You take the amplifier from one to the other with the commands below, run in this order from the project's root.

.. list-table:: Steps
   :header-rows: 1

   * - Step
     - Command
     - Module
     - Output
   * - per-width parameters
     - ``wittaper extract``
     - perwidth.py
     - build/extract/, cached by kit, corner and geometry
   * - search
     - ``wittaper size designs/spec.toml``
     - search.py
     - designs/dist_amp.toml, build/size/study.db
   * - views
     - ``wittaper generate designs/gain_cells.toml designs/spirals.toml designs/dist_amp.toml``
     - views.py, with the modules of the views below
     - build/netlists/CELL.spice, build/gds/CELL.gds, build/lef/dist_amp.lef, build/netlists/dist_amp.joints.toml, build/veriloga/CELL.va and .osdi
   * - extracted netlists
     - ``wittaper pex designs/spirals.toml designs/dist_amp.toml``
     - pex.py
     - build/pex/CELL.spice
   * - headroom
     - ``wittaper headroom designs/gain_cells.toml``
     - headroom.py
     - build/headroom/CELL/
   * - spiral continuity
     - ``wittaper continuity build/gds/spiral_*.gds build/gds/dist_amp.gds``
     - continuity.py
     - a line for each spiral, nothing written
   * - sign-off
     - ``signoff run signoff/dist_amp.toml``
     - the ``signoff`` command, not part of the project
     - build/signoff/dist_amp/report.json, spec/table.md and spec/values.csv
   * - datasheet
     - ``wittaper datasheet``
     - datasheet.py
     - doc/datasheet.rst

Every command reads its description files through reader.py, which checks each description against the kit's limits and holds every spiral to the range of the spiral model. Every TOML file is opened by tomlfile.py, so a file that is missing or garbled is named together with what it should have held. ``wittaper COMMAND --help`` lists each command's arguments and exit codes.

Setting up
----------

You need the IHP SG13G2 PDK under ``$PDK_ROOT``, ngspice, Magic, Netgen, KLayout with its Python module, Python 3.11 and the ``signoff`` command on your PATH. ``make install`` creates .venv and installs the package into it. Two targets of the Makefile chain the steps for you:

- ``make amplifier`` installs, sizes, generates the views and extracts, which is the first four steps.
- ``make check`` installs, runs the tests, the headroom and the continuity check, runs ``signoff run`` on every configuration in signoff/ and prints signoff/pending.

Run ``signoff run`` with .venv/bin first on your PATH, as ``make signoff`` does, because the benches' post scripts run as python3 and import scikit-rf.

Per-width parameters
--------------------

``wittaper extract`` simulates the gain cell of designs/gain_cells.toml at several widths and finger widths at every corner of the specification, and fits each element of the cell model to a law in the width and finger width. The search, the amplifier model and the Verilog-A view take every cell's elements from these laws. The results are cached in build/extract, so a later run, or a command that needs a corner, reads them back instead of simulating again. ``--corner`` limits the run to one corner. The method and the fit's errors are in Per-width extractor.

Search
------

``wittaper size designs/spec.toml`` searches the number of cells, the cell widths, the finger widths and the line segments with Optuna, scored by the amplifier model at the three corners. It screens the best trials with the sp bench in ngspice, accepts one only when every binding row holds on the bench, and writes it to designs/dist_amp.toml. The study is kept in build/size/study.db, and its seed is fixed in designs/spec.toml. The command exits with 1 when no trial meets every row with its margin, and then prints the best margins it found. The settings and the accepted design are described in Search.

Views
-----

``wittaper generate`` reads and checks every file it is given before it writes any view. Each view is written under a temporary name and renamed only when every view of the run is written, so a run that fails leaves the earlier views as they were.

.. list-table:: Modules of the views
   :header-rows: 1

   * - Module
     - Writes
   * - netlist.py
     - the netlists of the gain cells and spirals
   * - amplifier_netlist.py
     - the netlists of the amplifier and its unit cells, and the text of the joints report
   * - spiral.py
     - the layout of each spiral
   * - gain_layout.py
     - the layout of each gain cell
   * - bias_layout.py
     - the layout of the bias cell
   * - amplifier_layout.py
     - the plan and layout of the amplifier, with its unit cells, bias cell and decoupling, and the drawn length of every joint
   * - lef.py
     - the amplifier's abstract
   * - veriloga.py
     - the Verilog-A model of each gain cell at tt, compiled with OpenVAF

The joints report, build/netlists/dist_amp.joints.toml, gives the drawn length of every joint, and the amplifier's netlist carries those lengths. The committed copies in netlists/ must equal the built ones, which signoff checks. ``make views`` also writes the ring oscillator's netlist with ``python -m wittaper.oscillator generate designs/ring_vco.toml``. The floorplan is described in Amplifier layout.

Extracted netlists
------------------

Magic cannot extract an ``inductor2``, so ``wittaper pex`` writes the extracted netlist that signoff simulates for every spiral cell, unit cell and the amplifier. It has Magic extract each cell with the spiral bodies cut away, adds one ``inductor2`` for each spiral between its lead nets, and splits the spiral's own capacitance half to each end. You must run ``wittaper generate`` on the same files first, or the command names the missing view and exits with 2.

Your own checks
---------------

Two checks that signoff does not make are run before sign-off. ``wittaper headroom`` runs the operating point of each gain cell at every corner, biased as in the amplifier, and exits with 1 when either device's VDS - VDSAT is below 50 mV. ``wittaper continuity`` traces LA to LB through TopMetal2, TopVia2 and TopMetal1 of every drawn spiral, because the kit's LVS deck cannot see a missing TopVia2, and exits with 1 when a spiral is open. ``make test`` runs both after the tests.

Sign-off
--------

``signoff run signoff/dist_amp.toml`` judges the amplifier and every cell it holds: DRC, LVS, the extracted netlists, the abstract, the specification at every corner and over mismatch, the rebuilt views and the planted faults. It writes build/signoff/dist_amp/report.json and, for the datasheet, spec/values.csv. Only a run whose last line is ``SIGNOFF PASS`` is signed off. A run that ends in ``SIGNOFF OPEN`` has failed only on rows of signoff/pending, and it is not signed off. The run takes a few minutes, so start it in the background.

Datasheet
---------

``wittaper datasheet`` writes doc/datasheet.rst from build/signoff/dist_amp and designs/dist_amp.toml. It refuses a report of another design, that is a report whose name, cells or area figure do not match the description, and exits with 2. When the run's verdict is anything but ``SIGNOFF PASS``, the datasheet's first line says that the design is not signed off.

Exit codes
----------

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - done
   * - 1
     - a judged figure missed its bound (``size``, ``headroom``, ``continuity``)
   * - 2
     - bad input, with the file and the field or cell named, or a run that failed

Times
-----

The times below were measured on this machine (8 cores) in a fresh copy of the project at commit 9002cb0, without a build folder, by ``make install``, ``make pex`` and then ``signoff run signoff/dist_amp.toml`` with .venv/bin first on PATH. ``make pex`` includes the views and the extraction at tt, which the Verilog-A view needs. The search was not run, because the copy used the committed design. The datasheet that ``wittaper datasheet`` writes from that run's report is the committed one, unchanged.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Result
   * - views and extracted netlists (``make pex``)
     - 16 s
     - exit 0
   * - sign-off
     - 107 s
     - SIGNOFF PASS, 8 checks passed and goals not applicable
