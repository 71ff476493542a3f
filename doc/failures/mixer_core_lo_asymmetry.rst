Unequal LO wiring in the first mixer_core layout
================================================

With mismatch off, the trim bench at tt gave 43.4 dB of LO rejection at 1 GHz and 48.5 dB at 500 MHz on the extracted core of commit 2433ab1, against 66.7 and 69.9 dB on the schematic core with the same bench. I and Q were alike, and the trim could not remove the residual: the chosen code 7 gained about 1 dB over code 8. A residual that the trim cannot reach lies at a phase the lower-level duty-cycle trim does not move.

Cause: the drawn core's LO nets had different parasitics on their p and n sides. Every net ran on its own m3 track beside the next net's track, and each row's LO bus sat beside a signal bus on one side only. The extraction gave these pairs, each against its mirror:

- lo0_n to lo90_p 7.4 fF, lo0_p to lo90_n 0.01 fF (adjacent tracks);
- ibleed_i to lo0_p 6.3 fF, to lo0_n 0.1 fF (adjacent tracks);
- lo90_n to vss 9.2 fF, lo90_p to vss 4.2 fF (the last track and the vss bus beside lo_n);
- gm_i_n to lo0_n 2.1 fF, gm_i_p to lo0_p 0.4 fF; bb_i_n to lo90_p 2.0 fF, bb_i_p to lo90_n 0.7 fF (the LO bus beside the n signal bus).

Diagnosis: the trim bench was run at tt with mismatch off on copies of that extracted netlist in which chosen groups of coupling capacitors were replaced by the mean of each capacitor and its p-n mirror (diagnostic runs, not kept). Averaging all of them gave 61.6 dB at 1 GHz, averaging only those on LO nets 61.7 dB, averaging all the others 43.5 dB, and making the switch rows' end-strip junctions equal 43.4 dB. Averaging one group of LO capacitors at a time gave 51.1 dB for those to ibleed, itail and vg_gm, 46.1 dB for those to vss and vdd, 45.9 dB for those to signal nets and 41.3 dB for those between LO nets, so each group added to the residual.

Fix: layout/mixer_core.py now puts a vss shield track between every pair of routing tracks and on both sides of each single net, so each net of a pair has the same neighbours, and each LO bus and gm gate bus lies between two vss buses. Each quad row is two islands with p and n swapped, so both outputs of a quad carry the same diffusion. The core grew from 25,276 to 29,311 um2. The largest remaining LO pair is lo_n to vss, 2.7 fF above lo_p on about 17 fF. With mismatch off the same bench then gave 54.2 dB at 1 GHz and 56.9 dB at 500 MHz on the extracted core, at code 8 on both channels (make trim-resolution, commit e815928; doc/trim_resolution.rst).

Second mend
-----------

Cause: the shielded layout of commit e815928 still drew p and n differently. Each LO n track ran 14.2 um further than its p track, because each quad's lo_p bus lay above the row and its lo_n bus below it while the LO port tracks ran to the top (about 2.7 fF to vss, 13% to 16% on the LO pairs). Each n bus lay beside a vss bus and each p bus beside the ring, so the gm drains differed by 21% and the mid nodes by 25% in their capacitance to vss. The second quad island was a shifted copy of the first, so lo0_n and lo45_n coupled 0.17 fF more into the p net of their gm drains than into the n net, and lo90_n and lo135_n the same into their mid nodes. The RF coupling capacitors were a shifted copy with staggered pins, which left rf_n 4.6 fF (39%) more to vss than rf_p.

Fix: layout/mixer_core.py now gives both tracks of every pair the same extent, puts a vss bus on both sides of every bus, and runs each strip's riser on to the farther bus of its pair, so p and n cross the same buses. The second island of each quad is the first mirrored with its input and output nets swapped and each gate kept on its LO phase, and the gm units are in ABBA BAAB order, the right half the left one mirrored with p and n swapped. The coupling capacitors and the output capacitors are stacked, the n one the p one mirrored, with the coupling capacitors' bottom plates on rf and their top plates on the gm gates (the plate order in gm_stage follows, for LVS). Every guard ring lies outside its bus stacks and is strapped on m1 on all four sides. The LO ports leave across the top edge and the baseband, tail and bleed ports across the bottom. The core grew from 29,311 to 31,828 um2.

Result: every p/n pair of the extraction is within 2% and every LO coupling into a signal pair within 0.05 fF (p/n capacitance of the extracted mixer_core). With mismatch off the trim bench at tt gave 58.9 dB at 1 GHz and 60.4 dB at 500 MHz on the extracted core, at code 8 on both channels (commit 1b10215; Trim bench resolution).
