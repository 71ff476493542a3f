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
| bb_i_p, bb_i_n, bb_q_p, bb_q_n | output | see results | baseband into the filter load (20 kohm across each pair, 1 pF to vss on each output) |

RESULTS_PLACEHOLDER

## Running

Two commands cover daily use:

```
make top     # the main bench, the whole macro downconverting 1.5 GHz at tt
make test    # the unit tests of the measurement scripts, then signoff run on signoff/mixer.toml
```

`make trim-resolution` runs the trim bench at tt with mismatch off, the bench's own floor for LO rejection. The benches are plain ngspice decks in benches/, with their measurement in scripts/ (Python with NumPy).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. `signoff run signoff/mixer.toml` simulates every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to the limits in signoff/mixer.limits.toml, an unchanged copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and signoff/pending lists each open item with its reason. CI (.ci/run) installs what it needs, prints that list and runs `make test`.

Tools: ngspice, Python 3 with NumPy and pytest, GNU make and signoff.
