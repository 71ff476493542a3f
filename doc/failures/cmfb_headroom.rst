cm_feedback headroom at 1.71 V
==============================

The first cut of cm_feedback used a pfet_01v8 pair of W = 4, L = 2 at 5 uA a side, fed by a W = 2, L = 1 tail, and a 4.3 kohm source resistor under the sink that drives the bleed master. At tt the operating point put the tail at 0.20 V source-drain against a vdsat of 0.35 V, with 1.24 V across the pair's source and gate, and the loop gain at low frequency was only 29. At ss_cold the sink stood 15 mV above its vdsat.

Cause: pfet_01v8 needs 1.06 V (tt) to 1.19 V (ss, -40 C) of source-gate voltage at 5 uA even at W = 20, L = 1, and 1.28 to 1.37 V at W/L = 2. With the pair's gates at a quarter of the output common mode (0.34 V at 1.71 V) little is left for the tail. The bleed master is a diode-connected PMOS that sits 1.34 V below vdd at ss_cold, so the sink's drain is only 0.37 V above vss there.

Fix: the pair is W = 20, L = 1 on its own well and the tail W = 10, L = 1, which leaves the tail 54 mV above vdsat at ss_cold and 218 mV at tt. The sink is W = 16, L = 0.5 over a 2.6 kohm resistor, which leaves it 147 mV above vdsat at ss_cold. The loop gain at low frequency is then 60 to 95 over the three corners.
