import math
import os
import sys
from pathlib import Path

import numpy as np

import measure
import model
from baseband import CHANNELS, differential, if_window, run_folder

ROOT = Path(__file__).resolve().parent.parent

# conversion gain at two rf frequencies below 2 ghz fixes the model's gain and rf pole;
# 2 ghz itself is left for the comparison
GAIN_POINTS = {"1g": (1.0e9, 505e6), "1g5": (1.5e9, 745e6)}
GAIN_IF = 10e6
TWO_TONE = (2.005e9, 2.010e9)
TWO_TONE_LO = 995e6
TWO_TONE_DBM = -20
SINGLE_DBM = -30
SETTLE = 50e-9
LENGTH = 200e-9

# trim terms at the production trim conditions
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 1.8
LO_FREQUENCIES = {"500m": 500e6, "1g": 1e9}
LO_SETTLE = 60e-9
LO_LENGTH = 40e-9
MID_CODE = 8
ONE_HOT = (0, 1, 2, 4, 8)
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
TRIMMED = {"i": "xbuf0", "q": "xbuf45"}


def amplitude(dbm):
    # peak differential voltage across the 100 ohm termination for this available power
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def code_lines(code_i, code_q):
    lines = []
    for prefix, code in (("ti", code_i), ("tq", code_q)):
        lines += [f"alterparam {prefix}{bit}={(code >> bit) & 1}" for bit in range(4)]
    return lines


def one_hot_lines(set_code):
    # the dac's weights: the trimmed stage's offset at each one-hot code, at the trim conditions;
    # set_code gives the deck's own lines that put a code on both channels
    lines = []
    for code in ONE_HOT:
        lines += set_code(code) + [f"alterparam vdd={TRIM_SUPPLY}", "reset", f"option temp={TRIM_TEMPERATURE}", "op"]
        lines += [f"let stage2_{channel} = v(xdut.{buffer}.stage2_p) - v(xdut.{buffer}.stage2_n)"
                  for channel, buffer in TRIMMED.items()]
        lines += [f"print stage2_i stage2_q > one_hot_{code}.txt"]
    return lines


