Less LO at the second stage of the extracted lo_buffer
======================================================

On the extracted layout of commit 20f63b9 the block bench gives a trim step of 0.40 to 0.42% of duty cycle a code at 1 GHz over the three corners (``signoff run signoff/lo_buffer.toml`` at commit f345676), against 0.21 to 0.26% on the schematic (``signoff sim signoff/lo_buffer.toml lo_buffer --schematic`` with the same bench). A diagnostic copy of the bench (not kept), run with ``signoff sim`` at tt, printed the peak differential LO at the stage-one outputs and at the stage-two gates: 0.233 and 0.183 V on the extraction against 0.346 and 0.290 V on the schematic. The stage-two offset per code was nearly the same (5.7 mV against 6.1 mV), and the stage-two output no longer limits (0.32 V peak against 0.54 V).

Cause: the schematic carries no wiring load for the buffer, and the stage-one pole was placed near 1.2 GHz on the devices alone. The extraction adds about 16 fF to vss on each stage-one net and 31 fF on each gate2 net (the interstage capacitor's bottom plate, the load and bias resistors, the pair's gate bus and the tracks). The fringe of each MIM capacitor adds 4 to 5% of its value between its own plates, which nearly doubles the 3.5 fF neutralization of stage one (3.1 fF more) and adds 2.7 fF to the 6.5 fF of stage two.

Status: not mended. A trial layout with the tail rows below the first stage shortened the gate2 tracks (59 fF in place of 65 fF) but gained only 3% of gate2 amplitude, and it moved the same length onto gate1 or onto the input pins, so it was not kept. The stage-one load and the neutralizing capacitors must be sized again for the extracted loads, which is a schematic change. Half a step of 0.21% alone still allows about 43 dB of LO rejection after trim, but the duty-cycle error of the untrimmed upper-level copies per millivolt of stage-two offset grows in the same ratio as the step.

The redraw described in Wiring capacitance of the first drawn lo_buffer (commit 0ffc47d) also puts the tail rows below the first stage, and it moves that length onto the input pins. They carry 34 fF in total in place of 27 fF, and the 7 fF more on a 150 ohm source is a time constant near 1 ps. At tt it raised the stage-one and stage-two-gate amplitudes to 0.248 and 0.200 V and brought the step to 0.344% (``signoff run signoff/lo_buffer.toml`` at that commit, amplitudes from the diagnostic bench on its extraction). The stage-one figures are still well below the schematic's, because most of what loads stage one is the interstage capacitor's bottom plate and the load resistor heads, not the tracks.
