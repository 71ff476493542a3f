p/n capacitance of the extracted lo_buffer
==========================================

The buffer is differential from its input coupling to its output coupling, so each net of a p/n pair must carry the same parasitic capacitance. A p/n difference at a node that also carries a common-mode component at twice the LO (the stage sources and drains) can convert part of it into a differential second harmonic, which moves the zero crossings and shows as duty-cycle error. The second stage and its loads matter most, because they set the offset that the trim removes and the upper-level copies have no trim.

scripts/pn_table.py reads the extracted netlist that ``signoff run signoff/lo_buffer.toml`` leaves in build/signoff/lo_buffer/netlists/lo_buffer.spice (Magic, capacitance only). The first table gives, for each pair, the total capacitance of each net and its capacitance to vss, with the mismatch in percent of the larger value. A pair must match within 2%. Inside the buffer every pair carries the LO, so the script's second table, which compares one pair's coupling into the p and the n net of every other pair, is printed for stage3 only. There a p-to-p coupling between successive stages is a differential path and not an injection, and what must match is each coupling against its mirror (stage3_p into drive_p against stage3_n into drive_n), not the two entries of one row. The command is::

    python3 scripts/pn_table.py build/signoff/lo_buffer/netlists/lo_buffer.spice \
        --pairs gate1,stage1,source1,gate2,stage2,stage3,drive,out,in --lo '^stage3$'

It exits with status 1 while an entry is outside its limit, which the second table always is for this block.

Drawn layout
------------

The tables below were printed by that command from the extraction of ``signoff run signoff/lo_buffer.toml`` on the layout of commit eb5a71e (extracted layout, SIGNOFF PASS), in which the stages follow each other up the block, the trim switches sit beside the third pair (Wiring capacitance of the first drawn lo_buffer), the tails and the mirror share one row of 10 um fingers, and the replica's pmos row has 4 um fingers. On the layout before it (commit e0615de), with that row in 2 um fingers, only source1 and in differed, each net by at most 0.27 fF and each mismatch by at most 0.2 points. The second stage matches within 0.1% in total and 2.9% to vss, and gate1, stage1, drive, out and in are within 1.6%. Six entries of four pairs are outside 2%: gate2 to vss (3.8%, 0.57 fF more on the p net), stage2 to vss (2.9%, 0.56 fF more on the n net), stage3 (2.7% in total and 2.4% to vss, both higher on the p net) and source1 (2.5% in total and 2.1% to vss, 1.17 and 0.65 fF higher on the p net). On the layout of commit 0ffc47d, with the tails in two rows of 5 um fingers, the same entries stood within 0.1% of these, source1 at 2.4% in total and 2.0% to vss, and only source1 and in moved when the tails were redrawn. The differences are about as large in fF as on the first drawing (0.37 fF on gate2 and 0.33 fF on stage3 to vss, then within 2%), but the totals are smaller, so the same difference is a larger share. Each pair row carries one gate strap above its fingers and one below, and the net on the lower strap carries about 0.6 fF more to vss. The lower strap is gate2_p in the second pair and stage3_p in the output pair, but stage2_n in the third pair, so the excesses alternate in sign along the chain. With the lower strap on the n net of every pair (commit 6083cc8) the duty-cycle error at code 8 was 0.074% at tt, from a diagnostic copy of the block bench (not kept) run with ngspice on that commit's extraction. With the alternation it is 0.010% at tt, 0.031% at ss_cold and -0.011% at ff_hot in the run above, whose bench steps at 5 ps (0.007%, 0.024% and -0.009% on commit e0615de with 1 ps steps, where 5 ps gave 0.010% at tt), against 0.052% at tt on the first drawing. In the second table the mirrored couplings differ by 0.27 fF (stage3_p into drive_p 1.48 fF, stage3_n into drive_n 1.74 fF), 0.29 fF (stage3_p into drive_n 0.27 fF, stage3_n into drive_p 0.56 fF) and 0.02 fF into out (1.87 and 1.85 fF).

.. list-table::
   :header-rows: 1

   * - pair
     - capacitance
     - p (fF)
     - n (fF)
     - n - p (fF)
     - mismatch (%)
     - within 2%
   * - gate1
     - total
     - 39.86
     - 40.50
     - +0.64
     - 1.6
     - yes
   * - gate1
     - to vss
     - 18.96
     - 19.00
     - +0.04
     - 0.2
     - yes
   * - stage1
     - total
     - 45.94
     - 46.23
     - +0.30
     - 0.6
     - yes
   * - stage1
     - to vss
     - 15.69
     - 15.74
     - +0.05
     - 0.3
     - yes
   * - source1
     - total
     - 47.39
     - 46.21
     - -1.17
     - 2.5
     - no
   * - source1
     - to vss
     - 30.83
     - 30.18
     - -0.65
     - 2.1
     - no
   * - gate2
     - total
     - 47.41
     - 47.01
     - -0.41
     - 0.9
     - yes
   * - gate2
     - to vss
     - 15.02
     - 14.44
     - -0.57
     - 3.8
     - no
   * - stage2
     - total
     - 37.47
     - 37.43
     - -0.04
     - 0.1
     - yes
   * - stage2
     - to vss
     - 18.84
     - 19.40
     - +0.56
     - 2.9
     - no
   * - stage3
     - total
     - 24.30
     - 23.65
     - -0.66
     - 2.7
     - no
   * - stage3
     - to vss
     - 15.20
     - 14.83
     - -0.36
     - 2.4
     - no
   * - drive
     - total
     - 75.51
     - 75.45
     - -0.06
     - 0.1
     - yes
   * - drive
     - to vss
     - 24.91
     - 24.98
     - +0.07
     - 0.3
     - yes
   * - out
     - total
     - 60.34
     - 60.35
     - +0.01
     - 0.0
     - yes
   * - out
     - to vss
     - 8.99
     - 8.95
     - -0.04
     - 0.5
     - yes
   * - in
     - total
     - 33.55
     - 33.48
     - -0.07
     - 0.2
     - yes
   * - in
     - to vss
     - 14.30
     - 14.18
     - -0.12
     - 0.8
     - yes

.. list-table::
   :header-rows: 1

   * - LO net
     - into pair
     - to p (fF)
     - to n (fF)
     - n - p (fF)
     - within 0.05 fF
   * - stage3_p
     - stage2
     - 0.421
     - 0.417
     - -0.004
     - yes
   * - stage3_p
     - drive
     - 1.479
     - 0.270
     - -1.209
     - no
   * - stage3_p
     - out
     - 1.866
     - 0.113
     - -1.753
     - no
   * - stage3_n
     - stage2
     - 0.748
     - 0.089
     - -0.659
     - no
   * - stage3_n
     - drive
     - 0.558
     - 1.744
     - +1.186
     - no
   * - stage3_n
     - out
     - 0.109
     - 1.851
     - +1.741
     - no
