Per-width extractor
===================

The extractor describes the cascode gain cell by eight small-signal elements per unit width, at each corner of the specification. It simulates the cell of designs/gain_cells.toml, with its coupling capacitor, bias resistor and common-gate network and with rfmode=1, at several common-source widths and finger widths. From each simulation it reads the elements of ``smallsignal.CellParameters``, and it then fits every element with a law in the common-source width W and finger width F. The amplifier model and the search take a cell's elements from these laws.

You run it with::

    PYTHONPATH=src .venv/bin/python -m wittaper extract

The figures on this page come from that command with the kit version ihp-sg13g2-120d6739f0 (see the cache below). It prints each cell's bias point as it is simulated, then for every corner the passive values, the elements of each cell, the per-width model and a table of the model's worst errors against ngspice. ``--corner NAME`` limits the run to one corner, ``--workers`` sets the number of ngspice runs at once (1 to 3, default 3) and ``--points`` the points a decade of the sweep (default 20). The three corners take about 6 s on this machine, so CI runs the same 20 points a decade with 2 workers.

In Python, ``extract.per_width("tt").at(60.0, 5.0)`` gives the CellParameters of a 60 um cell with 5 um fingers at tt, and ``extract.passives("tt")`` gives the corner's passive values. Both read the cache and run the extraction when it is missing. tests/test_extract.py runs ``wittaper extract --workers 2`` before it judges the fit, so CI extracts every corner once.

Results are cached in build/extract. A cell file is named ``cell_KIT_CORNER_KEY.json`` and a passive file ``passives_KIT_CORNER_KEY.json``, where KIT is the kit name with a hash of the model, OSDI and rule files that the benches read, and KEY is a hash of everything else that decides the results: the corner, the widths and finger widths, the cell's passives, the grid and the bias. A file is only read back when its stored key matches, so a change of geometry or kit starts a new extraction. The cache holds the measurements, and the fit is redone from them whenever you load a corner.

Geometries
----------

.. list-table::
   :header-rows: 1

   * - Use
     - W (um)
     - F (um)
   * - fit
     - 30, 60, 90
     - 2.5, 5, 10
   * - held out
     - 45
     - 7.5

The nine fitted cells are every combination of the three widths (ratio 1:2:3) and the three finger widths. The held-out cell has a width and a finger width that no fitted cell has, and it is judged like the others. Every cell has at least three common-source fingers, because the kit's rfmode=1 model card takes another effective gate length below three fingers. ``PerWidth.at`` therefore refuses fewer than three fingers and finger widths outside 2.5 to 10 um. Widths outside 30 to 90 um are extrapolated by the laws.

Bench and bias
--------------

Port 1 (50 ohm) drives G, the coupling capacitor's bottom plate, at 0 V. Port 2 (50 ohm) drives D through an ideal bias tee that holds D at the corner's VDD, and VDD also feeds the common-gate gate. The sweep is the ngspice .sp analysis from 0.1 GHz to 40 GHz at 20 points a decade, with one more point at exactly 40 GHz.

The bias cell is not used yet. VGB comes from a diode-connected one-finger replica of the cell's finger width, fed with the common-source current density that the same cell draws at the typical corner with VGB held at 0.7 V. The replica drives VGB at every corner, and VGB is held at RF ground by an ideal capacitor, because the model takes the bias resistor to ground. Everything about the bias is in ``extract.bias`` and ``extract.ReplicaBias``, so the bias cell can take its place there.

.. list-table:: Bias of the 60 um cell with 5 um fingers (wittaper extract)
   :header-rows: 1

   * - Corner
     - VGB (V)
     - Id (mA)
     - Id / W (uA/um)
   * - tt
     - 0.6918
     - 3.253
     - 54.2
   * - slow_hot
     - 0.7155
     - 3.063
     - 51.1
   * - fast_cold
     - 0.6644
     - 3.448
     - 57.5

The replica sits at VDS = VGS, above the cells' VDS, so the cells draw less than the 57.4 uA/um of the density step: 5.5% less at tt and 11% less at slow_hot.

Passives
--------

``extract.passives(corner)`` measures cap_cmim, rppd and rhigh at the corner's passive libraries and temperature with one ngspice run and caches the result. The capacitor is measured at three plates and fitted with area and perimeter terms. Each resistor kind is measured at two widths and two lengths and fitted as R = sheet L / (W + bias) + 2 head / W. A fit that misses a measured device by more than 0.01% fails.

The kit's cap_cmim model has no bottom plate. Its Metal5 bottom plate is taken from the Metal5-to-substrate area and perimeter coefficients of the kit's Magic extraction rules, in the nominal variant for cap_typ, the high-capacitance variant for cap_wcs and the low-capacitance variant for cap_bcs. The plate overhangs the MIM by 0.6 um on every side, as the kit's cmim PCell draws it.

