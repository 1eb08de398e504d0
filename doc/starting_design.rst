Starting design
===============

The starting design is the amplifier that was sized by hand, from the feasibility probe of the plan, before the search existed. It is kept in designs/start.toml. It gave the netlists, the sp bench and signoff a real block to work on until the search's accepted design replaced it in designs/dist_amp.toml. You will still meet it in two places. ``wittaper size designs/spec.toml`` names it as its template and takes from it every part that the search does not vary, and the tests of the amplifier netlist, the search and the model's agreement read it.

Sizing
------

The probe of the plan met the gain row at tt with five cells of 50 um and 10 um fingers, and found that every binding row closes at slow_hot with about 17% more width. The starting design therefore has five identical unit cells of 60 um, in six fingers of 10 um, which have the best gain for their current of the finger widths tried.

Each line segment is the smallest spiral on which the spiral model holds, a one-turn ring 15 um wide and 80.34 um across (about 180 pH with its leads, see Spiral model, section Agreement of the two methods), so a line section between two cells is about 0.36 nH with its joints. A cell adds roughly 100 fF of gate and 110 fF of drain capacitance, and the rings about 40 fF each, which puts both lines near 50 ohm and their cut-off near 40 GHz.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - Value
   * - unit cells
     - 5, each a cascode of 60 um (common source) and 120 um (common gate), 10 um fingers
   * - coupling and bypass MIM
     - 26 x 26 um, about 1 pF each
   * - bias resistor
     - rhigh 0.5 x 6 um, about 20 kohm
   * - common-gate damper
     - rppd 10 x 0.5 um, about 20 ohm
   * - segments
     - one-turn ring, w 15 um, d 80.34 um, all four in every cell
   * - terminations
     - rppd 4 x 0.5 um, about 50 ohm, gate to VSS and drain to VDD
   * - bias cell
     - replica of two 10 um fingers on 13 x 100 uA (see Bias cell)
   * - VDD decoupling
     - 12 plates of 75 x 75 um, 8 straight across VDD (67 pF) and 4 behind an rppd of about 3 ohm

Figures on the schematic
------------------------

These figures were printed by ``signoff sim signoff/dist_amp.toml sp --corner CORNER --schematic``, with the venv first on PATH, while designs/dist_amp.toml still held the starting design. They have not been run again since the search replaced it, and the sp bench has changed since then, so take them as the starting design's figures at that time. No ``signoff run`` holds the starting design now.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - gain (dB)
     - 6 or more
     - 8.40
     - 6.44
     - 9.39
   * - bandwidth (GHz)
     - 10 or more
     - 14.43
     - 14.06
     - 14.62
   * - input_match (dB)
     - -10 or less
     - -23.73
     - -22.92
     - -25.09
   * - output_match (dB)
     - -10 or less
     - -24.46
     - -23.16
     - -26.92
   * - dc_power (mW)
     - 30 or less
     - 25.65
     - 21.80
     - 30.04
   * - stability (mu)
     - above 1
     - 4.72
     - 5.00
     - 4.49
   * - gain_ripple (dB), stretch
     - 1 or less
     - 2.58
     - 2.98
     - 2.20
   * - group_delay_spread (ps), stretch
     - 10 or less
     - 99.6
     - 92.2
     - 124.3

Over the 30 mismatch samples at tt, S21 at 5 GHz runs from 8.095 dB to 8.655 dB.

Every binding row holds but dc_power at fast_cold, which misses by 0.04 mW. The bias cell's mirrors run the cells 6.5% above their share at fast_cold, and the gain at slow_hot leaves only 0.44 dB, so the two rows bind together as the plan foresaw. Narrower fingers save power but lose more gain: 7.5 um fingers gave 5.99 dB at slow_hot and 27.4 mW at fast_cold, and 5 um fingers at 65 um gave 6.06 dB and 29.1 mW. The stretch rows of ripple and group delay are far from met, because S21 falls by about 2.5 dB from 0.1 GHz to 10 GHz without line shaping.
