Verilog-A model of the gain cells
=================================

Every distinct gain cell of an amplifier has a Verilog-A module of the same name that holds the cell's small-signal network at the typical corner. It is the network of ``smallsignal.Cascode`` with the element values of ``PerWidth.at`` and ``PerWidth.gate_network``, so it gives the same two-port as ``smallsignal.two_port`` of that cell. The module is linear and noiseless, and it is meant for AC and S-parameter analyses. Its operating point carries no meaning.

When you run ``wittaper generate`` on an amplifier description, it writes the model beside the other views and compiles it with OpenVAF::

    PYTHONPATH=src .venv/bin/python -m wittaper generate designs/dist_amp.toml

.. list-table:: Files
   :header-rows: 1

   * - File
     - Contents
   * - build/veriloga/NAME.va
     - the module NAME, with a title line and a line that names the command, the kit version and the corner
   * - build/veriloga/NAME.osdi
     - the module compiled by ``openvaf --target_cpu generic``

Both files stay under build/ and are not committed. They are written under temporary names and renamed with the other views, so a failed run leaves the earlier files. If openvaf is not on your PATH, or it fails on a file, generation stops with a message that names the gain cell. An element that is not a finite number, or that is out of its range, stops it in the same way.

Ports and network
-----------------

The module has the five pins of the gain cell subcircuit, so an instance can stand in for the cell in a netlist.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Connection in the model
   * - G
     - gate line, through the coupling capacitor to the common-source gate node, and the bottom plate to VSS
   * - D
     - common-gate drain, on the drain line
   * - VGB
     - far end of the bias resistor
   * - VDD
     - common-gate gate terminal (through that device's Rg)
   * - VSS
     - common-source source, both well resistances and the bottom plate

Signal flows from G to D. VGB and VDD carry no signal in the two-port of ``smallsignal``, which takes them to RF ground, so you must hold them at AC ground to reproduce it.

Each device has the elements of ``smallsignal.Device``: Rg, Cgs, Cgd, gm, gmb, gds, Cjs, Cjd, the well resistance and the delay tau. The common-source device runs from the gate node to the node between the devices, and the common-gate device from there to D. Every value is a ``parameter real`` with the extracted value as its default, named ``cs_rg``, ``cg_tau`` and so on, plus ``coupling``, ``bottom_plate`` and ``bias_resistance``. You can therefore override one on the ``.model`` line. The coupling capacitor's bottom plate is the one from the kit's Magic rules, as ``gate_network`` gives it, because the model describes the drawn cell.

Transconductance delay
----------------------

The drain current of each device is gm times Vgs delayed by tau (0.27 to 0.37 ps for the gain cells of designs/dist_amp.toml at the three corners). The model writes the delay as the first-order all-pass (1 - s tau / 2) / (1 + s tau / 2). An internal node per device holds the delayed Vgs, and its equation uses only ``ddt``. The all-pass has the exact magnitude, and its phase falls short of w tau by about (w tau)^3 / 12, which is 0.005 degrees at 40 GHz for tau = 0.4 ps.

Two other forms were tried with OpenVAF and ngspice 45 on this machine, and neither works in AC analysis:

- ``absdelay`` compiles, with or without its maximum delay, but ngspice ends with a segmentation fault as soon as the deck holds an instance of the module. OpenVAF implements the operator for DC only (OpenVAF issue "Add implementation for absdelay() function in Verilog-A").
- ``laplace_nd`` with the all-pass's coefficients compiles, but in AC analysis ngspice returns the response of the denominator alone (0.006 dB and 2.2 degrees of lag at 40 GHz for tau = 0.3 ps, where the all-pass gives 4.3 degrees and no loss).

Loading the model in ngspice
----------------------------

ngspice 45 loads the .osdi file with ``pre_osdi`` in the control block, which runs before the netlist is read. An ``osdi`` line in a .spiceinit beside the deck works as well. An ``osdi`` line in the control block does not, because the netlist is read first and the model is then unknown. The instance name starts with N and takes a ``.model`` line that names the module::

    amp_cascode_1 model bench
    N1 G D VGB VDD VSS cell_model
    .model cell_model amp_cascode_1
    Vgb VGB 0 0
    Vdd VDD 0 0
    Vss VSS 0 0
    V1 G 0 dc 0 ac 1 portnum 1 z0 50
    V2 D 0 dc 0 ac 1 portnum 2 z0 50
    .control
    pre_osdi /path/to/build/veriloga/amp_cascode_1.osdi
    sp dec 20 0.1e9 40e9
    .endc
    .end

Agreement with the small-signal model
-------------------------------------

The compiled model is held to ``smallsignal.two_port`` of the same elements, which is a second method for the view. You run the comparison with the command below, which writes and compiles the model of every gain cell at each corner under build/veriloga/check, runs the bench above in ngspice from 0.1 to 40 GHz at 20 points a decade (54 points), and prints the largest difference of any S-parameter in magnitude and in phase::

    PYTHONPATH=src .venv/bin/python -m wittaper.veriloga designs/dist_amp.toml --corner tt --corner slow_hot --corner fast_cold

The bounds are 0.1 dB and 1 degree. The command exits with 1 when a cell misses them.

.. list-table:: Largest difference from two_port (python -m wittaper.veriloga, gain cells of 35, 40 and 45 um in 5 um fingers)
   :header-rows: 1

   * - Corner
     - Magnitude (dB)
     - Phase (degrees)
     - Where
   * - tt
     - 7.6e-5 to 1.14e-4
     - 3.15e-3 to 3.47e-3
     - S21 at 40 GHz
   * - slow_hot
     - 1.31e-4 to 1.91e-4
     - 5.40e-3 to 5.86e-3
     - S21 at 40 GHz
   * - fast_cold
     - 6.1e-5 to 9.6e-5
     - 2.64e-3 to 2.91e-3
     - S21 at 40 GHz

The differences follow the all-pass's phase error. They are largest in S21 at the top of the band and grow with each corner's delay. tests/test_veriloga.py runs the same comparison on the first and last gain cells of the generated view at tt. It also shows that the comparison fails on a model with the common-source Cgd doubled (5.9 dB in S12) or its delay reversed (6.9 degrees in S21 at 40 GHz).
