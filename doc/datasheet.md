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
| vdd, vss | supply | 1.71 to 1.89 V | the only supply; 15.0 mA at tt with the LO at 1 GHz |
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

The tables below are printed by scripts/datasheet_table.py from the values that signoff wrote for the runs named under each; the limits are the specification's (and the project's own rows), and each row's verdict is signoff's. Every row is met except the noise figure estimate, a stretch row that gates nothing.

| row | limit | unit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|---|
| lor_trimmed_500m | at least 26 | dB | 39.49 to 48.79 | 38.62 to 48.59 | 40.02 to 59.5 | transistors, extracted core |
| lor_trimmed_1g | at least 26 | dB | 36.58 to 51.78 | 35.62 to 50.28 | 37.38 to 48.4 | transistors, extracted core |
| trim_code_agreement | at most 1 | codes | 0 to 1 | 0 to 1 | 0 to 1 | transistors against the model |
| lor_trimmed_500m_stretch | at least 35 (stretch) | dB | 39.49 to 48.79 | 38.62 to 48.59 | 40.02 to 59.5 | transistors, extracted core |
| lor_trimmed_1g_stretch | at least 35 (stretch) | dB | 36.58 to 51.78 | 35.62 to 50.28 | 37.38 to 48.4 | transistors, extracted core |
| lor_untrimmed_500m | at least 26 (stretch) | dB | 39.1 to 56.75 | 38.28 to 53.07 | 39.7 to 59.5 | transistors, extracted core |
| lor_untrimmed_1g | at least 26 (stretch) | dB | 36.26 to 46.04 | 35.28 to 45.74 | 37.13 to 47.56 | transistors, extracted core |
| gain_rf_1g | at least 5 | dB | 11.19 | 12.41 | 9.422 | transistors, extracted core |
| gain_rf_2g | at least 5 | dB | 10.46 | 11.66 | 8.711 | transistors, extracted core |
| function_typical | at least 5 | dB | 10.88 | not run | not run | transistors, extracted core |
| function_corners | at least 5 | dB | 10.88 | 12.08 | 9.107 | transistors, extracted core |
| lo_phase_error | at most 4 | deg | 2.205 | 1.892 | 2.641 | transistors, extracted core |
| supply_tone_1m | at least 35 | dB | 53.25 to 59.02 | 53.89 to 57.09 | 53.45 to 59.73 | transistors, extracted core |
| supply_tone_10m | at least 35 | dB | 57.13 to 61.53 | 54.87 to 57.42 | 57.36 to 62.5 | transistors, extracted core |
| supply_current | at most 17 | mA | 14.96 | not run | not run | transistors, extracted core |
| cmfb_phase_margin | at least 45 | deg | 70.37 | 67.68 | 73.07 | transistors, extracted core |
| iip3_rf_2g | at least -10 | dBm | -2.216 | -3.871 | -0.3643 | model |
| model_gain_agreement | at most 1 | dB | 0.04501 | 0.1021 | 0.037 | model |
| noise_figure_dsb | at most 14 (stretch) | dB | 17.01 | 16.6 | 17.7 | transistors, extracted core |
| output_common_mode_low | at least 1.3 | V | 1.424 to 1.437 | 1.352 to 1.364 | 1.498 to 1.511 | transistors, extracted core |
| output_common_mode_high | at most 1.6 | V | 1.433 to 1.476 | 1.36 to 1.403 | 1.507 to 1.55 | transistors, extracted core |
| stack_margin | at least 0 | mV | 164.2 to 175.2 | 114.4 to 134.6 | 94.19 to 103.4 | transistors, extracted core |
| lo_phase_error_mismatch | at most 4 | deg | 2.325 to 3.005 | 2.149 to 2.581 | 2.681 to 3.444 | transistors, extracted core |
| lo_edge_time | at most 150 | ps | 118.8 | 129.7 | 110.8 | transistors, extracted core |
| power_up_common_mode_low | at least 1.3 | V | 1.439 | 1.365 | 1.513 | transistors, extracted core |
| power_up_common_mode_high | at most 1.6 | V | 1.439 | 1.365 | 1.513 | transistors, extracted core |
| bias_margin | at least 50 | mV | 313.1 | 157.8 | 347.5 | transistors, extracted core |
| buffer_reference | at least -15 and at most 15 | % | -0.01371 | -7.72 | 7.61 | transistors, extracted core |

From the CI run of commit 198802e (transistor rows), and signoff sim signoff/mixer.toml model and make trim on commit d99cf97 (model rows and trim_code_agreement), on the same circuits. Each cell is the lowest to highest figure over the samples at that corner, or the one figure where the row runs without mismatch.


The drawn core alone, into the filter load, with an LO drive of the buffers' source impedance and edges:

| row | limit | unit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|---|
| gain_rf_2g | at least 5 | dB | 9.815 | 11.28 | 7.664 | transistors, extracted core |

