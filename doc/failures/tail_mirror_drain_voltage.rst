gm_stage tail current 12% low
=============================

The first cut of gm_stage mirrored the 50 uA tail reference by 15 into each half of the split tail, for 0.75 mA a side. The operating point at tt gave 0.66 mA, and only 0.19 mA a side reached the loads after the 0.45 mA bleed, so the output common mode sat at 1.57 V and the gain fell with the load current.

Cause: the reference diode sits at its gate voltage of about 0.65 V while each tail device sits at about 0.28 V, and at L = 0.5 um the channel-length modulation between the two is worth about 12%.

Fix: each tail half has 17 units of the diode, which gives 0.74 mA at tt with the tail near 0.27 V, and the gm replica in bias_mirror drops 0.32 V over its tail resistor instead of 0.25 V. The load current is back to 0.30 mA a side and the output common mode to 1.44 V.
