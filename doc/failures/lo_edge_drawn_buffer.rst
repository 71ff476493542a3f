LO edge at the quad gates on the drawn LO path
==============================================

The project row lo_edge_time holds the slowest 10 to 90% edge of the eight quad gate waveforms at LO 1 GHz to 150 ps. With the LO path as schematics it was met at the sign-off corners (139.7 ps at ss_cold, CI run of commit 2d2d6b5) and missed at two crossings of the ranges (151.5 and 151.7 ps, make crossings on commit 198802e). Once lo_network and lo_buffer are simulated from their extractions it is missed at every sign-off corner.

Cause
-----

The buffer's schematic placed its stage poles on device capacitance alone, near 1.2 GHz for the first stage, and drew a small third stage so that the second stage's load stays light. The drawn block adds 15 to 25 fF of wiring to every signal net, which is as much as the devices themselves. The first stage then gives a third less swing, the second stage stops limiting, and each following stage passes a slower edge. Deleting the extracted capacitors of the signal nets from the block's netlist brings the block bench's output rise back from 154 to 96 ps at tt, so the loss is the wiring and not the devices. Lo_buffer wiring capacitance and Less LO at the second stage of the extracted lo_buffer give the layout side.

Attempts
--------

The figures are the slowest rise at the quad gates from the lo_phase bench (``signoff sim``), with the extracted core, unless the block bench (benches/lo_buffer.sp at tt) is named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - View of the LO path
     - Figure
   * - output stage at 330 ohm and 2 x 750 uA (from 380 ohm and 2 x 650 uA), network extracted, buffer schematic
     - schematic buffer
     - 148.3 ps at ss, 105 C, 1.71 V and 147.6 ps at ff, 105 C, 1.71 V, high R and C (162.4 and 162.5 ps before)
   * - output stage at 300 ohm and 2 x 825 uA, as 52 fingers of 6.35 um
     - schematic buffer
     - 141.1 ps at ss, 105 C, 1.71 V; the macro draws 16.37 mA at tt against 14.96 mA
   * - first drawing of the buffer (commit 2dd39c4)
     - extracted network and buffer
     - 194.7 ps at tt, 211.1 ps at ss_cold, 182.4 ps at ff_hot; 255.1 ps at ss, 105 C, 1.71 V
   * - device sizes changed in the first drawing's extracted netlist: first stage at 1.5 times the current and two thirds of the load, second stage load at 2.25 and 2.7 kohm, third stage at 1.4 times the current and 0.7 of the load, output stage at 290 ohm and 1.3 times the current, smaller neutralising capacitors, and all of these together
     - extracted buffer, block bench
     - output rise 143 to 154 ps at tt against 154 ps, none better than 10 ps
   * - second drawing, stages in signal order with short tracks (commit 0ffc47d)
     - extracted network and buffer
     - block bench output rise 138.5 ps at tt (154 ps before); 235.6 ps at ss, 105 C, 1.71 V and 232.0 ps at ff, 105 C, 1.71 V, high R and C

The output-stage changes were not kept, because once the buffer is drawn they move the edge by less than a tenth of the miss and cost 0.35 mA a buffer against the 17 mA limit at tt.

Status
------

Not mended. The row stands in signoff/pending with its figure at each corner. A buffer that meets it drawn needs its stages sized again for the drawn wiring, or a shorter chain with a faster output stage, and the signal passives drawn inside the track column. The phase error between the buffer outputs grows for the same reason, because a stage that does not limit passes the network's amplitude differences on as delay.
