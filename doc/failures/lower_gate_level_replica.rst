Lower gate level replica out of saturation
==========================================

The quad gate levels come from replicas in bias_mirror. In the first cut one 50 uA PMOS source (xmp4) fed a chain from vg_hi through a resistor to vg_lo, a diode-connected half-current switch replica and a resistor to vss, so the gm drain was held at a fixed resistor drop above vss. An operating point of the macro with the LO at rest (schematic) put xmp4 below its vdsat at most corners: -51 mV at tt, -93 mV at ss_cold and -156 mV at ss, 105 C, 1.71 V with high R (ss_hot_low_vdd), where the chain ran 33 uA instead of 50. The V/R stack's source (xmp5) was 20 mV below vdsat at ss_cold. The review of the first cut (finding C3) measured the gm devices 14 mV below vdsat at each lower-LO crossing at ss_hot_low_vdd.

Cause: vg_hi sits near 1.5 V, which leaves a PMOS source at its top 0.17 to 0.25 V at 1.71 V. The chain current then fell with the supply, and the gm drain level with it. The level also ignored the tail voltage and the gm device's own vdsat, which is highest hot (181 mV at ss_hot_low_vdd).

Fix: the lower level no longer hangs from vg_hi. A follower (xmgf) at about a tenth of the gm device's current density takes vg_gm down by its gate-source voltage, which leaves the replica tail level plus roughly the gm device's overdrive, and tracks the tail voltage, process and temperature. A 1.1 kohm step above that sets the margin, and the half-current switch replica (xmsr), fed by a saturated PMOS unit into vg_lo, stands on top. vg_hi is a resistor divider 5/7 of the way from vg_lo to vdd, so no current source has to work in the last 0.2 V below the supply, and the upper level shares the supply with the output common mode. The PMOS source into vg_lo (xmp4) is mirrored from its own w=24 diode, four times the width of the other units, so it keeps at least 220 mV above vdsat over the three corners and seven crossings. The other PMOS units keep their width, so the gm tails stay at about 0.75 mA.

The top bench (stack_margin_mv, the lowest drain-source voltage of the gm devices and switches over the record less each device's operating-point vdsat) gives these figures with three mismatch samples at each corner (schematic). The output common mode is still set open loop by vdd less the load drop, which is what the samples at ss_hot_low_vdd spread over (1.19 to 1.32 V on the lower channel).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stack margin, three samples
     - Set by, worst sample
   * - tt
     - 127 to 184 mV
     - upper switch
   * - ss_cold
     - 100 to 134 mV
     - lower switch
   * - ff_hot
     - 80 to 182 mV
     - upper switch
   * - ss_hot_low_vdd
     - 1 to 48 mV
     - upper switch, with the output common mode at 1.19 V

Without mismatch the top bench gives 163 mV at tt, 111 mV at ss_cold, 125 mV at ff_hot and 30 mV at ss_hot_low_vdd, and over the other crossings 103 to 228 mV except at ff, 105 C, 1.71 V with high R (ff_hot_low_vdd_high_rc). There the upper switches reach -25 mV, again with the open-loop output common mode at 1.23 V.
