Amplifier model
===============

The amplifier model predicts S21, S11 and S22 of a distributed amplifier from the small-signal parameters of each gain cell and the values of each line segment. It is the cell-by-cell model of section II of "A non-closed-form general mathematical model for CMOS distributed amplifiers". Every unit cell may differ from its neighbours, so a tapered amplifier is evaluated exactly like a uniform one. The code is in src/wittaper/model.py and is evaluated with numpy over a whole frequency vector at once.

The model treats each drain node as a current source Id = gm Vgs beside Rds and Cds, between the impedance looking left through the drain-left segment toward the drain termination and the impedance looking right through the drain-right segment toward RFOUT. From these it forms the current-splitting factors of the reference's equations (2) and (3) and the transmission coefficients of the left and right segments with their reflection terms, (4) and (6). The contributions of all cells are summed at RFOUT with the product over the cells to the right of each source, (7), in which the Kronecker term selects the source cell's own factor. The gate line is handled in the same way with voltages. The voltage at each gate tap is the product of the gate segments' voltage transmission coefficients, (8), and the voltage across Cgs follows through the coupling capacitor and Rg. S11 and S22 come from the input impedance of the loaded gate line and the output impedance of the loaded drain line.

Equations (4b), (6b) and (9) cannot be read in full in the text copy of the reference that the project holds. The reflection terms were therefore derived again from each segment's ABCD matrix, and the docstrings of ``current_transmission`` and ``voltage_transmission`` state which impedance each term uses. With these terms the model is exact for the network below.

The model is unilateral, as the reference's is. Cgd is left out, so S12 is zero and the model cannot predict stability. Use the sp bench for that.

Using the model
---------------

You describe the network in SI units and call ``response``::

    import numpy
    from wittaper import model
    from wittaper.smallsignal import CellParameters

    frequency = numpy.logspace(8, numpy.log10(40e9), 200)
    segment = model.Line(inductance=165e-12, resistance=0.4, capacitance=30e-15, joint=10e-12)
    gain = CellParameters(rg=5.0, cgs=50e-15, rds=2000.0, cds=30e-15, gm=17.5e-3,
                          tau=2e-12, pole=2 * numpy.pi * 45e9, cgd=1e-15)
    cell = model.CellInput(gain, coupling=1e-12, bottom_plate=8e-15, bias_resistance=15e3,
                           gate_left=segment, gate_right=segment, drain_left=segment, drain_right=segment)
    supply = model.Supply(1e-9, 0.5, (model.Decoupling(60e-12), model.Decoupling(60e-12, damping=3.0)))
    amplifier = model.AmplifierInput((cell,) * 5, gate_termination=50.0, drain_termination=50.0, supply=supply)
    result = model.response(frequency, amplifier)
    print(model.decibels(result.s21))

Every input is checked before the model runs. A missing, non-numeric or out-of-range value raises ``ModelError`` with the name of the field, for example ``amplifier.cells[2].drain_left.capacitance: 0 is not more than 0``. Frequencies must be above zero.

.. list-table:: Inputs
   :header-rows: 1

   * - Class
     - Fields
     - Meaning
   * - ``AmplifierInput``
     - cells, gate_termination, drain_termination, supply, port_impedance
     - The unit cells from RFIN to RFOUT, the two termination resistances, the VDD network and the port impedance (50 ohm by default)
   * - ``CellInput``
     - parameters, coupling, bottom_plate, bias_resistance, gate_left, gate_right, drain_left, drain_right
     - The gain cell's ``CellParameters``, its coupling capacitor with the capacitor's bottom plate, its bias resistor, and its four segments
   * - ``Line``
     - inductance, resistance, capacitance, joint
     - A spiral segment: R in series with L plus the joint inductance, with C split half to each end
   * - ``Section``
     - matrix
     - Any reciprocal segment as its ABCD matrix, shape (frequency, 2, 2), port 1 on the left
   * - ``Supply``
     - bond_inductance, bond_resistance, decoupling
     - The bond wire from the ideal supply to the on-chip VDD node (1 nH and 0.5 ohm by default), and the decoupling branches
   * - ``Decoupling``
     - capacitance, damping, bottom_plate
     - A capacitor to VSS, behind a damping resistance where one is given

