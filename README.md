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

The model bench (scripts/model_bench.py) fits the gain and RF pole to the conversion gain at RF 1.0 and 1.5 GHz (one tone at -30 dBm, IF 20 MHz) and reads the output pole from the output impedance. The intercept A is read from a two-tone run at 2.000 and 2.010 GHz, LO 990 MHz, with tones of amplitude a (-20 dBm each). That reading holds the cubic's own compression, so the model's small-signal intercept is vip3^2 = h1 h2 A^2 / r + (h1^2 + 2 h2^2) a^2, where h1 and h2 are the RF pole's response at the two tones and r is the output pole's response at the wanted IF (20 MHz) over that at the product's (10 MHz). Without the poles this is A^2 + 3 a^2. The model, run at -20 dBm, then gives the transistors' intercept (iip3_rf_2g), and the bench fails if the two differ by more than 0.1 dB. The gain is compared at RF 2.0 GHz (LO 990 MHz, IF 20 MHz) with one tone at -30 dBm, the model against a single-tone transient of the macro (model_gain_agreement). The bench's model runs hold code 8, where the trim weights multiply zero, so it takes no trim terms, and its duty-cycle errors are read in the 2 GHz transient. Every LO, RF and IF of the bench, and the 10 MHz spacing of the two tones, has a whole number of periods in 100 ns, so each transient is 50 ns of settling and one 100 ns window.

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

