Design review
=============

The architecture was reviewed before design work against the specification and its limits. Each finding below was fixed in the architecture before the circuits were written, and each has the test or run that covers it here, or stands in the pending list until it has one.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - LO rejection goes as A/Vos, not pi A/(2 Vos). With 9.8 mV of upper-level offset at A = 125 mV it is 22.1 dB, and the lower trim cannot cancel the upper level's term, which lies 90 degrees away. With sigma(Vos) near 3.5 mV a three-sample run fails about one time in three.
     - Budget with A/Vos. At least 200 mV peak differential at each buffer input, all four buffers sized for sigma(Vos) of at most 1.5 mV. A duty-cycle correction loop on the upper level is the fallback.
     - The trim rows at every corner with three samples. The trim bench prints each buffer's duty-cycle error (duty_lo0_500m_pct and the like). The 30-sample distribution at ss_cold (make mismatch, doc/mismatch.rst).
   * - R2
     - high
     - At ss_cold the lower quad's gates cross twice a period with both switches at half current, the gm drain falls by about 0.2 V and the gm pair and tail enter triode.
     - Each switch is budgeted as vdsat plus half the LO swing. PMOS bleed sources carry 60% of the tail, so the load drop falls to about 0.4 V. The quad gate levels come from half-current replicas of the switches.
     - The top bench prints stack_margin_mv, the lowest drain-source voltage of the gm devices and switches over the record less each device's operating-point vdsat, held by the project row stack_margin at every corner. The crossings run (make crossings, doc/crossings.rst).
   * - R3
     - high
     - The 45-degree section centred at 400 and 1230 MHz errs by 4.1 to 5.1 degrees once RC moves by x1.22 to x1.28 (slow, cold) or x0.76 to x0.81 (fast, hot).
     - The phase network is designed over RC x0.76 to x1.28 and the whole LO path is budgeted per corner.
     - The lo_phase row at every corner on the network and buffers. The crossings run with passives against transistors (make crossings, doc/crossings.rst).
   * - R4
     - high
     - Model trim terms taken from a separate buffer deck get another mismatch draw, so the model's and the transistors' optimum codes agree within one code only about once in three per channel.
     - The model's terms are probed on the macro's own instances in the same run.
     - trim_code_agreement: the trim bench probes the model's duty-cycle errors and dac weights in its own search deck, on the same draw, and prints code_step against the model's optimum. The offset trim test (make offset-trim, run by make test) plants a deliberate offset on the I channel's lower-level buffer in a copy: at its trimmed stage both codes move by the same step, and after its limiting stages the model's optimum moves one code further than the transistors' code, a miss listed in the pending list.
   * - R5
     - high
     - The trim bench needed 18 to 20 transients and about 270 core-minutes, over CI's limit on two cores, and a 1.3 to 1.8 mV DC shift sits near ngspice's default tolerance.
     - The search steps the code within one transient per LO frequency, with the LO-frequency tone offset by a 20 MHz beat, and the record holds the definition's segments at code 8 and the chosen code in one transient per LO frequency. The bench runs at reltol 1e-4.
     - make trim-resolution, a run with mismatch off at tt whose LO rejection must lie well above the stretch figure, recorded in doc/trim_resolution.rst. CI's time is recorded in the README.
   * - R6
     - medium
     - 0.75 mA through 733 ohm at R +10% puts the output common mode at 1.11 V at 1.71 V.
     - The bleed cuts the load current to 0.3 mA a side.
     - The top bench prints out_cm_low_v and out_cm_high_v, held by the project rows output_common_mode_low and output_common_mode_high at every corner.
   * - R7
     - medium
     - Gain was budgeted at typical only. At ff_hot the old budget gives about 4.4 dB.
     - Gain is budgeted at every corner, and a V/R replica sets the buffer tails so their swing holds over resistor corners.
     - The gain rows gain_rf_1g and gain_rf_2g at every corner.

Later cases against the architecture
------------------------------------

