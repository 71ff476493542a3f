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

``make crossings`` ran whole on commit 53f20e2 (the circuits of commit e815928: the shielded core extracted, the other blocks as schematics): 49 block runs, each without mismatch, and the trim bench with two samples at ss_hot_low_vdd. Each run finished and printed its figures. The gain run at ss_cold_low_rc was run a second time, alone, after its first log was lost to a stopped make; bias, lo_phase and top at ss_cold_low_rc also ran twice and printed the same figures both times.

Against the rows
----------------

Each figure below was read against the row that holds it at the sign-off corners.

- Output common mode: 1.365 to 1.513 V in the top bench and 1.362 to 1.513 V after power-up in the supply bench, within the 1.3 to 1.6 V of output_common_mode_low, output_common_mode_high and power_up_common_mode_low and _high. The first cut, open loop, gave 1.240 to 1.607 V here.
- Stack margin: at least 48.6 mV (ss_hot_low_vdd) against the 0 mV of stack_margin. The first cut gave -14 mV here.
- Conversion gain: at least 8.58 dB at RF 1.5 GHz, 8.95 dB at 1 GHz and 8.13 dB at 2 GHz (all ff_hot_low_vdd), against the 5 dB limits.
- LO phase error: at most 2.50 deg (ff_hot_low_vdd), against 4 deg.
- LO edge time at the quad gates: **151.5 ps at ss_hot_low_vdd and 151.7 ps at ff_hot_low_vdd_high_rc, over the 150 ps of the project row lo_edge_time.** Both are the rise at 105 C with high R, where the output stage's load resistor and the hot devices slow the edge; every other crossing lies at 137 ps or less. This miss is not mended and stands in the pending list: a lower output load with more tail current would mend it, but it changes the whole LO path and every record made on it.
- Supply-tone rejection without mismatch: at least 73.9 dB (tt_high_rc), against 35 dB. The sign-off's own figures, near 53 dB, come from its mismatch samples.
- Supply current: 17.7 mA at ff_cold_low_rc and 16.7 mA at tt_low_rc. The specification gives supply current at typical, 1.8 V and 27 C only (15.0 mA), so neither is held to the 17 mA limit; both are recorded here for integration.
- Common-mode loop phase margin: at least 68.0 deg (ff_cold_low_rc), against 45 deg.
- bias_mirror: margin over vdsat at least 132 mV (ss_cold_low_rc) against 50 mV, and the buffer reference within -8.2% to +4.0% of 1/R against 15%.
- Trim at ss_hot_low_vdd, two samples: after trim at least 38.9 dB at 500 MHz and 35.9 dB at 1 GHz, against 26 dB, and above the 35 dB stretch figure; before trim 38.5 and 35.7 dB.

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
     - 2.1312
     - 98.258
     - 69.371
     - 98.258
   * - ss_hot_low_vdd
     - 2.137
     - 151.46
     - 97.179
     - 151.46
   * - ff_hot_low_vdd
     - 2.5027
     - 115.27
     - 81.113
     - 115.27
   * - ff_hot_low_vdd_high_rc
     - 2.2927
     - 151.73
     - 92.479
     - 151.73
   * - ff_cold_low_rc
     - 2.2891
     - 95.203
     - 61.122
     - 95.203
   * - tt_high_rc
     - 2.0992
     - 136.57
     - 80.986
     - 136.57
   * - tt_low_rc
     - 2.4161
     - 102.62
     - 70.587
     - 102.62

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
     - 10.396
     - 1.3689
     - 1.3689
     - 128.82
   * - ss_hot_low_vdd
     - 10.249
     - 1.3662
     - 1.3662
     - 48.628
   * - ff_hot_low_vdd
     - 8.5815
     - 1.3691
     - 1.3691
     - 138.48
   * - ff_hot_low_vdd_high_rc
     - 10.118
     - 1.3651
     - 1.3651
     - 89.056
   * - ff_cold_low_rc
     - 10.845
     - 1.5126
     - 1.5126
     - 211.3
   * - tt_high_rc
     - 11.561
     - 1.4383
     - 1.4383
     - 146.2
   * - tt_low_rc
     - 9.9167
     - 1.4412
     - 1.4412
     - 159.74

gain
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_1g_db
     - gain_2g_db
   * - ss_cold_low_rc
     - 10.639
     - 10.078
   * - ss_hot_low_vdd
     - 10.826
     - 9.568
   * - ff_hot_low_vdd
     - 8.9462
     - 8.1265
   * - ff_hot_low_vdd_high_rc
     - 10.617
     - 9.5129
   * - ff_cold_low_rc
     - 11.026
     - 10.61
   * - tt_high_rc
     - 11.934
     - 11.087
   * - tt_low_rc
     - 10.188
     - 9.5674

supply
~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - idd_ma
     - out_cm_low_v
     - out_cm_high_v
   * - ss_cold_low_rc
     - 15.283
     - 1.3687
     - 1.3688
   * - ss_hot_low_vdd
     - 12.88
     - 1.3626
     - 1.3637
   * - ff_hot_low_vdd
     - 15.897
     - 1.3686
     - 1.3688
   * - ff_hot_low_vdd_high_rc
     - 13.143
     - 1.3622
     - 1.363
   * - ff_cold_low_rc
     - 17.735
     - 1.5125
     - 1.5125
   * - tt_high_rc
     - 13.702
     - 1.4361
     - 1.4368
   * - tt_low_rc
     - 16.701
     - 1.4409
     - 1.441

supply_tone
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - rejection_1m_db
     - rejection_10m_db
   * - ss_cold_low_rc
     - 81.595
     - 81.59
   * - ss_hot_low_vdd
     - 75.304
     - 74.64
   * - ff_hot_low_vdd
     - 78.003
     - 77.772
   * - ff_hot_low_vdd_high_rc
     - 75.745
     - 74.555
   * - ff_cold_low_rc
     - 83.012
     - 78.148
   * - tt_high_rc
     - 75.037
     - 73.912
   * - tt_low_rc
     - 78.971
     - 79.454

cmfb
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase_margin_deg
     - unity_gain_mhz
   * - ss_cold_low_rc
     - 69.765
     - 9.9013
   * - ss_hot_low_vdd
     - 72.308
     - 6.6182
   * - ff_hot_low_vdd
     - 73.873
     - 7.5115
   * - ff_hot_low_vdd_high_rc
     - 72.248
     - 6.7716
   * - ff_cold_low_rc
     - 67.972
     - 11.099
   * - tt_high_rc
     - 69.663
     - 8.0266
   * - tt_low_rc
     - 71.582
     - 8.8216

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
     - 9
     - 8..9
     - 38.476..44.888
     - 38.907..51.2
     - 35.743..41.315
     - 35.948..42.532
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

