# midband-subharmonic-mixer

A SKY130 hard macro that converts 1 to 2 GHz directly to I/Q baseband. It is a stacked two-level sub-harmonic mixer driven in half-quadrature from an LO of 500 MHz to 1 GHz, so an LO tone that leaks into the RF port lands at the LO frequency rather than at DC. The lower-level LO buffers carry a 4-bit threshold trim, set in production for LO rejection. The circuit is hand-written SPICE on nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, and runs from 1.71 to 1.89 V over -40 to 105 C. The core (both transconductors, the four quads and their loads), the LO phase network and the LO buffer are drawn by klayout.db scripts, and every transistor figure below takes them from their extracted layouts. The bias mirror, the common-mode loops and the whole macro's floorplan are not drawn yet.

```
            lo_p/lo_n                               ibias
               |                                      |
        +------v--------+                      +------v------+
        | lo_network    |  0, 45, 90, 135 deg  | bias_mirror |--> tails, loop bias, buffer reference, gate levels
        +--+---+---+--+-+                      +-------------+
           |   |   |  |
     lo_buffer x4 (0 and 45 trimmed by trim_i, trim_q; 90 and 135 at code 8)
           |   |   |  |
   rf_p/rf_n --> gm_stage I --> lower quad (0)  --> upper quad (90)  --> loads --> bb_i_p/bb_i_n
             \-> gm_stage Q --> lower quad (45) --> upper quad (135) --> loads --> bb_q_p/bb_q_n
             |<---------------------- mixer_core (drawn) ------------------------->|
                        cm_feedback x2: output common mode --> bleed gates
```

## How it works

Each channel's transconductor current is commutated by a lower quad at one LO phase and an upper quad 90 degrees later. The product of the two square waves is a square wave at twice the LO, so the RF at 2 LO +- IF reaches baseband with a conversion gain of (2/pi) Gm Reff. The Q channel's phases lie 45 degrees after the I channel's, which is 90 degrees at twice the LO, so the outputs are in quadrature. A tone at the LO frequency reaches DC only through the duty-cycle error of the LO waveforms (A Wide-Bandwidth Si/SiGe HBT Direct Conversion Sub-Harmonic Mixer/Downconverter, Section II-B, eq. 12). The lower buffer's threshold trim cancels the lower level's share, and the upper level's share is held small by matching.

PMOS bleeds carry about 60% of each transconductor's tail into its drains, so the switches and loads carry only 0.3 mA a side and the stack fits in 1.71 V. A common-mode loop per channel senses the outputs through res_high_po dividers and sets the bleed current so that the output sits at 0.8 vdd whatever the process, temperature and mirror mismatch.

| block | file | contents |
|---|---|---|
| gm_stage | cells/gm_stage.spice | AC-coupled NMOS pair with resistive degeneration, split tail of 0.75 mA a side, PMOS bleeds into the drains |
| switch_quad | cells/switch_quad.spice | four nfet_01v8_lvt switches, used for both levels |
| mixer_core | cells/mixer_core.spice, layout/mixer_core.py | both gm_stage, four switch_quad, 1.2 kohm res_high_po loads, 0.5 pF output capacitors |
| cm_feedback | cells/cm_feedback.spice | output sense divider, 0.2 vdd target from matched units, PMOS error pair, NMOS sink on the bleed master |
| lo_network | cells/lo_network.spice, layout/lo_network.py | two RC-CR splits, each followed by a polyphase stage, giving four differential phases 45 degrees apart |
| lo_buffer | cells/lo_buffer.spice, layout/lo_buffer.py | four stages with res_high_po loads, the first degenerated and AC-coupled to the second, 4-bit binary trim DAC on the second pair, two fast stages that limit at 1 GHz, AC-coupled output at the quad gate level |
| bias_mirror | cells/bias_mirror.spice | mirrors from ibias, replicas for the gate levels (the lower one through a gm device at its own density), a vdd-over-R reference for the buffer tails |
| mixer_top | cells/mixer_top.spice | the blocks wired, with estimated wire loads on the nets between blocks |
| model | model/mixer_model.sv, model/mixer_model_tb.sv | real-number SystemVerilog model of the macro and its Icarus bench |

