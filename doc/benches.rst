Benches
=======

The sp bench measures the amplifier's S-parameter figures and DC power, and three more benches measure its noise and large-signal figures at 5 GHz. Each is a plain ngspice deck in benches/ with a post script that reads the run folder and prints its figures. The S-parameter measurements are in ``wittaper.figures`` and the others in ``wittaper.rf``. The noise, compression and intercept figures feed stretch rows of signoff/dist_amp.limits.toml, so they are printed at every corner but gate nothing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figure
     - Row
   * - sp
     - .sp from 0.078 GHz to 40 GHz, 32 points an octave
     - sp.s21_db, bw_ghz, s11_max_db, s22_max_db, pdc_mw, mu_min, ripple_db, gd_spread_ps
     - gain, bandwidth, input_match, output_match, dc_power, stability, gain_ripple, group_delay_spread
   * - noise
     - .noise at 5 GHz
     - noise.nf_db
     - noise_figure
   * - p1db
     - transient, one tone at 5 GHz in 13 power steps
     - p1db.op1db_dbm
     - output_p1db
   * - twotone
     - transient, tones at 4.9 and 5.1 GHz
     - twotone.oip3_dbm
     - output_ip3

Surroundings
------------

Every bench places the amplifier in the same surroundings. The sp bench drives both ports with 50 ohm sources. signoff supplies the models, the temperature and {vdd} of each corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Connection
   * - RFIN
     - source of 50 ohm
   * - RFOUT
     - bias tee, 1 mH from {vdd} for the drain line's current and 1 uF to the 50 ohm load
   * - VDD
     - {vdd} through 1 nH and 0.5 ohm of bond wire
   * - IBIAS
     - 100 uA from {vdd} through 1 nH and 0.5 ohm of bond wire
   * - VSS
     - ground

Both transient benches start every run from the DC operating point (no uic), so the choke already carries the drain current and the DC block already holds the supply at the first time step. Only the amplifier's own bias then has to settle. The load voltage is resampled onto a fixed 2.5 ps grid with ``linearize`` and written with ``wrdata``.

S-parameter bench
-----------------

The sp bench sweeps from 78.125 MHz (5 GHz / 2^6) to 40 GHz (5 GHz x 2^3) at 32 points an octave, 289 points in all, so 5 GHz, 10 GHz and 40 GHz are grid points and 0.1 GHz lies between two. A grid of whole points a decade from 0.1 GHz cannot hold both 5 GHz and 40 GHz, because log10(50) and log10(400) are irrational. ``figures.octave_grid(points_per_octave)`` returns the same frequencies in Hz, for code that scores figures on the bench's grid.

ngspice places each point of ``sp oct`` at the previous one times exp(ln 2 / N), so the rounding grows along the sweep. At 32 points an octave it places 5 GHz at 4.99999999999995e9 Hz and 40 GHz at 3.99999999999995e10 Hz, 0.9e-14 and 1.4e-14 low, and no point of the sweep is further than 1.4e-14 from 78.125 MHz x 2^(k / 32). A stop that the rounding overshoots is still kept, as at 33 points an octave (40 GHz 1.4e-14 high). The Touchstone file holds seven digits, so it reads both points as exactly 5 GHz and 40 GHz.

Every figure over a band includes both of the band's ends: S11, S22 and the ripple over 0.1 GHz to 10 GHz, mu and mu-prime over 0.1 GHz to 40 GHz, and the bandwidth within 0.1 GHz to 40 GHz. At an end that is not a grid point the value is linear in log frequency between the two points around it, and so is S21 at 5 GHz on a grid without it. The group delay is the phase step of S21 between neighbouring points, placed at their geometric mean, and at each end of 0.1 GHz to 10 GHz it is linear in log frequency between the means around it, so the sweep must reach below 0.1 GHz.

The post script refuses a sweep with any step across 0.1 GHz to 40 GHz, the steps around both ends included, wider than 1/32 octave. The bench's sp_points of 32 is therefore both the short form that CI runs and the coarsest grid that gives figures. A longer form sets sp_points higher, and ``spbench.run(..., points_per_octave=64)`` does the same outside signoff.

