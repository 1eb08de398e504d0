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
