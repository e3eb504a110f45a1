Crossings
=========

The benches are run outside CI at four crossings of the specification's ranges. crossings/kenduo_crossings.toml adds the four corners below to signoff/kenduo.toml, so each bench, post script and row is the one that CI runs. Every whole-circuit figure is from the whole circuit with the extracted mixer core and the other blocks as schematics. The LO chain, start-up and cmfb open-loop figures are from schematics.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - slow_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - high
   * - fast_hot_low_vdd
     - ff
     - 1.62 V
     - 105 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 105 C
     - high


Results
-------

``make crossings`` ran every bench at the four crossings on the circuits of commit b4ae9e6, with 10 fixed-seed samples where a row has any. slow_cold_high_vdd ran through the target with ``-j 4``, and the other three crossings at once, each with the target's command and ``-j 2``. At fast_hot_low_vdd the conversion gain read 5.868 dB, below the specification's 6 dB, because the loads ran in triode with 240 ohm of degeneration (design failures, loads in triode). At the same crossing, the model and agreement benches and the cmfb bench's step stopped on IF levels that had not settled. The other rows held at every crossing, with the worst rejection with mismatch at 27.3 dB (slow_passives_low) and the lowest CMFB phase margin at 50.5 deg (slow_passives_low).

The load degeneration is now 180 ohm (commit e7df895), and the core's wiring has been redrawn for resistance (drawing of bc84044). The table below is of commit fcd4337, which holds both. The conv, test and offset rows come from ``signoff sim crossings/kenduo_crossings.toml conv test offset --corner C --samples 10 -j 1`` and the cmfb, powerup, model, agreement and noise rows from ``signoff sim crossings/kenduo_crossings.toml cmfb powerup model agreement noise --corner C --samples 0 -j 1``, at each crossing, outside CI. The start-up and LO chain benches simulate schematics whose circuits have not changed since e7df895, so their rows are those of e7df895 (the same command for startup and lo_chain with ``--samples 0``). On e7df895, with the drawing of 711bfb1, every figure of the table read the same to within 0.02 dB, 0.4 dB of rejection and 0.01 mV. On b4ae9e6 the worst rejection sample read 35.1, 33.5, 27.3 and 34.2 dB at the four crossings.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold_high_vdd
     - fast_hot_low_vdd
     - slow_passives_low
     - fast_passives_high
   * - conversion gain, nominal (conv)
     - at least 6 dB
     - 8.72 dB
     - 7.80 dB
     - 10.55 dB
     - 7.65 dB
   * - 1.22 GHz rejection, nominal (conv)
     - at least 25 dB
     - 71.9 dB
     - 54.6 dB
     - 77.6 dB
     - 49.3 dB
   * - supply current, nominal (conv)
     - below 11 mA
     - 4.75 mA
     - 6.19 mA
     - 4.23 mA
     - 6.74 mA
   * - 1.22 GHz rejection, worst of 10 samples (conv)
     - at least 25 dB
     - 35.1 dB
     - 33.5 dB
     - 27.3 dB
     - 34.1 dB
   * - IF drift across the conv window, worst of 10 samples
     - at most 0.1 mV
     - 0.0118 mV
     - 0.0233 mV
     - 0.0087 mV
     - 0.0158 mV
   * - IF offset sigma, 10 samples (offset)
     - below 8 mV
     - 7.79 mV
     - 5.83 mV
     - 7.48 mV
     - 7.24 mV
   * - offset window change, worst of 10 samples (offset)
     - at most 0.1 mV
     - 0.0040 mV
     - 0.0099 mV
     - 0.0042 mV
     - 0.0061 mV
   * - test states, fewest in a sample of 10 (test)
     - 4
     - 4
     - 4
     - 4
     - 4
   * - start-up ratios, 100 ns and 1 ms ramps (startup)
     - 0.9 to 1.1
     - 1.000, 1.000
     - 1.000, 1.000
     - 1.000, 1.000
     - 1.000, 1.000
   * - CMFB phase margin (cmfb)
     - at least 45 deg
     - 60.5 deg
     - 77.7 deg
     - 51.5 deg
     - 64.2 deg
   * - IF common mode after power-up against a settled run (powerup)
     - at most 50 mV
     - 14.69 mV
     - 14.78 mV
     - 11.89 mV
     - 20.47 mV
   * - lowest high level of the switch gates (lo_chain)
     - at least 1.5 V
     - 2.034 V
     - 1.654 V
     - 1.668 V
     - 2.009 V
   * - crossing of the complementary I and Q gates (lo_chain)
     - at least 0.75 V
     - 1.051, 1.024 V
     - 0.945, 0.959 V
     - 0.841, 0.925 V
     - 1.091, 1.083 V
   * - IIP3 (model)
     - at least -8 dBm
     - 9.97 dBm
     - 13.07 dBm
     - 10.14 dBm
     - 12.44 dBm
   * - model conversion gain against the transistors (agreement)
     - within 1 dB
     - 0.121 dB
     - 0.142 dB
     - 0.147 dB
     - 0.135 dB
   * - DSB noise figure estimate (noise, stretch)
     - below 15 dB
     - 23.75 dB
     - 25.19 dB
     - 22.82 dB
     - 26.34 dB

