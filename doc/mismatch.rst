LO rejection over mismatch
==========================

The upper switching level's share of the LO leakage cannot be trimmed, so the trimmed LO rejection is set by the matching of the upper-level buffers and quads. ``make mismatch`` runs the trim bench with 30 fixed-seed samples (seeds 1 to 30) at ss_cold, the corner with the lowest figures, and scripts/distribution.py summarises the samples before and after trim. Each sample searches its code at 27 C and 1.8 V on the ss process with high R and C and its own mismatch draw, and records at -40 C and 1.71 V.

The run below is ``make mismatch`` on commit 9c520ca (the circuits and layouts of commit e0615de): mixer_core, lo_network and lo_buffer simulated from their extractions, the buffer with its tails in one row of 10 um fingers, bias_mirror and cm_feedback as schematics, the trim bench at 20 ps on KLU, and the record at the corner's own supply and temperature. All 30 samples finished, in 80 minutes for the whole run with eight runs side by side, sharing the machine with ``make crossings`` for its first 72 minutes. The run's exit status is 0: every row with a binding limit was met over the 30 samples, and the two stretch rows lor_trimmed_500m_stretch and lor_trimmed_1g_stretch were missed at two and four seeds. The transistor search and the model chose codes one apart at most on every seed (code_step 0 on 18 seeds and 1 on 12).

Distribution
------------

Every figure is the worse of I and Q, printed by scripts/distribution.py from the run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Lowest
     - Mean
     - Sigma
     - Worst seeds
     - Below 26 dB
     - Below 35 dB
   * - LO 500 MHz, code 8
     - 33.1 dB
     - 39.1 dB
     - 3.24 dB
     - 4 (33.1), 22 (33.3), 21 (34.2)
     - none
     - 4, 21, 22
   * - LO 500 MHz, trimmed
     - 32.8 dB
     - 41.5 dB
     - 4.22 dB
     - 4 (32.8), 21 (34.0), 20 (35.3)
     - none
     - 4, 21
   * - LO 1 GHz, code 8
     - 30.5 dB
     - 36.4 dB
     - 4.16 dB
     - 4 (30.5), 22 (31.0), 13 (32.2)
     - none
     - 2, 4, 5, 6, 7, 12, 13, 15, 20, 21, 22, 25, 29
   * - LO 1 GHz, trimmed
     - 30.9 dB
     - 40.1 dB
     - 5.40 dB
     - 4 (30.9), 25 (32.8), 21 (33.4)
     - none
     - 4, 20, 21, 25

No sample falls below the 26 dB limit before or after trim. After trim, seeds 4 and 21 lie below the 35 dB stretch figure at both LO frequencies and seeds 20 and 25 at 1 GHz. On those seeds the trim gains at most 0.4 dB, and on seed 4 at 500 MHz and seed 21 it loses up to 0.3 dB, because the code is chosen for the worse of the two LO frequencies and the upper level's residual, which lies 90 degrees from the lower level's term, is out of the trim's reach. The drawn LO path lowers the distribution by about 2 dB against the run with the LO path as schematics (commit 8f14ec7, below): its mean untrimmed figure at 1 GHz is 36.4 dB against 38.8 dB, and the mismatch-off residual of the drawn path at tt is 48.8 dB (Trim bench resolution, Drawn LO path). Over the samples the buffers' duty-cycle errors at code 8, read at the search's 27 C and 1.8 V, had sigmas of 0.17 to 0.19% at 500 MHz and 0.19 to 0.25% at 1 GHz over the four phases; the chosen codes ran from 6 to 10 on I and from 6 to 11 on Q.

Samples
-------

The figures of each sample, labelled by reading each sample's command log (build/signoff/mixer.sim.trim/spec/trim/ss_cold_sample_N/command.log).

