Per-width extractor
===================

The extractor describes the cascode gain cell as two transistors with their own elements, each scaled with its own width and finger width, at every corner of the specification. It simulates the cell of designs/gain_cells.toml with its coupling capacitor, bias resistor and common-gate network, rfmode=1 and the project's bias cell, at several common-source widths and finger widths. Most elements come from the kit's own operating point of each device. The gate resistance, the two gate capacitances and the transconductance delay of each device are fitted to the S-parameters. Every element then follows a law in the common-source width W and finger width F, and the amplifier model and the search take a cell's elements from these laws.

You run it with::

    PYTHONPATH=src .venv/bin/python -m wittaper extract

The figures on this page come from that command with the kit version ihp-sg13g2-120d6739f0 (see the cache below). For every corner it prints each cell's bias point as it is simulated, the passive values, the elements of each cell, the effective lumped elements of each cell at 5 GHz, the output resistance and reverse capacitance across the band, the per-width model and a table of the model's worst errors against ngspice. ``--corner NAME`` limits the run to one corner, ``--workers`` sets the number of ngspice runs at once (1 to 3, default 3) and ``--points`` the points a decade of the sweep (default 20). The three corners took 5.5 s with 2 workers on this machine, and 2.1 s from the cache, so CI runs the same 20 points a decade with 2 workers.

In Python, you get the ``smallsignal.Cascode`` of a 60 um cell with 5 um fingers at tt from ``perwidth.per_width("tt").at(60.0, 5.0)``, and the corner's passive values from ``perwidth.passives("tt")``. Both read the cache and run the extraction when it is missing. tests/test_perwidth.py runs ``wittaper extract --workers 2`` before it judges the fit, so CI extracts every corner once.

Cell model
----------

A constant Rds, Cds and Cgd cannot describe a cascode. Read from the de-embedded two-port of one cell, its output resistance falls about a hundredfold from 0.1 GHz to 40 GHz and its reverse capacitance rises four- to sixfold, because the node between the devices shunts the common-gate device's feedback and the junctions reach ground through the well. ``smallsignal.Cascode`` therefore holds the two devices and the nodes between them:

.. list-table:: Nodes of the cascode
   :header-rows: 1

   * - Node
     - Meaning
   * - gate
     - common-source gate node, behind the coupling capacitor and the bias resistor (port 1)
   * - inner gate of each device
     - behind that device's Rg
   * - middle
     - common-source drain and common-gate source
   * - body of each device
     - the junctions' return, to ground through the well resistance
   * - drain
     - common-gate drain (port 2)

Each device (``smallsignal.Device``) has the same elements. The common-gate device's gate terminal is on RF ground.

.. list-table:: Elements of one device
   :header-rows: 1

   * - Element
     - Between
     - Source
   * - Rg
     - gate terminal and inner gate
     - fitted, started at the kit's rg
   * - Cgs, Cgd
     - inner gate and source, inner gate and drain
     - fitted
   * - gm exp(-j w tau)
     - drain to source, driven by the inner gate to source voltage
     - gm from the kit, tau fitted
   * - gmb, gds
     - drain to source, driven by body to source and drain to source
     - kit
   * - Cjs, Cjd
     - source and drain to the body node
     - kit
   * - Rwell
     - body node to ground
     - kit (lp_rwell divided by the finger count)

The kit's PSP model prints these quantities at the operating point as ``@n.x1.xmcs.nsg13_lv_nmos[gm]`` and so on. Its intrinsic capacitances are not used, because with rfmode=1 they do not scale with the finger count (a 60 um device in 12 fingers reports 6.15 times the Cgg of one 5 um finger). The well resistance matters most. A probe at tt with the well resistance set to 1 mohm, which takes the junctions straight to ground, missed the S-parameters by 1.0 to 2.8 dB and K by 9% to 19% between 28 and 40 GHz, even with each cell fitted on its own.

``Cascode.admittance(omega)`` gives the full bilateral Y matrix from the gate node to the drain, and ``smallsignal.two_port`` adds the gate network for the fit's judgement. The amplifier model is unilateral and uses ``intrinsic(omega)``, which returns the short-circuit input admittance, Vgs over the gate node voltage (Vgs is the voltage on the common-source inner gate), the transconductance Id / Vgs and the output admittance. ``smallsignal.CellParameters``, the older lumped cell, has the same two methods. ``smallsignal.effective(cell, frequency)`` reads Rg, Cgs, Rds, Cds, gm and Cgd of either kind as lumped elements would show them at one frequency.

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
   * - left out of the fit
     - 45
     - 7.5

