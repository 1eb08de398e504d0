Bias cell
=========

The bias cell sets the gate voltage VGB of every common-source device so that the cells draw a current that follows IBIAS across corners rather than the threshold voltage. It holds a replica of the common-source device at the cells' finger width, with a replica common-gate device of twice its width on top, gate on VDD, so that the replica sits at the cells' VDS as well as their current density. You get its netlist from ``bias.subcircuit`` and its sizing from ``bias.size``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Purpose
   * - IBIAS
     - 100 uA reference current in, about 0.6 V
   * - VGB
     - gate bias of every gain cell, through each cell's bias resistor
   * - VDD
     - supply of the mirrors and gate of the replica's common-gate device
   * - VSS
     - ground

One finger of 10 um draws about 650 uA at 0.7 V, far more than the 100 uA reference, so the replica cannot run on IBIAS alone. IBIAS therefore enters a diode of 8 um by 2 um, whose current is copied once into a PMOS reference and once into a sink at VGB. A PMOS mirror of units 80 um by 1 um feeds mirror_ratio + 1 times IBIAS into the replica's common-gate drain, and the sink takes one unit back through an rppd of 1 um by 2.5 um, which holds that drain about 70 mV above VGB. The replica therefore runs on mirror_ratio times IBIAS. The replica's common-gate device still runs in triode, at a VDS of 0.27 V at tt and 0.14 V at fast_cold, and its VGS is 25 to 46 mV above that of the cells' common-gate devices at the same current density, which leaves the replica's common-source device slightly below the cells' VDS. The cells draw 0.5% to 1.7% more than the replica, inside the 2% that the cell is held to. VGB is filtered by a cap_cmim to VSS. No DC current flows into any gate.

``bias.size`` picks the whole mirror ratio and the replica's finger count, at least the two fingers that the gain cell's layout needs to contact a gate bar, that put VGB within 15 mV of 0.7 V at the typical corner with the least current. For 10 um fingers it picks two fingers and a ratio of 13 (VGB 0.700 V), and the cell then draws (13 + 3) x 100 uA, about 2.1 mW at fast_cold.

Accuracy
--------

tests/test_bias.py runs the bias cell driving one gain cell through its bias resistor at every corner and holds the cell's current density to the replica's within 2%. You can print the figures below with ``pytest -s tests/test_bias.py``, which made them:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - VGB (V)
     - Replica / cell (uA/um)
     - Error
     - CS / CG VDS - VDSAT (mV)
   * - cascode_w20
     - tt
     - 0.708
     - 60.11 / 60.74
     - +1.06%
     - 278.7 / 465.9
   * - cascode_w20
     - slow_hot
     - 0.735
     - 56.58 / 57.06
     - +0.86%
     - 142.7 / 444.0
   * - cascode_w20
     - fast_cold
     - 0.681
     - 63.91 / 64.91
     - +1.56%
     - 410.6 / 466.3
   * - cascode_w60
     - tt
     - 0.700
     - 65.26 / 65.93
     - +1.02%
     - 283.7 / 452.3
   * - cascode_w60
     - slow_hot
     - 0.728
     - 61.72 / 62.23
     - +0.82%
     - 145.8 / 431.1
   * - cascode_w60
     - fast_cold
     - 0.673
     - 69.12 / 70.27
     - +1.66%
     - 416.2 / 452.4

The mirrors move the replica's own current away from mirror_ratio times IBIAS by -5.7% at slow_hot and +6.5% at fast_cold, because the PMOS outputs and reference sit at different source-drain voltages as VDD moves. That costs gain at slow_hot and power at fast_cold, which bound the design together. Two simpler cells were tried and dropped: tying the replica's common-gate drain straight to VGB put that device in triode and gave +2.8% at fast_cold, and a plain diode ran the cells 5.5% low at tt and 11% low at slow_hot.