lo_buffer is drawn once and placed four times. It measures 99.6 um by 211.1 um (21,038 um2, above the architecture's area budget of 0.012 mm2). Its stages follow each other up the block so that the signal tracks stay short, each pair in ABBA with dummies, the trim units in one common-centroid row with dummies, the trim switches in two mirrored rows beside the third pair and the inverters away from the pairs. The tails and the mirror share one row of 10 um fingers, the widest that divides every tail, with the split first-stage tails alternating in its middle, and the replica's pmos row, which carries only static bias, has 4 um fingers; its extraction holds 169 transistors, against 234 when the tails were two rows of 5 um fingers and 179 with that row in 2 um fingers, and every whole-macro run evaluates four of it. The coupling capacitors and bias resistors are mirrored pairs. out_p and out_n leave across the top edge, and the LO inputs, supplies, ibias, vgate and the trim bits across the bottom. Its extraction matches stage two within 0.1% in total and 2.9% to vss, and four pairs have entries between 2.1% and 3.8% (doc/lo_buffer_pn_table.rst). Its wiring still slows the LO edge at the quad gates beyond the project's 150 ps (doc/failures/lo_edge_drawn_buffer.rst).

## Results

The reference manual, with ports, operating conditions, every row's minimum, typical and maximum at the sign-off corners with its view, the supply current at each corner and crossing, curves, the trim procedure and integration notes, is doc/datasheet.md.

Every figure below comes from the CI run of commit b9f27bd on a fresh clone (.ci/run with an empty HOME, 53.0 minutes), where the four configurations passed every check but the open rows of signoff/pending. The transistor rows simulate mixer_core, lo_network and lo_buffer as their extracted layouts (capacitance only) and bias_mirror and cm_feedback as schematics with junction areas, with estimated wire loads on the nets between blocks; the model rows come from the real-number model with terms taken in the same runs. signoff's table calls these rows "met on the schematic" while any block of their bench is a schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C). Rows with mismatch use three fixed-seed samples at each corner, and the worst is given. The trim code is searched at 27 C and 1.8 V on each corner's process, passives and seed, and the rejection is recorded at the corner's own temperature and supply. The last column gives the same row with the LO path as schematics, from the CI run of commit 2d2d6b5, before lo_network and lo_buffer were drawn. Against the CI run of commit 9c520ca (72.5 minutes, the buffer's replica row then in 2 um fingers and the benches at their earlier steps), the rows without mismatch moved by at most 0.06 dB, 0.02 deg and 0.03 ps (the buffer's own duty-cycle error by 0.008 points, its bench now at 5 ps), and the rows with mismatch by up to 7 dB: the supply tone's worst fell from 54.0 and 50.4 dB to 47.5 and 43.6 dB, the worst LO phase error with mismatch rose from 3.53 to 3.74 deg, and the LO rejection after trim moved from 38.4 and 35.7 dB to 39.8 and 35.5 dB. Each fixed seed draws its mismatch over the devices of the netlist, and the buffer's extraction now has ten fewer transistors, so the samples are other draws; the rows without mismatch show how little the benches' new steps and tolerances moved.

| figure | limit | worst, drawn LO path and core | LO path as schematics |
|---|---|---|---|
| LO rejection after trim, LO 500 MHz | at least 26 dB | 39.8 dB (ss_cold, sample 3) | 38.2 dB |
| LO rejection after trim, LO 1 GHz | at least 26 dB | 35.5 dB (ss_cold, sample 3) | 34.7 dB |
| LO rejection after trim, stretch | at least 35 dB | 35.5 dB at 1 GHz (ss_cold, sample 3) | 34.7 dB, missed |
| LO rejection at code 8, LO 500 MHz and 1 GHz | printed | 39.5 dB (ss_cold, sample 2) and 35.7 dB (ss_cold, sample 3) | 37.8 and 34.5 dB |
| trim code against the model's optimum | at most 1 code | 1 code | 1 code |
| conversion gain, RF 1.0 and 2.0 GHz | at least 5 dB | 9.51 and 8.57 dB (ff_hot) | 9.6 and 8.9 dB |
| conversion gain, whole macro, RF 1.5 GHz | at least 5 dB | 9.10 dB (ff_hot), 10.87 dB at tt | 9.3 dB, 11.0 dB at tt |
| conversion gain, core alone, RF 2.0 GHz | at least 5 dB | 7.66 dB (ff_hot) | 7.7 dB |
| LO phase error, without and with mismatch | at most 4 deg | 3.33 deg (ff_hot) and 3.74 deg (ff_hot, sample 1) | 2.6 and 3.4 deg |
| LO edge at the quad gates, LO 1 GHz | at most 150 ps | 195.1 ps (ss_cold), missed and listed; 178.8 ps at tt | 139.7 ps |
| supply-tone rejection, 1 and 10 MHz | at least 35 dB | 47.5 and 43.6 dB (ff_hot, sample 2) | 54.9 and 56.9 dB |
| supply current, LO at 1 GHz, tt | at most 17 mA | 14.91 mA | 14.96 mA |
| common-mode loop phase margin | at least 45 deg | 67.3 deg (ss_cold) | 67.3 deg |
| output common mode with mismatch, after power-up | 1.3 to 1.6 V | 1.346 to 1.537 V, 1.365 to 1.513 V | 1.351 to 1.550 V, 1.365 to 1.513 V |
| stack margin over vdsat with mismatch | at least 0 mV | 112.3 mV (ff_hot, sample 3) | 97.7 mV |
| bias_mirror margin, buffer reference against 1/R | at least 50 mV, within 15% | 157.8 mV, -7.7 to +7.6% | the same |
| IIP3, RF 2 GHz | at least -10 dBm | -3.95 dBm (ss_cold) | -3.47 dBm |
| model against transistors, gain at RF 2 GHz, -30 dBm | at most 1 dB | 0.04 dB (ss_cold) | 0.03 dB |
| DSB noise figure, stretch | at most 14 dB | 16.9 dB (ff_hot), missed | 16.9 dB, missed |
| lo_network phase error into four buffer inputs (its own configuration) | at most 2.5 deg | 1.40 deg | not drawn then |
| lo_buffer duty-cycle error at code 8, LO 1 GHz (its own configuration) | within 0.1% | 0.031% (ss_cold) | not drawn then |

The IIP3 figure is the model's, and the model bench requires it to lie within 0.1 dB of the transistors' two-tone reading at the probe level. The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench holds both quads in one switching state with the gate levels from bias_mirror, leaves the LO buffers out, takes every device's noise from .noise (the kit's res_high_po is noisy there), and scales by pi^2/8 for square-wave commutation.

