The planted fault for the model
===============================

The model's rows (iip3_rf_2g, model_gain_agreement, trim_code_agreement) take their terms from the
transistors in the same run, so a planted fault that a model row catches shows that the model follows
the circuit it describes rather than numbers of its own. The fault in the sign-off is
tests/faults/long_target_unit.patch: the lowest unit of cm_feedback's target divider is 52 um long
instead of 42, which raises the target from 0.2 vdd to about 0.236 vdd and the outputs from 0.8 vdd to
near 0.95 vdd, so the loads and switches carry a small share of each transconductor's current.
iip3_rf_2g catches it (the configuration's [[fault]] entry) at tt and ss_cold, where the transistors'
own intercept is also below the specification's -10 dBm, and passes it at ff_hot.

The model bench reads the intercept from a two-tone run of the macro at -20 dBm per tone and refers it
to the model's small-signal vip3 so that the model, run at the same level, reads the same intercept.
The table gives ``signoff sim signoff/mixer.toml model --corner CORNER`` on a copy of commit 182587f
with the fault applied, extracted core (the layout of ``make gds`` on that day) and schematic blocks.
The gain is the single tone at RF 2.0 GHz and -30 dBm on the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3, transistors
     - IIP3, model
     - transistor gain at 2 GHz
     - gain error
     - iip3_rf_2g
   * - tt
     - -11.08 dBm
     - -11.09 dBm
     - 6.13 dB
     - 0.25 dB
     - fails
   * - ss_cold
     - -12.08 dBm
     - -12.08 dBm
     - 7.38 dB
     - 0.37 dB
     - fails
   * - ff_hot
     - -9.37 dBm
     - -9.37 dBm
     - 4.20 dB
     - 0.12 dB
     - passes

Without the fault, ``signoff sim signoff/mixer.toml model --corner tt,ss_cold,ff_hot`` on commit
712602f gave an IIP3 of -1.99, -3.54 and -0.21 dBm, model and transistors within 0.001 dB of each
other, and a gain error of 0.001, 0.013 and 0.019 dB. The bench before that commit used the read
intercept itself as the small-signal one, so the model counted the compression twice. On the same
layout (commit 8661c43 with the fault) it gave -13.22, -15.00 and -10.69 dBm against the transistors'
-11.08, -12.08 and -9.37 dBm, and caught the fault at ff_hot only through that error.

Slips tried with the earlier bench
----------------------------------

The slips below were tried before the bench was repaired. Every figure is from ``signoff sim
signoff/mixer.toml model --corner ss_cold --samples 0`` on a copy of commit 9cc9949 with one slip applied, extracted core and schematic blocks; the two rows marked
fe226ff were run on the tree just before that commit, whose circuits are the same. Without a slip the same run gave an IIP3 of
-3.87 dBm from the model (-3.54 dBm on the transistors) and a gain error of 0.10 dB (commit d99cf97).
The slips had to lie in a schematic block, since the core in this configuration is its extracted layout.
The model's IIP3 in this table counts the compression twice and reads low by about 0.3 dB where the
intercept is near -4 dBm and by about 3 dB for the planted fault. The gain is that of the two-tone run
at 2.005 GHz, and the gain error compares the two at that point and level.

.. list-table::
   :header-rows: 1

   * - slip
     - transistor gain at 2 GHz
     - IIP3, model
     - gain error
     - caught
   * - cm_feedback: lowest target unit 52 um long instead of 42 (the planted fault)
     - 3.0 dB
     - -15.0 dBm
     - 0.96 dB
     - yes, iip3_rf_2g
   * - cm_feedback: lowest target unit 48 um long instead of 42
     - 8.9 dB
     - -10.04 dBm
     - 0.68 dB
     - yes, by 0.04 dB; too near the limit to serve
   * - cm_feedback: target divider one unit short above the tap (0.25 vdd)
     - -137 dB
     - -15.6 dBm
     - 33.8 dB
     - yes, but the outputs sit at vdd and no signal passes, so the figures are noise
   * - cm_feedback: the two lower sense units in series instead of in parallel
     - 6.1 dB
     - -5.97 dBm
     - 0.13 dB
     - no
   * - cm_feedback: one of the two lower sense units left out
     - 9.0 dB
     - -5.61 dBm
     - 0.13 dB
     - no
   * - bias_mirror: vg_hi tapped 3/7 of the way from vg_lo instead of 5/7 (fe226ff)
     - not recorded
     - -3.73 dBm
     - 0.10 dB
     - no
   * - bias_mirror: gm tail mirror at a quarter of its width (fe226ff)
     - 5.6 dB
     - -4.34 dBm
     - 0.07 dB
     - no
   * - bias_mirror: gm replica's tail resistor a tenth as long
     - 10.2 dB
     - -2.67 dBm
     - 0.03 dB
     - no
   * - bias_mirror: switch replica ten times as wide
     - 10.9 dB
     - -3.74 dBm
     - 0.09 dB
     - no
   * - lo_network: I chain's RC-CR resistors ten times as long
     - 11.1 dB
     - -3.80 dBm
     - 0.12 dB
     - no
   * - lo_buffer: output load twice as long
     - 11.3 dB
     - -3.12 dBm
     - 0.09 dB
     - no
   * - lo_buffer: output load four times as long
     - 10.8 dB
     - -3.99 dBm
     - 0.10 dB
     - no
   * - lo_buffer: output tail a tenth as wide
     - -14.5 dB
     - -4.42 dBm
     - 0.34 dB
     - no
   * - lo_buffer: output coupling capacitors a tenth of their area
     - 10.6 dB
     - -4.55 dBm
     - 0.11 dB
     - no

The intercept is set where the signal current meets the switches' current (design review, R8), and
that current is the loads' current, the drop from vdd to the output common mode over 1.2 kohm, which the
common-mode loop holds whatever the tails, the gate levels or the LO drive do. So the intercept barely
moved under the slips in bias_mirror, lo_network and lo_buffer, and of these slips only those that
raise the loop's target, and so starve the switches, moved it by 6 dB or more. The gain error stays
small in this table because the comparison was made on the two-tone run, whose cubic was fitted at the
same point and level. The 48 um slip was caught there by 0.04 dB, less than the compression counted
twice, so the repaired bench can be expected to pass it; it was not run again. The slip two rows down from the planted fault is also caught,
but by a dead circuit, which is no test of the model.