A ``Section`` must have a shunt path at every frequency, because a segment without one has no characteristic impedance. It need not be symmetric. An asymmetric section is handled through its image parameters, as an ideal transformer followed by a line.

.. list-table:: Results of ``response`` and ``nodal_response``
   :header-rows: 1

   * - Field
     - Meaning
   * - s21, s11, s22
     - S-parameters referred to the port impedance
   * - input_impedance, output_impedance
     - Impedance into RFIN and into RFOUT
   * - gate_voltages
     - Vgs across each Cgs, shape (cells, frequency), for an incident wave of 1 V at RFIN
   * - drain_currents
     - Id = gm Vgs of each cell, in the same shape

Network
-------

The model solves the following network, and so does the nodal solution below.

.. list-table::
   :header-rows: 1

   * - Element
     - From
     - To
   * - port 1
     - RFIN, the left end of the gate line
     - VSS
   * - gate termination
     - right end of the gate line
     - VSS
   * - coupling capacitor, bottom plate on the gate-line side
     - gate tap
     - common-source gate
   * - bias resistor
     - common-source gate
     - VGB, taken as RF ground
   * - Rg in series with Cgs
     - common-source gate
     - VSS
   * - Rds, Cds and the current gm Vgs
     - drain tap
     - VSS
   * - drain termination
     - left end of the drain line
     - VDD
   * - bond wire
     - VDD
     - ideal supply (RF ground)
   * - decoupling branches
     - VDD
     - VSS
   * - port 2
     - RFOUT, the right end of the drain line
     - VSS

VGB is taken as RF ground because the bias cell filters it with a MIM to VSS. The bench's bias tee leaves only the port at RFOUT at RF. gm carries the extractor's delay and internal pole, gm exp(-j w tau) / (1 + j w / pole), with the pole in rad/s. Each gain cell's common-gate network is inside the extractor's parameters and its VDD pin is taken as ground. If you want the cells' bypass capacitors and dampers on the VDD node as well, add them as ``Decoupling`` branches. Pass ``supply=None`` to tie VDD to an ideal ground.

Second method
-------------

