Spiral model
============

The octagonal TopMetal2 spiral is modelled as a series resistance R and inductance L from LA to LB, with its shunt capacitance to the substrate split in half between the two ends. The Python model is in src/wittaper/inductance.py. The same model for simulation is the subcircuit inductor2 in models/wittaper.lib, which you load with ``.include`` and place with the parameters that the kit's LVS deck reads from the drawn spiral::

    .include models/wittaper.lib
    X1 LA LB VSS inductor2 w=10u s=10u d=300u nr_r=2

The values of w, s, d and nr_r are those of ``spiral.deck_values``, in metres. d is the inner width of the innermost ring across flats. At one turn the deck reads s as the gap between the two ring ends at the leads, and the subcircuit reads it the same way. You can pass ``cp=`` with the total capacitance from extraction. Without it the subcircuit uses the estimate described below. tests/test_inductance.py simulates the nine test spirals of designs/spirals.toml with ngspice and holds the subcircuit's L and R at 1 GHz, with cp = 0, within 2% of the Python model.

Inductance
----------

The model's L is the current-sheet L of the rings plus the partial inductance of the two drawn leads. The current-sheet expression is the one of Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999, section on the current-sheet approximation:

.. math::

   L = \frac{\mu_0 n^2 d_{avg} c_1}{2} \left( \ln\frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2 \right),
   \qquad d_{avg} = \frac{d_{out} + d_{in}}{2}, \qquad \rho = \frac{d_{out} - d_{in}}{d_{out} + d_{in}}

with the octagon's coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19. d_in is the drawn inner width across flats and d_out = d_in + 2nw + 2(n - 1)s the outer one. The expression covers the rings only and has no term for the metal thickness.

Every netlist places the spiral as one ``inductor2`` between its LA and LB pins, at the edge of the IND marking, so the leads are part of the device. Each lead is a TopMetal1 bar from the marking's edge, 10 um outside the outer ring, to the centre line of the innermost ring. The model adds Grover's self inductance of each lead as a bar 2 um thick, and twice the mutual inductance of the two leads as antiparallel filaments at the geometric mean distance of two side-by-side strips. The lead-to-ring mutual terms are left out.

The second method is the Greenhouse sum over the whole drawn current path of ``spiral.path``, from LA to LB, as in Greenhouse, "Design of planar rectangular microelectronic inductors", IEEE Transactions on Parts, Hybrids, and Packaging, 1974. Each straight segment adds its partial self inductance, from Grover's formula for a straight bar of rectangular section in "Inductance Calculations", with the segment's width and its layer's thickness. Each pair of segments adds twice its mutual inductance, signed by the directions of the currents. Parallel pairs use Grover's closed form for parallel filaments, with the geometric mean distance of two side-by-side strips where the strips do not overlap. Pairs at 45 or 135 degrees use Grover's closed form for two filaments that meet at a point, applied to the pieces on either side of the point where the two lines cross. Perpendicular pairs add nothing. All filaments lie in one plane, so the height between TopMetal1 and TopMetal2 is left out.

Both sides of the comparison carry the same leads. A lead-free model compared with a sum from pin to pin would pass or fail on the lead length alone, so tests/test_inductance.py repeats the comparison with the marking 20 um outside the outer ring instead of 10 um and requires the same verdict at both. Two hand calculations hold the sum itself: a straight bar against Grover's formula by the geometric mean distance of its section (within 1%), and a 200 by 100 um rectangle against Grover's closed form for a rectangle (within 2%), which a factor of 2 in the mutual terms or a lost thickness would break.

Resistance
----------

R is the DC resistance of the drawn path, leads included. Each segment adds its sheet resistance times its centre-line length over its width. Each TopVia2 array adds the resistance of one cut divided by its number of cuts. There is one array at each lead and two at each crossover, so a spiral of n turns has 2n arrays in series. The subcircuit computes the same centre-line length in closed form, and tests/test_inductance.py holds its DC resistance to the Python value within one part per million at the nine test spirals.

