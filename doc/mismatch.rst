LO rejection over mismatch
==========================

The upper switching level's share of the LO leakage cannot be trimmed, so the trimmed LO rejection is set by the matching of the upper-level buffers and quads. ``make mismatch`` runs the trim bench with 30 fixed-seed samples at ss_cold, the corner with the lowest figures, and scripts/distribution.py summarises the samples before and after trim.

The whole run has not finished on the present circuits. It was run on commit 4bf859d (extracted core) beside the sign-off and was stopped when the session's time ran out. The eight samples below (seeds 9 to 16) completed, and their figures were labelled by reading each sample's command log. Samples 1 to 8 also completed but their records were overwritten within the same run folder, and samples 17 to 30 did not run to the end.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes I, Q
     - 500 MHz, code 8
     - 500 MHz, trimmed
     - 1 GHz, code 8
     - 1 GHz, trimmed
   * - 9
     - 4, 8
     - 34.4 dB
     - 38.3 dB
     - 33.4 dB
     - 36.6 dB
   * - 10
     - 7, 8
     - 44.0 dB
     - 43.9 dB
     - 41.1 dB
     - 41.1 dB
   * - 11
     - 7, 8
     - 40.4 dB
     - 40.3 dB
     - 35.2 dB
     - 35.0 dB
   * - 12
     - 6, 10
     - 41.5 dB
     - 47.2 dB
     - 42.0 dB
     - 46.5 dB
   * - 13
     - 8, 4
     - 36.1 dB
     - 36.6 dB
     - 31.1 dB
     - 33.9 dB
   * - 14
     - 8, 6
     - 39.2 dB
     - 46.3 dB
     - 37.4 dB
     - 43.6 dB
   * - 15
     - 8, 6
     - 45.4 dB
     - 48.4 dB
     - 38.1 dB
     - 51.0 dB
   * - 16
     - 9, 8
     - 36.3 dB
     - 36.3 dB
     - 33.8 dB
     - 33.6 dB

Every figure is the worse of I and Q. Over these eight samples the trimmed rejection is at least 33.6 dB (seed 16, LO 1 GHz), so none falls below the 26 dB limit, and seeds 9, 11, 13 and 16 fall below the 35 dB stretch figure at 1 GHz. Where the trim gains little (seeds 10, 11 and 16), the upper level's residual dominates, which lies 90 degrees from the lower level's term and is out of the trim's reach. The three-sample sign-off rows at ss_cold gave 41.2 dB at 500 MHz and 37.9 dB at 1 GHz after trim (seed 2).