.. list-table:: Passive values (wittaper extract)
   :header-rows: 1

   * - Corner
     - MIM area (fF/um2)
     - MIM perimeter (aF/um)
     - Metal5 plate (aF/um2, aF/um)
     - rppd sheet (ohm/sq)
     - rhigh sheet (ohm/sq)
   * - tt, 27 C
     - 1.5000
     - 40.00
     - 7.136, 27.527
     - 260.00
     - 1360.0
   * - slow_hot, 125 C
     - 1.6506
     - 40.02
     - 7.782, 30.269
     - 291.86
     - 1351.1
   * - fast_cold, -40 C
     - 1.3497
     - 39.99
     - 6.480, 24.897
     - 231.75
     - 1186.8

The measured width bias is +0.012 um for rppd and -0.08 um for rhigh, twice the model card's xw, because the kit's subcircuit and its r3_cmc card each apply it. A 0.5 um by 6 um rhigh is therefore 19.75 kohm at tt, not the 18.06 kohm that kit.resistance gives.

``PerWidth.gate_network(gain)`` returns the coupling capacitance, its bottom plate and the bias resistance of a gain cell at the model's corner. The cell's simulation has no bottom plate, so the fit used none. Pass the bottom plate to ``smallsignal.two_port`` when you model the drawn cell, and zero when you compare with a schematic netlist.

Fit
---

The measured two-port is converted to Y, the bottom plate, coupling capacitor and bias resistor are taken off port G, and what remains is the two-port from the common-source gate node to D. Cgd is read from its reverse admittance, Rg and Cgs from the gate branch, and Rds and Cds from the output admittance, each averaged over the grid. gm and the internal pole come from a straight-line fit of 1 / abs(gm)^2 against frequency squared, and tau from what the pole leaves of the phase. A two-port built by ``smallsignal.two_port`` gives back its own elements.

Each element is then fitted over the nine cells, by relative error, with the law below.

.. list-table::
   :header-rows: 1

   * - Elements
     - Law
   * - gm, Cgs, Cds, Cgd, 1 / Rds
     - a W + b W / F + c
   * - tau, 1 / pole
     - a + b / F + c W
   * - Rg
     - r0 + r1 W + (ri + rc F + rp F^2) / W, every term zero or above

Rg is thus split, as in "Scalable distributed model for microwave and millimetre-wave monolithic FET-type devices" (section Scalable model development), into a constant part, a part proportional to width and a part inversely proportional to width, which grows with the finger width as F^2 / W for the gate poly and F / W for its contacts. Over the three corners the laws follow the nine cells within 1.4% for Rg, 0.8% for Cgs, 1.0% for Cds, 6.2% for gm, 4.5% for 1 / Rds, 4.6% for Cgd, 25% for 1 / pole and 0.53 ps for tau.

.. list-table:: Per-width model at W = 60 um (wittaper extract)
   :header-rows: 1

   * - Corner
     - F (um)
     - gm (mS/um)
     - Cgs (fF/um)
     - Cds (fF/um)
     - Cgd (aF/um)
     - Rds W (kohm um)
     - tau (ps)
     - fx (GHz)
     - Rg (ohm)
   * - tt
     - 2.5
     - 0.3643
     - 1.735
     - 1.377
     - 53.2
     - 44.2
     - -2.36
     - 15.7
     - 54.6
   * - tt
     - 5
     - 0.4057
     - 1.610
     - 1.330
     - 46.4
     - 46.9
     - -1.82
     - 18.9
     - 54.9
   * - tt
     - 10
     - 0.4263
     - 1.547
     - 1.307
     - 43.0
     - 48.4
     - -1.55
     - 21.0
     - 55.9
   * - slow_hot
     - 2.5
     - 0.3060
     - 1.637
     - 1.359
     - 53.5
     - 45.2
     - -2.50
     - 13.4
     - 57.1
   * - slow_hot
     - 5
     - 0.3311
     - 1.522
     - 1.320
     - 46.5
     - 46.9
     - -1.90
     - 16.0
     - 57.3
   * - slow_hot
     - 10
     - 0.3437
     - 1.465
     - 1.300
     - 42.9
     - 47.7
     - -1.59
     - 17.7
     - 58.1
   * - fast_cold
     - 2.5
     - 0.4093
     - 1.826
     - 1.396
     - 52.9
     - 43.1
     - -2.32
     - 16.5
     - 53.0
   * - fast_cold
     - 5
     - 0.4587
     - 1.692
     - 1.343
     - 46.4
     - 46.6
     - -1.80
     - 20.0
     - 53.3
   * - fast_cold
     - 10
     - 0.4834
     - 1.625
     - 1.317
     - 43.1
     - 48.5
     - -1.53
     - 22.3
     - 54.5

