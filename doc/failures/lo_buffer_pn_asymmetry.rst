Unequal p and n parasitics in the first lo_buffer layouts
=========================================================

The first layout that passed DRC and LVS (commit 3208f6c) gave, in the p/n table of its extraction, gate1 6.0% apart to vss and 2.8% in total, source1 3.6% and 2.5%, gate2 3.6% and 4.3%, and drive 2.4% to vss, against the 2% that a pair must meet. Stage two was within 0.8%.

Cause: the pairs' tracks were placed side by side in shielded slots across the track column, p left of n, and only the middle slot was centred. The passives of every p net lie on the left and those of every n net on the right, so in a slot off the middle each p stub was longer or shorter than its n stub by twice the slot's offset. The degeneration resistor lay on the left, with source1_p going into the channel above and source1_n into the channel below.

Fix: the pairs' tracks are now nested about the middle of the column, p mirrored on n, with a vss shield between levels, so each stub is the mirror of its partner's and each track has mirrored neighbours. The degeneration resistor lies across the middle with both heads in one lane. The same redraw put the limiting pairs in ABBA as single fingers, and every pair then matched within 2% except stage3 and drive.

Two more mends
--------------

These intermediate layouts were not committed, and their figures come from extractions of ``signoff run signoff/lo_buffer.toml --only lvs,pex``.

Cause: in the limiting pairs' single-finger ABBA, the two outer drain strips (the p device's) then faced the next island's tail strip across the island gap, while the two inner drains faced each other, so stage3 was 8.3% apart in total (2.56 against 4.43 fF to tail3) and drive 2.2%. Fix: each limiting device is one two-finger island with its drain between two tail strips, and stage3 and drive came back within 1.6% and 0.2%.

Cause: the trim inverters were moved beside the replica mirror as side rows, n row left and p row right, with the input capacitors outside them. Their m3 risers crossed the lanes of in and gate1 on their way into the channels, one side to vss and the other to vdd, so in was 11.0% apart to vss, and the replica pair beside the trim switches left gate2 2.7% apart to vss. Fix: the lanes of the side rows' nets lie next to their own band, behind a vss lane across the whole channel, so their risers cross no other lane. in and gate2 then came back within 1.4%, and only gate1 (2.2% in total) is left outside 2% (commit 20f63b9; p/n capacitance of the extracted lo_buffer).