The nine fitted cells are every combination of the three widths (ratio 1:2:3) and the three finger widths. The tenth cell has a width and a finger width that no fitted cell has, is left out of every fit, and is judged like the others. The cell model's form was chosen with this cell's errors in view, so it was kept out of the fit but not kept unseen. The common-gate device is 2W in twice the fingers. Every cell has at least three common-source fingers, because the kit's rfmode=1 model card takes another effective gate length below three fingers. ``PerWidth.at`` therefore refuses fewer than three fingers and finger widths outside 2.5 to 10 um. If you ask for a width outside 30 to 90 um, the laws extrapolate it.

Bench and bias
--------------

Port 1 (50 ohm) drives G, the coupling capacitor's bottom plate, at 0 V. Port 2 (50 ohm) drives D through an ideal bias tee that holds D at the corner's VDD. VDD is an ideal source, so the common-gate gate is on RF ground and the cell's damper and bypass capacitor carry no signal. The sweep is the ngspice .sp analysis from 0.1 GHz to 40 GHz at 20 points a decade, with one more point at exactly 40 GHz.

Each cell is biased by the project's bias cell, sized by ``bias.size`` for the cell's finger width at the typical corner and written by ``bias.subcircuit``. It takes 100 uA into IBIAS from VDD and drives VGB, and the bench runs its operating point before the sweep, so the cell draws at every corner the current that the bias cell gives it. VGB is held at RF ground by an ideal capacitor in the bench, because the cell model takes the bias resistor to ground. The sizing is cached in build/extract as ``bias_KIT_tt_KEY.json``.

.. list-table:: Bias cells (wittaper extract)
   :header-rows: 1

   * - F (um)
     - Replica fingers
     - Mirror ratio
     - VGB at tt (V)
   * - 2.5
     - 3
     - 4
     - 0.7093
   * - 5
     - 2
     - 6
     - 0.7084
   * - 7.5
     - 2
     - 9
     - 0.6970
   * - 10
     - 2
     - 13
     - 0.7003

.. list-table:: Bias of the 60 um cell with 5 um fingers (wittaper extract)
   :header-rows: 1

   * - Corner
     - VGB (V)
     - Id (mA)
     - Id / W (uA/um)
   * - tt
     - 0.7084
     - 3.645
     - 60.7
   * - slow_hot
     - 0.7348
     - 3.424
     - 57.1
   * - fast_cold
     - 0.6811
     - 3.895
     - 64.9

Passives
--------

``perwidth.passives(corner)`` measures cap_cmim, rppd and rhigh at the corner's passive libraries and temperature with one ngspice run and caches the result. The capacitor is measured at three plates and fitted with area and perimeter terms. Each resistor kind is measured at two widths and two lengths and fitted as R = sheet L / (W + bias) + 2 head / W. A fit that misses a measured device by more than 0.01% fails.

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

The measured width bias is +0.012 um for rppd and -0.08 um for rhigh, twice the model card's xw, because the kit's subcircuit and its r3_cmc card each apply it. A 0.5 um by 6 um rhigh is therefore 19.75 kohm at tt, not the 18.06 kohm that a single width bias would give.

``PerWidth.gate_network(gain)`` returns the coupling capacitance, its bottom plate and the bias resistance of a gain cell at the model's corner. The cell's simulation has no bottom plate, so the fit used none. Pass the bottom plate to ``smallsignal.two_port`` when you model the drawn cell, and zero when you compare with a schematic netlist.

Fit
---

The fit of one cell takes the kit's elements as fixed and adjusts Rg, Cgs, Cgd and tau of both devices by least squares, with the gate network around the cascode as the bench has it. Its goals are the magnitude and phase of all four S-parameters, K and the maximum available gain at every frequency, each scaled to its bound, as "Techniques for Small-Signal Modeling" (section Modeling procedure) recommends. A two-port built by ``smallsignal.two_port`` from a known cascode gives back its own elements.

Each element is then fitted over the nine cells with the law below, by relative error (tau by absolute error). The laws are written in the common-source width and finger width for both devices.

