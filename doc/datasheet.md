# midband-subharmonic-mixer: datasheet

## Design

A SKY130 hard macro that converts RF of 1 to 2 GHz directly to I/Q baseband with an LO of 500 MHz to 1 GHz. Each channel is a stacked two-level sub-harmonic mixer: a degenerated NMOS transconductor, a lower switching quad driven at one LO phase and an upper quad driven 90 degrees later, so the RF at 2 LO +- IF reaches baseband and an LO tone that leaks into the RF port lands at the LO frequency, not at DC. A tone at the LO frequency reaches DC only through the duty-cycle errors of the LO waveforms (A Wide-Bandwidth Si/SiGe HBT Direct Conversion Sub-Harmonic Mixer/Downconverter, Section II-B, eq. 12), so the lower-level LO buffers of I and Q carry a 4-bit threshold trim, set once in production. PMOS bleeds carry about 60% of each transconductor's tail and a common-mode loop per channel holds the outputs at 0.8 vdd, so the stack fits in 1.71 V.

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

The macro has no logic: the trim word is a static pin word, buffered by inverters on the macro's own supply.

## Ports

| port | direction | level | impedance and drive |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | the only supply; 14.96 mA at tt with the LO at 1 GHz (Supply current below) |
| rf_p, rf_n | input | AC-coupled, no DC path | high impedance: each pin sees two 1 pF MIM coupling capacitors into the gm gates, each gate biased through 10 kohm. The benches drive it from 100 ohm differential (50 ohm a side) with 100 ohm across the pins, where -30 dBm is 14.1 mV peak differential |
| lo_p, lo_n | input | DC path to the source through the LO network | 4 dBm available from 50 ohm differential (1.0 V peak differential open circuit) into an RC network budgeted at no less than 150 ohm differential at 1 GHz |
| ibias | input | about 0.65 V | 50 uA sunk into the macro from an external current source; the pin sits near 0.65 V, and the macro has no start-up of its own and needs none |
| trim_i3..trim_i0, trim_q3..trim_q0 | input | CMOS, static, vdd or vss | threshold trim of the I and Q lower-level LO buffers, binary, bit 3 the most significant; code 8 (1000) is mid scale; a higher code lengthens the time with the buffer's positive output above its negative one |
| bb_i_p, bb_i_n, bb_q_p, bb_q_n | output | common mode 0.8 vdd, 1.35 to 1.55 V over corners and mismatch | 1.2 kohm res_high_po load a side with 0.5 pF to vss; differential output pole near 125 MHz with the filter load (model bench, tt) |

## Operating conditions

| item | range |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 105 C |
| RF | 1.0 to 2.0 GHz, -30 dBm typical per tone in the benches |
| LO | 500 MHz to 1 GHz, 4 dBm available from 50 ohm |
| IF | DC to about 20 MHz into the filter load |
| filter load | 20 kohm across each output pair and 1 pF from each output to vss, as every bench assumes |

The sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C). Seven crossings of these ranges are recorded in doc/crossings.rst.

## Results

The tables below are printed by scripts/datasheet_table.py from the values that signoff wrote in the CI run of commit b9f27bd, and from the configurations, which give each row's view: a cell with a layout (mixer_core, lo_network, lo_buffer) is its extraction, capacitance only, every other block its schematic, and the model rows the real-number model. The noise figure is an estimate from .noise. The limits are the specification's and the project's own rows, and each row's verdict is signoff's. The three block configurations ended SIGNOFF PASS and the whole macro's SIGNOFF OPEN, its one open row lo_edge_time (195.1 ps at ss_cold against the project's 150 ps, listed in signoff/pending). Two stretch rows, which gate nothing, are missed: the noise figure estimate at every corner, and supply_current_corners at ff_hot (17.82 mA, where the specification's 17 mA binds at typical only). The tables after the first are the block configurations': the core's gain, the network's phase error and the buffer's duty-cycle error.