.. csv-table::
   :header: "Seed", "Codes I, Q", "500 MHz, code 8 (dB)", "500 MHz, trimmed (dB)", "1 GHz, code 8 (dB)", "1 GHz, trimmed (dB)", "code_step"

   1, "8, 8", 38.4, 38.4, 41.2, 41.2, 0
   2, "9, 9", 37.4, 39.6, 33.8, 35.7, 0
   3, "8, 8", 43.3, 43.3, 40.5, 40.5, 1
   4, "9, 10", 33.1, 32.8, 30.5, 30.9, 0
   5, "8, 6", 39.8, 43.1, 34.8, 45.6, 0
   6, "6, 9", 40.9, 46.3, 34.8, 40.1, 1
   7, "10, 7", 40.4, 51.4, 34.9, 46.9, 0
   8, "7, 7", 40.7, 40.9, 36.5, 39.3, 0
   9, "9, 9", 36.9, 38.7, 35.4, 38.0, 0
   10, "8, 9", 37.6, 40.0, 35.5, 37.2, 1
   11, "8, 8", 45.7, 45.7, 50.5, 50.5, 0
   12, "9, 10", 37.5, 36.9, 33.4, 36.4, 0
   13, "6, 10", 36.6, 41.0, 32.2, 37.6, 0
   14, "8, 8", 42.8, 42.8, 38.6, 38.6, 1
   15, "7, 10", 36.4, 41.6, 34.1, 43.2, 0
   16, "8, 8", 46.0, 46.0, 41.2, 41.2, 1
   17, "7, 8", 42.4, 42.6, 40.5, 44.3, 0
   18, "7, 6", 40.0, 47.4, 35.8, 47.4, 0
   19, "9, 9", 38.9, 43.3, 38.2, 47.3, 1
   20, "8, 9", 35.4, 35.3, 32.6, 33.6, 0
   21, "8, 9", 34.2, 34.0, 33.6, 33.4, 1
   22, "8, 11", 33.3, 41.4, 31.0, 42.7, 0
   23, "8, 9", 41.1, 41.7, 35.8, 35.9, 1
   24, "7, 8", 38.8, 38.8, 39.0, 40.5, 0
   25, "9, 7", 35.7, 35.8, 32.8, 32.8, 1
   26, "8, 9", 41.4, 46.2, 43.5, 53.8, 0
   27, "10, 8", 38.7, 46.9, 35.4, 38.2, 0
   28, "9, 9", 40.1, 42.3, 35.2, 36.4, 1
   29, "6, 8", 38.1, 39.4, 34.1, 37.1, 1
   30, "8, 9", 41.3, 41.4, 37.8, 38.1, 1

LO path as schematics
---------------------

