# midband-subharmonic-mixer

A SKY130 hard macro that converts 1 to 2 GHz directly to I/Q baseband. It is a stacked two-level sub-harmonic mixer driven in half-quadrature from an LO of 500 MHz to 1 GHz, so an LO tone that leaks into the RF port lands at the LO frequency rather than at DC. The lower-level LO buffers carry a 4-bit threshold trim, set in production for LO rejection. The circuit is hand-written SPICE on nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, and runs from 1.71 to 1.89 V over -40 to 105 C.

```
            lo_p/lo_n                               ibias
               |                                      |
        +------v--------+                      +------v------+
        | lo_network    |  0, 45, 90, 135 deg  | bias_mirror |--> tails, bleeds, V/R buffer bias, gate levels
        +--+---+---+--+-+                      +-------------+
           |   |   |  |
     lo_buffer x4 (0 and 45 trimmed by trim_i, trim_q; 90 and 135 at code 8)
           |   |   |  |
   rf_p/rf_n --> gm_stage I --> lower quad (0)  --> upper quad (90)  --> loads --> bb_i_p/bb_i_n
             \-> gm_stage Q --> lower quad (45) --> upper quad (135) --> loads --> bb_q_p/bb_q_n
             |<------------------------- mixer_core ------------------------------>|
```

## How it works

Each channel's transconductor current is commutated by a lower quad at one LO phase and an upper quad 90 degrees later. The product of the two square waves is a square wave at twice the LO, so the RF at 2 LO +- IF reaches baseband with a conversion gain of (2/pi) Gm Reff. The Q channel's phases lie 45 degrees after the I channel's, which is 90 degrees at twice the LO, so the outputs are in quadrature. A tone at the LO frequency reaches DC only through the duty-cycle error of the LO waveforms (A Wide-Bandwidth Si/SiGe HBT Direct Conversion Sub-Harmonic Mixer/Downconverter, Section II-B, eq. 12). The lower buffer's threshold trim cancels the lower level's share; the upper level's share is held small by matching.

| block | file | contents |
|---|---|---|
| gm_stage | cells/gm_stage.spice | AC-coupled NMOS pair with resistive degeneration, split tail of 0.75 mA a side, PMOS bleeds of 60% into the drains |
| switch_quad | cells/switch_quad.spice | four nfet_01v8_lvt switches, used for both levels |
| mixer_core | cells/mixer_core.spice | both gm_stage, four switch_quad, 1.2 kohm res_high_po loads, 0.5 pF output capacitors |
| lo_network | cells/lo_network.spice | two RC-CR splits, each followed by a polyphase stage, giving four differential phases 45 degrees apart |
| lo_buffer | cells/lo_buffer.spice | three limiting stages with res_high_po loads, the first degenerated and AC-coupled to the second, 4-bit binary trim DAC on the second pair, AC-coupled output at the quad gate level |
| bias_mirror | cells/bias_mirror.spice | mirrors from ibias, gm and half-current switch replicas for the gate levels, V/R replica for the buffer tails |
| mixer_top | cells/mixer_top.spice | the blocks wired, with estimated wire loads |

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | the only supply |
| rf_p, rf_n | input | AC-coupled | RF, 1 to 2 GHz |
| lo_p, lo_n | input | DC path to the source | LO, 500 MHz to 1 GHz, 4 dBm available from 50 ohm |
| ibias | input | about 0.65 V | 50 uA sunk into the macro |
| trim_i3..trim_i0, trim_q3..trim_q0 | input | CMOS, static | threshold trim of the I and Q lower-level buffers, code 8 is mid scale |
| bb_i_p, bb_i_n, bb_q_p, bb_q_n | output | common mode 1.34 to 1.55 V | baseband into the filter load (20 kohm across each pair, 1 pF to vss on each output) |

## Results

Every figure below comes from one `signoff run signoff/mixer.toml` on the circuits of commit 035fbf4, simulated as schematics with junction areas and estimated wire loads. The core is not drawn yet, so no figure is from an extracted layout, and the model rows are not built. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C). Rows with mismatch use three fixed-seed samples at each corner, and the worst sample is given.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| LO rejection after trim, LO 500 MHz | at least 26 dB | 43.8 dB | 41.8 dB (ss_cold) | schematic |
| LO rejection after trim, LO 1 GHz | at least 26 dB | 43.3 dB | 41.5 dB (ss_cold) | schematic |
| LO rejection at code 8, LO 500 MHz | printed | 41.2 dB | 38.6 dB (ss_cold) | schematic |
| LO rejection at code 8, LO 1 GHz | printed | 38.7 dB | 35.9 dB (ss_cold) | schematic |
| conversion gain, RF 1.0 GHz | at least 5 dB | 12.0 dB | 10.2 dB (ff_hot) | schematic |
| conversion gain, RF 2.0 GHz | at least 5 dB | 11.4 dB | 9.6 dB (ff_hot) | schematic |
| conversion gain, whole macro, RF 1.5 GHz | at least 5 dB | 11.8 dB | 10.0 dB (ff_hot) | schematic |
| LO phase error, 500 MHz to 1 GHz | at most 4 deg | 2.5 deg | 3.1 deg (ff_hot) | schematic |
| supply-tone rejection, 1 MHz | at least 35 dB | 50.2 dB | 46.0 dB (ss_cold) | schematic |
| supply-tone rejection, 10 MHz | at least 35 dB | 50.5 dB | 46.2 dB (ss_cold) | schematic |
| supply current, LO at 1 GHz | at most 17 mA | 9.1 mA | tt only | schematic |
| output common mode | 1.3 to 1.6 V | 1.43 V | 1.34 V (ss_cold), 1.55 V (ff_hot) | schematic |
| stack margin over vdsat | at least 0 mV | 102 mV | 58 mV (ss_cold) | schematic |
| DSB noise figure, estimate from .noise | stretch, at most 14 dB | 16.4 dB | 17.0 dB (ff_hot) | schematic, estimate |
| IIP3, RF 2 GHz | at least -10 dBm | not built | | model |
| model against transistors, gain | at most 1 dB | not built | | model |
| trim code against the model's optimum | at most 1 code | not built | | model |

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench holds both quads in one switching state with the gate levels from bias_mirror, leaves the LO buffers out, adds the thermal noise of the res_high_po loads and degeneration by hand (the kit's model of that resistor is noiseless), and scales by pi^2/8 for square-wave commutation.

The open items, each with its reason, are in signoff/pending.

## Running

Two commands cover daily use:

```
make top     # the main bench, the whole macro downconverting 1.5 GHz at tt
make test    # the unit tests of the measurement scripts, then signoff run on signoff/mixer.toml
```

`make trim-resolution` runs the trim bench at tt with mismatch off, the bench's own floor for LO rejection (recorded in doc/trim_resolution.rst). The benches are plain ngspice decks in benches/, with their measurement in scripts/ (Python with NumPy). Three block benches stand outside the sign-off configuration and run with plain ngspice from benches/ (`ngspice -b lo_network_ac.sp`, `lo_buffer_tran.sp`, `lo_buffer_trim.sp`). Design failures met on the way, with their causes and fixes, are in doc/failures/.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. `signoff run signoff/mixer.toml` simulates every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to the limits in signoff/mixer.limits.toml, an unchanged copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and signoff/pending lists each open item with its reason. CI (.ci/run) installs what it needs, prints that list and runs `make test`. A whole run from a fresh clone took 11.5 to 13 minutes on eight cores, 87 to 101 core-minutes of which the trim bench's nine runs take about half, so about 45 minutes on two cores.

Tools: ngspice, Python 3 with NumPy and pytest, GNU make and signoff.