Two more cases were worked against the architecture by reading it, with nothing simulated. Both held, and both are covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R8
     - medium
     - An IIP3 taken from gm_stage alone can read near 0 dBm while the whole path is limited by the switches, which carry only 40% of the tail. Two -20 dBm tones peak at 0.39 mA a side against 0.3 mA of switch current, and the switches' current-dependent source impedance distorts at 2 GHz well below that.
     - The model's third-order term is taken from a two-tone transient of mixer_core at RF 2 GHz with both quad levels switching and the filter load, at each corner, never from gm_stage alone. On the first cut's transistors that path gave -3.9 dBm at ss_cold, -2.5 dBm at tt and -1.1 dBm at ff_hot.
     - iip3_rf_2g, from the model, at every corner. The model bench (scripts/model_bench.py) takes the third-order term from a two-tone transient of the whole macro at 2.000 and 2.010 GHz (LO 990 MHz), -20 dBm a tone, with the extracted core, both levels switching and the filter load, and the model's own two-tone run prints model.iip3_dbm. The planted fault tests/faults/long_target_unit.patch raises cm_feedback's target, which starves the switches, and iip3_rf_2g catches it (doc/model_fault.rst).
   * - R9
     - medium
     - Supply-tone rejection measured with the LO at 500 MHz only can pass while 1 GHz fails, because the edge shift per volt of supply and the LO leakage into the RF source both grow with the LO frequency, by up to 12 dB on the budget.
     - Both tones are measured with the LO at 500 MHz and at 1 GHz in one run, and each row reports the worse.
     - supply_tone_1m and supply_tone_10m at every corner with three samples. The bench prints each channel at each LO frequency (rejection_10m_i_lo1g_db and the like).

Review of the first cut
-----------------------

The first cut, with every block as schematic transistors, was reviewed by reading its netlists and benches and by simulation at its corners, at five crossings of the ranges and on mismatch seeds that the sign-off does not use.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - C1
     - high
     - The V/R follower in bias_mirror sat in deep triode, because two NMOS gate-source voltages and a PMOS source-gate voltage do not fit in 1.71 V. The buffer reference ran 33 to 60 uA instead of 50 uA, and the LO swing at the quad gates moved from 0.415 to 0.602 V a side.
     - A buffer-tail reference that keeps every device saturated at 1.71 V over -40 to 105 C and follows only 1/R of the buffer loads.
     - bias_margin (every bias_mirror device at least 50 mV above vdsat) and buffer_reference (the buffer reference within 15% of its 1/R value) at every corner, from the bias bench, and the same bench in the crossings run (doc/crossings.rst).
   * - C2
     - high
     - The output common mode was set open loop by the tail less the bleed through the load, so it spanned 1.240 to 1.607 V over the crossings, amplified mirror mismatch (1.276 V on one ss_cold sample) and moved 180 mV with the supply.
     - cm_feedback closes a loop per channel on the bleed sources, with a target that is a fixed fraction of vdd.
     - output_common_mode_low and output_common_mode_high with three samples at every corner, cmfb_phase_margin at every corner, the supply bench's output level after power-up (power_up_common_mode_low and power_up_common_mode_high), and the crossings run.
   * - C3
     - high
     - At ss, 105 C and 1.71 V the gm devices fell 14 mV below vdsat at each lower-LO crossing, because their vdsat rises when hot while the gm drain follows the lower gate level down, and the gate-level replica's PMOS sources sat in triode.
     - The lower gate level's replica holds a gm device at its own current density, with saturated sources.
     - stack_margin with three samples at every corner, and the crossings run at ss, 105 C, 1.71 V.
   * - C4
     - medium
     - The LO buffers did not limit at 1 GHz. The 10 to 90% rise at the quad gates was 211 to 266 ps and the fall 129 to 147 ps in a 1005 ps period, so both switches of a pair conducted for a large share of each half period.
     - A faster last buffer stage, within the supply current limit.
     - lo_edge_time, at most 150 ps at LO 1 GHz at every corner (lo_phase.edge_ps), and the crossings run.
   * - C5
     - medium
     - The trim code was searched again at each corner's own temperature and supply, where a production trim is set once at test. The tt code applied at ss_cold moved one seed from 40.0 / 41.2 dB to about 38.1 / 37.3 dB.
     - The search runs at 27 C and 1.8 V on the corner's process, resistor and capacitor corner and seed, and the figures are recorded with that code at the corner's own temperature and supply.
     - The trim rows as they stand. A unit test of the trim bench's main program checks that the search runs at 27 C and 1.8 V and the record at the corner.
   * - C6
     - medium
     - The trim bench took 10 to 20 minutes a run on an eight-core machine, against its own 20-minute limit, and the whole CI took over 35 minutes.
     - The trim bench simulates about 1 us a run, a reltol below the default stands only in the benches that measure millivolts (3e-4 in trim, the model bench and the supply tone), and each bench's minutes is at least 2.5 times its slowest measured run.
     - The README's table of each bench's measured time and the whole CI's wall time.
   * - C7
     - medium
     - Supply-tone rejection was measured with the LO at 500 MHz only.
     - As R9.
     - supply_tone_1m and supply_tone_10m.
   * - C8
     - medium
     - The output common mode, stack margin and LO phase error were judged without mismatch. The phase error at code 8 read 2.36 to 2.89 degrees at tt over eight seeds against 2.5 degrees nominal.
     - Three samples on those rows, and a row for the phase error with samples.
     - output_common_mode_low, output_common_mode_high, stack_margin and lo_phase_error_mismatch, each with three samples at every corner.
   * - C9
     - low
     - The trim bench's main program and search were untested: before and after swapped, the beat frequency swapped, or the worst of I and Q dropped all passed the unit tests.
     - A test of the main program on synthetic records, with the simulator call replaced.
     - test_trim_main in tests/test_benches.py, with I worse than Q, the reverse, and code 8 chosen on both channels, and test_trim_main_draw_moved for a search and a record on different mismatch draws.

