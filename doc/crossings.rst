Corner crossings
================

The specification's corners pair slow devices with hot, low-supply, worst-case passives and fast devices with cold, high-supply, best-case passives. Before the corners count as closed, each block's shortest bench is run once, outside CI, at the crossings that the ranges allow. The crossings are in benches/crossings.toml.

Gain cell
---------

The gain cell's shortest bench is its headroom check. It was run with::

    PYTHONPATH=src .venv/bin/python -m wittaper headroom designs/gain_cells.toml --corners benches/crossings.toml --out build/crossings

The common-source current density is held at its value at tt and 0.7 V, as the replica bias holds it. Margins are VDS - VDSAT, and the check needs 50 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, supply, temperature, passives
     - cascode_w20 CS / CG margin (mV)
     - cascode_w60 CS / CG margin (mV)
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs
     - 143.5 / 539.5
     - 139.6 / 527.5
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 242.1 / 332.9
     - 233.3 / 323.6
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 164.0 / 438.3
     - 156.5 / 428.3
   * - fast_cold_slow_passives
     - ff, 1.32 V, -40 C, wcs
     - 432.4 / 462.4
     - 427.8 / 450.3

The worst margin at any crossing is 139.6 mV, on the common-source device of cascode_w60 at slow_cold, so the gain cell works at every crossing. The passive corners do not move the operating point, because no DC current flows in the cell's resistors.

The amplifier's sp bench has not been run at the crossings, because the amplifier is not built yet. Its row stays in signoff/pending.