The runs outside CI are recorded in doc/: the crossings of the specification's ranges (doc/crossings.rst, on the drawn LO path and core of commit e0615de: every row met but the LO edge time, 234.5 ps at the worst crossing), 30 mismatch samples of the trim rows at ss_cold on the same layouts (doc/mismatch.rst: lowest 32.8 dB at 500 MHz and 30.9 dB at 1 GHz after trim, above the 26 dB limit, with two and four seeds under the 35 dB stretch figure), the trim bench's resolution with mismatch off (doc/trim_resolution.rst, make trim-resolution on commit b9f27bd at reltol 3e-4: 66.0 dB with every block as its schematic, the bench's floor, and 48.8 dB with the core and LO path extracted, their systematic residual), the p/n table of the core's extraction (doc/mixer_core_pn_table.rst) and the slips tried for the model's planted fault (doc/model_fault.rst). The open items, each with its reason, are in signoff/pending.

## Running

```
make top              # the whole macro downconverting 1.5 GHz at tt and its three mismatch samples
make gds              # every drawn block, build/gds/BLOCK.gds from layout/BLOCK.py
make pn-table         # the p/n capacitance tables of the drawn blocks' last extractions
make test             # unit tests, the GDS, then signoff run on each configuration in signoff/ beside the offset trim test
make offset-trim      # the offset trim test alone (about 7 minutes, four trim searches side by side)
make crossings        # each block's shortest bench at the crossings of the ranges (72 minutes here beside make mismatch)
make mismatch         # the trim rows with 30 samples at ss_cold (80 minutes here beside make crossings)
make trim             # the trim search on transistors and on the model at each corner, written to doc/trim.rst
make datasheet-plots  # the model bench at the three corners, then doc/gain_vs_rf.png and doc/output_spectrum.png
make trim-resolution  # the trim bench at tt with mismatch off, every block as its schematic, then the drawn blocks extracted
```

`make top` builds the core's GDS and runs the top bench at tt without mismatch and with its three fixed-seed samples, four runs side by side that took 3.9 minutes on this eight-core machine (commit 8661c43's circuits). Its figures are printed, and signoff leaves its table and values in build/signoff/mixer.sim.top/spec (table.md, values.csv) with each run's deck and log beside them. Every target that simulates builds the GDS it needs first.

The benches are plain ngspice decks in benches/, with their measurement in scripts/ (Python with NumPy). Three block benches stand outside the sign-off configuration and run with plain ngspice from benches/ (`ngspice -b lo_network_ac.sp`, `lo_buffer_tran.sp`, `lo_buffer_trim.sp`). Design failures met on the way, with their causes and fixes, are in doc/failures/.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. `signoff run signoff/mixer.toml` simulates every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to the limits in signoff/mixer.limits.toml, an unchanged copy of the locked limits. mixer_core, lo_network and lo_buffer are simulated there as their extracted layouts (parasitics = "c"), bias_mirror and cm_feedback as schematics. Each drawn block also has a configuration of its own, which checks it alone with Magic and KLayout DRC, netgen LVS, extraction and one row on a figure of that block: signoff/mixer_core.toml (the core's gain at RF 2 GHz), signoff/lo_network.toml (the phase error from 45 degrees at LO 500 MHz to 1 GHz into four buffer inputs) and signoff/lo_buffer.toml (the duty-cycle error at code 8, LO 1 GHz, into one quad's gates). The core's and the network's configurations each hold a planted layout slip that LVS must catch (an open coupling plate, a polyphase plate drawn on the wrong node). The last line of each run is the verdict, and only SIGNOFF PASS is signed off. While a row of the specification is still open the verdict is SIGNOFF OPEN; signoff/pending lists each open item, the specification's and the project's own, with its reason. CI (.ci/run) installs what it needs, prints that list and runs `make test`.

`make test` starts the unit tests, the four configurations and the offset trim test together. A whole-macro run costs about in proportion to its transistors and to its timepoints and Newton iterations. The four buffers hold most of the transistors, so lo_buffer's tails and mirror are one row of 10 um fingers and the replica's pmos row has 4 um fingers, which takes its extraction from 234 to 169 transistors (a copy of the block bench with its parallel fingers merged into 49 devices ran in 43 s against 141 s). Every transient deck runs on ngspice's KLU solver, which took the same timepoints and iterations as the default sparse solver in 13% less time on the lo_phase deck; the noise bench keeps the sparse solver, because KLU breaks .noise. Each bench steps as coarsely and converges as loosely as was shown to leave its figures in place, each setting compared at tt with `signoff sim` against the one before it, with two mismatch samples where the row has samples (on commit de8c3ae unless named):