Review of the change
--------------------

The change that answered the first cut's review was reviewed by arithmetic before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - D1
     - high
     - Ten transients of about 250 ns at 0.1 us a minute is about 25 minutes a trim run, against an 8-minute budget.
     - Budgets are set in simulated time: about 1 us a trim run, both supply-tone LO frequencies in one run, CI aiming at 30 minutes on eight cores and under 60.
     - The README's table of each bench's measured time and the whole CI's wall time.
   * - D2
     - high
     - At 1.71 V an error amplifier whose inputs sit at 0.8 vdd cannot drive the bleed gates (0.41 to 0.71 V) directly.
     - cm_feedback divides the sensed level by four and takes its target as a fifth of vdd from the same resistor units, so a PMOS pair works near 0.35 V at its gates. Its output drives an NMOS sink that sets the current of the bleed master diode in gm_stage, so the loop needs no level at the bleed gates themselves.
     - cmfb_phase_margin and the output common-mode rows at every corner, and the crossings run.
   * - D3
     - medium
     - With the bleed-gate capacitor to vss, power-up starts with the bleed fully on and every switch off, where the loop's polarity is not assured, and above the loop's bandwidth a 10 mV supply tone at 10 MHz drives about 30 uA a side.
     - The bleed-gate capacitor returns to vdd. The supply bench ramps the supply with the bleed gates starting at vss and at vdd, and with ibias arriving late.
     - power_up_common_mode_low and power_up_common_mode_high at every corner, and supply_tone_10m.
   * - D4
     - medium
     - trim_code_agreement would compare a transistor code searched at 27 C and 1.8 V with model terms taken at the corner's temperature and supply; about 2 LSB moved between tt and ss_cold on one seed.
     - The model's trim terms are probed in the trim bench's own search deck at the search's 27 C and 1.8 V; the model bench takes its gain and third-order terms at the corner's own temperature and supply.
     - trim_code_agreement at every corner with three samples.

Review of the signed-off macro
------------------------------

