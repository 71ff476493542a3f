Wiring capacitance of the first drawn lo_buffer
===============================================

The first drawing of the buffer (as at commit 0b9ef80, 86.6 x 228.8 um) placed its bands up the block in the order replica, first stage, tails, trim switches, second stage, trim units, third stage and output stage. The signal pairs ran in the m3 track column between these bands, p and n 0.4 um apart with a vss shield 0.4 um outside each track. The second stage's output tracks were 79 um long and crossed the trim units, the gate2 tracks were 78 um long and crossed both tail rows and the trim switches, and stage3 and drive were each about 48 um long.

Effect
------

The extracted block was much slower than its schematic. ``signoff sim signoff/lo_buffer.toml lo_buffer --corner tt --samples 0`` at commit 0b9ef80 gave a duty-cycle error at code 8 of 0.052% and a step of 0.417% a code. The same command with ``--schematic`` (the schematic is the same at both commits of this note) gave 0.236% a code. A diagnostic copy of the block bench (not kept), which adds 10 to 90% rise times and peak differential amplitudes, was run with ngspice on the same extraction and on the schematic. It gave an output rise of 154 ps against 88 ps on the schematic, and 0.325 V peak at stage two against 0.545 V, so stage two no longer limited.

The table gives the extracted capacitance of the p net of each pair (scripts/pn_table.py on the extraction of each run).

.. list-table::
   :header-rows: 1

   * - net
     - to vss, commit 0b9ef80 (fF)
     - total, commit 0b9ef80 (fF)
     - to vss, commit 0ffc47d (fF)
     - total, commit 0ffc47d (fF)
   * - stage1
     - 16.1
     - 46.3
     - 15.7
     - 45.9
   * - gate2
     - 30.7
     - 65.3
     - 15.0
     - 47.4
   * - stage2
     - 26.3
     - 53.9
     - 18.8
     - 37.5
   * - stage3
     - 19.1
     - 26.6
     - 15.2
     - 24.3
   * - drive
     - 28.6
     - 81.1
     - 24.9
     - 75.5
   * - out
     - 9.3
     - 60.8
     - 9.0
     - 60.3

Fix
---

The bands now follow the signal: trim units, tails and the replica at the bottom, where only static and common-mode nets cross them, then the first, second, third and output pairs in that order, each with its passives beside it. The interstage capacitor lies beside the first pair, directly below the second. The trim switches are split into a stage2_n row and a stage2_p row, placed mirrored beside the third pair, and each drain strip is shared by two switches. A shorted dummy on the n row stands for the fixed unit's switch on the p row, so both rows are alike. The trim inverters stay beside the replica, so only the slow bit nets run up the column. The load resistors of the last three stages turn their signal heads towards the pair that they drive. In the column each signal track keeps 1.2 um to its partner and to the shields. The signal tracks are now 36 um (stage2), 23 um (gate2), 37 um (stage3) and 22 um (drive) long.

Each pair row has one gate strap above and one below its fingers, and the net on the lower strap carries about 0.6 fF more to vss. With the lower strap on the n net of every pair the duty-cycle error at tt rose to 0.074% (commit 6083cc8, the diagnostic bench on its extraction). The second pair and the output pair therefore have their p gate on the lower strap and the third pair its n gate, so the excesses alternate along the chain.

``signoff run signoff/lo_buffer.toml`` at commit 0ffc47d ends SIGNOFF PASS in 176 s, with the block at 99.6 x 215.7 um (21493 um2).

.. list-table::
   :header-rows: 1

   * - corner
     - duty-cycle error at code 8 (%)
     - step a code (%)
   * - tt
     - 0.013
     - 0.344
   * - ss_cold
     - 0.035
     - 0.326
   * - ff_hot
     - -0.007
     - 0.355

At tt the diagnostic bench on that run's extraction gives an output rise of 138 ps against 154 ps, and 0.388 V peak at stage two against 0.325 V. Stage one and the stage-two gates reach 0.248 and 0.200 V, against 0.234 and 0.184 V on the first drawing.

Open
----

The output rise is still well above the 115 ps aimed at, and the step above 0.32%. Two emulations on the extraction of commit d10099a, with the capacitor cards of some nets deleted, show where the rest lies. Without those of stage2 and stage3 the output rise was 113 ps and the step 0.28%. Without those of stage1 and gate2, keeping the fringe between the interstage capacitor's plates, it was 127 ps and 0.28%. Most of what is left on these nets is in the rows and the passives themselves: the MIM bottom plates on stage1 and drive, the full-width bus stacks of each pair row, the load resistor heads, and the m2 lanes from the passives, which lie outside the 20 um half-width of the track column. The next step would be to draw the passives of the signal nets inside the column, with the static tracks outside them. The whole macro was not run on this layout, so the LO edge at the quad gates is not known for it. The block is 8% larger than the first drawing, and both are above the 0.012 mm2 budget.