.. list-table::
   :header-rows: 1

   * - Elements
     - Law
   * - Cgs, Cgd
     - a W + b W / F + c
   * - gm, gmb, gds
     - W (a + b / F + c / F^2)
   * - Cjs, Cjd
     - a A + b P + c Wd, with the junction's area A and perimeter P from the kit's subcircuit and the device width Wd
   * - tau, Rwell
     - a + b / F + c W
   * - Rg
     - r0 + r1 W + (ri + rc F + rp F^2) / W, every term zero or above

Rg is thus split, as in "Scalable distributed model for microwave and millimetre-wave monolithic FET-type devices" (section Scalable model development), into a constant part, a part proportional to width and a part inversely proportional to width, which grows with the finger width as F^2 / W for the gate poly and F / W for its contacts. The constant part is close to the 40 ohm that the kit's model card sets as rgo at rfmode=1. The junction law follows the kit's diffusion areas, which differ between odd and even finger counts. Every common-gate device has an even count, so only the sum of its drain's area and width terms is defined.

The drive law has no constant term, because at one finger width the current and the conductances grow exactly with W. Over the three corners the laws follow the nine cells within 0.7% for Rg, 0.9% for Cgs, 1.1% for Cgd, 0.13 ps for tau and 0.11% for the junctions, and they pass through the operating point's gm, gmb, gds and Rwell.

.. list-table:: Per-width model at W = 60 um and F = 5 um, per um of each device's own width (wittaper extract)
   :header-rows: 1

   * - Corner
     - Device
     - gm (mS/um)
     - gmb (mS/um)
     - gds (uS/um)
     - Cgs (fF/um)
     - Cgd (fF/um)
     - Cjs (fF/um)
     - Cjd (fF/um)
     - tau (ps)
     - Rg (ohm)
     - Rwell (ohm)
   * - tt
     - common source
     - 0.4215
     - 0.0519
     - 25.03
     - 0.854
     - 0.463
     - 0.252
     - 0.185
     - 0.313
     - 42.56
     - 400
   * - tt
     - common gate
     - 0.2682
     - 0.0243
     - 15.37
     - 0.779
     - 0.440
     - 0.198
     - 0.162
     - 0.255
     - 41.69
     - 400
   * - slow_hot
     - common source
     - 0.3380
     - 0.0425
     - 30.03
     - 0.818
     - 0.451
     - 0.293
     - 0.215
     - 0.375
     - 42.72
     - 400
   * - slow_hot
     - common gate
     - 0.2273
     - 0.0214
     - 14.94
     - 0.731
     - 0.419
     - 0.229
     - 0.182
     - 0.304
     - 41.56
     - 400
   * - fast_cold
     - common source
     - 0.4785
     - 0.0584
     - 21.83
     - 0.896
     - 0.475
     - 0.224
     - 0.163
     - 0.291
     - 42.50
     - 400
   * - fast_cold
     - common gate
     - 0.2984
     - 0.0262
     - 15.08
     - 0.835
     - 0.463
     - 0.174
     - 0.144
     - 0.247
     - 41.76
     - 400

.. list-table:: Rg laws, W and F in um (wittaper extract)
   :header-rows: 1

   * - Corner
     - Device
     - r0 (ohm)
     - r1 (ohm/um)
     - ri (ohm um)
     - rc (ohm)
     - rp (ohm/um)
   * - tt
     - common source
     - 39.50
     - 0.0029
     - 126.6
     - 0.68
     - 1.716
   * - tt
     - common gate
     - 39.72
     - 0.0084
     - 9.5
     - 15.74
     - 0
   * - slow_hot
     - common source
     - 39.55
     - 0.0031
     - 121.3
     - 4.01
     - 1.511
   * - slow_hot
     - common gate
     - 39.61
     - 0.0078
     - 0
     - 17.78
     - 0
   * - fast_cold
     - common source
     - 39.62
     - 0.0013
     - 123.9
     - 0
     - 1.753
   * - fast_cold
     - common gate
     - 39.83
     - 0.0079
     - 15.8
     - 14.22
     - 0

The names Rg, Cgs, Rds, Cds and gm of the architecture are the effective lumped elements of a whole cell, and they move with frequency. At 5 GHz they read as below for the 60 um cells.