The signed-off macro was reviewed by simulation and by reading: a whole CI run from a fresh clone, the LO waveforms at the quad gates, the trim bench on mismatch draws that no run had used, the core's own sign-off with a p/n table of its extracted capacitances, the trim bench with mismatch off on a mended core, the model with altered terms, and the README followed on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - E1
     - high
     - The trim bench recorded LO rejection at 1.8 V and 27 C at every corner, because the draw check at the head of the record deck sets them and a bare reset keeps them. ss_cold sample 2 gave 35.62 dB at 1 GHz as signed off and 34.94 dB at its own 1.71 V.
     - The record deck sets the corner's own supply and temperature again before each record transient.
     - test_record_deck_at_corner_conditions and test_search_deck_at_trim_conditions in tests/test_benches.py read the written decks and check the supply and temperature in force at each transient. The trim rows at every corner with three samples.
   * - E2
     - high
     - The model's third-order term was compressed twice: the intercept read from one two-tone run at -20 dBm was used as the model's small-signal intercept, and the model was run at -20 dBm again. The planted model fault gave -9.4 dBm on the transistors at ff_hot and -10.7 dBm from the model.
     - The read intercept A at tone amplitude a is referred to the model's small-signal intercept, vip3^2 = h1 h2 A^2 / r + (h1^2 + 2 h2^2) a^2 with the RF pole's responses h1 and h2 at the tones and the output pole's ratio r at the wanted and product frequencies (A^2 + 3 a^2 without poles). The bench fails if the model's intercept at the probe level lies more than 0.1 dB from the transistors'.
     - The referral tests in tests/test_model_bench.py (inverted against a numerical cubic, and run end to end in Icarus). iip3_rf_2g at every corner. The planted fault tests/faults/long_target_unit.patch is caught at tt and ss_cold with the transistors below -10 dBm as well (-11.08 and -12.08 dBm, model -11.09 and -12.08 dBm) and not at ff_hot, where both read -9.37 dBm (doc/model_fault.rst).
   * - E3
     - medium
     - The trim weights were taken at stage two of the buffer and applied as duty-cycle steps at the quad gates, where a code moves the duty 19 to 27% less, so the model's optimum under-corrected.
     - The trim bench takes the scale of the weights from each lower buffer's output duty step from code 4 to code 12 (bit 3 alone) in its search transient, and the ratio of the bits from the one-hot operating points of the trimmed stage.
     - test_trim_weights_from_output_step and its neighbours in tests/test_benches.py, and test_trim_main with five-code offsets. trim_code_agreement at every corner with three samples. The offset trim test's new case offset_lo0_stage2_large (about seven codes of offset at stage two), which prints the base run's closest approaches; its cases' misses are listed in the pending list with what the runs show.
   * - E4
     - high
     - The drawn core was not symmetric: every LO n track was 14.2 um longer than its p track, each n bus lay beside a vss bus and each p bus beside the ring, and the second quad island was a shifted copy. The core's LO rejection floor with mismatch off was 54.2 dB at 1 GHz.
     - Both tracks of every pair span the same extent, every bus lies between two vss buses, the second island of each quad is the first mirrored with its input and output nets swapped, the coupling and output capacitors are stacked in mirrored pairs with the coupling capacitors' bottom plates on rf, and every guard ring is strapped on all four sides.
     - scripts/pn_table.py and its tests (tests/test_pn_table.py); the p/n table of the mended core in doc/mixer_core_pn_table.rst, every pair within 2% and every LO coupling into a signal pair within 0.05 fF; make trim-resolution, 58.9 dB at 1 GHz on the mended extracted core (doc/trim_resolution.rst, commit 1b10215).
   * - E5
     - high
     - make top, the README's first command, failed on a fresh clone, because no GDS of the core existed until make gds.
     - Every make target that simulates depends on the GDS it needs, and make datasheet-plots runs the model bench that it plots.
     - tests/test_make.py dry-runs each make command of the README's Running section on a copy of the tracked files and fails where one would simulate before the GDS is built.
   * - E6
     - medium
     - The datasheet marked every transistor row "extracted core" although the LO network, buffers and bias were schematics, dropped "estimate" from the noise figure, and gave the supply current at tt only, where the crossings reach 17.7 mA.
     - scripts/datasheet_table.py takes each row's view from the configuration (a cell with a layout key is extracted, every other block a schematic, the model rows the model, the noise rows an estimate) and gives minimum, typical and maximum. The supply current is printed at every corner by the stretch row supply_current_corners, and at the crossings from their record.
     - tests/test_datasheet_table.py, and the datasheet's tables printed from the CI run.
   * - E7
     - low
     - The noise estimate added the load and degeneration resistors' thermal noise by hand, but res_high_po is noisy in .noise, so the estimate was 0.55 dB pessimistic.
     - The added terms are dropped; the estimate takes every device's noise from .noise.
     - noise_figure_dsb, and the noise tests in tests/test_benches.py.
   * - E8
     - medium
     - The model's gain agreement at RF 2 GHz was taken at -20 dBm, where the cubic fitted at the same point moves both sides alike, and the model bench's fits had no tests. A buffer with a tenth of its tail agreed within 0.34 dB.
     - model_gain_agreement compares the model with a single-tone transient of the macro at RF 2.0 GHz and -30 dBm, where the cubic drops out, and every fit of the model bench has known-answer tests.
     - tests/test_model_bench.py: the RF pole fit, the output pole, the two-tone reading, the referral and the whole bench on synthetic records, each with a factor-of-2 check, I worse than Q and the reverse, and missing or garbled records failing. model_gain_agreement at every corner.
   * - E9
     - high
     - The LO path, where the duty-cycle errors that set LO rejection arise, is a schematic with no wire loads on its internal nodes, and only the core is drawn, so the macro cannot be placed.
     - Draw lo_network and lo_buffer, then the whole macro with pins on its edge.
     - lo_network and lo_buffer are drawn (layout/lo_network.py, layout/lo_buffer.py), each passes its own configuration (signoff/lo_network.toml, signoff/lo_buffer.toml: DRC, LVS, extraction and one row of the block alone), and the sign-off of the whole macro takes every LO row on their extractions with the extracted core. The drawn LO path's wiring leaves lo_edge_time missed at every corner (listed in the pending list, LO edge at the quad gates on the drawn LO path). bias_mirror, cm_feedback and the whole macro are not drawn yet (mixer_top_layout in the pending list).

Review of the change: the drawn LO path and the whole macro
-----------------------------------------------------------