.. list-table:: Rg law, W and F in um (wittaper extract)
   :header-rows: 1

   * - Corner
     - r0 (ohm)
     - r1 (ohm/um)
     - ri (ohm um)
     - rc (ohm)
     - rp (ohm/um)
   * - tt
     - 41.23
     - 0.0100
     - 761.8
     - 0
     - 0.820
   * - slow_hot
     - 42.19
     - 0.0090
     - 857.5
     - 0
     - 0.670
   * - fast_cold
     - 40.63
     - 0.0105
     - 696.6
     - 0
     - 0.958

The constant part is close to the 40 ohm that the kit's model card sets as rgo at rfmode=1. tau comes out negative at every corner, because a single pole that follows the fall of abs(gm) lags the phase of gm by more than the cell does.

Judgement
---------

The fit is judged on K and the maximum available gain as well as on the S-parameters, as "Techniques for Small-Signal Modeling" (section Modeling procedure) recommends. Every cell, the held-out one included, is rebuilt from ``PerWidth.at`` with ``smallsignal.two_port`` and the cell's own gate network, and compared with its ngspice sweep from 0.1 GHz to 40 GHz. The bounds are the [scalable_fit] table of signoff/invariants.toml, and tests/test_extract.py reads them from there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Error
     - Bound
   * - S11, S21, S12, S22
     - difference of the magnitudes in dB
     - 1 dB
   * - K (scikit-rf)
     - difference in percent of the ngspice K, or of 1 where abs(K) < 1, since K crosses zero in the band
     - 10%
   * - MAG (scikit-rf, the maximum stable gain where K <= 1)
     - difference in dB
     - 1 dB

.. list-table:: Worst errors of the per-width model (wittaper extract)
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - S21 (dB)
     - S12 (dB)
     - S22 (dB)
     - K (%)
     - MAG (dB)
   * - tt
     - 0.95, 40 GHz, W 90 F 10
     - 1.78, 40 GHz, W 90 F 2.5
     - 9.64, 40 GHz, W 30 F 5
     - 6.15, 40 GHz, W 90 F 2.5
     - 578, 0.1 GHz, W 30 F 10
     - 12.91, 0.1 GHz, W 30 F 2.5
   * - slow_hot
     - 0.62, 40 GHz, W 90 F 10
     - 2.22, 40 GHz, W 90 F 2.5
     - 9.18, 40 GHz, W 30 F 5
     - 5.94, 40 GHz, W 90 F 2.5
     - 691, 0.1 GHz, W 30 F 10
     - 13.40, 0.1 GHz, W 30 F 2.5
   * - fast_cold
     - 1.15, 40 GHz, W 90 F 10
     - 1.62, 40 GHz, W 90 F 2.5
     - 10.11, 40 GHz, W 30 F 5
     - 6.31, 40 GHz, W 90 F 2.5
     - 613, 0.1 GHz, W 30 F 2.5
     - 13.38, 0.1 GHz, W 30 F 2.5

The held-out cell (W 45 F 7.5) stays within the spread of the fitted cells: at tt its worst errors are 0.19 dB on S11, 0.48 dB on S21, 8.76 dB on S12, 3.40 dB on S22, 367% on K and 11.60 dB on MAG.

The S, K and MAG bounds are missed at every corner, by far on S12, S22, K and MAG. tests/test_extract.py lists the misses as expected failures with these figures. The cause is the cascode itself. Read at single frequencies, the output resistance and the reverse capacitance of one cell move far more across the band than any constant element can follow.

.. list-table:: Output resistance and reverse capacitance read at single frequencies, tt (wittaper extract)
   :header-rows: 1

   * - Cell
     - Rds at 0.1, 10, 40 GHz (ohm)
     - Cgd at 0.1, 10, 40 GHz (fF)
   * - W 30 F 5
     - 29708, 2563, 290
     - 0.68, 0.94, 2.88
   * - W 60 F 5
     - 14841, 949, 114
     - 1.36, 3.16, 8.04
   * - W 90 F 5
     - 9888, 521, 74
     - 2.03, 7.02, 10.78

The averaged Rds is the value read near 12 GHz, so S22 is too lossy at 0.1 GHz and not lossy enough at 40 GHz. K at low frequency is set by the output loss, which the constant Rds overstates fifteen- to twentyfold, and MSG by S12, which follows Cgd. S11 and S21, which these two elements touch less, miss by up to 0.15 dB and 1.22 dB, at 40 GHz on the widest cells.