def deck(folder):
    saved = "v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)"
    lines = ["* model terms", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/mixer_top.spice", f".include {ROOT}/benches/model_body.sp",
             ".option num_threads=1", "* duty-cycle errors of a few 0.01% and a third-order product 40 dB down",
             ".option reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]

    # gain, rf pole and third-order term at the corner's own temperature and supply
    lines += ["ac dec 20 1meg 2g", "let z_i = mag(v(bb_i_p) - v(bb_i_n))", "let z_q = mag(v(bb_q_p) - v(bb_q_n))",
              "wrdata output_impedance.txt z_i z_q"]
    for label, (rf, lo) in GAIN_POINTS.items():
        lines += [f"alterparam flo={lo:.9g}", f"alterparam frf1={rf:.9g}", f"alterparam arf1={amplitude(SINGLE_DBM):.9g}",
                  "alterparam arf2=0", "reset", f"tran 10p {(SETTLE + LENGTH) * 1e9:.0f}n 0 10p",
                  f"wrdata gain_{label}.txt {saved}"]
    lines += [f"alterparam flo={TWO_TONE_LO:.9g}", f"alterparam frf1={TWO_TONE[0]:.9g}",
              f"alterparam frf2={TWO_TONE[1]:.9g}", f"alterparam arf1={amplitude(TWO_TONE_DBM):.9g}",
              f"alterparam arf2={amplitude(TWO_TONE_DBM):.9g}", "reset", f"tran 10p {(SETTLE + LENGTH) * 1e9:.0f}n 0 10p",
              f"wrdata two_tone.txt {saved}"]

    # trim terms at 27 c and 1.8 v: the dac's weight per bit, then the duty-cycle errors at the mid code
    lines += ["alterparam arf1=0", "alterparam arf2=0"]
    lines += one_hot_lines(lambda code: code_lines(code, code))
    lo_saved = " ".join(f"v(xdut.{buffer}_{side})" for buffer in BUFFERS for side in "pn")
    lo_saved += " " + " ".join(f"v(xdut.{buffer}.stage2_{side})" for buffer in TRIMMED.values() for side in "pn")
    for label, lo in LO_FREQUENCIES.items():
        lines += code_lines(MID_CODE, MID_CODE) + [f"alterparam flo={lo:.9g}", f"alterparam vdd={TRIM_SUPPLY}", "reset",
                                                   f"option temp={TRIM_TEMPERATURE}",
                                                   f"tran 10p {(LO_SETTLE + LO_LENGTH) * 1e9:.0f}n 0 10p",
                                                   f"wrdata lo_{label}.txt {lo_saved}"]
    lines += [".endc", ".end"]
    path = folder / "model_terms.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def gain(waves, channel, rf, intermediate, start, stop):
    time = measure.series(waves, "time")
    source = measure.phasor(time, differential(waves, "rf_p", "rf_n"), rf, start, stop)
    output = measure.phasor(time, differential(waves, f"bb_{channel}_p", f"bb_{channel}_n"), intermediate, start, stop)
    return abs(output) / abs(source), abs(source)


def rf_response(folder):
    # the worse channel's conversion gain at each point, linear
    gains = {}
    for label, (rf, lo) in GAIN_POINTS.items():
        waves = measure.read_waveforms(folder / f"gain_{label}.txt")
        intermediate = abs(rf - 2 * lo)
        start, stop = if_window(SETTLE, (lo, intermediate, rf), LENGTH)
        gains[rf] = min(gain(waves, channel, rf, intermediate, start, stop)[0] for channel in CHANNELS)
    return gains


def fit_pole(gains):
    # one pole through both points: g(f) = g0 / sqrt(1 + (f / fp)^2)
    (f1, g1), (f2, g2) = sorted(gains.items())
    ratio = (g1 / g2) ** 2
    if ratio <= 1:
        return g2, math.inf
    numerator = f2 ** 2 - ratio * f1 ** 2
    if numerator <= 0:
        raise SystemExit(f"the gain falls faster than one pole between {f1:.3g} and {f2:.3g} Hz: {g1:.4g} to {g2:.4g}")
    pole = math.sqrt(numerator / (ratio - 1))
    return g1 * math.sqrt(1 + (f1 / pole) ** 2), pole


def response(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def output_pole(folder):
    waves = measure.read_waveforms(folder / "output_impedance.txt")
    frequency = measure.series(waves, "frequency")
    poles = []
    for channel in CHANNELS:
        impedance = measure.series(waves, f"z_{channel}")
        below = np.nonzero(impedance < impedance[0] / math.sqrt(2))[0]
        if not len(below):
            raise SystemExit("the output impedance does not fall by 3 dB below 2 GHz")
        k = below[0]
        poles.append(float(np.interp(impedance[0] / math.sqrt(2), impedance[k:k - 2:-1], frequency[k:k - 2:-1])))
    return min(poles)


def two_tone(folder):
    waves = measure.read_waveforms(folder / "two_tone.txt")
    time = measure.series(waves, "time")
    first, second = TWO_TONE
    wanted, third = abs(first - 2 * TWO_TONE_LO), abs(2 * first - second - 2 * TWO_TONE_LO)
    start, stop = if_window(SETTLE, (TWO_TONE_LO, first, second, wanted, third), LENGTH)
    source = abs(measure.phasor(time, differential(waves, "rf_p", "rf_n"), first, start, stop))
    input_dbm = 10 * math.log10(source ** 2 / (2 * 100) / 1e-3)
    figures = {}
    for channel in CHANNELS:
        output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
        fundamental = abs(measure.phasor(time, output, wanted, start, stop))
        product = abs(measure.phasor(time, output, third, start, stop))
        figures[channel] = (fundamental / source, input_dbm + (measure.db(fundamental) - measure.db(product)) / 2)
    return figures


def duty_terms(folder):
    terms = {}
    for label, lo in LO_FREQUENCIES.items():
        waves = measure.read_waveforms(folder / f"lo_{label}.txt")
        time = measure.series(waves, "time")
        count = round(LO_LENGTH * lo)
        for buffer in BUFFERS:
            terms[f"duty_{buffer}_{label}"] = measure.duty_error(
                time, differential(waves, f"xdut.{buffer}_p", f"xdut.{buffer}_n"), LO_SETTLE, 1 / lo, count)
        for channel, instance in TRIMMED.items():
            stage2 = differential(waves, f"xdut.{instance}.stage2_p", f"xdut.{instance}.stage2_n")
            terms[f"slope_{channel}_{label}"] = crossing_slope(time, stage2, LO_SETTLE, LO_SETTLE + LO_LENGTH)
    return terms


def crossing_slope(time, values, start, stop):
    # mean magnitude of the slope where the waveform crosses zero
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    # a sample exactly at zero belongs to the side it leaves
    edges = np.nonzero(((v[:-1] <= 0) & (v[1:] > 0)) | ((v[:-1] >= 0) & (v[1:] < 0)))[0]
    if len(edges) < 4:
        raise SystemExit("too few crossings at the trimmed stage to read its slope")
    return float(np.mean(np.abs((v[edges + 1] - v[edges]) / (t[edges + 1] - t[edges]))))


def weights(folder, slopes):
    # an offset dv at a node crossing with slope s moves each edge by dv / s and the duty by 2 dv f / s
    levels = {code: measure.read_values(folder / f"one_hot_{code}.txt") for code in ONE_HOT}
    terms = {}
    for channel in CHANNELS:
        for bit in range(4):
            shift = levels[1 << bit][f"stage2_{channel}"] - levels[0][f"stage2_{channel}"]
            for label, lo in LO_FREQUENCIES.items():
                terms[f"weight_{channel}_b{bit}_{label}"] = 2 * shift * lo / slopes[f"slope_{channel}_{label}"]
    return terms


def main():
    folder = run_folder()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SystemExit(f"{variable} is not set")
    measure.run_ngspice(deck(folder))

    if_pole = output_pole(folder)
    # both gain points are at an if of 10 mhz, so the model's low-if gain is read back through its if pole
    low_frequency, rf_pole = fit_pole(rf_response(folder))
    low_frequency /= response(GAIN_IF, if_pole)
    tones = two_tone(folder)
    transistor_gain = min(figure[0] for figure in tones.values())
    transistor_iip3 = min(figure[1] for figure in tones.values())
    centre = sum(TWO_TONE) / 2
    # the model's cubic follows its rf pole, so its intercept is referred through the pole
    vip3 = amplitude(transistor_iip3) * response(centre, rf_pole)

    duties = duty_terms(folder)
    terms = {"gain_db": measure.db(low_frequency), "rf_pole_hz": min(rf_pole, 1e12), "if_pole_hz": if_pole, "vip3_v": vip3}
    terms |= {name: value for name, value in duties.items() if name.startswith("duty_")}
    terms |= weights(folder, duties)
    terms_path = folder / "model_terms.txt"
    model.write_terms(terms_path, terms)
    figures = model.run_model(folder / "model_build", terms_path, "two_tone", pin_dbm=TWO_TONE_DBM)

    measure.print_figure("transistor_gain_2g_db", measure.db(transistor_gain))
    measure.print_figure("transistor_iip3_dbm", transistor_iip3)
    measure.print_figure("gain_lf_db", terms["gain_db"])
    measure.print_figure("rf_pole_ghz", terms["rf_pole_hz"] / 1e9)
    measure.print_figure("if_pole_mhz", if_pole / 1e6)
    measure.print_figure("model_gain_2g_db", figures["gain_2g_db"])
    measure.print_figure("iip3_dbm", figures["iip3_dbm"])
    measure.print_figure("gain_error_db", abs(figures["gain_2g_db"] - measure.db(transistor_gain)))


if __name__ == "__main__":
    sys.exit(main())
