Ring oscillator
===============

The ring oscillator is the second proof of the per-width device parameters. It is a ring of four differential delay stages. Each stage is non-inverting, and the first stage takes the last stage's outputs crossed over, which supplies the one inversion that the ring needs. Each stage has two differential pairs of sg13_lv_nmos that share one pair of rppd loads to VDD. The direct pair is driven by the previous stage. The delayed pair is driven through an rppd in series with each of its gates, so its input lags by the pole of that resistor and the gate's capacitance. A steering pair, driven by the control voltage, divides the stage's tail current between the two pairs, so the control voltage moves the stage's delay between that of the direct path and that of the delayed path. This is the effective-length tuning of the distributed oscillator in "Distributed integrated circuits" (section "Other distributed circuits"), where the current ratio of two transistors chooses between a long and a short path on the line.

The tail is two sg13_lv_nmos halves mirrored from a diode at IBIAS, one under each steering device, with an rppd between the two steering sources. The resistor carries only the difference of the two currents, so it costs no headroom at balance and spreads the steering over a wider control voltage. The cell holds no ideal element. You write its netlist to build/netlists/ring_vco.spice with ``python -m wittaper.oscillator generate designs/ring_vco.toml``, which ``make views`` runs, and a copy is committed as netlists/ring_vco.spice. The oscillator is schematic only in this release.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Purpose
   * - VCTRLP, VCTRLN
     - differential control voltage about a common mode of 0.75 V; VCTRLP steers current into the direct pair and raises the frequency
   * - IBIAS
     - 100 uA reference current in, into a diode of 32 um by 0.5 um
   * - VDD
     - supply of the loads
   * - VSS
     - ground and bulk of every device
   * - OUTP, OUTN
     - outputs of the last stage

.. list-table:: Devices of one stage (designs/ring_vco.toml, fingers of 2 um)
   :header-rows: 1

   * - Device
     - Size
   * - direct pair, delayed pair
     - 12 um by 0.13 um, 6 fingers each
   * - steering pair
     - 16 um by 0.13 um, 8 fingers each
   * - tail halves
     - 32 um by 0.5 um, 16 fingers each, so the stage takes twice IBIAS
   * - loads
     - rppd 1 um by 7.4 um, 1971 ohm at tt
   * - delay elements
     - rppd 1 um by 3.5 um, 969 ohm at tt
   * - steering degeneration
     - rppd 1 um by 4 um

Each finger count is even, because the kit's model shares the drain of each finger pair and only then does a device scale exactly with its width. The description file maps one to one onto the frozen dataclasses of ``wittaper.vco``. When you read it, every size is checked against the kit's limits, and an error names the offending field.

Operation
---------

The control voltage runs from -0.3 V to +0.1 V (VCTRLP - VCTRLN), and the tuning bench uses nine evenly spaced points of that range. At -0.3 V nearly all of the tail current flows in the delayed pair and the ring runs at about 1.26 GHz at tt. At +0.1 V the direct pair carries about 70% of it and the ring runs at about 1.60 GHz. Beyond +0.1 V the frequency flattens, because the delayed pair's share of the output step then arrives after the output has crossed zero, so the range stops there. The ring draws 0.81 to 0.83 mA from VDD at the three corners, and its outputs swing about 0.55 V peak to peak differentially at tt.

Frequency prediction
--------------------

You get the predicted frequency at each control point and corner from ``python -m wittaper.oscillator predict designs/ring_vco.toml``. It finds the ring's balanced DC operating point with ngspice, one ring for each control point, and then measures a plain sg13_lv_nmos at three widths (2, 4 and 6 fingers) held at the terminal voltages of each pair. The gate and then the drain are driven at 100 MHz, where the device is quasi-static, and gm, gds, Cgg, Cgd, the forward capacitance Cdg and the drain capacitance Cdd are read from the admittances. Each value is fitted per unit width as a constant plus a slope and evaluated at the pair's width, so overlap, fringe and junction capacitances are all included. The rppd values come from the kit's model at the corner's temperature (``wittaper.passives``), together with each resistor's own capacitance to substrate. The results are cached in build/oscillator by kit version, corner and description.

