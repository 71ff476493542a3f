Trim bench resolution
=====================

The trim bench's figures rest on DC shifts of one to two millivolts on outputs near 1.4 V. It runs at reltol 1e-4 with a 10 ps step limit, takes the tone-off level on both sides of the LO-frequency tones so that a slow drift cancels, and searches with the LO-frequency tone offset by a 20 MHz beat. With mismatch off, the LO rejection it reports is the sum of the bench's own error and whatever systematic leakage the circuit has.

``make trim-resolution`` runs the bench at tt with mismatch off twice. The first run uses the schematic of mixer_core (``--schematic``), whose p and n sides are alike by construction, so what it reports is the bench's own floor; this is the resolution that must lie above 60 dB. The second run uses the extracted core, so it adds the drawn core's systematic leakage, a figure of the circuit.

Both runs below are from commit e815928, side by side with the mismatch run, each about 8 minutes on one core.

.. list-table::
   :header-rows: 1

   * - Run
     - LO 500 MHz, I and Q
     - LO 1 GHz, I and Q
     - chosen code, I and Q
   * - schematic core: the bench's floor
     - 69.9 dB, 84.7 dB
     - 73.0 dB, 66.7 dB
     - 8, 8
   * - extracted core: the bench and the drawn core
     - 56.9 dB, 59.4 dB
     - 54.2 dB, 55.2 dB
     - 8, 8

The bench's resolution is 66.7 dB, its worst figure on the schematic core, above the 60 dB it must show. The lower buffers' duty-cycle errors there were 0.003% at 500 MHz and 0.007% at 1 GHz.

The drawn core leaves a systematic residual near 54 dB at 1 GHz, 19 dB above the 35 dB stretch figure, so it moves a trimmed figure near 35 dB by at most about 1 dB. It comes from the remaining differences between the p and n sides of the LO wiring. The first layout (commit 2433ab1) left 43.4 dB here, and doc/failures/mixer_core_lo_asymmetry.rst gives its cause and the fix.
