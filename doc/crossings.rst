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

``make crossings`` ran whole on commit e0615de: the drawn LO path and core, mixer_core, lo_network and lo_buffer simulated from their extractions (the buffer with its tails in one row of 10 um fingers), bias_mirror and cm_feedback as schematics: 49 block runs, each without mismatch, and the trim bench with two samples at ss_hot_low_vdd. Each run finished and printed its figures. The runs went eight side by side, sharing the machine with ``make mismatch`` (load near 17 on eight cores), and the whole target took about 72 minutes. The run before, on commit 53f20e2, had the shielded core extracted and the LO path as schematics; its figures are given beside the new ones where a row moved.

Against the rows
----------------

Each figure below was read against the row that holds it at the sign-off corners.

- Output common mode: 1.365 to 1.513 V in the top bench and 1.362 to 1.513 V after power-up in the supply bench, within the 1.3 to 1.6 V of output_common_mode_low, output_common_mode_high and power_up_common_mode_low and _high, as on the schematic LO path.
- Stack margin: at least 42.0 mV (ss_hot_low_vdd) against the 0 mV of stack_margin (48.6 mV on the schematic LO path).
- Conversion gain: at least 8.54 dB at RF 1.5 GHz, 9.01 dB at 1 GHz and 7.94 dB at 2 GHz (all ff_hot_low_vdd), against the 5 dB limits (8.58, 8.95 and 8.13 dB on the schematic LO path).
- LO phase error: at most 3.59 deg (ff_cold_low_rc, at LO 500 MHz), against 4 deg (2.50 deg on the schematic LO path). The low-R crossings give the largest errors at 500 MHz and the high-R ones at 1 GHz, where the network's RC corner moves with R.
- LO edge time at the quad gates: **234.5 ps at ss_hot_low_vdd and 231.2 ps at ff_hot_low_vdd_high_rc, over the 150 ps of the project row lo_edge_time; 205.4 ps at tt_high_rc, 175.6 ps at ff_hot_low_vdd and 152.6 ps at tt_low_rc are over it too.** Only ff_cold_low_rc (139.9 ps) and ss_cold_low_rc (144.6 ps) meet it. With the LO path as schematics the two worst were 151.5 and 151.7 ps. The drawn buffer's wiring takes its second stage out of limiting (LO edge at the quad gates on the drawn LO path); the miss stands in the pending list as crossing_lo_edge, with three recorded attempts.
- Supply-tone rejection without mismatch: at least 70.1 dB (ss_hot_low_vdd, 10 MHz), against 35 dB. The sign-off's own figures come from its mismatch samples.
- Supply current: 17.7 mA at ff_cold_low_rc and 16.7 mA at tt_low_rc. The specification gives supply current at typical, 1.8 V and 27 C only, so neither is held to the 17 mA limit; both are recorded here for integration.
- Common-mode loop phase margin: at least 67.5 deg (ff_cold_low_rc), against 45 deg.
- bias_mirror: margin over vdsat at least 132 mV (ss_cold_low_rc) against 50 mV, and the buffer reference within -8.2% to +4.0% of 1/R against 15%.
- Trim at ss_hot_low_vdd, two samples: after trim at least 38.7 dB at 500 MHz and 33.7 dB at 1 GHz, against 26 dB, and under the 35 dB stretch figure at 1 GHz; before trim 36.4 and 32.1 dB. The transistor search and the model chose the same codes (8 and 9), code_step 0. On the schematic LO path this crossing gave 38.9 and 35.9 dB after trim.

Records
-------

The tables below are printed by scripts/crossing_table.py from the logs of ``make crossings`` (build/crossings/BENCH.CROSSING.log), which also writes them to build/crossings/table.rst. The trim bench runs at ss_hot_low_vdd only, so its table says "not run" at the other crossings.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - margin_mv
     - reference_error_pct
   * - ss_cold_low_rc
     - 132.02
     - -8.2266
   * - ss_hot_low_vdd
     - 220.01
     - -3.9356
   * - ff_hot_low_vdd
     - 314.52
     - -4.1557
   * - ff_hot_low_vdd_high_rc
     - 291.29
     - -3.5526
   * - ff_cold_low_rc
     - 298.89
     - 3.9506
   * - tt_high_rc
     - 326.95
     - 0.21031
   * - tt_low_rc
     - 291.91
     - -0.28264