The macro has no logic. The trim word is a static pin word, buffered by inverters on the macro's own supply, so there is no logic bench, reset test or flow.

## Model

model/mixer_model.sv is a real-number SystemVerilog model of the macro, run in Icarus Verilog (-g2012) by its bench model/mixer_model_tb.sv and by scripts/model.py. Each channel is a first-order RF pole, a transconductor y = a1 (v - (4/3) v^3 / vip3^2), commutation by the product of the lower and upper square waves with each buffer's duty-cycle error (the lower one moved by the trim word through its weight per bit, the trim decode written as logic), and a first-order output pole. Its terms come from the transistors at the same corner and seed, probed on the macro's own instances.

The model bench (scripts/model_bench.py) fits the gain and RF pole to the conversion gain at RF 1.0 and 1.5 GHz (one tone at -30 dBm, IF 10 MHz) and reads the output pole from the output impedance. The intercept A is read from a two-tone run at 2.005 and 2.010 GHz with tones of amplitude a (-20 dBm each). That reading holds the cubic's own compression, so the model's small-signal intercept is vip3^2 = h1 h2 A^2 / r + (h1^2 + 2 h2^2) a^2, where h1 and h2 are the RF pole's response at the two tones and r is the output pole's response at the wanted IF (15 MHz) over that at the product's (10 MHz). Without the poles this is A^2 + 3 a^2. The model, run at -20 dBm, then gives the transistors' intercept (iip3_rf_2g), and the bench fails if the two differ by more than 0.1 dB. The gain is compared at RF 2.0 GHz with one tone at -30 dBm, the model against a single-tone transient of the macro (model_gain_agreement). The bench's model runs hold code 8, where the trim weights multiply zero, so it takes no trim terms, and its duty-cycle errors are read in the 2 GHz transient.

The trim bench probes the duty-cycle errors and the trim weights in its own search deck at 27 C and 1.8 V, runs the model at all sixteen codes and prints code_step against its own choice (trim_code_agreement). The weight per bit is taken at the buffer outputs that drive the quad gates: the duty step of each lower buffer from code 4 to code 12 (bit 3 alone) in the search transient sets the scale, and the one-hot operating points of the trimmed stage set the ratio of the bits. The stage's own slope at its zero crossing would overstate the step, because the limiting stages and the AC-coupled output pass only part of it.

The offset trim test (`make offset-trim`, scripts/offset_trim.py, run by `make test` beside the sign-off) applies each deliberate offset in tests/cases/offset_*.patch to a copy of the tracked files, runs the trim bench on the copy and on the tree itself at tt with mismatch off, and requires the transistor search's code and the model's optimum for I to move by the same step, with Q still. A case that fails is printed as a miss and must be listed in signoff/pending, and a case that passes must not be; a run that cannot be read fails the test. Each run's closest approaches are printed. In its run on this machine (`make offset-trim` on commit 46ddad4 with the three cases, 9.8 minutes with the four runs side by side, symmetric extracted core), the base run chose code 8 on both channels on transistors and in the model, with closest approaches at 7.96 for I at both LO frequencies:

| case | offset | code for I, transistors | model's optimum for I | result |
|---|---|---|---|---|
| offset_lo0_stage2 | about 11 uA from vdd into stage2_p of the I buffer, where the trim acts | 8 to 6 | 8 to 5 | miss, listed |
| offset_lo0_stage2_large | about 30 uA into stage2_p of the I buffer, about seven codes | 8 to 2 | 8 to 2 | pass |
| offset_lo0_output | 366 kohm from lo0_p to vss, after the buffer's limiting stages | 8 to 10 | 8 to 12 | miss, listed |

