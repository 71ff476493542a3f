First DRC pass of lo_network
============================

The first layout of the network matched its schematic at once (netgen, 32 devices, 11 ports), but both decks reported errors. KLayout gave 4 capm.2b errors (spacing between MIM bottom plates, 1.2 um) and 2 via2.1a_b errors (via2 longer than 0.2 um); Magic gave 26 capm.11 errors (MIM capacitor to unrelated metal3, 1.34 um).

Cause: the script spaced every unit of a row 1 um apart, the width of the primitive's MIM bottom plate included. That is enough beside a resistor, but where two capacitors of a mirrored row meet in its middle it left 1.0 um between their bottom plates (1.2 um needed) and 1.2 um from one capm to the other's bottom plate (1.34 um needed). The via2 errors came from two vias of one net that touched: the riser from a polyphase capacitor's bottom plate, put at the plate's middle, came down onto the lp bus 0.2 um from the via of the RC-CR capacitor's top-plate riser below it, and the two 0.2 um cuts merged into one 0.4 um long.

Fix: layout/lo_network.py puts 1.4 um between two capacitors (CAP_GAP) and 1 um beside a resistor, and a bottom-plate riser moves 2.5 um along its plate when it would come within 0.4 um of any metal3 already drawn, its own net's included. Both decks then gave no error, and the block grew from 12,945 to 12,993 um2.
