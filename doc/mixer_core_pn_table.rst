p/n capacitance of the extracted mixer_core
===========================================

The core is a differential circuit on every level, so each net of a p/n pair must carry the same parasitic capacitance, and each LO net must couple equally into the p and n nets of every signal pair. A differential LO that couples unequally into the two nets of a signal pair injects an LO-frequency difference signal.

scripts/pn_table.py reads the extracted netlist that ``signoff run signoff/mixer_core.toml`` leaves in build/signoff/mixer_core/netlists/mixer_core.spice (Magic, capacitance only) and prints two tables. The first gives, for each pair found by its _p and _n names, the total capacitance of each net and its capacitance to vss, with the difference n - p and the mismatch in percent of the larger value. The second gives, for each LO net, its coupling to the p and to the n net of every other pair, with the difference in fF. A pair must match within 2% and an LO coupling within 0.05 fF; an entry outside is marked "no" and the script exits with status 1. ``make pn-table`` prints the table of the last sign-off run. The same script takes the netlist of another drawn block, with ``--pairs`` for its pairs and ``--lo`` for its LO pairs.

Symmetric layout
----------------

The table below was printed by ``python3 scripts/pn_table.py`` from the extraction of ``signoff run signoff/mixer_core.toml`` on the layout of commit 1b10215 (extracted layout, SIGNOFF PASS). Every entry is within its limit. The worst pair is mid_i and mid_q to vss at 1.8% (0.26 fF), and the worst LO coupling is lo90_p and lo135_p into their outputs at 0.013 fF.

.. list-table::
   :header-rows: 1

   * - pair
     - capacitance
     - p (fF)
     - n (fF)
     - n - p (fF)
     - mismatch (%)
     - within 2%
   * - bb_i
     - total
     - 100.22
     - 100.28
     - +0.05
     - 0.1
     - yes
   * - bb_i
     - to vss
     - 62.15
     - 61.53
     - -0.62
     - 1.0
     - yes
   * - bb_q
     - total
     - 100.22
     - 100.28
     - +0.05
     - 0.1
     - yes
   * - bb_q
     - to vss
     - 62.15
     - 61.53
     - -0.62
     - 1.0
     - yes
   * - gate_i
     - total
     - 85.58
     - 86.19
     - +0.61
     - 0.7
     - yes
   * - gate_i
     - to vss
     - 29.00
     - 29.14
     - +0.15
     - 0.5
     - yes
   * - gate_q
     - total
     - 85.58
     - 86.19
     - +0.61
     - 0.7
     - yes
   * - gate_q
     - to vss
     - 29.00
     - 29.14
     - +0.15
     - 0.5
     - yes
   * - gm_i
     - total
     - 66.56
     - 66.14
     - -0.42
     - 0.6
     - yes
   * - gm_i
     - to vss
     - 28.51
     - 28.10
     - -0.41
     - 1.4
     - yes
   * - gm_q
     - total
     - 66.56
     - 66.14
     - -0.42
     - 0.6
     - yes
   * - gm_q
     - to vss
     - 28.51
     - 28.10
     - -0.41
     - 1.4
     - yes
   * - lo0
     - total
     - 40.39
     - 40.40
     - +0.01
     - 0.0
     - yes
   * - lo0
     - to vss
     - 22.88
     - 23.18
     - +0.30
     - 1.3
     - yes
   * - lo135
     - total
     - 35.04
     - 35.09
     - +0.04
     - 0.1
     - yes
   * - lo135
     - to vss
     - 19.75
     - 20.05
     - +0.31
     - 1.5
     - yes
   * - lo45
     - total
     - 40.39
     - 40.40
     - +0.01
     - 0.0
     - yes
   * - lo45
     - to vss
     - 22.88
     - 23.18
     - +0.30
     - 1.3
     - yes
   * - lo90
     - total
     - 35.04
     - 35.09
     - +0.04
     - 0.1
     - yes
   * - lo90
     - to vss
     - 19.75
     - 20.05
     - +0.31
     - 1.5
     - yes
   * - mid_i
     - total
     - 35.58
     - 35.29
     - -0.29
     - 0.8
     - yes
   * - mid_i
     - to vss
     - 14.31
     - 14.04
     - -0.26
     - 1.8
     - yes
   * - mid_q
     - total
     - 35.58
     - 35.29
     - -0.29
     - 0.8
     - yes
   * - mid_q
     - to vss
     - 14.31
     - 14.04
     - -0.26
     - 1.8
     - yes
   * - rf
     - total
     - 118.86
     - 118.79
     - -0.08
     - 0.1
     - yes
   * - rf
     - to vss
     - 25.13
     - 25.06
     - -0.08
     - 0.3
     - yes
   * - source_i
     - total
     - 69.15
     - 68.86
     - -0.29
     - 0.4
     - yes
   * - source_i
     - to vss
     - 42.58
     - 42.31
     - -0.28
     - 0.6
     - yes
   * - source_q
     - total
     - 69.15
     - 68.86
     - -0.29
     - 0.4
     - yes
   * - source_q
     - to vss
     - 42.58
     - 42.31
     - -0.28
     - 0.6
     - yes

