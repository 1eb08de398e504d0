Spiral model
============

The octagonal TopMetal2 spiral is modelled as a series resistance R and inductance L from LA to LB, with its shunt capacitance to the substrate split in half between the two ends. The Python model is in src/wittaper/inductance.py. The same model for simulation is the subcircuit inductor2 in models/wittaper.lib, which you load with ``.include`` and place with the parameters that the kit's LVS deck reads from the drawn spiral::

    .include models/wittaper.lib
    X1 LA LB VSS inductor2 w=10u s=10u d=300u nr_r=2

The values of w, s, d and nr_r are those of ``spiral.deck_values``, in metres. d is the inner width of the innermost ring across flats. At one turn the deck reads s as the gap between the two ring ends at the leads, and the subcircuit reads it the same way. You can pass ``cp=`` with the total capacitance from extraction. Without it the subcircuit uses the estimate described below. tests/test_inductance.py simulates the eight test spirals of designs/spirals.toml with ngspice and holds the subcircuit's L and R at 1 GHz, with cp = 0, within 2% of the Python model.

Inductance
----------

L is the current-sheet expression for an octagonal spiral from Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999, section on the current-sheet approximation:

.. math::

   L = \frac{\mu_0 n^2 d_{avg} c_1}{2} \left( \ln\frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2 \right),
   \qquad d_{avg} = \frac{d_{out} + d_{in}}{2}, \qquad \rho = \frac{d_{out} - d_{in}}{d_{out} + d_{in}}

with the octagon's coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19. d_in is the drawn inner width across flats and d_out = d_in + 2nw + 2(n - 1)s the outer one. The expression covers the rings only. It has no term for the leads or for the metal thickness.

The second method is the Greenhouse sum over the drawn current path of ``spiral.path``, as in Greenhouse, "Design of planar rectangular microelectronic inductors", IEEE Transactions on Parts, Hybrids, and Packaging, 1974. Each straight segment adds its partial self inductance, from Grover's formula for a straight bar of rectangular section in "Inductance Calculations", with the segment's width and its layer's thickness. Each pair of segments adds twice its mutual inductance, signed by the directions of the currents. Parallel pairs use Grover's closed form for parallel filaments, with the geometric mean distance of two side-by-side strips in place of the centre distance where the strips do not overlap. Pairs at 45 or 135 degrees use Grover's closed form for two filaments that meet at a point, applied to the pieces on either side of the point where the two lines cross. Perpendicular pairs add nothing. All filaments lie in one plane, so the height between TopMetal1 and TopMetal2 is left out.

The current-sheet expression is compared with the Greenhouse sum of the path without its two leads, because the expression has no leads. The leads run from the innermost ring to the marking's lower edge, 10 um outside the outer ring. The L leads column below gives the Greenhouse sum with them, for reference.

Resistance
----------

R is the DC resistance of the drawn path, leads included. Each segment adds its sheet resistance times its centre-line length over its width. Each TopVia2 array adds the resistance of one cut divided by its number of cuts. There is one array at each lead and two at each crossover, so a spiral of n turns has 2n arrays in series. The subcircuit computes the same centre-line length in closed form, and tests/test_inductance.py holds its DC resistance to the Python value within one part per million at the eight test spirals.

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

The kit's KLayout cross-section script for EM gives the same 3.0 um and 2.0 um thicknesses.

R does not include the skin effect. With the resistivity that the sheet resistance and thickness imply, 33 nohm m for TopMetal2, the skin depth sqrt(rho / (pi f mu0)) is 0.91 um at 10 GHz and 0.46 um at 40 GHz. If the current flowed in a shell of that depth around the section, R of a 3 um thick line would rise by a factor of 1.03 at 2 um width and 1.47 at 10 um width at 10 GHz, and by 1.61 and 2.72 at 40 GHz. Crowding toward the inner turns adds to this and is not estimated. Take R as a lower bound above a few GHz.

Shunt capacitance
-----------------

``inductance.shunt`` splits the total capacitance of the spiral to the substrate in half, one half at LA and one at LB. In the project's extracted netlists that total comes from Magic. ``wittaper pex`` extracts a copy of the spiral body alone, the metal inside its IND marking, with the kit's Magic rules, and writes the two halves as capacitors beside an ``inductor2`` with cp = 0. tests/test_pex.py holds Magic's figure for one spiral within 15% of a hand calculation from the drawn plate areas.

Where no extraction is given, ``inductance.capacitance_estimate`` estimates the total from the drawn path. Each segment adds its area times the plate coefficient of its layer to the substrate, from the kit's magic extraction rules, nominal capacitance section, topmetal2->subs and topmetal1->subs entries. The fringe coefficients of those entries are left out, because Magic applies none of them over the marking's PWell block. The subcircuit's default cp is the same estimate, and tests/test_inductance.py holds it to the Python value within one part per million.

.. list-table::
   :header-rows: 1

   * - Layer
     - Plate (aF/um2)
   * - TopMetal2
     - 3.233
   * - TopMetal1
     - 5.649

Agreement of the two methods
----------------------------

