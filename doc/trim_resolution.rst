Trim bench resolution
=====================

The trim bench's figures rest on DC shifts of one to two millivolts on outputs near 1.4 V. It runs at reltol 1e-4 with a 10 ps step limit, takes the tone-off level on both sides of the LO-frequency tones so that a slow drift cancels, and searches with the LO-frequency tone offset by a 20 MHz beat. With mismatch off, the LO rejection it reports is the sum of the bench's own error and whatever systematic leakage the circuit has.

``make trim-resolution`` runs the bench at tt with mismatch off. On the circuits of commit 13c7b4d (schematic core, three-stage buffers) it gave 67.7 and 80.6 dB at 500 MHz and 70.9 and 65.7 dB at 1 GHz for I and Q, code 8 on both channels, in 2.9 minutes on one core.

On the present circuits (commit 4bf859d, extracted core, four-stage buffers) the same bench, run through a tt configuration of its own beside other work (build/resolution.toml), gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - LO 500 MHz
     - LO 1 GHz
   * - LO rejection at code 8, I and Q
     - 47.1 dB, 47.1 dB
     - 42.3 dB, 42.2 dB
   * - LO rejection trimmed, I and Q
     - 48.5 dB, 48.8 dB
     - 43.4 dB, 43.8 dB
   * - chosen code, I and Q
     - 7
     - 7

The duty-cycle errors of the buffers were 0.013% at 500 MHz and 0.028% at 1 GHz on the lower level, twice the upper level's, with I and Q alike. A residual near 43 dB that is equal on both channels and moves with the trim points to a systematic error of the circuit (the drawn core's output and gate nets differ by a few femtofarads between p and n) rather than to the bench, but the two have not been separated yet. Until they are, the bench's resolution is known only to be above 43 dB, short of the 60 dB it must show, and this stands in the pending list.