.. list-table::
   :header-rows: 1

   * - Layer
     - Thickness (um)
     - Resistance
     - Source
   * - TopMetal2
     - 3.0
     - 11 mohm/sq
     - Kit's typical-corner interconnect technology description, TopMetal2 conductor, and the kit's magic extraction rules, nominal resist values
   * - TopMetal1
     - 2.0
     - 18 mohm/sq
     - The same two sources, TopMetal1
   * - TopVia2
     -
     - 1.1 ohm per cut
     - The same two sources, TopVia2 via and the nominal contact values

R is the value at 27 C at every corner.

The kit's KLayout cross-section script for EM gives the same 3.0 um and 2.0 um thicknesses.

R does not include the skin effect. With the resistivity that the sheet resistance and thickness imply, 33 nohm m for TopMetal2, the skin depth sqrt(rho / (pi f mu0)) is 0.91 um at 10 GHz and 0.46 um at 40 GHz. If the current flowed in a shell of that depth around the section, R of a 3 um thick line would rise by a factor of 1.03 at 2 um width and 1.47 at 10 um width at 10 GHz, and by 1.61 and 2.72 at 40 GHz. Crowding toward the inner turns adds to this and is not estimated. Take R as a lower bound above a few GHz.

Shunt capacitance
-----------------

``inductance.shunt`` splits the total capacitance of the spiral to the substrate in half, one half at LA and one at LB. In the project's extracted netlists that total comes from Magic. ``wittaper pex`` extracts a copy of the spiral body alone, the metal inside its IND marking, with the kit's Magic rules, and writes the two halves as capacitors beside an ``inductor2`` with cp = 0.

The body copy holds the spiral's metal and the IND marking and nothing else. Under the marking's no-fill layers Magic applies only the plate term of TopMetal2, a quarter to a half of the capacitance of a ring, so those layers and the PWell block are left out of the copy. tests/test_pex.py holds Magic's figure within 15% of a hand calculation of plate and fringe from the drawn areas and edges, on a two-turn spiral (134.9 fF against 131.5 fF) and on one ring 10 um wide (25.3 fF against 25.2 fF, of which the fringe is 17.1 fF).

Where no extraction is given, ``inductance.capacitance_estimate`` estimates the total from the drawn path. Each segment adds its area times the plate coefficient of its layer and both its edges times the fringe coefficient, from the kit's Magic extraction rules, nominal capacitance section, topmetal2->subs and topmetal1->subs entries. The subcircuit's default cp is the same estimate, and tests/test_inductance.py holds it to the Python value within one part per million. On the ring above the estimate is 23.5 fF.

.. list-table::
   :header-rows: 1

   * - Layer
     - Plate (aF/um2)
     - Fringe (aF/um)
   * - TopMetal2
     - 3.233
     - 31.175
   * - TopMetal1
     - 5.649
     - 37.383

Agreement of the two methods
----------------------------

signoff/invariants.toml bounds the model's L at 10% from the Greenhouse sum, for one to four turns. The error is the model's L less the Greenhouse sum from pin to pin, over that sum.

The current-sheet L reads high wherever the two were compared, most at narrow lines, at small diameters and at one turn. The expression treats the metal as a thin sheet, while the Greenhouse sum falls as the 3 um TopMetal2 thickness grows against the width. At one turn the drawn ring is also open at the lead gap, which the expression does not see. These spirals draw cleanly and pass the kit's LVS, but the model misses the bound on them:

.. list-table::
   :header-rows: 1

   * - Turns
     - w / s / d (um)
     - L model (nH)
     - L sum (nH)
     - Error (%)
   * - 1
     - 2 / 2 / 20
     - 0.0542
     - 0.0410
     - 32.21
   * - 1
     - 8 / 2 / 46.54
     - 0.1075
     - 0.0950
     - 13.17
   * - 1
     - 10 / 10 / 300
     - 0.8967
     - 0.8082
     - 10.95
   * - 2
     - 2 / 2 / 32.15
     - 0.2845
     - 0.2405
     - 18.29
   * - 3
     - 2 / 2 / 59.38
     - 1.1810
     - 1.0261
     - 15.10
   * - 4
     - 2 / 2 / 59.38
     - 1.9903
     - 1.7820
     - 11.69

The spiral range is therefore narrowed to where the two methods agree. Every command reads your description with ``reader.read_cells`` or ``reader.read_amplifier``, which compute both methods for every spiral and refuse one outside the bound, naming the spiral's field. The description itself checks only the kit's limits.

