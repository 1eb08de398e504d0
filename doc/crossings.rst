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

The figures below are from that run at commit 47cb546, on the sp bench's grid of 32 points an octave.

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
     - 8.40
     - 15.84
     - -22.83 / -20.65
     - 19.29
     - 1.67
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 7.54
     - 14.67
     - -17.89 / -22.87
     - 21.49
     - 1.69
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 6.69
     - 14.75
     - -17.61 / -22.48
     - 20.10
     - 1.71
   * - fast_cold_slow_passives
     - ff, 1.32 V, -40 C, wcs
     - 9.81
     - 16.00
     - -23.24 / -20.09
     - 27.73
     - 1.66

Every binding row holds at every crossing. The gain is lowest at slow_hot_fast_passives, 0.69 dB above its limit, and S11 is highest there too, 7.6 dB inside its limit.
