Phase nodes and phase error of the first extracted lo_network
=============================================================

The first extraction of the drawn network (commit 1e7c983) put the eight phase nodes within 0.89 fF of each other, inside the 1 fF of the architecture's Layout table but with little to spare, and the phase error row at ss_cold rose from 0.47 degree on the schematic to 1.40 degree on the extraction (limit 2.5).

Cause: Magic extracts a capacitance of about 0.09 fF/um2 between the two plates of every MIM, in parallel with the device: 4.4 to 4.6% of each capacitor (8.89 fF across each I polyphase capacitor, 8.08 fF across each Q one, 15.7 fF across each I hp capacitor, 52.4 fF across each Q one). Within a chain the four phase nodes agree within 0.04 fF, because their buses, risers and tracks are alike by construction. The step of 0.81 fF between the chains is that plate term, which follows the schematic's polyphase capacitor sides (9.81 um in I, 9.33 um in Q); without it the I and Q nodes carry 17.87 and 17.81 fF. The same term makes every RC product of the network about 4.5% larger, as if RC were at x1.31 instead of x1.25 at ss_cold, beyond the x0.76 to x1.28 for which the schematic's four corners were fitted, so the 45 degree error grows at the 1 GHz end there.

Not changed: the spread is within its limit and the row is met at every corner (tt 0.62, ss_cold 1.40, ff_hot 0.28 degree, extracted). Adding capacitance to vss on the Q nodes would close the 0.81 fF in the total but leave a real load difference where now there is none. If the row needs margin at ss_cold, the plate term can be taken out of the schematic's capacitor sides (each about 2.2% smaller, so that device and plate term together keep the schematic's value), after checking that the term is real: the MIM's top plate shields the metal3 below it from the metal4 above, so the term may be an artefact of the extraction rules, like the MIM top-plate double count reported for Magic on IHP (IHP-Open-PDK issues 802 and 803).
