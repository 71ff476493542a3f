Open capacitor plates in the first mixer_core layout
====================================================

The first extraction of the drawn core did not match the schematic. Netgen reported rf_p and rf_n each without two MIM top plates, every baseband output without its output capacitor's top plate, and then, once those were joined, gate_n of both gm stages, vdd and vss each without one bottom plate.

Cause: every m2 stub from a capacitor ran from the routing spine to the left edge of the device area. The top-plate exit of each MIM lies 0.4 um inside its own plate, and the outer capacitor of each pair sits 24 um further out, so those stubs ended short of the plates they were meant to reach.

Fix: each stub now runs to the pin of its own capacitor (the exit over the top plate, or the left end of the outer capacitor's bottom-plate strip). The extraction then matched with 56 devices and 21 ports. The same slip is kept as the planted layout fault of the core's configuration.
