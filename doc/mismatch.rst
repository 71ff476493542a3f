LO rejection over mismatch
==========================

The upper switching level's share of the LO leakage cannot be trimmed, so the trimmed LO rejection is set by the matching of the upper-level buffers and quads. ``make mismatch`` runs the trim bench with 30 fixed-seed samples (seeds 1 to 30) at ss_cold, the corner with the lowest figures, and scripts/distribution.py summarises the samples before and after trim. Each sample searches its code at 27 C and 1.8 V on the ss process with high R and C and its own mismatch draw, and records at -40 C and 1.71 V.

The run below is ``make mismatch`` on commit e815928 (extracted core with the shielded LO wiring; the other blocks as schematics), 30 of 30 samples finished, each in 7.0 to 11.3 minutes (from its deck to its log) with seven to nine runs side by side. The run's exit status is 1 only because the row trim_code_agreement has no figure until the model exists; every LO rejection row was met.

Distribution
------------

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

Samples
-------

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

Earlier record
--------------

On the first layout of the core (commit 4bf859d, LO wiring with unequal p and n sides, doc/failures/mixer_core_lo_asymmetry.rst), eight samples of the same run (seeds 9 to 16) finished before it was stopped; their lowest trimmed figure was 33.6 dB (seed 16, LO 1 GHz), and two of the eight (seeds 13 and 16) lay below 35 dB at 1 GHz after trim. The same seeds now give 36.3 dB and above.