| row | limit | unit | min | typ | max | view |
|---|---|---|---|---|---|---|
| lor_trimmed_500m | at least 26 | dB | 39.79 | 41.06 | 47.38 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lor_trimmed_1g | at least 26 | dB | 35.49 | 37.85 | 42.15 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| trim_code_agreement | at most 1 | codes | 0 | 0 | 1 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback, against the model |
| lor_trimmed_500m_stretch | at least 35 (stretch) | dB | 39.79 | 41.06 | 47.38 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lor_trimmed_1g_stretch | at least 35 (stretch) | dB | 35.49 | 37.85 | 42.15 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lor_untrimmed_500m | at least 26 (stretch) | dB | 39.51 | 41.84 | 45.75 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lor_untrimmed_1g | at least 26 (stretch) | dB | 35.69 | 37.85 | 42.09 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| gain_rf_1g | at least 5 | dB | 9.514 | 11.28 | 12.49 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| gain_rf_2g | at least 5 | dB | 8.568 | 10.34 | 11.53 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| function_typical | at least 5 | dB | 10.87 | 10.87 | 10.87 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| function_corners | at least 5 | dB | 9.104 | 10.87 | 12.06 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lo_phase_error | at most 4 | deg | 1.932 | 1.932 | 3.33 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| supply_tone_1m | at least 35 | dB | 47.54 | 53.28 | 57.28 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| supply_tone_10m | at least 35 | dB | 43.56 | 54.11 | 56.88 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| supply_current | at most 17 | mA | 14.91 | 14.91 | 14.91 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| cmfb_phase_margin | at least 45 | deg | 67.32 | 70.01 | 72.71 | extracted mixer_core; schematic bias_mirror, cm_feedback |
| iip3_rf_2g | at least -10 | dBm | -3.951 | -2.365 | -0.6016 | model |
| model_gain_agreement | at most 1 | dB | 0.003226 | 0.003226 | 0.0374 | model |
| noise_figure_dsb | at most 14 (stretch) | dB | 15.84 | 16.27 | 16.95 | estimate from .noise, extracted mixer_core; schematic bias_mirror |
| power_up_common_mode_low | at least 1.3 | V | 1.365 | 1.439 | 1.513 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| power_up_common_mode_high | at most 1.6 | V | 1.365 | 1.439 | 1.513 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| supply_current_corners | at most 17 (stretch) | mA | 12.45 | 14.91 | 17.82 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lo_phase_error_mismatch | at most 4 | deg | 1.786 | 2.204 | 3.745 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| lo_edge_time | at most 150 | ps | 167 | 178.8 | 195.1 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| output_common_mode_low | at least 1.3 | V | 1.346 | 1.428 | 1.511 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| output_common_mode_high | at most 1.6 | V | 1.369 | 1.449 | 1.537 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| stack_margin | at least 0 | mV | 112.3 | 151.2 | 166 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| bias_margin | at least 50 | mV | 157.8 | 313.1 | 347.5 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |
| buffer_reference | at least -15 and at most 15 | % | -7.72 | -0.01371 | 7.61 | extracted lo_buffer, lo_network, mixer_core; schematic bias_mirror, cm_feedback |

From the CI run of commit b9f27bd on a fresh clone (.ci/run, empty HOME). Minimum and maximum are taken over every corner and sample that the row runs, and typ is the figure at tt, the median of its samples where the row has samples. Schematic blocks carry junction areas, and the benches of the whole macro carry the estimated wire loads between its blocks.

| row | limit | unit | min | typ | max | view |
|---|---|---|---|---|---|---|
| gain_rf_2g | at least 5 | dB | 7.662 | 9.837 | 11.32 | extracted mixer_core; schematic bias_mirror |

From the CI run of commit b9f27bd on a fresh clone (.ci/run, empty HOME). Minimum and maximum are taken over every corner and sample that the row runs, and typ is the figure at tt, the median of its samples where the row has samples. Schematic blocks carry junction areas, and the benches of the whole macro carry the estimated wire loads between its blocks.

| row | limit | unit | min | typ | max | view |
|---|---|---|---|---|---|---|
| phase_error | at most 2.5 | deg | 0.2822 | 0.6176 | 1.403 | extracted lo_network; schematic bias_mirror, lo_buffer |

