First DRC pass of mixer_core
============================

The first layout that matched the schematic gave two kinds of DRC error. KLayout reported 82 m1.5 errors and Magic 328 met1.5 errors at the ends of the source and drain strips, and both reported m3.6 (minimum area) on the vg_gm track of each channel.

Cause: the mcon column of each strip is centred on its li, so the last mcon could sit as little as 40 nm from the end of the m1, where 60 nm is needed on one of two adjacent sides. The vg_gm track joins the two bias resistor heads, which lie at the same height, so the track was only the 0.4 um square of its via.

Fix: the m1 of each strip runs 60 nm past its li at both ends, and every track runs 0.4 um past its outermost pins. Both decks then gave no error.