Convergence
~~~~~~~~~~~

Every figure read from the sweep must move by less than 1 ps, 0.05 dB or 0.5% when the points are doubled. The table gives the extracted amplifier at 32 and 64 points an octave and, as a second simulation, a deck of its own at 1000 points a decade over 0.1 to 10 GHz and 0.4 to 40 GHz, whose figures are taken with plain numpy (the group delay from the unwrapped phase, and interpolation only at 5 GHz and at the 3 dB crossing). The figures were printed by ``PYTHONPATH=src .venv/bin/python -m pytest -s tests/test_spbench.py`` on the build of commit 47cb546.

.. list-table:: 32 / 64 points an octave / 1000 points a decade, extracted amplifier
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - bw_ghz (GHz)
     - 15.593 / 15.593 / 15.593
     - 15.222 / 15.222 / 15.222
     - 15.639 / 15.639 / 15.639
   * - s11_max_db (dB)
     - -20.330 / -20.326 / -20.326
     - -21.296 / -21.295 / -21.294
     - -19.154 / -19.154 / -19.153
   * - s22_max_db (dB)
     - -23.316 / -23.302 / -23.302
     - -22.345 / -22.343 / -22.342
     - -24.010 / -24.010 / -24.010
   * - mu_min
     - 1.6766 / 1.6766 / 1.6766
     - 1.7038 / 1.7038 / 1.7038
     - 1.6606 / 1.6606 / 1.6606
   * - ripple_db (dB)
     - 1.2763 / 1.2765 / 1.2765
     - 1.4637 / 1.4638 / 1.4640
     - 1.2592 / 1.2592 / 1.2592
   * - gd_spread_ps (ps)
     - 106.60 / 106.83 / 106.95
     - 84.09 / 84.16 / 84.32
     - 130.84 / 131.08 / 131.31

S21 at 5 GHz is the same to 0.0001 dB on all three grids. The largest move on doubling is the group-delay spread at fast_cold, 0.24 ps. At 31 points an octave, with 5 GHz and 40 GHz no longer on the grid, the same spread moved by 1.03 ps on doubling to 62, so 32 is the coarsest grid that converges (``spbench.run`` at 31 and 62 points an octave on the same build). On the 20 points a decade used before, the spread read 105.1 ps and mu 1.6856 at fast_cold (Post-layout figures, section "Schematic and extracted netlist").

The sweep costs little. One ngspice run of the sp bench on the extracted amplifier takes 0.27 s at 32 points an octave against 0.21 s at 20 points a decade (54 points), the median of five runs at each corner on this machine. The post script takes about 0.2 s on either grid. signoff's spec step, which runs the sp bench at three corners and 30 mismatch samples beside the other benches, took 26 s with either grid (``signoff run signoff/dist_amp.toml --only spec`` on 8 cores).

Noise figure
------------

The noise bench runs ``.noise`` on the load voltage with the 50 ohm source resistor (Rsource) as the only source of input noise. The load is declared ``noisy=0``, because the noise figure counts the source and the amplifier only. The bond-wire resistors are part of the surroundings and count. The bench writes the total output noise, Rsource's share of it and Rsource's temperature to noise.txt, and every device's contribution to noise_contributions.txt.

The figure follows the standard definition, with the source at 290 K::

    F = 1 + (total^2 - source^2) / (source^2 x 290 K / T)

T is the simulated temperature of Rsource, so the added noise is taken at the corner's temperature while the source's own noise is rescaled to 290 K. At tt this puts the figure about 0.1 dB above a plain ratio of total to source noise, and at slow_hot about 1 dB above it (6.35 dB against 5.33 dB).

The post script fails if any contribution is not a finite, non-negative density. The kit's MOS devices and resistors give finite noise at all three corners, in 749 entries for the amplifier. It also fails if the total is below the source's share, which would mean a negative contribution.

Output 1 dB compression
-----------------------

