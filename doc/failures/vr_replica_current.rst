bias_mirror buffer reference off its 1/R value
==============================================

The lo_buffer tails are mirrored from one reference in bias_mirror, which must follow 1/R of the buffers' res_high_po loads so that the LO swing at the quad gates holds over resistor corners. The first cut made it with a V/R replica: two stacked diodes gave two gate-source voltages, a follower (xmf) took one of them off again, and the remaining gate-source voltage stood across a 9.8 kohm resistor. An operating point of the whole macro with the LO at rest gave these currents into each buffer (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Follower drain-source voltage
     - Follower vdsat
   * - tt
     - 46.7 uA
     - 36 mV
     - 256 mV
   * - ss_cold
     - 32.1 uA
     - 11 mV
     - 292 mV
   * - ff_hot
     - 60.2 uA
     - 127 mV
     - 216 mV

The output stage's tail followed, from 452 to 856 uA, and so did the swing at the quad gates.

Cause: the follower sat in deep triode at every corner. Its drain hangs from the PMOS mirror diode, one source-gate voltage below vdd, while its source sits one gate-source voltage above vss and its gate two. Two NMOS gate-source voltages and one PMOS source-gate voltage come to 2.6 to 2.8 V, which does not fit in 1.71 V or even 1.8 V. The current was set by the triode follower, not by the resistor. The earlier account of the 18% shortfall at tt (body effect and the follower's current against the diodes') was wrong, and the change from 12 to 9.8 kohm only fitted the triode current at tt.

Fix: the reference now takes a fixed fraction of vdd and puts it across resistors made of the buffer's own output load units. A divider of 18 and 3 matched res_high_po units gives about 0.3 V. A diode (xmls) fed by a resistor from vdd stands on the divider tap, and a follower (xmvf) of the same current density drops the diode's gate-source voltage again across thirteen units of the buffer's 470 ohm output load, so its source sits at the tap voltage whatever the process and temperature. The follower's drain goes to a wide PMOS diode (w=48), which keeps it above 0.5 V at ss, -40 C and 1.71 V. The current follows vdd over R, so it moves with the supply by +-5% on top of the 1/R that the swing needs.

The operating point of the macro with the LO at rest (a scratch deck, schematic) gives the figures below. The 1/R value is the tt reference scaled by the ratio of one buffer load unit at tt to the same unit at the corner. The margin is the drain-source voltage less the model's vdsat, lowest of the 23 MOSFETs in bias_mirror.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - 1/R value
     - Error
     - Lowest margin in bias_mirror
     - Output stage tail
   * - tt
     - 50.8 uA
     - 50.8 uA
     - +0.0%
     - 312 mV (xmvf)
     - 1072 uA
   * - ss_cold
     - 41.5 uA
     - 45.9 uA
     - -9.6%
     - 157 mV (xmvf)
     - 865 uA
   * - ff_hot
     - 62.5 uA
     - 56.9 uA
     - +9.7%
     - 348 mV (xmn4)
     - 1329 uA
   * - ss_cold_low_rc
     - 54.7 uA
     - 61.0 uA
     - -10.4%
     - 131 mV (xmvf)
     - 1135 uA
   * - ss_hot_low_vdd
     - 41.5 uA
     - 43.0 uA
     - -3.4%
     - 220 mV (xmp4)
     - 872 uA
   * - ff_hot_low_vdd
     - 54.9 uA
     - 56.9 uA
     - -3.5%
     - 315 mV (xmn4)
     - 1160 uA
   * - ff_hot_low_vdd_high_rc
     - 41.8 uA
     - 42.8 uA
     - -2.3%
     - 292 mV (xmp4)
     - 887 uA
   * - ff_cold_low_rc
     - 63.0 uA
     - 60.8 uA
     - +3.7%
     - 297 mV (xmvf)
     - 1341 uA
   * - tt_high_rc
     - 44.9 uA
     - 44.7 uA
     - +0.4%
     - 326 mV (xmvf)
     - 950 uA
   * - tt_low_rc
     - 59.1 uA
     - 59.4 uA
     - -0.5%
     - 292 mV (xmn4)
     - 1243 uA

About half of the error is the supply, 5% at 1.71 and at 1.89 V. The rest runs low when cold and high when hot, by up to 5%.