You can see where the range ends with a sweep of drawable spirals, ``PYTHONPATH=src .venv/bin/python -m wittaper.inductance --sweep``, which tries widths of 2 to 20 um and spacings of 2 to 10 um, each at its smallest drawable diameter and at 60, 100, 150, 200 and 300 um. The table below was printed by that command, and a second run on commit 9002cb0 printed the same figures in 81 s:

.. list-table::
   :header-rows: 1

   * - Turns
     - Within 10%
     - Smallest L within 10%
   * - 1
     - 52 of 236
     - 0.165 nH (w 15, s 2, d 80.34 um, +8.77%)
   * - 2
     - 139 of 187
     - 0.509 nH (w 6, s 2, d 65.13 um, +9.45%)
   * - 3
     - 99 of 132
     - 1.974 nH (w 6, s 2, d 111.67 um, +9.42%)
   * - 4
     - 127 of 132
     - 2.193 nH (w 3, s 2, d 72.44 um, +9.88%)

The smallest line segment is therefore a one-turn ring of about 165 pH, 15 um wide, and the next step up is a two-turn spiral of about 510 pH. Wide rings agree best with the sum, and the width stops at 20 um, below the 30 um at which the layout rules ask for slits.

The test spirals of designs/spirals.toml sit at the smallest width at which the model holds at each turn count, with the smallest diameter at that width on a 10 um grid, and at the largest width and diameter with the largest spacing that still draws. spiral_t1_least is the smallest agreed ring. The table below was made with ``PYTHONPATH=src .venv/bin/python -m wittaper.inductance designs/spirals.toml`` and, for the second margin, ``--margin 20``:

.. list-table::
   :header-rows: 1

   * - Spiral
     - w / s / d (um)
     - L model (nH)
     - L sum (nH)
     - Error (%)
     - Error at 20 um margin (%)
     - R (ohm)
   * - spiral_t1_small
     - 9 / 2 / 280
     - 0.8418
     - 0.7660
     - 9.89
     - 9.75
     - 1.351
   * - spiral_t1_least
     - 15 / 2 / 80.34
     - 0.1794
     - 0.1650
     - 8.77
     - 7.88
     - 0.305
   * - spiral_t1_large
     - 20 / 10 / 300
     - 0.7843
     - 0.7220
     - 8.64
     - 8.39
     - 0.622
   * - spiral_t2_small
     - 2 / 8 / 79.11
     - 0.7194
     - 0.6558
     - 9.70
     - 9.28
     - 8.183
   * - spiral_t2_large
     - 20 / 10 / 300
     - 2.6453
     - 2.5253
     - 4.75
     - 4.67
     - 1.430
   * - spiral_t3_small
     - 2 / 8 / 135.31
     - 2.7019
     - 2.4875
     - 8.62
     - 8.27
     - 15.783
   * - spiral_t3_large
     - 20 / 2 / 300
     - 5.7193
     - 5.4100
     - 5.72
     - 5.57
     - 2.166
   * - spiral_t4_small
     - 2 / 4 / 84.68
     - 2.8371
     - 2.5868
     - 9.68
     - 9.37
     - 17.045
   * - spiral_t4_large
     - 20 / 2 / 300
     - 9.7909
     - 9.4091
     - 4.06
     - 3.97
     - 3.077

The model's L is above the Greenhouse sum in every row, so for any spiral you should expect up to 10% less inductance than the subcircuit gives.

The planted fault tests/faults/turns_exponent.patch changes the turns exponent from 2 to 1.8, which lowers the current-sheet L by 20% at three turns and 24% at four. At one turn every exponent gives the same L, so the fault shows only on spirals of more turns. Unpatched, the errors at three and four turns are +8.62% and +5.72% (spiral_t3_small and spiral_t3_large) and +9.68% and +4.06% (spiral_t4_small and spiral_t4_large). With the patch applied in a copy, ``PYTHONPATH=src .venv/bin/python -m pytest tests/test_inductance.py -k greenhouse`` reports -12.51%, -14.94%, -16.58% and -20.94% at those four spirals, all outside the bound.