The Layout, Views and Integration figures sections of the architecture and its CPU budget were reviewed by reading and arithmetic before any of it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - F1
     - high
     - Two planted circuit faults and the offset trim test's stage-two cases patch the schematics of cm_feedback and lo_buffer. Once those blocks are simulated from their extraction the patches no longer reach the simulation.
     - A patch on a drawn block also edits its layout script and rebuilds the GDS, or the slip moves to a net of mixer_top.
     - The offset trim test's two stage-two cases now make xbuf0 a drawn copy of the buffer, lo_buffer_leak, with the leak resistor from stage2_p to a leak pin in its own schematic and layout script, and the test copies every block's GDS and runs make gds in each copy, so the extracted copy carries the leak and the other three buffers stay as drawn. A first form of the cases drew the leak into layout/lo_buffer.py itself, so every buffer carried it with its pin open, and in the CI run of commit 838c7fa that moved Q by one code in both cases; on the first drawing (make offset-trim on commit 2dd39c4) it had moved I by -3 and -7 with Q still. In the CI run of commit 9c520ca, with the buffer's tails redrawn and the copies' schematics following them, the two stage-two cases moved I by -2 and -6 codes on transistors and in the model, with Q still, and both planted faults of the whole macro were caught; the same in the CI run of commit b9f27bd, with the replica's pmos row redrawn in the buffer and in both copies' schematics. The cm_feedback fault still patches a schematic, which reaches the simulation while cm_feedback is not drawn.
   * - F2
     - high
     - The whole macro's LVS fails while cells/mixer_top.spice holds its 22 estimated wire-load capacitors, which cannot be drawn.
     - The wire loads move into a file that the benches include beside the macro, on its xdut nodes.
     - Not covered yet: the whole macro is not drawn (mixer_top_layout in the pending list). The whole macro's LVS, when it is.
   * - F3
     - high
     - About 400 of CI's 407 core-minutes are whole-macro runs, so an extracted LO path a third more costly takes CI to about 63 minutes, over the 60-minute bound here.
     - The drawn blocks' cost is paid for by savings in the benches, the configurations run side by side, and the time-outs follow the new measured runs.
     - Covered. The CI run of commit b9f27bd on a fresh clone, with mixer_core, lo_network and lo_buffer extracted, took 53.0 minutes here, against 72.5 minutes for commit 9c520ca and 75.0 minutes for the last run with the LO path as schematics (commit 2d2d6b5). What paid for it: lo_buffer's tails and mirror in one row of 10 um fingers and its replica's pmos row in 4 um fingers (169 transistors a buffer in its extraction against 234), KLU in every transient deck, and each bench's step and tolerance set where a comparison at tt showed its figures in place (the README's Sign-off section lists each): trim at reltol 3e-4, the model bench at 40 ps and 3e-4 with one 100 ns window, top and gain at 40 ps, lo_phase at 20 ps below 1 GHz, supply at 80 ps, the block benches of lo_buffer and the core at 5 and 20 ps; the offset trim test runs searches only, the unit tests, all configurations and the offset trim test run side by side, the whole macro's own rows are listed longest bench first, and every time-out is at least 2.5 times its bench's slowest run in that CI run (the README's bench table). The whole macro's rows ended 47.4 minutes in, and its two planted faults took 5.7 minutes after them.
   * - F4
     - medium
     - mixer_core brought all sixteen signal ports out of one edge, so with the buffers on that edge the baseband, tail and bleed nets would run past the buffer row, and a network leaving in phase order must cross one LO pair over another.
     - The core's LO ports leave on one edge in the order 90, 0, 45, 135 and its baseband, tail and bleed ports on the opposite edge; the network's phases leave chain by chain in the same order.
     - The core's LO ports leave across the top edge in the order 90, 0, 45, 135 and its baseband, tail and bleed ports across the bottom (layout/mixer_core.py). The network's eight phases leave across its top edge in the order p90_n p90_p p0_n p0_p p45_p p45_n p135_p p135_n, chain by chain with the I side mirrored, and each buffer takes its LO pair on the bottom edge and gives it out on the top, so no LO pair crosses another through the buffer row (layout/lo_network.py, layout/lo_buffer.py, signoff run on each block's configuration). The p/n tables of the three drawn blocks are in doc/ (make pn-table). The whole macro's LVS is not covered yet, because the macro is not drawn.
   * - F5
     - medium
     - The bias bench reads 47 device operating points of bias_mirror by instance name, which an extracted bias_mirror renumbers.
     - Benches read node voltages and drive copies of the devices from them, as the top bench does for the stack margin.
     - Not covered yet: bias_mirror is a schematic. bias_margin and buffer_reference on the drawn bias_mirror, when it is drawn.