From the CI run of commit b9f27bd on a fresh clone (.ci/run, empty HOME). Minimum and maximum are taken over every corner and sample that the row runs, and typ is the figure at tt, the median of its samples where the row has samples. Schematic blocks carry junction areas, and the benches of the whole macro carry the estimated wire loads between its blocks.

| row | limit | unit | min | typ | max | view |
|---|---|---|---|---|---|---|
| duty_error_1g | at least -0.1 and at most 0.1 | % | -0.01075 | 0.01013 | 0.03138 | extracted lo_buffer; schematic switch_quad |

From the CI run of commit b9f27bd on a fresh clone (.ci/run, empty HOME). Minimum and maximum are taken over every corner and sample that the row runs, and typ is the figure at tt, the median of its samples where the row has samples. Schematic blocks carry junction areas, and the benches of the whole macro carry the estimated wire loads between its blocks.

### Supply current

The specification's 17 mA binds at tt, 1.8 V and 27 C, where the macro draws 14.91 mA with the LO at 1 GHz. Elsewhere the current is printed for integration:

| where | supply current | source |
|---|---|---|
| tt, 1.8 V, 27 C | 14.91 mA | CI run of commit b9f27bd |
| ss_cold (ss, 1.71 V, -40 C, high R and C) | 12.45 mA | CI run of commit b9f27bd |
| ff_hot (ff, 1.89 V, 105 C, low R and C) | 17.82 mA | CI run of commit b9f27bd |
| ff, -40 C, 1.89 V, low R and C (crossing) | 17.70 mA | make crossings, commit e0615de (doc/crossings.rst) |
| tt, 27 C, low R and C (crossing) | 16.66 mA | make crossings, commit e0615de (doc/crossings.rst) |

The crossings were run on the drawn LO path and core of commit e0615de, whose only difference from the CI run's layouts is the buffer replica's pmos row, then in 2 um fingers. The supply current is set by the LO buffers' resistor-loaded stages, whose tails follow vdd over the on-chip resistors, so it rises with the supply and with low R.

Thirty mismatch samples at ss_cold on the drawn LO path and core (doc/mismatch.rst, make mismatch on commit 9c520ca) give at least 32.8 dB at 500 MHz and 30.9 dB at 1 GHz after trim, above the 26 dB limit and under the 35 dB stretch figure at two and four seeds; with the LO path as schematics (commit 8f14ec7) they gave 36.5 and 34.7 dB. The crossings on the drawn LO path (doc/crossings.rst, commit e0615de) met every row but the LO edge time, which misses the project's 150 ps at five of the seven crossings (234.5 ps at the worst, ss, 105 C, 1.71 V, high R and C), and the trim's stretch figure at 1 GHz at ss, 105 C, 1.71 V, high R and C (33.7 dB after trim over two samples).

## Curves

Conversion gain against RF frequency, from the model bench (`signoff sim signoff/mixer.toml model`, on commit d99cf97, with the shielded core and before the bench's intercept was referred to small signal, so the model's curve at 2.005 GHz there carries the compression twice; the plots were not made again): transistors with the extracted core at 1.0 and 1.5 GHz (-30 dBm, one tone) and at 2.005 GHz (two tones at -20 dBm each), and the model's curve from the terms it takes there.

![conversion gain against RF frequency](gain_vs_rf.png)

LO rejection against trim code, transistors at the search's three codes and the model at all sixteen, from `make trim` (doc/trim.rst).

![LO rejection against code](trim_lor.png)

Output spectrum of the I and Q outputs with two tones at 2.005 and 2.010 GHz, -20 dBm each, LO 995 MHz, at tt, from the same model bench run (transistors with the extracted core). The wanted tones lie at 15 and 20 MHz and the third-order products at 10 and 25 MHz.

![output spectrum](output_spectrum.png)

