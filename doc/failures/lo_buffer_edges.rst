lo_buffer edges at 1 GHz
========================

The first cut's lo_buffer had three stages, and its output stage (2 x 350 uA into 800 ohm) drove the quad gates through 1 pF. It did not limit at 1 GHz: the review of the first cut (finding C4) measured 10 to 90% times of 211 to 266 ps rising and 129 to 147 ps falling at the quad gates, so both switches of a pair conducted for much of each half period. The block bench (benches/lo_buffer_tran.sp, tt, 200 mV peak differential from 150 ohm a side) gave 275 ps rising and 179 ps falling on out_p, each 10 to 90% of the waveform's own swing.

Cause: the output stage only copied the shape of its input. The second stage's output took 375 ps from 10 to 90% (a 1 GHz sine takes 295 ps), and the output pair (w=32, l=0.3 at 350 uA a side) had a linear range close to that swing, so it amplified the slope little. Halving the output load and doubling its tail, as first planned, gave 250 ps rising, and a smaller output pair 225 ps. Twice the second stage's current into half its load moved its edge only from 375 to 315 ps, and would have changed the trim DAC's step.

Fix: a small third stage (w=16, l=0.15, 2 x 250 uA into 1.1 kohm) now stands between the second stage and the output stage, which has the same small pair at 2 x 525 uA into 470 ohm. Stages 1 and 2 and the trim DAC are unchanged. The output load is lower than the 620 ohm first tried because the slowest crossing is high R and hot, where every load is 19% up: a scratch deck of the whole macro at LO 1 GHz, ss, 105 C, 1.71 V and high R gave a slowest rise of 160 ps at 620 ohm and 0.9 mA, 145 ps at 540 ohm and 1.05 mA, and 139 ps at 470 ohm and 1.05 mA. The drive swing falls from 0.56 to 0.49 V differential. The block bench now gives 146 ps rising and 77 ps falling on out_p at tt and draws 2.45 mA; its 200 mV input is smaller than the phase network delivers in the macro, so its edges are slower than the macro's.

The lo_phase bench gives these figures at LO 1 GHz, the slowest of the eight single-ended quad gate waveforms, each 10 to 90% of its own swing (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
     - LO phase error
   * - tt
     - 107 ps
     - 67 ps
     - 2.21 deg
   * - ss_cold
     - 116 ps
     - 72 ps
     - 1.89 deg
   * - ff_hot
     - 100 ps
     - 65 ps
     - 2.64 deg
   * - ss_cold_low_rc
     - 92 ps
     - 60 ps
     - 2.13 deg
   * - ss_hot_low_vdd
     - 138 ps
     - 88 ps
     - 2.14 deg
   * - ff_hot_low_vdd
     - 106 ps
     - 71 ps
     - 2.50 deg
   * - ff_hot_low_vdd_high_rc
     - 133 ps
     - 82 ps
     - 2.30 deg
   * - ff_cold_low_rc
     - 85 ps
     - 52 ps
     - 2.29 deg
   * - tt_high_rc
     - 120 ps
     - 73 ps
     - 2.10 deg
   * - tt_low_rc
     - 95 ps
     - 61 ps
     - 2.42 deg

The swing at the quad gates is 0.435 to 0.532 V peak differential over the same ten corners, and the supply bench gives 13.3 mA for the whole macro at tt with the LO at 1 GHz.

The added stages cost offset. Ten tt_mm seeds of the block bench at 1 GHz give an input-referred offset (pi A times the duty-cycle error, A = 200 mV) of 2.37 mV sigma, against 1.34 mV for the first cut on the same bench and seeds and the 1.5 mV budget. A third-stage pair of twice the width (w=32) gave 2.41 mV on eight seeds, so the pair's own area is not what sets it. This is not resolved yet. The trim bench at tt without mismatch still gives an LSB of 1.02 mV, monotonic over the codes.

The figures above are with the schematic core. With the extracted core the quad gates carry about 27 fF more wiring each, and the first whole run gave 137 ps at tt and 174 ps at the crossing ss, 105 C, 1.71 V, high R. The output stage now runs 2 x 650 uA into 380 ohm, the same swing at a lower resistance, and the lo_phase bench gives 149 ps at that crossing with the extracted core. The macro draws about 1 mA more.
