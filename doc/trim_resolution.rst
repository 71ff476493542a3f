Trim bench resolution
=====================

The trim bench's figures rest on DC shifts of one to two millivolts on outputs near 1.4 V. It runs at reltol 3e-4 (1e-4 until commit 1003ee2) with a 20 ps step limit (10 ps before the LO path was drawn), takes the tone-off level on both sides of the LO-frequency tones so that a slow drift cancels, and searches with the LO-frequency tone offset by a 20 MHz beat. With mismatch off, the LO rejection it reports is the sum of the bench's own error and whatever systematic leakage the circuit has.

``make trim-resolution`` runs the bench at tt with mismatch off twice. The first run uses the schematic of mixer_core (``--schematic``), whose p and n sides are alike by construction, so what it reports is the bench's own floor; this is the resolution that must lie above 60 dB. The second run uses the extracted core, so it adds the drawn core's systematic leakage, a figure of the circuit.

The schematic run and the first extracted run below are from commit e815928, side by side with the mismatch run, each about 8 minutes on one core. The second extracted run is the second half of ``make trim-resolution`` (``signoff sim signoff/mixer.toml trim --corner tt --samples 0 --out build/resolution/extracted``) on the symmetric layout of commit 1b10215, 7.6 minutes on one core. The same run on commit 7b4b789, whose bottom port tracks stopped 0.84 um short of the cell's edge, gave the same figures within 0.01 dB. The schematic run was not repeated, because the bench did not change at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - LO 500 MHz, I and Q
     - LO 1 GHz, I and Q
     - chosen code, I and Q
   * - schematic core: the bench's floor (commit e815928)
     - 69.9 dB, 84.7 dB
     - 73.0 dB, 66.7 dB
     - 8, 8
   * - extracted core, shielded layout (commit e815928)
     - 56.9 dB, 59.4 dB
     - 54.2 dB, 55.2 dB
     - 8, 8
   * - extracted core, symmetric layout (commit 1b10215)
     - 60.4 dB, 64.1 dB
     - 58.9 dB, 59.5 dB
     - 8, 8

The bench's resolution is 66.7 dB, its worst figure on the schematic core, above the 60 dB it must show. The lower buffers' duty-cycle errors there were 0.003% at 500 MHz and 0.007% at 1 GHz, and 0.006% to 0.008% at 500 MHz and 0.011% to 0.018% at 1 GHz over the four phases in the run on the symmetric layout.

The symmetric layout leaves a systematic residual of 58.9 dB at 1 GHz, 24 dB above the 35 dB stretch figure, so it moves a trimmed figure near 35 dB by at most about 0.5 dB. It is still 8 dB below the bench's floor. Its extraction has every p/n pair within 2% and every LO coupling into a signal pair within 0.05 fF (p/n capacitance of the extracted mixer_core, Symmetric layout), so what is left is not in those figures. The largest difference that remains is between an LO p net and its own n net on the same signal net, about 0.5 fF on every level. The first layout (commit 2433ab1) left 43.4 dB here and the shielded layout 54.2 dB; Unequal LO wiring in the first mixer_core layout gives their causes and the fixes.

Drawn LO path
-------------

The trim bench now steps at 20 ps in place of 10 ps, which saves a third of its time. The schematic half of ``make trim-resolution`` (``signoff sim signoff/mixer.toml trim --corner tt --samples 0 --schematic``, commit 2dd39c4, every block as its schematic) gives 80.8 and 67.5 dB at 500 MHz and 74.7 and 67.2 dB at 1 GHz (I and Q), code 8 on both, so the bench's floor is 67.2 dB at the coarser step, above the 60 dB it must show. At tt with mismatch off and the symmetric extracted core, the step alone moved the drawn core's residual from 58.9 to 59.2 dB at 1 GHz and from 60.4 to 60.4 dB at 500 MHz (the same command without ``--schematic`` at 10 and 20 ps on commit 76a1da3).

With lo_network and the first drawing of lo_buffer extracted as well (the same command on the tree of commit 96200ba with the buffer's layout key in place), the residual falls to 54.4 dB at 500 MHz and 46.9 dB at 1 GHz, 12 dB above the 35 dB stretch figure at 1 GHz. The four buffers there show duty-cycle errors of 0.05 to 0.06% at 500 MHz and 0.09 to 0.12% at 1 GHz at code 8, all of one sign, ten times the symmetric core's, and a step of 2.0% from code 4 to code 12 at 1 GHz against 1.2%. The first drawing's wiring took the buffers' second stage out of limiting (Less LO at the second stage of the extracted lo_buffer). The extracted half was not run on the second drawing of the buffer (commit 0ffc47d).

``make trim-resolution`` ran whole on commit e0615de, the second drawing with its tails in one row of 10 um fingers, every transient deck on KLU, side by side with ``make crossings`` and ``make mismatch`` at a load near 17 on eight cores. The schematic half (every block as its schematic) gives 72.9 and 82.1 dB at 500 MHz and 75.0 and 66.8 dB at 1 GHz (I and Q), code 8 on both, so the bench's floor is 66.8 dB, above the 60 dB it must show. The extracted half (mixer_core, lo_network and lo_buffer extracted) gives 48.8 and 49.7 dB at 500 MHz and 49.7 and 51.4 dB at 1 GHz, code 8 on both with the model's optimum at 8, so the drawn LO path and core leave a systematic residual of 48.8 dB, 14 dB above the 35 dB stretch figure. The four buffers show duty-cycle errors of -0.043 to -0.050% at 500 MHz and -0.019 to -0.031% at 1 GHz at code 8, all of one sign, and a step from code 4 to code 12 of 1.17% at 500 MHz and 1.62 to 1.70% at 1 GHz; on the first drawing they were 0.05 to 0.06% and 0.09 to 0.12%.


The trim bench now runs at reltol 3e-4 in place of 1e-4, with the same 20 ps step. ``make trim-resolution`` ran whole on commit b9f27bd (the buffer's replica pmos row in 4 um fingers), the two halves one after the other, 13.2 minutes in all. The schematic half gives 70.8 and 84.8 dB at 500 MHz and 71.0 and 66.0 dB at 1 GHz (I and Q), code 8 on both, so the bench's floor is 66.0 dB against 66.8 dB at 1e-4, still above the 60 dB it must show. The extracted half gives 48.8 and 49.7 dB at 500 MHz and 49.8 and 51.3 dB at 1 GHz, code 8 on both with the model's optimum at 8: the drawn LO path and core leave a systematic residual of 48.8 dB, as at 1e-4 on commit e0615de.