signoff/invariants.toml bounds the current-sheet L at 10% from the Greenhouse sum, for one to four turns. The error is the current-sheet L less the Greenhouse sum without leads, over that sum.

The current-sheet L reads high wherever the two were compared, most at narrow lines, at small diameters and at one turn. The expression treats the metal as a thin sheet, while the Greenhouse sum falls as the 3 um TopMetal2 thickness grows against the width. At one turn the drawn ring is also open at the lead gap, which the expression does not see. These spirals draw cleanly and pass the kit's LVS, but the model misses the bound on them:

.. list-table::
   :header-rows: 1

   * - Turns
     - w / s / d (um)
     - L sheet (nH)
     - L sum (nH)
     - Error (%)
   * - 1
     - 2 / 2 / 20
     - 0.0477
     - 0.0330
     - 44.71
   * - 1
     - 10 / 10 / 300
     - 0.8884
     - 0.7984
     - 11.27
   * - 2
     - 2 / 2 / 32.15
     - 0.2753
     - 0.2279
     - 20.76
   * - 3
     - 2 / 2 / 59.38
     - 1.1626
     - 0.9869
     - 17.80
   * - 4
     - 2 / 2 / 59.38
     - 1.9671
     - 1.7276
     - 13.86

The description's spiral range is therefore narrowed to where the two methods agree. Reading a description computes both for every spiral and refuses one whose current-sheet L lies more than the bound from the Greenhouse sum, naming the spiral. The test spirals of designs/spirals.toml sit at the smallest width, and at that width the smallest diameter, that this leaves at each turn count, and at the largest sizes. The table below was made with::

    PYTHONPATH=src .venv/bin/python -m wittaper.inductance designs/spirals.toml

.. list-table::
   :header-rows: 1

   * - Spiral
     - Turns
     - w / s / d (um)
     - L sheet (nH)
     - L sum (nH)
     - Error (%)
     - L leads (nH)
     - R (ohm)
   * - spiral_t1_small
     - 1
     - 9 / 2 / 290
     - 0.8708
     - 0.7917
     - 9.99
     - 0.7992
     - 1.391
   * - spiral_t1_large
     - 1
     - 10 / 2 / 300
     - 0.8884
     - 0.8116
     - 9.46
     - 0.8192
     - 1.257
   * - spiral_t2_small
     - 2
     - 2 / 9 / 86.95
     - 0.7718
     - 0.7022
     - 9.92
     - 0.7299
     - 8.532
   * - spiral_t2_large
     - 2
     - 10 / 10 / 300
     - 2.8647
     - 2.6999
     - 6.10
     - 2.7307
     - 2.737
   * - spiral_t3_small
     - 3
     - 2 / 9 / 147.98
     - 2.9153
     - 2.6552
     - 9.80
     - 2.7431
     - 16.627
   * - spiral_t3_large
     - 3
     - 10 / 10 / 300
     - 5.8838
     - 5.4415
     - 8.13
     - 5.5602
     - 4.293
   * - spiral_t4_small
     - 4
     - 2 / 5.5 / 110
     - 3.6716
     - 3.3382
     - 9.99
     - 3.4283
     - 19.335
   * - spiral_t4_large
     - 4
     - 10 / 10 / 300
     - 9.9515
     - 9.3719
     - 6.18
     - 9.5572
     - 6.077

A coarse sweep of drawable spirals shows where the range ends. It was made with ``PYTHONPATH=src .venv/bin/python -m wittaper.inductance --sweep`` (widths of 2 to 10 um, spacings of 2 to 10 um, diameters from the smallest drawable to 300 um):

.. list-table::
   :header-rows: 1

   * - Turns
     - Within 10%
     - Smallest L within 10%
   * - 1
     - 2 of 163
     - 0.810 nH (w 10, s 3, d 300 um)
   * - 2
     - 80 of 138
     - 0.626 nH (w 8, s 2, d 81.59 um)
   * - 3
     - 55 of 105
     - 2.632 nH (w 8, s 2, d 150 um)
   * - 4
     - 89 of 105
     - 2.942 nH (w 5, s 2, d 98.59 um)

Note that no spiral below about 0.6 nH is left. A line segment of the 160 pH that the plan's feasibility probe used cannot be drawn as a spiral on which this model holds. The amplifier will have to be sized within the narrowed range, or the model will have to change, and that is the amplifier's to settle.

The Greenhouse sum with the leads is also below the current-sheet L in every row, so for any spiral you should expect a little less inductance than the subcircuit gives.

The planted fault tests/faults/turns_exponent.patch changes the turns exponent from 2 to 1.8, which lowers the current-sheet L by 20% at three turns and 24% at four. The unpatched errors at three and four turns are +9.80% and +8.13% (spiral_t3_small and spiral_t3_large) and +9.99% and +6.18% (spiral_t4_small and spiral_t4_large). In a patched copy, ``PYTHONPATH=src .venv/bin/python -m pytest tests/test_inductance.py -k greenhouse`` reports -11.86%, -13.20%, -16.65% and -19.53% at those four spirals, all outside the bound.