.. list-table:: Effective elements of the 60 um cells at 5 GHz (wittaper extract)
   :header-rows: 1

   * - Corner
     - F (um)
     - Rg (ohm)
     - Cgs (fF)
     - Rds (ohm)
     - Cds (fF)
     - gm (mS)
     - Cgd (fF)
   * - tt
     - 2.5
     - 46.53
     - 106.00
     - 2567
     - 85.46
     - 21.50
     - 2.48
   * - tt
     - 5
     - 45.85
     - 97.36
     - 3322
     - 83.65
     - 23.83
     - 1.88
   * - tt
     - 10
     - 47.59
     - 93.14
     - 4723
     - 82.69
     - 25.61
     - 1.64
   * - slow_hot
     - 5
     - 47.91
     - 92.57
     - 2493
     - 82.89
     - 18.69
     - 1.97
   * - fast_cold
     - 5
     - 44.54
     - 101.99
     - 4343
     - 84.50
     - 27.37
     - 1.81

Judgement
---------

Every cell, the one left out of the fit included, is rebuilt from ``PerWidth.at`` with ``smallsignal.two_port`` and the cell's own gate network, and compared with its ngspice sweep from 0.1 GHz to 40 GHz. K and the maximum available gain of the judgement come from scikit-rf. The bounds are the [scalable_fit] table of signoff/invariants.toml, and tests/test_perwidth.py reads them from there.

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

.. list-table:: Worst errors of the per-width model, over the ten cells (wittaper extract)
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - S21 (dB)
     - S12 (dB)
     - S22 (dB)
     - K (%)
     - MAG (dB)
   * - tt
     - 0.18, 40 GHz, W 90 F 2.5
     - 0.35, 40 GHz, W 45 F 7.5
     - 0.16, 40 GHz, W 90 F 2.5
     - 0.14, 15.8 GHz, W 90 F 2.5
     - 5.18, 15.8 GHz, W 45 F 7.5
     - 0.74, 15.8 GHz, W 45 F 7.5
   * - slow_hot
     - 0.16, 39.8 GHz, W 90 F 2.5
     - 0.30, 40 GHz, W 45 F 7.5
     - 0.16, 40 GHz, W 90 F 2.5
     - 0.13, 39.8 GHz, W 90 F 5
     - 3.95, 12.6 GHz, W 45 F 7.5
     - 0.68, 14.1 GHz, W 30 F 10
   * - fast_cold
     - 0.20, 40 GHz, W 90 F 2.5
     - 0.35, 40 GHz, W 45 F 7.5
     - 0.15, 39.8 GHz, W 90 F 2.5
     - 0.15, 15.8 GHz, W 90 F 2.5
     - 5.30, 15.8 GHz, W 45 F 7.5
     - 0.51, 17.8 GHz, W 45 F 7.5

Every bound holds at every corner and geometry. The cell left out of the fit sets most of the worst figures, mainly through its bias. Its bias cell puts VGB about 7 mV below what the fitted finger widths suggest, because the mirror ratio is a whole number, so the laws give it 2% to 5% more gm and gds than it draws. The MAG errors peak where K crosses 1, where the maximum available gain changes steeply with K.

The model follows the spread of the output resistance and the reverse capacitance over the band:

.. list-table:: Output resistance 1 / Re Y22 and reverse capacitance -Im Y12 / w at the common-source gate node at tt, ngspice and per-width model (wittaper extract)
   :header-rows: 1

   * - Cell
     - Rds at 0.1, 10, 40 GHz (ohm)
     - Cgd at 0.1, 10, 40 GHz (fF)
   * - W 30 F 5
     - 27728 / 27730, 3001 / 3074, 322 / 324
     - 0.67 / 0.67, 0.94 / 0.94, 2.92 / 2.94
   * - W 60 F 5
     - 13856 / 13858, 1166 / 1194, 111 / 113
     - 1.33 / 1.33, 3.17 / 3.17, 8.11 / 8.09
   * - W 90 F 5
     - 9233 / 9235, 637 / 663, 67 / 68
     - 1.99 / 1.99, 7.05 / 7.07, 10.80 / 10.76

Cache
-----

Results are cached in build/extract. A cell file is named ``cell_KIT_CORNER_KEY.json`` and a passive file ``passives_KIT_CORNER_KEY.json``, where KIT is the kit name with a hash of the model, OSDI and rule files that the benches read, and KEY is a hash of everything else that decides the results: the corner, the widths and finger widths, the cell's passives, the bias cells, the printed operating-point quantities, the grid and the file format. A file is only read back when its stored key matches, so a change of geometry, bias or kit starts a new extraction. The cache holds the measurements, and the fit, about a second a corner, is redone from them whenever you load a corner.
