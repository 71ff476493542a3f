Crossings of the ranges
=======================

The sign-off corners hold process, supply, temperature and passives together. The crossings set them against each other, where a block can fail that works at every sign-off corner. ``make crossings`` runs each block's shortest bench once, without mismatch, at the seven crossings of crossings/crossings.toml, and the trim bench with two samples at ss, 105 C, 1.71 V, high R and C. Each crossing has a configuration of its own (scripts/crossing_config.py), so the runs go side by side.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ss_hot_low_vdd
     - ss
     - 1.71 V
     - 105 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ff_hot_low_vdd_high_rc
     - ff
     - 1.71 V
     - 105 C
     - high
   * - ff_cold_low_rc
     - ff
     - 1.89 V
     - -40 C
     - low
   * - tt_high_rc
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_low_rc
     - tt
     - 1.8 V
     - 27 C
     - low

Status
------

The whole ``make crossings`` has not been run on the circuits that sign off now (commit 4bf859d and later). Its first attempt ran beside the sign-off and the mismatch runs, its runs reached their time-outs, and it was stopped. The crossing configurations now triple every time-out. The records below come from runs of the single benches on earlier states of the same blocks, each named with its commit and view. The crossings stay in the pending list until the whole target has run on the present circuits.

Records
-------

Common-mode loop, ``signoff sim crossings/crossings.toml cmfb`` at each crossing, commit 793ae06 (cm_feedback as it is now, the first cut's bias_mirror and lo_buffer, schematic core). The locked limit is 45 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity gain
   * - ss_cold_low_rc
     - 70.5 deg
     - 9.97 MHz
   * - ss_hot_low_vdd
     - 72.8 deg
     - 6.61 MHz
   * - ff_hot_low_vdd
     - 74.6 deg
     - 7.47 MHz
   * - ff_hot_low_vdd_high_rc
     - 72.8 deg
     - 6.78 MHz
   * - ff_cold_low_rc
     - 68.8 deg
     - 11.07 MHz
   * - tt_high_rc
     - 70.3 deg
     - 8.05 MHz
   * - tt_low_rc
     - 72.3 deg
     - 8.83 MHz

Output level and gain, ``signoff sim crossings/crossings.toml top``, commit 793ae06 (schematic core). The output common mode, which the first cut left open loop at 1.240 to 1.607 V over these crossings, stays inside 1.3 to 1.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, RF 1.5 GHz
     - Output common mode
     - Stack margin
   * - ss_hot_low_vdd
     - 10.58 dB
     - 1.366 V
     - 13.6 mV
   * - ff_hot_low_vdd_high_rc
     - 10.69 dB
     - 1.365 V
     - 68 mV
   * - ff_cold_low_rc
     - 11.47 dB
     - 1.513 V
     - 124 mV

The 13.6 mV at ss_hot_low_vdd was with the first cut's gate-level replica. With the present bias_mirror and cm_feedback together (commit 1f355ec, extracted core) the same bench gave 10.43 dB, 1.366 V and a stack margin of 39.2 mV there.

Bias and buffer reference, an operating-point deck of the whole macro at each crossing, commit 5543e4b (bias_mirror as it is now, schematic core). The limits of the bias rows are 50 mV over vdsat for every bias_mirror device and 15% on the buffer reference against its 1/R value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference against 1/R
     - Lowest margin over vdsat
   * - ss_cold_low_rc
     - -10.4%
     - 131 mV
   * - ss_hot_low_vdd
     - -3.4%
     - 220 mV
   * - ff_hot_low_vdd
     - -3.5%
     - 315 mV
   * - ff_hot_low_vdd_high_rc
     - -2.3%
     - 292 mV
   * - ff_cold_low_rc
     - +3.7%
     - 297 mV
   * - tt_high_rc
     - +0.4%
     - 326 mV
   * - tt_low_rc
     - -0.5%
     - 292 mV

The bias bench (benches/bias.sp, commit 1f355ec) gave 220.0 mV and -3.9% at ss_hot_low_vdd, in line with the deck.

LO path, ``signoff sim crossings/crossings.toml lo_phase``, commit 5543e4b (schematic core, output stage at 2 x 525 uA into 470 ohm). The phase error is 2.1 to 2.5 degrees at the crossings. The slowest edge was 138 ps at ss_hot_low_vdd with the schematic core, and 174 ps there with the extracted core (commit 1f355ec), over the 150 ps of lo_edge_time. With the present output stage (2 x 650 uA into 380 ohm, the circuits of commit 4bf859d) the same bench gave 149.2 ps at ss_hot_low_vdd, which is the worst crossing for this figure, and 2.14 degrees of phase error.

Not run on any state of the present circuits: the gain, supply and supply_tone benches at the crossings, and the trim bench at ss_hot_low_vdd.
