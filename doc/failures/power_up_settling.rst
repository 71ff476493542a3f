Output common mode not settled 160 ns after the supply ramp
=========================================================

The supply bench first took the output common mode over the same window as the supply current, 140 to 160 ns after the start of a 10 ns supply ramp. At tt it read 1.01 V with the bleed gates free and 1.28 V with ibias arriving at 20 ns, against 1.44 V once settled.

Cause: the macro's tail and switch currents only come up between about 80 and 140 ns at tt (160 ns at ss_cold), and the outputs sit at vdd until then. The loop rightly holds the bleed off in that time, so the error amplifier's output rests near vss. It then has to slew about 0.75 V on 10 uA into its 1 pF dominant-pole capacitor, which takes close to 100 ns before the loop settles. The waveforms settled at 260 ns at tt and at 300 to 340 ns at ss_cold, the latest with ibias late.

Fix: every power-up run lasts 400 ns, and both the supply current and the output common mode are taken over the last 20 LO periods, from 380 to 400 ns. The supply current at tt reads 9.74 mA there, against 9.0 to 9.4 mA over 140 to 160 ns while the loop is still slewing.
