Design review
=============

The plan was reviewed before design work against the specification and its limits. Each finding below was fixed in the plan before the circuits were written, and each has the test or run that covers it here, or stands in the pending list until it has one.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - LO rejection goes as A/Vos, not pi A/(2 Vos). With 9.8 mV of upper-level offset at A = 125 mV it is 22.1 dB, and the lower trim cannot cancel the upper level's term, which lies 90 degrees away. With sigma(Vos) near 3.5 mV a three-sample run fails about one time in three.
     - Budget with A/Vos. At least 200 mV peak differential at each buffer input, all four buffers sized for sigma(Vos) of at most 1.5 mV. A duty-cycle correction loop on the upper level is the fallback.
     - The trim rows at every corner with three samples. The trim bench prints each buffer's duty-cycle error (duty_lo0_500m_pct and the like). The 30-sample distribution is not run yet and stands in the pending list.
   * - R2
     - high
     - At ss_cold the lower quad's gates cross twice a period with both switches at half current, the gm drain falls by about 0.2 V and the gm pair and tail enter triode.
     - Each switch is budgeted as vdsat plus half the LO swing. PMOS bleed sources carry 60% of the tail, so the load drop falls to about 0.4 V. The quad gate levels come from half-current replicas of the switches.
     - The top bench prints stack_margin_mv, the lowest drain-source voltage of the gm devices and switches over the record less each device's operating-point vdsat, held by the project row stack_margin at every corner. The crossings run is not done yet and stands in the pending list.
   * - R3
     - high
     - The 45-degree section centred at 400 and 1230 MHz errs by 4.1 to 5.1 degrees once RC moves by x1.22 to x1.28 (slow, cold) or x0.76 to x0.81 (fast, hot).
     - The phase network is designed over RC x0.76 to x1.28 and the whole LO path is budgeted per corner.
     - The lo_phase row at every corner on the network and buffers. The crossings run with passives against transistors is not done yet and stands in the pending list.
   * - R4
     - high
     - Model trim terms taken from a separate buffer deck get another mismatch draw, so the model's and the transistors' optimum codes agree within one code only about once in three per channel.
     - The model's terms are probed on the macro's own instances in the same run.
     - Not covered yet. The model is not built, so trim_code_agreement and the deliberate-offset test stand in the pending list.
   * - R5
     - high
     - The trim bench needed 18 to 20 transients and about 270 core-minutes, over CI's limit on two cores, and a 1.3 to 1.8 mV DC shift sits near ngspice's default tolerance.
     - The search uses one transient per code and LO frequency, with the LO-frequency tone offset by 5 MHz, and the definition's segments only at code 8 and the chosen code. The bench runs at reltol 1e-4.
     - make trim-resolution, a run with mismatch off at tt whose LO rejection must lie well above the stretch figure, recorded in doc/trim_resolution.rst. CI's time is recorded in the README.
   * - R6
     - medium
     - 0.75 mA through 733 ohm at R +10% puts the output common mode at 1.11 V at 1.71 V.
     - The bleed cuts the load current to 0.3 mA a side.
     - The top bench prints out_cm_low_v and out_cm_high_v, held by the project rows output_common_mode_low and output_common_mode_high at every corner.
   * - R7
     - medium
     - Gain was budgeted at typical only. At ff_hot the old budget gives about 4.4 dB.
     - Gain is budgeted at every corner, and a V/R replica sets the buffer tails so their swing holds over resistor corners.
     - The gain rows gain_rf_1g and gain_rf_2g at every corner.