- trim at 20 ps and reltol 3e-4: the rejections within 0.03 dB and the same codes as at 1e-4, in two thirds of the time; 40 ps moved the rejections by up to 0.5 dB, so the step stays.
- the model bench at 40 ps and reltol 3e-4: the intercept within 0.01 dB and the transistor gain within 0.05 dB of 20 ps at 1e-4. Its frequencies then moved so that one 100 ns window holds whole periods of every LO, RF and IF (RF 1.0, 1.5 and 2.0 GHz at IF 20 MHz, the two tones at 2.000 and 2.010 GHz with LO 990 MHz), which halves each transient.
- top and gain at 40 ps, where the step error control takes about 50 ps: within 0.06 dB of 20 ps, the common mode within 0.1 mV and the stack margin within 1.3 mV.
- lo_phase at 20 ps below 1 GHz (the phase errors within 0.03 deg of 10 ps) and at 10 ps at 1 GHz, where the edges are timed and 20 ps moved the edge by 3 ps.
- supply at 80 ps: the current within 0.01% and the levels within 0.1 mV of 40 ps.
- the lo_buffer block bench at 5 ps (the duty-cycle errors within 0.004% of 1 ps) and the core's bench at 20 ps (the gain within 0.02 dB of 10 ps).
- the supply tone at 40 ps and reltol 3e-4, as before (within 0.3 dB of 20 ps with mismatch off and within 0.1 dB of 1e-4; commits 6a947a5 and 76a1da3). At reltol 1e-3 one of its figures moved by 28 dB, and 80 ps steps took more timepoints than 40 ps, not fewer, so it stays.

The offset trim test runs the trim search alone, because it compares codes only. The whole macro's own rows in signoff/mixer.toml are listed longest bench first, so that the last runs to start are short.

Each bench's slowest run in the CI run of commit b9f27bd, from its first file to its last, and its time-out, at least 2.5 times that run (about four times, since machines here differ in speed by up to four times); the time-outs were set after that run, and a time-out moves no figure:

| bench | runs | slowest run | minutes |
|---|---|---|---|
| trim | 9, and 4 searches in the offset trim test | 19.4 min | 70 |
| supply_tone | 9 | 13.8 min | 60 |
| supply | 3, and 3 for the planted fault | 7.1 min | 30 |
| model | 3, and 3 for the planted fault | 4.8 min | 20 |
| gain | 3 | 3.5 min | 15 |
| lo_phase | 12 | 3.2 min | 15 |
| top | 12 | 2.3 min | 10 |
| cmfb, bias, noise | 3 each | under 0.5 min | default |
| mixer_core (its own configuration) | 3 | 2.2 min | 10 |
| lo_network (its own configuration) | 3 | under 0.1 min | 1 |
| lo_buffer (its own configuration) | 3 | 1.5 min | 10 |

The first 20 minutes of that run shared the cores with the unit tests, the three block configurations and the offset trim test's four searches, fifteen processes on eight cores, so the trim runs there took up to 19.4 minutes; the run started last, with the cores less loaded, took 13.3 minutes. CI took 53.0 minutes on this eight-core machine: the whole macro's rows ended 47.4 minutes in, with the unit tests (2 minutes), the block configurations and the offset trim test (10.6 minutes) beside them, and its two planted faults took 5.7 minutes after the rows, the supply bench's three power-up runs being the longest. The CI run before these savings (commit 9c520ca) took 72.5 minutes, and the last one with the LO path as schematics (commit 2d2d6b5) 75.0 minutes.

Tools: ngspice, Icarus Verilog (iverilog -g2012, for the model), Magic, netgen, KLayout with its Python module, Python 3 with NumPy and pytest, GNU make and signoff. The datasheet plots use matplotlib, which CI does not need.