The ring settles where every stage lags the one before by pi/N (45 degrees for N = 4), and every stage output then has the same amplitude. The delay of each path is therefore its phase lag at the oscillation frequency divided by the angular frequency, rather than a step-response delay such as 0.69 R C, which holds only for stages that switch fully. These stages have a small-signal gain of about 1.6 and swing only part of their current, so their waveform is close to a sinusoid. With s = j w and L = exp(-j pi/N)::

   H_e   = (1/R_e - s L C_gd,l) / (1/R_e + s (C_e/2 + C_gg,l))
   Y     = 1/R_L + s C_L/2 + g_ds,d + g_ds,l + s (C_dd,d + C_dd,l) + s (C_gg,d + L C_gd,d)
           + (1 - H_e)/R_e + s C_e/2
   A_d   = (g_m,d - s C_dg,d) / Y
   A_l   = (g_m,l - s C_dg,l) H_e / Y
   t_direct  = -arg(A_d) / w
   t_delayed = -arg(A_l) / w
   x     = |A_l| / (|A_d| + |A_l|)
   t_d   = (1 - x) t_direct + x t_delayed
   f     = 1 / (2 N t_d)

The direct path is the single pole of the output node: the load, both pairs' drains, the next stage's direct gate with its gate-drain capacitance (the Miller term, L C_gd, since that gate's drain swings the next stage's output) and the next stage's delay element. The delayed path adds the pole of its delay element (R_e with the delayed gate, whose gate-drain capacitance also sees L times its gate voltage), which makes it a two-pole path. The weight x is each path's share of the stage's transfer at that frequency, so the steered current acts through the two pairs' gm. The last line is solved for the f at which t_d is evaluated. The weighted mean of the two delays is exact when either pair carries all of the current, and in between it stands in for the phase of the summed paths. The predict command prints, beside each prediction, the frequency at which the sum A_d + A_l lags exactly pi/N, and the two differ by at most 0.22% (fast_cold, -0.3 V). A pair that carries little current has its phase stretched by its gate-drain feed-through, which is why t_direct grows at -0.3 V, but its weight is then small. The per-width lines miss the measured capacitances by at most 3.4% (the delayed pair's Cgg and Cdg at 8 um, fast_cold), which the predict command prints as fit.

The prediction is 2 to 7% low at the locked corners, because the pairs limit. A stage that switches a large share of its current lags less than its small-signal phase says. The cold corners, where the pairs switch most sharply, show the largest difference.

Tuning bench
------------

The tune bench of signoff/ring_vco.toml is the command ``python3 benches/tune.py designs/ring_vco.toml``. At the corner that signoff names, it predicts every control point, and then runs an ngspice transient of the signoff netlist for each one with the control voltage and 100 uA into IBIAS from ideal sources. A current pulse of 1.5 fC into OUTP (100 uA for about 15 ps) kicks the ring off its balanced operating point. Each run lasts 16 predicted periods at a largest step of 4 ps, and OUTP - OUTN is written to a file. The frequency is measured from the rising zero crossings. A cycle counts as settled when its period and peak-to-peak swing are within 2% of the last cycle's, and the frequency is the count of settled cycles at the end of the run over their span. The start-up cycles before them are skipped. A run with fewer than two crossings, a last cycle of less than 20 mV, no crossing in its last two periods or fewer than six settled cycles fails, as does a missing or garbled waveform file, and the bench then exits with 1.

The bench prints three figures:

- freq_error_pct, the largest of abs(predicted - transient) / transient over the control points;
- range_pct, the highest minus the lowest transient frequency over the mean of the two;
- linearity_pct, the largest deviation of the transient frequencies from a least-squares line over the control points in the central 80% of the control range (-0.26 V to +0.06 V, seven points), in percent of the highest minus the lowest transient frequency.

You can run the same bench outside signoff, with the netlist generated from the description, by ``python -m wittaper.oscillator tune designs/ring_vco.toml --corner tt``. It takes about 45 s a corner.

Results
-------

These figures were printed by ``PATH=$PWD/.venv/bin:$PATH signoff run signoff/ring_vco.toml -j 2`` (the tune bench's command.log of each corner in build/signoff/ring_vco/spec/tune). The whole run took 102 s.

======== ========== ========== ========== ========== ========== ========== ========== ========== ==========
Control   tt                               slow_hot                         fast_cold
-------- -------------------------------- -------------------------------- --------------------------------
V         predicted  transient  error      predicted  transient  error      predicted  transient  error
          GHz        GHz        %          GHz        GHz        %          GHz        GHz        %
======== ========== ========== ========== ========== ========== ========== ========== ========== ==========
-0.30     1.2368     1.2605     -1.88      1.2089     1.2055     +0.28      1.2682     1.3075     -3.00
-0.25     1.2689     1.2932     -1.88      1.2369     1.2433     -0.52      1.3008     1.3317     -2.31
-0.20     1.3083     1.3444     -2.68      1.2683     1.2867     -1.43      1.3427     1.3876     -3.23
-0.15     1.3490     1.3978     -3.49      1.3008     1.3298     -2.18      1.3851     1.4491     -4.42
-0.10     1.3877     1.4473     -4.12      1.3328     1.3706     -2.75      1.4246     1.5051     -5.35
-0.05     1.4238     1.4929     -4.63      1.3634     1.4084     -3.20      1.4618     1.5561     -6.06
+0.00     1.4574     1.5344     -5.02      1.3920     1.4427     -3.52      1.4979     1.6025     -6.53
+0.05     1.4888     1.5708     -5.22      1.4185     1.4727     -3.68      1.5332     1.6433     -6.70
+0.10     1.5183     1.6003     -5.13      1.4429     1.4969     -3.61      1.5674     1.6759     -6.47
======== ========== ========== ========== ========== ========== ========== ========== ========== ==========

.. list-table:: Figures against the specification
   :header-rows: 1

   * - Corner
     - freq_error_pct (at most 10)
     - range_pct (stretch, at least 20)
     - linearity_pct (stretch, at most 5)
   * - tt
     - 5.22
     - 23.76
     - 2.78
   * - slow_hot
     - 3.68
     - 21.57
     - 2.68
   * - fast_cold
     - 6.70
     - 24.70
     - 2.96

The rows hold the schematic. The oscillator's layout, and so its rows on the extracted netlist, come in the next release.

Corner crossings
----------------

The bench was also run once, outside CI, at the corner crossings of benches/crossings.toml by ``python -m wittaper.oscillator tune designs/ring_vco.toml --corners benches/crossings.toml --corner slow_cold --corner fast_hot_low --corner slow_hot_fast_passives --corner fast_cold_slow_passives``. The ring oscillated at every point. The cold crossings come closest to the prediction's bound, for the reason given above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - freq_error_pct
     - range_pct
     - linearity_pct
   * - slow_cold (ss, wcs, -40 C, 1.08 V)
     - 9.66
     - 24.58
     - 3.15
   * - fast_hot_low (ff, bcs, 125 C, 1.08 V)
     - 1.58
     - 19.77
     - 1.90
   * - slow_hot_fast_passives (ss, bcs, 125 C, 1.08 V)
     - 2.15
     - 20.94
     - 2.47
   * - fast_cold_slow_passives (ff, wcs, -40 C, 1.32 V)
     - 8.83
     - 25.51
     - 2.87

Tests
-----

tests/test_oscillator.py holds the description's limits just inside and just past, the netlist, the per-width fit, the prediction against the single-pole ring tan(pi/N) / (2 pi R C) and against the delay element's own pole, the frequency measurement against sinusoids of known frequency with and without start-up cycles, the figures of a made-up curve worked by hand, and the failures of a flat, decaying or stopping waveform and of garbled or missing waveform files. It checks that the tune bench prints every figure that the ring's specification asks of it, and that the frequency at which the summed paths lag exactly pi/N lies within 1% of the prediction at every control point at tt (at most 0.051%, at -0.3 V, in ``pytest -s tests/test_oscillator.py`` on commit d87e3cc). Against ngspice, it holds the prediction to one transient at tt and 0 V (5.02%), and shows that a ring starved to 1 uA of reference does not oscillate and that its run fails.
