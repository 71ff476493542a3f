First DRC and LVS of lo_buffer
==============================

The first drawing of the buffer gave four KLayout via.1a_b errors (a via1 longer than 0.15 um) at x = -19.7 and 19.7 um, y = 23 um, and netgen found drive_p and drive_n on vdd, with 13 res_high_po in the layout against 15 in the schematic. Magic's rules passed.

Cause: each passive pin left its resistor head or capacitor plate on a straight m1 jog to its lane in the channel beside the band. The bottom head of rin_p and the top-plate exit of cin_p, both on gate1_p, came out 5 nm apart in the same lane, so their two via1 cuts overlapped. The vdd jog from the top head of load4_p rose through the channel where the drive_p jog from the bottom plate of cout_p met its lane, and its m1 touched that via's landing, which shorted drive to vdd and merged load4 away.

Fix: layout/lo_buffer.py now slides each jog along its own head or plate strip until it clears the jogs of every other net, and a jog that lands within 0.5 um of one of its own net's in the same lane shares that via through an m1 bridge. Both decks were then clean and LVS matched (commit 3208f6c).