.. list-table::
   :header-rows: 1

   * - LO net
     - into pair
     - to p (fF)
     - to n (fF)
     - n - p (fF)
     - within 0.05 fF
   * - lo0_p
     - bb_i
     - 0.182
     - 0.180
     - -0.003
     - yes
   * - lo0_p
     - gm_i
     - 0.418
     - 0.418
     - +0.000
     - yes
   * - lo0_p
     - mid_i
     - 1.079
     - 1.069
     - -0.010
     - yes
   * - lo0_n
     - bb_i
     - 0.184
     - 0.181
     - -0.003
     - yes
   * - lo0_n
     - gm_i
     - 0.914
     - 0.902
     - -0.011
     - yes
   * - lo0_n
     - mid_i
     - 0.436
     - 0.436
     - +0.000
     - yes
   * - lo135_p
     - bb_q
     - 1.173
     - 1.160
     - -0.013
     - yes
   * - lo135_p
     - gm_q
     - 0.049
     - 0.049
     - +0.000
     - yes
   * - lo135_p
     - mid_q
     - 0.369
     - 0.369
     - +0.000
     - yes
   * - lo135_n
     - bb_q
     - 0.538
     - 0.535
     - -0.004
     - yes
   * - lo135_n
     - gm_q
     - 0.049
     - 0.049
     - +0.000
     - yes
   * - lo135_n
     - mid_q
     - 0.865
     - 0.854
     - -0.011
     - yes
   * - lo45_p
     - bb_q
     - 0.182
     - 0.180
     - -0.003
     - yes
   * - lo45_p
     - gm_q
     - 0.418
     - 0.418
     - +0.000
     - yes
   * - lo45_p
     - mid_q
     - 1.079
     - 1.069
     - -0.010
     - yes
   * - lo45_n
     - bb_q
     - 0.184
     - 0.181
     - -0.003
     - yes
   * - lo45_n
     - gm_q
     - 0.914
     - 0.902
     - -0.011
     - yes
   * - lo45_n
     - mid_q
     - 0.436
     - 0.436
     - +0.000
     - yes
   * - lo90_p
     - bb_i
     - 1.173
     - 1.160
     - -0.013
     - yes
   * - lo90_p
     - gm_i
     - 0.049
     - 0.049
     - +0.000
     - yes
   * - lo90_p
     - mid_i
     - 0.369
     - 0.369
     - +0.000
     - yes
   * - lo90_n
     - bb_i
     - 0.538
     - 0.535
     - -0.004
     - yes
   * - lo90_n
     - gm_i
     - 0.049
     - 0.049
     - +0.000
     - yes
   * - lo90_n
     - mid_i
     - 0.865
     - 0.854
     - -0.011
     - yes

worst pair: mid_i to vss, 1.8% (-0.26 fF)
worst LO coupling: lo135_p into bb_q, -0.013 fF
over the limits: 0 of 54 entries

The table does not judge an LO p net against its own n net on the same signal net. Those differ by 0.49 to 0.64 fF on every level (lo0_n couples 0.91 fF into gm_i_p, lo0_p 0.42 fF), because each quad's lo_p gate strap and bus lie on its output side and its lo_n strap and bus on its input side. The difference reaches both nets of the signal pair equally, so it is a common-mode injection.

First layout
------------

The same script on the extraction of the layout at commit 8661c43 (``signoff run signoff/mixer_core.toml``, SIGNOFF PASS) put 34 of its 56 entries outside the limits. Its worst entries, on the Q channel (the I channel is its mirror and gave the same figures):

.. list-table::
   :header-rows: 1

   * - Entry
     - p (fF)
     - n (fF)
     - n - p
   * - rf to vss
     - 7.18
     - 11.74
     - +4.56 fF, 38.8%
   * - mid_q to vss
     - 6.45
     - 8.57
     - +2.11 fF, 24.7%
   * - gm_q to vss
     - 13.06
     - 16.55
     - +3.49 fF, 21.1%
   * - lo135 to vss
     - 14.66
     - 17.34
     - +2.68 fF, 15.5%
   * - lo45 to vss
     - 17.23
     - 19.90
     - +2.67 fF, 13.4%
   * - bb_q to vss
     - 38.68
     - 41.39
     - +2.71 fF, 6.6%
   * - lo135_n into mid_q
     - 0.919
     - 0.743
     - -0.176 fF
   * - lo45_n into gm_q
     - 0.968
     - 0.801
     - -0.167 fF
   * - lo135_n into bb_q
     - 0.569
     - 0.510
     - -0.060 fF