From signoff run signoff/mixer_core.toml in the CI run of commit 198802e: mixer_core alone, extracted. Each cell is the lowest to highest figure over the samples at that corner, or the one figure where the row runs without mismatch.


The crossings of the ranges (doc/crossings.rst) meet every row but the LO edge time at two hot, high-R crossings (151.5 and 151.7 ps against the project's 150 ps). Thirty mismatch samples at ss_cold (doc/mismatch.rst) give at least 38.1 dB at 500 MHz and 35.6 dB at 1 GHz after trim.

## Curves

Conversion gain against RF frequency, from the model bench (`signoff sim signoff/mixer.toml model`, on commit d99cf97): transistors with the extracted core at 1.0 and 1.5 GHz (-30 dBm, one tone) and at 2.005 GHz (two tones at -20 dBm each), and the model's curve from the terms it takes there.

![conversion gain against RF frequency](gain_vs_rf.png)

LO rejection against trim code, transistors at the search's three codes and the model at all sixteen, from `make trim` (doc/trim.rst).

![LO rejection against code](trim_lor.png)

Output spectrum of the I and Q outputs with two tones at 2.005 and 2.010 GHz, -20 dBm each, LO 995 MHz, at tt, from the same model bench run (transistors with the extracted core). The wanted tones lie at 15 and 20 MHz and the third-order products at 10 and 25 MHz.

![output spectrum](output_spectrum.png)

Layout of mixer_core, 154.3 um by 190.0 um (29,311 um2), from build/gds/mixer_core.gds (`make plot`).

![mixer_core layout](mixer_core_layout.png)

## Trim procedure

The trim is set once per part, at test, at 27 C and 1.8 V:

1. Power the part, apply ibias and the LO at 500 MHz, 4 dBm available, and set both trim words to 8.
2. Apply at the RF pins a -30 dBm tone at the LO frequency plus 20 MHz and, for scale, a -30 dBm tone at twice the LO plus 40 MHz. Read the 20 MHz beat at each baseband output as a vector (amplitude and phase) and the 40 MHz tone's amplitude.
3. Repeat at codes 4 and 12 on both channels, and then everything at an LO of 1 GHz.
4. For each channel, fit a straight line to the three beat vectors against the code at each LO frequency, and choose the code whose predicted beat, over the 40 MHz amplitude, is smallest at the worse of the two LO frequencies.
5. Program that code into the channel's trim pins (fuses or the host's register); it stays the same at every temperature and supply.

The trim bench (scripts/trim.py) runs exactly this search on the transistors and then records the LO rejection with the chosen code at the corner's own temperature and supply. The real-number model runs all sixteen codes from the duty-cycle errors and trim weights probed in the same search, and trim_code_agreement holds the two choices within one code. The offset trim test (README, Model) plants an offset on the I channel's lower buffer in a copy: one at the trimmed stage moves both choices by the same two codes, and one at the quad gates moves the search's code by two and the model's by three, so the model serves an offset that arises before the buffer's limiting stages and is one code out for one after them (trim bench at tt, mismatch off, on the circuits of commit 9cc9949).

## Power-up

No sequencing is needed. The supply may ramp with ibias present or arriving later; the common-mode loops settle the outputs inside 1.3 to 1.6 V whether the bleed gates start at vss or at vdd (supply bench, power_up_common_mode_low and _high: 1.365 to 1.513 V, read 380 to 400 ns after the start of the run, in the CI run of commit 198802e). Longer settling times were not simulated.

## Integration notes

- Termination: the RF pins are high impedance; terminate the RF line with 100 ohm differential at the pins, as the benches do. Without it the source sees the coupling capacitors and the gain figures do not apply.
- LO: drive the LO from a 50 ohm differential source; the macro's phases come from its own RC network, centred for the corner spread of R and C, so no external quadrature is needed.
- Decoupling: the benches drive vdd from a source with 10 mV tones at 1 and 10 MHz and no decoupling, so supply-tone rejection holds without it; the decoupling the host's supply needs has not been sized here.
- Filter load: the baseband filter should present about 20 kohm differential and no more than about 1 pF a side; a heavier load lowers the gain (the loads are 1.2 kohm a side) and moves the output pole.
- ibias: the gm tails and gate levels are mirrored from ibias, so its temperature coefficient moves them; the LO buffer tails follow vdd over the on-chip resistors instead.
- Noise: the DSB noise figure estimate is 16.6 to 17.7 dB over the corners, above the 14 dB stretch figure; a low-noise amplifier ahead of the macro is expected.

## Views and runs

Every figure above names its run. Transistor figures come from ngspice with mixer_core extracted from its layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads; model figures come from the real-number SystemVerilog model in model/, run in Icarus Verilog with terms probed on the same transistors at the same corner and seed.
