Noise, compression and intercept benches
========================================

Three benches measure the amplifier's large-signal and noise figures at 5 GHz. Each is a plain ngspice deck in benches/ with a post script that reads the run folder and prints one figure. The measurements themselves are in ``wittaper.rf``. The figures feed the stretch rows of signoff/dist_amp.limits.toml, so they are printed at every corner but gate nothing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figure
     - Row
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

Every bench places the amplifier in the same surroundings as the sp bench. signoff supplies the models, the temperature and {vdd} of each corner.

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

tests/test_benches.py holds each measurement to a hand calculation, and the bench decks to stand-ins in tests/cases/benches run through ngspice.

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