Every row holds at every crossing, except the stretch noise row, which misses at all four. The worst rejection sample, 27.3 dB at slow_passives_low, is 2.3 dB above the specification's 25 dB. The conversion gain is lowest at fast_passives_high (7.65 dB) and fast_hot_low_vdd (7.81 dB). The common-mode step overshoots most at slow_passives_low (20.0 %), where the tap resistance is highest, and the phase margin there (51.5 deg) is the lowest of the four.

IF offset
---------

A sigma read from 10 samples spreads by about 22 %, so the 10-sample rows above show only that nothing breaks. The offset was run with 120 samples at tt, slow and fast and at slow_cold_high_vdd, the crossing with the largest 10-sample figure in the run of b4ae9e6 (7.84 mV). On the circuits of commit e7df895 the sigma is 5.779, 5.819 and 5.429 mV at tt, slow and fast, and 5.914 mV at slow_cold_high_vdd, against the 6.4 mV that keeps any 30 seeds under 8 mV. In blocks of seeds 1 to 30, 31 to 60, 61 to 90 and 91 to 120, slow_cold_high_vdd reads 5.751, 6.663, 4.832 and 5.925 mV. These come from ``make offset-samples`` and from ``make offset-samples OFFSET_CONFIG=crossings/kenduo_crossings.toml OFFSET_CORNERS=slow_cold_high_vdd``, outside CI. With 240 ohm of load degeneration (commit b4ae9e6), the same runs gave 5.593, 5.760, 4.861 and 5.884 mV. With the core's wiring redrawn for resistance (commit fcd4337, the drawing of bc84044) they give 5.779, 5.818, 5.429 and 5.914 mV, and the same blocks of 30 seeds.

Runs of the design review of the landed specification, outside CI with 120 samples at tt, gave 8.29 mV with the extracted core of that time, above the limit. In blocks of 30 seeds they read 7.25, 10.45, 7.83 and 7.66 mV, so that row passed in CI on seeds 1 to 30 only. The RF pairs' threshold mismatch set about three quarters of the variance. The RF devices are now 320 x 0.4 um, the loads 800 um2, and both degenerations 40 um wide (design failures, RF device area and offset window).

Earlier circuits
----------------

The crossings of commit 080ac77 (RF devices 200 x 0.2 um, loads 400 um2 with 120 ohm) gave conversion gains of 8.09 to 10.37 dB. The offset sigma there read 6.36 to 7.30 mV with 30 samples (commit 8a2fa1e), which showed the row passing on its seeds and not a margin. Those runs are kept in the history of this manual.