The run in this section is ``make mismatch`` on commit 8f14ec7: the symmetric layout of the core (the layout of commit 7b4b789, whose bottom port tracks were later lengthened by 0.84 um to the cell's edge with the resolution figures unchanged within 0.01 dB), extracted, the other blocks as schematics, and the trim record at each corner's own supply and temperature. All 30 samples finished, in 53.8 minutes for the whole run with eight runs side by side and four to five other simulations sharing the machine. The run's exit status is 1, because two rows were missed over the 30 samples: lor_trimmed_1g_stretch at seed 2 (34.7 dB against the 35 dB stretch figure) and trim_code_agreement at seeds 4 and 12 (2 codes). That run still took the trim weights from the slope of the buffers' second stage; the weights at the buffer outputs that replaced them (commit 182587f and after) were not run over these 30 samples, so its code_step column is a record of the earlier weights only. Every LO rejection row with a binding limit was met.

Distribution with the LO path as schematics
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure is the worse of I and Q.

.. list-table::
   :header-rows: 1

   * - Row
     - Lowest
     - Mean
     - Sigma
     - Worst seeds
     - Below 26 dB
     - Below 35 dB
   * - LO 500 MHz, code 8
     - 33.1 dB
     - 41.6 dB
     - 3.74 dB
     - 9 (33.1), 2 (37.8), 16 (37.9)
     - none
     - 9
   * - LO 500 MHz, trimmed
     - 36.5 dB
     - 43.7 dB
     - 4.42 dB
     - 9 (36.5), 16 (37.5), 2 (38.2)
     - none
     - none
   * - LO 1 GHz, code 8
     - 31.6 dB
     - 38.8 dB
     - 4.14 dB
     - 9 (31.6), 13 (32.7), 4 (33.9)
     - none
     - 2, 4, 6, 9, 13
   * - LO 1 GHz, trimmed
     - 34.7 dB
     - 42.3 dB
     - 4.92 dB
     - 2 (34.7), 6 (35.7), 9 (35.9)
     - none
     - 2

No sample falls below the 26 dB limit before or after trim. After trim, seed 2 lies 0.3 dB below the 35 dB stretch figure at 1 GHz. On the shielded layout the same seed gave 35.6 dB, recorded at 1.8 V and 27 C, and about 34.9 dB at its own 1.71 V and -40 C. The correction of the record to the corner's own supply and temperature therefore costs this seed about 0.7 dB, and the symmetric core moves it by about 0.2 dB. Its trim gains little because the upper level's residual dominates, which lies 90 degrees from the lower level's term and is out of the trim's reach. Over the samples the buffers' duty-cycle errors at code 8, read at the search's 27 C and 1.8 V, had sigmas of 0.14 to 0.21% on the lower level and 0.16 to 0.19% on the upper level.

Samples with the LO path as schematics
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures of each sample, labelled by reading each sample's command log (build/signoff/mixer.sim.trim/spec/trim/ss_cold_sample_N/command.log).

.. csv-table::
   :header: "Seed", "Codes I, Q", "500 MHz, code 8 (dB)", "500 MHz, trimmed (dB)", "1 GHz, code 8 (dB)", "1 GHz, trimmed (dB)", "code_step, earlier weights"

   1, "8, 9", 42.7, 46.5, 45.3, 47.7, 1
   2, "9, 8", 37.8, 38.2, 34.5, 34.7, 1
   3, "7, 7", 51.0, 53.3, 42.9, 50.9, 1
   4, "8, 12", 38.0, 48.7, 33.9, 43.7, 2
   5, "10, 10", 38.7, 40.1, 40.2, 42.5, 1
   6, "9, 10", 38.2, 38.6, 34.1, 35.7, 1
   7, "9, 9", 40.8, 42.8, 38.5, 40.0, 0
   8, "6, 7", 41.3, 41.7, 37.2, 43.7, 1
   9, "4, 9", 33.1, 36.5, 31.6, 35.9, 1
   10, "7, 9", 45.5, 46.8, 43.0, 47.3, 1
   11, "8, 9", 42.1, 42.8, 37.4, 37.6, 0
   12, "8, 11", 39.3, 42.0, 35.2, 38.3, 2
   13, "9, 5", 37.9, 38.8, 32.7, 37.7, 0
   14, "9, 7", 41.6, 44.8, 43.4, 53.5, 0
   15, "9, 7", 42.5, 42.9, 39.2, 42.8, 1
   16, "9, 9", 37.9, 37.5, 36.2, 36.9, 0
   17, "8, 11", 42.0, 50.1, 35.4, 41.5, 1
   18, "8, 8", 43.5, 43.5, 51.2, 51.2, 1
   19, "9, 9", 43.2, 47.9, 39.5, 41.5, 0
   20, "9, 8", 42.8, 42.7, 38.7, 38.8, 0
   21, "8, 7", 44.4, 47.8, 42.8, 42.7, 0
   22, "8, 8", 38.7, 38.7, 36.9, 36.9, 1
   23, "8, 9", 44.2, 48.9, 43.6, 48.6, 0
   24, "9, 7", 42.0, 43.0, 39.2, 43.3, 1
   25, "7, 9", 42.7, 46.8, 40.2, 44.9, 0
   26, "6, 6", 39.3, 40.8, 36.8, 41.7, 1
   27, "8, 7", 39.9, 40.2, 37.5, 37.4, 0
   28, "7, 9", 51.6, 52.7, 40.2, 44.6, 1
   29, "10, 7", 41.1, 42.8, 39.7, 45.3, 1
   30, "8, 6", 43.9, 43.8, 38.2, 41.8, 0

Earlier runs
------------

The run of commit e815928 on the shielded layout of the core recorded each corner at 1.8 V and 27 C, because the draw check at the head of the record deck left them in force. Its distribution and samples follow, beside the run above. Its lowest trimmed figure was 35.6 dB at 1 GHz (seed 2).

Distribution on the shielded layout
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure is the worse of I and Q.

.. list-table::
   :header-rows: 1

   * - Row
     - Lowest
     - Mean
     - Sigma
     - Worst seeds
     - Below 26 dB
     - Below 35 dB
   * - LO 500 MHz, code 8
     - 34.8 dB
     - 41.9 dB
     - 3.88 dB
     - 9 (34.8), 13 (37.2), 2 (38.3)
     - none
     - 9
   * - LO 500 MHz, trimmed
     - 38.1 dB
     - 43.4 dB
     - 3.83 dB
     - 13 (38.1), 16 (38.2), 9 (38.4)
     - none
     - none
   * - LO 1 GHz, code 8
     - 32.4 dB
     - 39.8 dB
     - 4.38 dB
     - 9 (32.4), 13 (33.0), 6 (34.3)
     - none
     - 6, 9, 13
   * - LO 1 GHz, trimmed
     - 35.6 dB
     - 43.0 dB
     - 5.34 dB
     - 2 (35.6), 6 (35.9), 9 (36.3)
     - none
     - none

No sample falls below the 26 dB limit before or after trim, and after trim none falls below the 35 dB stretch figure. Untrimmed, seeds 6, 9 and 13 lie below 35 dB at 1 GHz and seed 9 at 500 MHz. Over the samples the buffers' duty-cycle errors at code 8, read at the search's 27 C and 1.8 V, had sigmas of 0.14 to 0.16% on the lower level and 0.16 to 0.20% on the upper level. The chosen codes ran from 5 to 10 on I and from 4 to 11 on Q.

Where the trim gains little (seeds 2, 16 and 22), the upper level's residual dominates: it lies 90 degrees from the lower level's term and is out of the trim's reach. The code is chosen for the worse of the two LO frequencies, so on a few seeds the other frequency loses a little (seed 3 at 500 MHz, 53.1 to 48.6 dB, while 1 GHz gains from 44.6 to 50.3 dB).

Samples on the shielded layout
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures of each sample, labelled by reading each sample's command log (build/signoff/mixer.sim.trim/spec/trim/ss_cold_sample_N/command.log).

.. csv-table::
   :header: "Seed", "Codes I, Q", "500 MHz, code 8 (dB)", "500 MHz, trimmed (dB)", "1 GHz, code 8 (dB)", "1 GHz, trimmed (dB)"

   1, "9, 9", 42.4, 46.0, 45.7, 47.8
   2, "9, 8", 38.3, 38.6, 35.3, 35.6
   3, "8, 7", 53.1, 48.6, 44.6, 50.3
   4, "8, 11", 39.1, 48.3, 35.8, 42.5
   5, "10, 9", 39.1, 40.0, 40.4, 45.6
   6, "8, 10", 39.3, 39.1, 34.3, 35.9
   7, "9, 9", 42.0, 44.3, 38.3, 39.5
   8, "6, 7", 40.0, 40.1, 39.9, 43.4
   9, "5, 9", 34.8, 38.4, 32.4, 36.3
   10, "8, 9", 44.8, 46.5, 42.6, 45.7
   11, "8, 9", 42.7, 42.4, 38.1, 38.1
   12, "8, 10", 39.6, 41.7, 38.0, 39.7
   13, "9, 4", 37.2, 38.1, 33.0, 36.8
   14, "10, 6", 40.8, 46.0, 40.3, 52.1
   15, "9, 6", 43.1, 43.4, 38.8, 45.7
   16, "9, 9", 38.7, 38.2, 36.9, 36.9
   17, "9, 10", 47.2, 48.2, 38.4, 42.5
   18, "8, 8", 40.8, 40.8, 53.5, 53.5
   19, "9, 9", 42.2, 46.3, 40.5, 42.5
   20, "9, 8", 41.1, 41.0, 38.9, 40.0
   21, "8, 8", 46.6, 46.6, 43.1, 43.1
   22, "8, 8", 38.8, 38.8, 36.7, 36.7
   23, "8, 10", 43.2, 50.4, 40.0, 50.8
   24, "8, 7", 42.2, 42.6, 42.7, 42.8
   25, "7, 9", 42.5, 44.2, 41.0, 43.7
   26, "6, 6", 40.8, 42.9, 37.6, 43.3
   27, "8, 7", 40.3, 40.4, 38.3, 38.7
   28, "8, 9", 51.8, 51.6, 48.6, 54.5
   29, "10, 7", 41.3, 42.5, 39.6, 43.2
   30, "8, 6", 44.7, 44.5, 39.5, 41.4

On the first layout of the core (commit 4bf859d, LO wiring with unequal p and n sides, doc/failures/mixer_core_lo_asymmetry.rst), eight samples of the same run (seeds 9 to 16) finished before it was stopped; their lowest trimmed figure was 33.6 dB (seed 16, LO 1 GHz), and two of the eight (seeds 13 and 16) lay below 35 dB at 1 GHz after trim. On the shielded layout the same seeds gave 36.3 dB and above.