``nodal_response`` builds the admittance matrix of every node of the same network (the gate and drain lines, each gain cell's internal nodes, VDD and the damped decoupling nodes) and solves it directly at every frequency. It shares no formula with the model apart from the element values. tests/test_model.py compares the two from 0.1 GHz to 40 GHz on the synthetic cases in tests/cases/model/synthetic.toml and requires them to agree within 1e-6 relative.

.. list-table:: Largest relative difference, model against nodal solution (``pytest -s tests/test_model.py -k nodal``)
   :header-rows: 1

   * - Case
     - S21
     - S11
     - S22
     - Vgs
   * - uniform, N = 5
     - 2.6e-13
     - 4.2e-12
     - 6.7e-12
     - 1.5e-13
   * - tapered, N = 4
     - 1.2e-13
     - 4.3e-12
     - 3.6e-12
     - 1.1e-13
   * - tapered, asymmetric sections
     - 1.2e-13
     - 4.9e-12
     - 2.4e-11
     - 1.6e-13

The same test file works one cell between matched quarter-wave 50 ohm lines by hand at w = 1e10 rad/s, where S21 = 0.862605 - 0.178269j, S11 = 0.001872 + 0.025154j and S22 = 0.024970 + 0.023781j. The model and the nodal solution both meet these values within 2e-6 relative.

Closed form
-----------

``closed_form`` computes the conventional artificial-line gain beside the model. ``lossless`` is Av = N gm R / 2 from "Distributed integrated circuits", with R the geometric mean of the two lines' image impedances. ``lossy`` adds the line losses in the usual form for a uniform amplifier, gm R / 2 (exp(-N Ag) - exp(-N Ad)) / (Ad - Ag). Both use the averages over the cells of each loaded unit cell's image impedance and attenuation, and both take the two lines as phase-matched. The closed form is a comparison only and never judges the model. ``pytest -s tests/test_model.py -k closed_form`` prints it beside the model's S21. On the synthetic uniform case it reads 0.1 dB to 1.7 dB above the model below 9 GHz, and it falls well below the model near 40 GHz, where the artificial line approaches its cut-off.

Agreement with ngspice
----------------------

``wittaper.predict`` builds the model's network from an amplifier description at one corner, so that the search and the tests evaluate the amplifier that the netlists describe. ``corner_values(corner)`` loads the corner's per-width cell model and passive values from the extraction cache once per process. ``amplifier_input(amplifier, values, joints=None, bottom_plates=True)`` then maps the description onto an ``AmplifierInput`` without running ngspice, and ``response(frequency, amplifier, values)`` does both steps and evaluates the model::

    from wittaper import predict, reader

    amplifier = reader.read_amplifier("designs/dist_amp.toml")
    values = predict.corner_values("fast_cold")
    result = predict.response(frequency, amplifier, values)

.. list-table:: Model inputs taken from the description
   :header-rows: 1

   * - Input
     - Source
   * - cell parameters
     - ``PerWidth.at(width, finger)`` of the corner
   * - coupling, bottom plate, bias resistance
     - ``PerWidth.gate_network(gain)`` of the corner
   * - segment L and R
     - ``inductance.model_inductance`` and ``inductance.resistance``, the values of inductor2 in models/wittaper.lib
   * - segment C
     - ``inductance.capacitance_estimate`` (plate and fringe), the default cp of inductor2
   * - joint
     - ``amplifier.Joints``, the netlist's 30 um joints when none are given
   * - terminations
     - the corner's rppd law
   * - supply
     - the sp bench's bond wire (1 nH, 0.5 ohm), the direct array, the damped array behind its damper, and each gain cell's bypass capacitor behind its damper

VGB is RF ground, as in the rest of the model. The kit's cap_cmim simulates no bottom plate, so pass ``bottom_plates=False`` when you compare with a schematic netlist. Every decoupling plate has its bottom plate on VSS, where it loads nothing.

``python -m wittaper.predict DESIGN...`` compares the model with the sp bench of the same description at every corner. The netlist is generated by ``amplifier_netlist.netlist_text``, its inductor2 lines are called as subcircuits of models/wittaper.lib, and benches/sp.sp is run around it with the corner's libraries, temperature and supply, its octave sweep replaced by a sweep from 0.1 GHz to 45 GHz at 20 points a decade. The magnitudes of S21 and S11 are compared in dB at every point of that grid from 0.1 GHz up to the lower cut-off of the two lines, at most 40 GHz. The bounds are the [model_agreement] table of signoff/invariants.toml, 0.5 dB on S21 and 2 dB on S11. The command exits with 1 when a bound is missed.

The cut-off of a line is taken from its unit cells as sections of a constant-k ladder, fc = 1 / (pi sqrt(L C)). L is the cell's two segments with their joints. C is their capacitance with the cell's own shunt capacitance read at 1 GHz, which is the coupling capacitor in series with Cgs on the gate line and Cds on the drain line. The lowest cell of each line sets its cut-off.

The two test cases are in tests/cases/agreement. The uniform case has five cells of 50 um in 5 um fingers on the smallest one-turn rings (15 um wide, 80.34 um across). In the tapered case each of the four cells is 1.1 times wider than the one before it, from 50 um to 66.55 um in ten fingers, and the drain rings grow from 80.34 um to 110 um across with the cell index.

.. list-table:: Worst errors against the sp bench, with ngspice's S11 where each S11 error falls (``PYTHONPATH=src .venv/bin/python -m wittaper.predict tests/cases/agreement/uniform_n5.toml tests/cases/agreement/tapered_n4.toml designs/dist_amp.toml``)
   :header-rows: 1

   * - Amplifier
     - Corner
     - Cut-off, gate and drain (GHz)
     - S21 (dB)
     - S11 (dB)
   * - uniform, N = 5
     - tt
     - 41.73, 42.40
     - 0.70 at 39.8 GHz
     - 8.50 at 4.47 GHz (-42.0 dB)
   * - uniform, N = 5
     - slow_hot
     - 42.14, 42.29
     - 0.52 at 39.8 GHz
     - 6.95 at 5.01 GHz (-35.3 dB)
   * - uniform, N = 5
     - fast_cold
     - 41.39, 42.43
     - 0.82 at 39.8 GHz
     - 12.30 at 11.2 GHz (-31.1 dB)
   * - tapered, N = 4
     - tt
     - 39.20, 31.40
     - 0.32 at 28.2 GHz
     - 7.43 at 17.8 GHz (-42.1 dB)
   * - tapered, N = 4
     - slow_hot
     - 39.59, 31.31
     - 0.27 at 0.501 GHz
     - 2.28 at 5.01 GHz (-28.1 dB)
   * - tapered, N = 4
     - fast_cold
     - 38.88, 31.42
     - 0.38 at 28.2 GHz
     - 4.28 at 17.8 GHz (-35.0 dB)
   * - starting design
     - tt
     - 40.43, 40.78
     - 0.98 at 39.8 GHz
     - 5.16 at 11.2 GHz (-26.3 dB)
   * - starting design
     - slow_hot
     - 40.81, 40.66
     - 0.73 at 39.8 GHz
     - 3.91 at 14.1 GHz (-38.0 dB)
   * - starting design
     - fast_cold
     - 40.09, 40.79
     - 1.14 at 39.8 GHz
     - 13.39 at 0.501 GHz (-41.4 dB)

The tapered case meets the S21 bound at every corner, within its band, which its growing drain rings end near 31.4 GHz. The model's S21 runs high toward 40 GHz on every case, and the uniform case and the starting design miss the bound from 25 to 40 GHz upward, by the most at the top of the band. Below 10 GHz the model's S21 stays within 0.27 dB of ngspice's, and within 0.18 dB on the two test cases, apart from the VDD resonance near 0.5 GHz, where it reads up to 0.45 dB high. The extraction holds VDD at an ideal supply, so the cells' own response to a moving VDD is not in the model.

Every case misses the S11 bound at every corner. The misses fall where ngspice's S11 is between -26 dB and -42 dB, where a small difference in the input impedance moves S11 in dB by several dB. As complex numbers the model's S11 stays within 0.03 of ngspice's, and its input impedance within 3 ohm, over every band. At fast_cold the unilateral model also misses the VDD resonance, which reaches RFIN backwards through the gain cells and lifts ngspice's S11 from about -59 dB to -41 dB. tests/test_agreement.py judges S21 and S11 of every case and corner on their own and lists each miss as an expected failure with its figure.

The starting design is compared on the netlist that ``amplifier_netlist.netlist_text`` writes with the default 30 um joints, which the model takes too. The signed-off netlist carries the layout's drawn joints instead.

Where the misses come from
--------------------------

The misses come from the cells' reverse transfer, which the reference's unilateral form leaves out. A cascode's reverse admittance grows with frequency through the node between its two devices. The fitted cell of 50 um in 5 um fingers shows about 1.1 fF from drain to gate at 1 GHz and 6.6 fF at 40 GHz at tt. Through it, the wave on the drain line feeds back onto the gate line and lowers the gain toward 40 GHz, which is why the model reads high there.

``model.nodal_response(frequency, network, reverse=True)`` solves the same network with each gain cell as its whole two-port, Cgd included. ``python -m wittaper.predict`` prints its worst errors beside the model's, but only the model is judged. The table below is that command's output for the first three designs, and the chosen design's figures are from ``pytest -s tests/test_agreement.py -k chosen``, which passes the drawn joints, on the six-cell design that the search accepts with the margins of its present settings. Its band is lower than the test cases', with the lines' cut-off near 20.6 GHz. There the unilateral model misses S21 by 0.72, 0.59 and 0.80 dB at tt, slow_hot and fast_cold, each at 20 GHz, and S11 by 3.29, 2.03 and 2.78 dB, each at 11.2 GHz, where ngspice's S11 lies 23 to 28 dB down.

.. list-table:: Worst errors with the reverse transfer, nodal solution against the sp bench
   :header-rows: 1

   * - Amplifier
     - Corner
     - S21 (dB)
     - S11 (dB)
   * - uniform, N = 5
     - tt / slow_hot / fast_cold
     - 0.30 / 0.27 / 0.31, each at 0.501 GHz
     - 1.22 at 3.98 GHz / 0.38 at 4.47 GHz / 8.46 at 0.501 GHz
   * - tapered, N = 4
     - tt / slow_hot / fast_cold
     - 0.26 / 0.25 / 0.27, each at 0.501 GHz
     - 1.17 at 17.8 GHz / 0.20 at 0.631 GHz / 3.34 at 0.562 GHz
   * - starting design
     - tt / slow_hot / fast_cold
     - 0.39 / 0.34 / 0.41, each at 0.501 GHz
     - 0.78 at 0.447 GHz / 0.37 at 14.1 GHz / 8.56 at 0.501 GHz
   * - chosen design
     - tt / slow_hot / fast_cold
     - 0.58 at 0.501 GHz / 0.49 at 0.501 GHz / 0.60 at 0.501 GHz
     - 0.35 at 0.447 GHz / 0.32 at 0.447 GHz / 0.39 at 0.501 GHz

With the reverse transfer every case meets the S21 bound at every corner except the chosen design at tt and fast_cold (0.58 and 0.60 dB against 0.5 dB), and the largest error moves down to the VDD resonance near 0.5 GHz. S11 then meets its bound everywhere except on the uniform case, the tapered case and the starting design at fast_cold, each near the VDD resonance. There the cells' own response to a moving VDD, which the extraction holds at an ideal supply, still reaches RFIN. The invariant therefore stays open in signoff/pending for the model in the reference's form. The reverse transfer is not added to the model or to the search here, because the plan keeps the reference's unilateral form for both.

tests/test_agreement.py checks the reverse transfer with a second simulation. It gives linear cells 0.04 fF of Cgd per um, which ngspice simulates as a capacitor from the common-source gate to the drain. The nodal solution with the reverse transfer then meets ngspice within 0.011 as complex numbers on both test cases, and without it misses by up to 0.050.

The mapping itself is checked without the cell model. tests/test_agreement.py gives the model and the netlist of both cases the same linear gain cells in ideal elements (Rg, Cgs, a pole, gm, Rds and Cds, with the real cell's damper and bypass on VDD) and runs the same bench. The model then meets ngspice within 0.012 dB on S21, and within 0.011 on S21, S11 and S22 as complex numbers. Most of what remains comes from VGB, which the bias cell holds through its filter capacitor rather than at RF ground. The test allows 0.05 dB and 0.02.

On the uniform case the adapter and the model take about 3.5 ms for the bench's 54 frequencies, of which the adapter takes 0.6 ms, against about 0.2 s for the ngspice run, so the model is about 60 times faster. Its first call takes about 0.1 s more, to draw each distinct spiral once. ``PYTHONPATH=src .venv/bin/python -m wittaper.predict tests/cases/agreement/uniform_n5.toml --corner tt --benchmark 20`` prints both times and their ratio from one run.