lo_phase
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - error_deg
     - rise_ps
     - fall_ps
     - edge_ps
   * - ss_cold_low_rc
     - 3.5482
     - 144.58
     - 105.88
     - 144.58
   * - ss_hot_low_vdd
     - 1.9869
     - 234.48
     - 149.12
     - 234.48
   * - ff_hot_low_vdd
     - 3.1789
     - 175.59
     - 128.41
     - 175.59
   * - ff_hot_low_vdd_high_rc
     - 1.9962
     - 231.15
     - 146.91
     - 231.15
   * - ff_cold_low_rc
     - 3.5905
     - 139.88
     - 97.894
     - 139.88
   * - tt_high_rc
     - 2.0368
     - 205.4
     - 129.71
     - 205.4
   * - tt_low_rc
     - 3.5812
     - 152.6
     - 109.74
     - 152.6

top
~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db
     - out_cm_low_v
     - out_cm_high_v
     - stack_margin_mv
   * - ss_cold_low_rc
     - 10.462
     - 1.3689
     - 1.3689
     - 117.28
   * - ss_hot_low_vdd
     - 10.118
     - 1.3662
     - 1.3662
     - 42.037
   * - ff_hot_low_vdd
     - 8.5432
     - 1.3691
     - 1.3691
     - 145.57
   * - ff_hot_low_vdd_high_rc
     - 10.021
     - 1.3652
     - 1.3652
     - 90.126
   * - ff_cold_low_rc
     - 10.959
     - 1.5126
     - 1.5126
     - 197.42
   * - tt_high_rc
     - 11.55
     - 1.4383
     - 1.4383
     - 138.45
   * - tt_low_rc
     - 9.9678
     - 1.4412
     - 1.4412
     - 146.89

gain
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_1g_db
     - gain_2g_db
   * - ss_cold_low_rc
     - 10.767
     - 10.065
   * - ss_hot_low_vdd
     - 10.826
     - 9.2704
   * - ff_hot_low_vdd
     - 9.0115
     - 7.9444
   * - ff_hot_low_vdd_high_rc
     - 10.646
     - 9.2565
   * - ff_cold_low_rc
     - 11.181
     - 10.66
   * - tt_high_rc
     - 12.011
     - 10.999
   * - tt_low_rc
     - 10.306
     - 9.5313

supply
~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - idd_ma
     - out_cm_low_v
     - out_cm_high_v
   * - ss_cold_low_rc
     - 15.22
     - 1.3687
     - 1.3688
   * - ss_hot_low_vdd
     - 12.83
     - 1.3627
     - 1.3638
   * - ff_hot_low_vdd
     - 15.89
     - 1.3686
     - 1.3688
   * - ff_hot_low_vdd_high_rc
     - 13.129
     - 1.3622
     - 1.3631
   * - ff_cold_low_rc
     - 17.704
     - 1.5125
     - 1.5125
   * - tt_high_rc
     - 13.656
     - 1.4361
     - 1.4368
   * - tt_low_rc
     - 16.661
     - 1.441
     - 1.4411

supply_tone
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - rejection_1m_db
     - rejection_10m_db
   * - ss_cold_low_rc
     - 73.67
     - 72.151
   * - ss_hot_low_vdd
     - 72.124
     - 70.059
   * - ff_hot_low_vdd
     - 77.572
     - 74.618
   * - ff_hot_low_vdd_high_rc
     - 73.564
     - 71.155
   * - ff_cold_low_rc
     - 80.11
     - 75.589
   * - tt_high_rc
     - 73.585
     - 70.618
   * - tt_low_rc
     - 77.092
     - 73.942

cmfb
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase_margin_deg
     - unity_gain_mhz
   * - ss_cold_low_rc
     - 69.348
     - 9.8907
   * - ss_hot_low_vdd
     - 71.999
     - 6.614
   * - ff_hot_low_vdd
     - 73.528
     - 7.5061
   * - ff_hot_low_vdd_high_rc
     - 71.946
     - 6.7674
   * - ff_cold_low_rc
     - 67.535
     - 11.086
   * - tt_high_rc
     - 69.325
     - 8.0204
   * - tt_low_rc
     - 71.196
     - 8.8135

trim
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - code_i
     - code_q
     - lor_pre_500m_db
     - lor_500m_db
     - lor_pre_1g_db
     - lor_1g_db
   * - ss_cold_low_rc
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss_hot_low_vdd, lowest..highest over samples
     - 8..9
     - 8..9
     - 36.361..40.944
     - 38.729..40.944
     - 32.054..41.886
     - 33.72..41.886
   * - ff_hot_low_vdd
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_hot_low_vdd_high_rc
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff_cold_low_rc
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt_high_rc
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt_low_rc
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