In the first stage-two case the transistors' closest approach lies at codes 5.45 and 5.51 (500 MHz and 1 GHz) and the model's rejection peaks between codes 5 and 6, so both optima lie near the half code, and the two searches, which weigh the LO frequencies differently, round them to neighbouring codes. The larger stage-two case moves both by six codes. The output case is a miss of the model: it reads the output offset as a duty-cycle error of 3.1 codes of its step per code at 500 MHz and 4.0 codes at 1 GHz, while the transistors' closest approach lies at codes 10.69 and 10.49, so the quads respond to an offset at their gates less at 1 GHz than the duty there says. A run of the same test on the shielded layout (commit ae733a8) moved the larger stage-two case to codes 3 and 2, a listed miss there.

## Ports

The port table, with each pin's level, impedance and drive, is in the datasheet's Ports section ([doc/datasheet.md](doc/datasheet.md#ports)). The pins are vdd and vss, rf_p and rf_n, lo_p and lo_n, ibias, the trim words trim_i3..trim_i0 and trim_q3..trim_q0, and the baseband outputs bb_i_p, bb_i_n, bb_q_p and bb_q_n.

## Layout

![mixer_core layout](doc/mixer_core_layout.png)

mixer_core measures 124.6 um by 255.5 um (31,828 um2). The Q channel is drawn once and the I channel is its mirror. The gm units are in ABBA BAAB order with dummies, the tail and bleed halves are interleaved around their diodes, and each quad is two islands of eight fingers, the second the first mirrored with its input and output nets swapped, so both outputs of every quad carry the same diffusion and wiring. The coupling capacitors and the output capacitors are stacked in mirrored pairs, the coupling capacitors with their bottom plates on rf. Each net runs on its own m3 track with a vss shield track between every pair of tracks, both tracks of every pair span the same extent, every bus lies between two vss buses, and every guard ring is strapped on m1 on all four sides. The extraction matches p against n within 2% on every pair and each LO coupling into a signal pair within 0.05 fF (doc/mixer_core_pn_table.rst, printed by scripts/pn_table.py, `make pn-table`). The LO ports leave across the top edge in the order 90, 0, 45, 135, the baseband, tail and bleed ports across the bottom edge, and rf, vg_gm, vdd and vss are on m2 on the vertical centre line. doc/failures/mixer_core_lo_asymmetry.rst gives the LO rejection that each step of this symmetry is worth. `make gds` writes build/gds/mixer_core.gds, and `make plot` makes the picture above from it.

lo_network measures 213.9 um by 60.7 um (12,993 um2). The Q chain is on the right and the I chain is its mirror. Each chain's RC-CR row and its polyphase row are each one array, mirrored about the row's middle with p and n swapped, between bands of m2 buses with vss shields, and a tap ring strapped on m1 surrounds the block. The eight phases leave across the top edge in the order p90_n, p90_p, p0_n, p0_p, p45_p, p45_n, p135_p, p135_n, facing the buffer row and through it the core's LO ports, and in_p, in_n and vss leave across the bottom edge. The eight phase nodes carry 25.87 to 26.77 fF (a spread of 0.89 fF against the 1 fF allowed) and every p/n pair matches within 0.7% (doc/lo_network_pn_table.rst).

lo_buffer is drawn once and placed four times. It measures 99.6 um by 209.1 um (20,839 um2, above the architecture's area budget of 0.012 mm2). Its stages follow each other up the block so that the signal tracks stay short, each pair in ABBA with dummies, the trim units in one common-centroid row with dummies, the trim switches in two mirrored rows beside the third pair and the inverters away from the pairs. The tails and the mirror share one row of 10 um fingers, the widest that divides every tail, with the split first-stage tails alternating in its middle; its extraction holds 179 transistors, against 234 when the tails were two rows of 5 um fingers, and every whole-macro run evaluates four of it. The coupling capacitors and bias resistors are mirrored pairs. out_p and out_n leave across the top edge, and the LO inputs, supplies, ibias, vgate and the trim bits across the bottom. Its extraction matches stage two within 0.1% in total and 2.9% to vss, and four pairs have entries between 2.1% and 3.8% (doc/lo_buffer_pn_table.rst). Its wiring still slows the LO edge at the quad gates beyond the project's 150 ps (doc/failures/lo_edge_drawn_buffer.rst).

## Results

The reference manual, with ports, operating conditions, every row's minimum, typical and maximum at the sign-off corners with its view, the supply current at each corner and crossing, curves, the trim procedure and integration notes, is doc/datasheet.md.

The figures of the drawn LO path come first. The trim rows are from the CI run of commit 10e0b35 on a fresh clone (.ci/run with an empty HOME, nine runs, extracted core, lo_network and lo_buffer), the LO phase and edge rows from `signoff sim signoff/mixer.toml lo_phase --corner tt,ss_cold,ff_hot --samples 3` on the same layouts (commit 838c7fa), and the whole-macro gain at tt from the same CI run. That CI run had not finished when these figures were written, so the rows it had not reached yet are given in the second table, on the LO path as schematics.

| figure | limit | worst on the drawn LO path | where |
|---|---|---|---|
| LO rejection after trim, LO 500 MHz | at least 26 dB | 39.3 dB | ss_cold, sample 3 |
| LO rejection after trim, LO 1 GHz | at least 26 dB, stretch 35 dB | 37.6 dB | ss_cold, sample 3 |
| LO rejection at code 8, LO 500 MHz and 1 GHz | printed | 40.0 and 36.5 dB | ss_cold, samples 3 and 1 |
| trim code against the model's optimum | at most 1 code | 1 code | tt, ss_cold and ff_hot |
| LO phase error, without and with mismatch | at most 4 deg | 3.35 and 3.64 deg | ff_hot |
| LO edge at the quad gates, LO 1 GHz | at most 150 ps | 196.4 ps, missed and listed (167.7 ps at ff_hot, 179.9 ps at tt) | ss_cold |
| conversion gain, whole macro, RF 1.5 GHz | at least 5 dB | 10.9 dB at tt | tt |
| stack margin over vdsat | at least 0 mV | 157.2 mV at tt | tt |

Every figure below comes from the CI run of commit 2d2d6b5 on a fresh clone (.ci/run with an empty HOME), where both configurations ended SIGNOFF PASS. The transistor rows simulate mixer_core as its extracted layout (capacitance only) and lo_network, lo_buffer, bias_mirror and cm_feedback as schematics with junction areas, with estimated wire loads on the nets between blocks; the model rows come from the real-number model with terms taken in the same runs. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C). Rows with mismatch use three fixed-seed samples at each corner, and the worst is given. The trim code is searched at 27 C and 1.8 V on each corner's process, passives and seed, and the rejection is recorded at the corner's own temperature and supply.

| figure | limit | worst | view |
|---|---|---|---|
| LO rejection after trim, LO 500 MHz | at least 26 dB | 38.2 dB (ss_cold, sample 2) | extracted core, schematic LO path |
| LO rejection after trim, LO 1 GHz | at least 26 dB | 34.7 dB (ss_cold, sample 2) | extracted core, schematic LO path |
| LO rejection after trim, stretch | at least 35 dB | 34.7 dB at 1 GHz (ss_cold, sample 2), missed | extracted core, schematic LO path |
| LO rejection at code 8, LO 500 MHz and 1 GHz | printed | 37.8 and 34.5 dB (ss_cold, sample 2) | extracted core, schematic LO path |
| trim code against the model's optimum | at most 1 code | 1 code | transistors against the model |
| conversion gain, RF 1.0 and 2.0 GHz | at least 5 dB | 9.6 and 8.9 dB (ff_hot) | extracted core, schematic LO path |
| conversion gain, whole macro, RF 1.5 GHz | at least 5 dB | 9.3 dB (ff_hot), 11.0 dB at tt | extracted core, schematic LO path |
| conversion gain, core alone, RF 2.0 GHz | at least 5 dB | 7.7 dB (ff_hot) | extracted core |
| LO phase error, without and with mismatch | at most 4 deg | 2.6 and 3.4 deg (ff_hot) | schematic LO path, extracted core |
| LO edge at the quad gates, LO 1 GHz | at most 150 ps | 139.7 ps (ss_cold) | extracted core, schematic LO path |
| supply-tone rejection, 1 and 10 MHz | at least 35 dB | 54.9 dB (ff_hot, sample 2) and 56.9 dB (ss_cold, sample 2) | extracted core, schematic LO path |
| supply current, LO at 1 GHz, tt | at most 17 mA | 14.96 mA | extracted core, schematic LO path |
| common-mode loop phase margin | at least 45 deg | 67.3 deg (ss_cold) | extracted core, schematic loop |
| output common mode with mismatch, after power-up | 1.3 to 1.6 V | 1.351 to 1.550 V, 1.365 to 1.513 V | extracted core, schematic LO path |
| stack margin over vdsat with mismatch | at least 0 mV | 97.7 mV (ff_hot, sample 3) | extracted core, schematic LO path |
| bias_mirror margin, buffer reference against 1/R | at least 50 mV, within 15% | 157.8 mV, -7.7 to +7.6% | schematic bias_mirror |
| IIP3, RF 2 GHz | at least -10 dBm | -3.47 dBm (ss_cold) | model |
| model against transistors, gain at RF 2 GHz, -30 dBm | at most 1 dB | 0.03 dB (ff_hot) | model against extracted core |
| DSB noise figure, stretch | at most 14 dB | 16.9 dB (ff_hot), missed | estimate from .noise, extracted core |

The IIP3 figure is the model's, and the model bench requires it to lie within 0.1 dB of the transistors' two-tone reading at the probe level. The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench holds both quads in one switching state with the gate levels from bias_mirror, leaves the LO buffers out, takes every device's noise from .noise (the kit's res_high_po is noisy there), and scales by pi^2/8 for square-wave commutation.

The runs outside CI are recorded in doc/: the crossings of the specification's ranges (doc/crossings.rst, on the shielded core of commit 198802e), 30 mismatch samples of the trim rows at ss_cold on the symmetric core (doc/mismatch.rst: lowest 36.5 dB at 500 MHz and 34.7 dB at 1 GHz after trim), the trim bench's resolution with mismatch off (doc/trim_resolution.rst: 66.7 dB on the schematic core, the bench's floor, and 58.9 dB on the symmetric extracted core), the p/n table of the core's extraction (doc/mixer_core_pn_table.rst) and the slips tried for the model's planted fault (doc/model_fault.rst). The open items, each with its reason, are in signoff/pending.

## Running

```
make top              # the whole macro downconverting 1.5 GHz at tt and its three mismatch samples
make gds              # every drawn block, build/gds/BLOCK.gds from layout/BLOCK.py
make pn-table         # the p/n capacitance tables of the drawn blocks' last extractions
make test             # unit tests, the GDS, then signoff run on each configuration in signoff/ beside the offset trim test
make offset-trim      # the offset trim test alone (about 7 minutes, four trim searches side by side)
make crossings        # each block's shortest bench at the crossings of the ranges (about 40 minutes)
make mismatch         # the trim rows with 30 samples at ss_cold
make trim             # the trim search on transistors and on the model at each corner, written to doc/trim.rst
make datasheet-plots  # the model bench at the three corners, then doc/gain_vs_rf.png and doc/output_spectrum.png
make trim-resolution  # the trim bench at tt with mismatch off, on the schematic and the extracted core
```

`make top` builds the core's GDS and runs the top bench at tt without mismatch and with its three fixed-seed samples, four runs side by side that took 3.9 minutes on this eight-core machine (commit 8661c43's circuits). Its figures are printed, and signoff leaves its table and values in build/signoff/mixer.sim.top/spec (table.md, values.csv) with each run's deck and log beside them. Every target that simulates builds the GDS it needs first.

The benches are plain ngspice decks in benches/, with their measurement in scripts/ (Python with NumPy). Three block benches stand outside the sign-off configuration and run with plain ngspice from benches/ (`ngspice -b lo_network_ac.sp`, `lo_buffer_tran.sp`, `lo_buffer_trim.sp`). Design failures met on the way, with their causes and fixes, are in doc/failures/.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. `signoff run signoff/mixer.toml` simulates every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to the limits in signoff/mixer.limits.toml, an unchanged copy of the locked limits. mixer_core, lo_network and lo_buffer are simulated there as their extracted layouts (parasitics = "c"), bias_mirror and cm_feedback as schematics. Each drawn block also has a configuration of its own, which checks it alone with Magic and KLayout DRC, netgen LVS, extraction and one row on a figure of that block: signoff/mixer_core.toml (the core's gain at RF 2 GHz), signoff/lo_network.toml (the phase error from 45 degrees at LO 500 MHz to 1 GHz into four buffer inputs) and signoff/lo_buffer.toml (the duty-cycle error at code 8, LO 1 GHz, into one quad's gates). The core's and the network's configurations each hold a planted layout slip that LVS must catch (an open coupling plate, a polyphase plate drawn on the wrong node). The last line of each run is the verdict, and only SIGNOFF PASS is signed off. While a row of the specification is still open the verdict is SIGNOFF OPEN; signoff/pending lists each open item, the specification's and the project's own, with its reason. CI (.ci/run) installs what it needs, prints that list and runs `make test`.

`make test` starts the four configurations and the offset trim test together. To pay for the extracted LO path, the benches step coarser where that was shown to leave their figures in place: trim at 20 ps (the mismatch-off rejection within 0.4 dB of 10 ps), the model bench at 20 ps (gain and intercept within 0.02 dB), top, gain, lo_phase and the core's bench at 10 ps (within 0.01 dB and 1 ps of 5 ps), supply at 40 ps (the same current and levels as 20 ps) and the supply tone at reltol 3e-4 (within 0.1 dB of 1e-4 on its worst figures), each compared at tt or ss_cold with `signoff sim` on commit 76a1da3 and taking 0.5 to 0.8 of the time. The offset trim test runs the trim search alone, because it compares codes only. Its four runs took 2.9 minutes side by side with the LO path as schematics (commit 08cc262) against 9.8 minutes before.

Each bench's slowest run, from its first file to its last, and its time-out:

| bench | runs | slowest run | minutes |
|---|---|---|---|
| trim | 9, and 4 searches in the offset trim test | 26.9 min (CI run of commit 838c7fa); 43.5 min in the CI run of commit 10e0b35, on a loaded machine | 70 |
| supply_tone | 9 | 27.0 min (CI run of commit 10e0b35), 15.0 min with the LO path as schematics | 70 |
| model | 3, and 3 for the planted fault | not measured on the drawn LO path; 10.1 min with it as schematics | 45 |
| gain | 3 | 15.2 min (CI run of commit 10e0b35) | 40 |
| top | 12 | 8.8 min (CI run of commit 10e0b35) | 30 |
| lo_phase | 12 | 6.8 min (CI run of commit 10e0b35) | 30 |
| supply | 3, and 3 for the planted fault | not measured on the drawn LO path; 7.5 min at 20 ps with it as schematics | 30 |
| cmfb, bias, noise | 3 each | under 0.5 min | default |
| mixer_core (its own configuration) | 3 | 5.2 min | 15 |
| lo_network (its own configuration) | 3 | 0.1 min | 1 |
| lo_buffer (its own configuration) | 3 | 12.7 min (CI run of commit 10e0b35), 6.5 min (CI run of commit 838c7fa) | 35 |

CI's time on the drawn LO path is not known. The CI run of commit 838c7fa failed in the offset trim test (its stage-two leak was then drawn into every buffer and moved Q by a code) and was stopped, and part of it kept running beside the CI run of commit 10e0b35 for that run's first 38 minutes at a load near 16 on eight cores, so neither gives CI's time here. The trim stage alone took about 40 minutes of the second run. The last complete CI run, on the LO path as schematics (commit 2d2d6b5), took 75.0 minutes here, over the 60 minutes that should bound CI on this machine.

Tools: ngspice, Icarus Verilog (iverilog -g2012, for the model), Magic, netgen, KLayout with its Python module, Python 3 with NumPy and pytest, GNU make and signoff. The datasheet plots use matplotlib, which CI does not need.
