Trim bench resolution
=====================

The LO rejection that the trim bench can resolve is set by the DC accuracy of the transient, because a 26 dB figure rests on DC shifts of 1 to 2 mV on outputs near 1.4 V. The bench runs at reltol 1e-4 with a 10 ps step limit, and takes the tone-off level on both sides of the LO-frequency tones so that a slow drift of the outputs cancels.

With mismatch off, the only DC shift left is the bench's own error. ``make trim-resolution`` runs the trim bench at tt with mismatch off (``signoff sim signoff/mixer.toml trim --corner tt --samples 0``). It was run on the circuits of commit d54f4df, as schematics, and gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - LO 500 MHz
     - LO 1 GHz
   * - LO rejection, I channel
     - 69.2 dB
     - 72.3 dB
   * - LO rejection, Q channel
     - 79.8 dB
     - 66.5 dB
   * - chosen code, I and Q
     - 8
     - 8

The worse figure, 66.5 dB, lies more than 30 dB above the 35 dB stretch figure, so the bench resolves the trimmed rows with margin. The run took 4.2 minutes on one core.