The p1db bench steps the available source power through -30, -20, -12, -10, and then 2 dB steps to +8 dBm. At each step it settles for 1 ns and records 2 ns, which is 10 periods of 5 GHz. The post script takes the fundamental by a single-bin DFT over the whole record and converts it to power in the 50 ohm load. The available input power comes from the source amplitude that was actually applied, and is checked against the listed level.

The small-signal gain is that of the lowest step. The gain is taken as linear in input power between neighbouring steps, and the first fall of 1 dB below the small-signal gain gives the input 1 dB point. op1db_dbm is that input power plus the small-signal gain less 1 dB. If the sweep ends before the gain has fallen by 1 dB, the post script fails and says how far it got. A later recovery of the gain, as a cubic shows past its fold, is ignored.

The 2 dB steps cost at most about 0.12 dB of interpolation error on a cubic. On the amplifier at tt, 1 dB steps from -6 to +2 dBm moved the figure by 0.03 dB.

Output third-order intercept
----------------------------

The twotone bench drives two tones of -20 dBm available each, at 4.9 and 5.1 GHz. Both tones and their third-order products at 4.7 and 5.3 GHz lie on a 0.1 GHz grid, so a record of 10 ns holds a whole number of periods of each. The run settles for 20 ns first. The amplifier's gate bias follows the tones with a time constant of roughly 20 ns, and with only 1 ns of settling its drift raised the floor by about 20 dB.

The post script measures both tones and both products by single-bin DFT and computes the intercept of each side as P_tone + (P_tone - P_product) / 2, with the lower product against the lower tone. oip3_dbm is the mean of the two sides in dB. Two rules hold each side, and a record that breaks either gives no figure:

* the product must lie at least 40 dB below its tone, so that compression of the tones moves the intercept by less than about 0.4 dB;
* the product must lie at least 20 dB above the floor, the power at the tones' midpoint of 5.0 GHz, where no product of low order falls.

Results
-------

These figures were printed by ``signoff sim signoff/dist_amp.toml BENCH --corner CORNER --schematic``, with BENCH and CORNER as in the table, on the schematic built by ``make views``. The run times are wall-clock times of one run.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_db (dB)
     - op1db_dbm (dBm)
     - oip3_dbm (dBm)
     - Small-signal gain (dB)
   * - tt
     - 5.05
     - 6.04
     - 17.91
     - 8.81
   * - slow_hot
     - 6.35
     - 3.51
     - 14.04
     - 6.82
   * - fast_cold
     - 4.21
     - 7.18
     - 20.61
     - 9.82

The noise figure misses its 6 dB row at slow_hot. A run takes about 1 s for noise, 15 to 17 s for p1db and 9 to 11 s for twotone.

Checks
------

tests/test_figures.py holds each S-parameter figure to a hand calculation, at band edges on and off the grid, and the grid check to cases just past its limit. tests/test_spbench.py holds ngspice's octave points to ``figures.octave_grid``, the bench to an amplifier of another name, and the extracted amplifier to the convergence and second-simulation bounds above at every corner. tests/test_benches.py holds each noise and large-signal measurement to a hand calculation, and the bench decks to stand-ins in tests/cases/benches run through ngspice.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Bench
     - By hand
     - Measured
   * - matched 10 dB pad at 290 K
     - noise
     - 10.000 dB
     - 10.000 dB
   * - matched 10 dB pad at 125 C
     - noise
     - 11.257 dB
     - 11.257 dB
   * - cubic, a1 = 2 and a3 = 9.171
     - p1db
     - 0.020 dBm
     - -0.097 dBm
   * - cubic, a1 = 2 and a3 = 9.171
     - twotone
     - 10.656 dBm
     - 10.543 dBm

The cubic's input 1 dB point lies where a3 / a1 x^2 = 0.145 (x the amplitude at RFIN), midway between two steps. Its input intercept amplitude is sqrt(4 a1 / (3 a3)). The pad has no compression or intercept, so both transient benches fail on it with their own messages.