Layout of mixer_core, 124.6 um by 255.5 um (31,828 um2), from build/gds/mixer_core.gds (`make plot`). The LO ports leave across the top edge in the order 90, 0, 45, 135, and the baseband, tail and bleed ports across the bottom. lo_network measures 213.9 um by 60.7 um (12,993 um2), its eight phases leaving across its top edge in the order p90_n, p90_p, p0_n, p0_p, p45_p, p45_n, p135_p, p135_n, and lo_buffer 99.6 um by 211.1 um (21,038 um2), its LO input and output on opposite edges (build/gds/lo_network.gds and build/gds/lo_buffer.gds, `make gds`). The three drawn blocks take 128,973 um2 with four buffers, against the 0.093 mm2 that the architecture's area budget gives them; bias_mirror, cm_feedback and the floorplan are not drawn yet, so the macro's area is not known.

![mixer_core layout](mixer_core_layout.png)

## Trim procedure

The trim is set once per part, at test, at 27 C and 1.8 V:

1. Power the part, apply ibias and the LO at 500 MHz, 4 dBm available, and set both trim words to 8.
2. Apply at the RF pins a -30 dBm tone at the LO frequency plus 20 MHz and, for scale, a -30 dBm tone at twice the LO plus 40 MHz. Read the 20 MHz beat at each baseband output as a vector (amplitude and phase) and the 40 MHz tone's amplitude.
3. Repeat at codes 4 and 12 on both channels, and then everything at an LO of 1 GHz.
4. For each channel, fit a straight line to the three beat vectors against the code at each LO frequency, and choose the code whose predicted beat, over the 40 MHz amplitude, is smallest at the worse of the two LO frequencies.
5. Program that code into the channel's trim pins (fuses or the host's register); it stays the same at every temperature and supply.

The trim bench (scripts/trim.py) runs exactly this search on the transistors and then records the LO rejection with the chosen code at the corner's own temperature and supply. The real-number model runs all sixteen codes from the duty-cycle errors and trim weights probed in the same search, the weights scaled by the duty step at the buffer outputs, and trim_code_agreement holds the two choices within one code. The offset trim test (README, Model) plants an offset on the I channel's lower buffer in a copy. An offset of about seven codes at the trimmed stage moves both choices by six codes. One of about two and a half codes there moves the search's code by two and the model's by three, because both optima lie near a half code. One at the quad gates moves the search's code by two and the model's by four (trim bench at tt, mismatch off, `make offset-trim` on commit 46ddad4).

## Power-up

No sequencing is needed. The supply may ramp with ibias present or arriving later; the common-mode loops settle the outputs inside 1.3 to 1.6 V whether the bleed gates start at vss or at vdd (supply bench, power_up_common_mode_low and _high: 1.365 to 1.513 V, read 380 to 400 ns after the start of the run, in the CI run of commit 2d2d6b5). Longer settling times were not simulated.

## Integration notes

- Termination: the RF pins are high impedance; terminate the RF line with 100 ohm differential at the pins, as the benches do. Without it the source sees the coupling capacitors and the gain figures do not apply.
- LO: drive the LO from a 50 ohm differential source; the macro's phases come from its own RC network, centred for the corner spread of R and C, so no external quadrature is needed.
- Decoupling: the benches drive vdd from a source with 10 mV tones at 1 and 10 MHz and no decoupling, so supply-tone rejection holds without it; the decoupling the host's supply needs has not been sized here.
- Filter load: the baseband filter should present about 20 kohm differential and no more than about 1 pF a side; a heavier load lowers the gain (the loads are 1.2 kohm a side) and moves the output pole.
- ibias: the gm tails and gate levels are mirrored from ibias, so its temperature coefficient moves them; the LO buffer tails follow vdd over the on-chip resistors instead.
- Noise: the DSB noise figure estimate is 15.8 to 16.9 dB over the corners, above the 14 dB stretch figure; a low-noise amplifier ahead of the macro is expected.

## Views and runs

Every figure above names its run. Transistor figures come from ngspice with mixer_core, lo_network and lo_buffer extracted from their layouts (capacitance only) and bias_mirror and cm_feedback as schematics with junction areas, with estimated wire loads on the nets between blocks in the benches of the whole macro; model figures come from the real-number SystemVerilog model in model/, run in Icarus Verilog with terms probed on the same transistors at the same corner and seed.
