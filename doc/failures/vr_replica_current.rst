bias_mirror V/R current 18% low
===============================

The V/R replica drops one gate-source voltage across its resistor, and the first cut sized that resistor at 12 kohm for a 0.6 V drop and 50 uA. The operating point at tt gave 0.49 V across it, so each lo_buffer received 41 uA.

Cause: the follower runs at the replica current while the two stacked diodes run at the 50 uA from ibias, and its source sits higher than the lower diode's, so the drop is one gate-source voltage less about 0.1 V of body effect and current difference.

Fix: the resistor is 9.8 kohm, which gives 50 uA at tt. The current still follows 1/R over resistor corners, as the buffers' swing requires.
