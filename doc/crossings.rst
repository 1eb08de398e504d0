Corner crossings
================

The specification's corners pair slow devices with hot, low-supply, worst-case passives and fast devices with cold, high-supply, best-case passives. Before the corners count as closed, each block's shortest bench is run once, outside CI, at the crossings that the ranges allow. The crossings are in benches/crossings.toml.

Gain cell
---------

The gain cell's shortest bench is its headroom check. It was run with::

    PYTHONPATH=src .venv/bin/python -m wittaper headroom designs/gain_cells.toml --corners benches/crossings.toml --out build/crossings

Each gain cell is biased by the project's bias cell (doc/bias.rst), sized at tt for the cell's finger width, as in the amplifier. Margins are VDS - VDSAT, and the check needs 50 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, supply, temperature, passives
     - cascode_w20 CS / CG margin (mV)
     - cascode_w60 CS / CG margin (mV)
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs
     - 126.1 / 542.7
     - 131.1 / 529.1
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 221.7 / 338.0
     - 224.0 / 325.8
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 141.9 / 444.2
     - 145.1 / 431.3
   * - fast_cold_slow_passives
     - ff, 1.32 V, -40 C, wcs
     - 411.0 / 466.3
     - 416.7 / 452.3

The worst margin at any crossing is 126.1 mV, on the common-source device of cascode_w20 at slow_cold, so the gain cell works at every crossing. The passive corners move the operating point only through the bias cell's level-shift resistor, by a few millivolts.

Amplifier
---------

The amplifier's shortest bench is the sp bench, run on the extracted netlist of designs/dist_amp.toml with::

    PYTHONPATH=src .venv/bin/python -m wittaper.studies crossings

The figures below are from that run on the build of ``make views pex`` at commit 68edaaa, the six-cell design, on the sp bench's grid of 32 points an octave. The run also repeats tt, whose figures equal signoff's, and took 3.5 s on this machine.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, supply, temperature, passives
     - S21 (dB)
     - Bandwidth (GHz)
     - S11 / S22 max (dB)
     - Power (mW)
     - mu_min
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs
     - 8.09
     - 12.83
     - -19.87 / -17.43
     - 17.95
     - 1.030
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 7.16
     - 12.31
     - -16.59 / -19.43
     - 20.36
     - 1.030
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 6.38
     - 12.39
     - -16.38 / -18.99
     - 18.95
     - 1.029
   * - fast_cold_slow_passives
     - ff, 1.32 V, -40 C, wcs
     - 9.38
     - 12.88
     - -20.13 / -16.97
     - 25.79
     - 1.031

Every binding row holds at every crossing. The gain is lowest at slow_hot_fast_passives, 0.38 dB above its limit, and S11 is highest there too, 6.4 dB inside its limit. mu stays at 1.029 to 1.031, 0.028 or more above 1.001, as at the specification's corners.
