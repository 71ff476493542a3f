Lower switches below vdsat at ff_hot
====================================

With 0.3 V between the upper and lower quad gate levels, the top bench gave a stack margin of -6 mV at ff_hot and 5 mV at tt, set in both cases by a lower-quad switch. The upper switches kept more than 350 mV at every corner.

Cause: the lower switch's drain is the upper quad's common source, which is lowest when the upper LO crosses, and at that instant the lower LO is at its peak, so its source is highest. Both effects eat into the same 0.3 V.

Fix: the replica resistor between vg_lo and vg_hi is 9 kohm instead of 6 kohm, which moves 0.15 V from the upper switches to the lower ones. The top bench then gives 97 mV at tt, 53 mV at ss_cold and 78 mV at ff_hot (schematic, signoff sim top at each corner).
