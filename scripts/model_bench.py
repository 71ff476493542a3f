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
# 2 ghz itself is left for the comparison, with one tone at the same level. every lo, rf and if
# below, and the two-tone spacing, has a whole number of periods in 100 ns, so one window of 100 ns
# after the settling reads them all: an if of 20 mhz, and the two tones 10 mhz apart
GAIN_POINTS = {"1g": (1.0e9, 490e6), "1g5": (1.5e9, 740e6)}
COMPARISON = (2.0e9, 990e6)
GAIN_IF = 20e6
TWO_TONE = (2.000e9, 2.010e9)
TWO_TONE_LO = 990e6
TWO_TONE_DBM = -20
SINGLE_DBM = -30
SETTLE = 50e-9
LENGTH = 100e-9
# the model's intercept, read as on the transistors, must land within this of theirs
IIP3_TOLERANCE = 0.1

# the model runs at code 8 only, where its trim weights multiply zero, so this bench takes none;
# its duty errors are read at the comparison's lo of 990 mhz and stand for the 1g terms
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
DUTY_LABEL = "1g"


def amplitude(dbm):
    # peak differential voltage across the 100 ohm termination for this available power
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def tone_lines(lo, tones, record, saved):
    lines = [f"alterparam flo={lo:.9g}"]
    for index, (frequency, dbm) in enumerate(tones, 1):
        lines += [f"alterparam frf{index}={frequency:.9g}", f"alterparam arf{index}={amplitude(dbm):.9g}"]
    lines += [f"alterparam arf{index}=0" for index in range(len(tones) + 1, 3)]
    # 40 ps steps with reltol 3e-4 read the intercept within 0.01 dB and the transistor gain within 0.05 dB
    # of 20 ps with 1e-4 (tt), in half the timepoints
    return lines + ["reset", f"tran 20p {(SETTLE + LENGTH) * 1e9:.0f}n 0 40p", f"wrdata {record} {saved}"]


def deck(folder):
    saved = "v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)"
    buffers = " ".join(f"v(xdut.{buffer}_{side})" for buffer in BUFFERS for side in "pn")
    lines = ["* model terms", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/mixer_top.spice", f".include {ROOT}/benches/model_body.sp",
             ".option num_threads=1", ".option klu",
             "* duty-cycle errors of a few 0.01% and a third-order product 40 dB down",
             ".option reltol=3e-4", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]

    # every term at the corner's own temperature and supply
    lines += ["ac dec 20 1meg 2g", "let z_i = mag(v(bb_i_p) - v(bb_i_n))", "let z_q = mag(v(bb_q_p) - v(bb_q_n))",
              "wrdata output_impedance.txt z_i z_q"]
    for label, (rf, lo) in GAIN_POINTS.items():
        lines += tone_lines(lo, [(rf, SINGLE_DBM)], f"gain_{label}.txt", saved)
    rf, lo = COMPARISON
    lines += tone_lines(lo, [(rf, SINGLE_DBM)], "gain_2g.txt", f"{saved} {buffers}")
    lines += tone_lines(TWO_TONE_LO, [(TWO_TONE[0], TWO_TONE_DBM), (TWO_TONE[1], TWO_TONE_DBM)], "two_tone.txt", saved)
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
        gains[rf] = single_tone(folder / f"gain_{label}.txt", rf, lo)
    return gains


def single_tone(path, rf, lo):
    waves = measure.read_waveforms(path)
    intermediate = abs(rf - 2 * lo)
    start, stop = if_window(SETTLE, (lo, intermediate, rf), LENGTH)
    return min(gain(waves, channel, rf, intermediate, start, stop)[0] for channel in CHANNELS)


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
    # the lower of the two channels' 3 db frequencies of the output impedance
    waves = measure.read_waveforms(folder / "output_impedance.txt")
    frequency = measure.series(waves, "frequency")
    poles = []
    for channel in CHANNELS:
        impedance = measure.series(waves, f"z_{channel}")
        target = impedance[0] / math.sqrt(2)
        below = np.nonzero(impedance < target)[0]
        if not len(below):
            raise SystemExit("the output impedance does not fall by 3 dB below 2 GHz")
        k = below[0]
        poles.append(float(np.interp(target, [impedance[k], impedance[k - 1]], [frequency[k], frequency[k - 1]])))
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


def small_signal_vip3(read_dbm, tone_dbm, rf_pole, if_pole):
    """The model's vip3 whose two-tone read at tone_dbm gives read_dbm, as the transistors' did.

    The model's cubic y = a1 (v - (4/3) v^3 / vip3^2) after its rf pole takes tones of amplitude
    h1 a and h2 a to a fundamental a1 h1 a (1 - (h1^2 + 2 h2^2) a^2 / vip3^2) and a product
    a1 h1^2 h2 a^3 / vip3^2; the output pole weighs the two at their own ifs by r. The read intercept
    A^2 = a^2 r |fundamental / product| then gives vip3^2 = h1 h2 A^2 / r + (h1^2 + 2 h2^2) a^2.
    """
    first, second = TWO_TONE
    wanted, third = abs(first - 2 * TWO_TONE_LO), abs(2 * first - second - 2 * TWO_TONE_LO)
    h1, h2 = response(first, rf_pole), response(second, rf_pole)
    ratio = response(wanted, if_pole) / response(third, if_pole)
    read, tone = amplitude(read_dbm), amplitude(tone_dbm)
    return math.sqrt(h1 * h2 * read ** 2 / ratio + (h1 ** 2 + 2 * h2 ** 2) * tone ** 2)


def duty_terms(folder):
    # each buffer's duty error over the comparison's window
    waves = measure.read_waveforms(folder / "gain_2g.txt")
    time = measure.series(waves, "time")
    lo = COMPARISON[1]
    count = round(LENGTH * lo)
    return {f"duty_{buffer}_{DUTY_LABEL}": measure.duty_error(
        time, differential(waves, f"xdut.{buffer}_p", f"xdut.{buffer}_n"), SETTLE, 1 / lo, count) for buffer in BUFFERS}


def main():
    folder = run_folder()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SystemExit(f"{variable} is not set")
    measure.run_ngspice(deck(folder))

    if_pole = output_pole(folder)
    # both gain points are at an if of 20 mhz, so the model's low-if gain is read back through its if pole
    low_frequency, rf_pole = fit_pole(rf_response(folder))
    low_frequency /= response(GAIN_IF, if_pole)
    rf_pole = min(rf_pole, 1e12)
    transistor_gain = single_tone(folder / "gain_2g.txt", *COMPARISON)
    tones = two_tone(folder)
    transistor_iip3 = min(figure[1] for figure in tones.values())
    vip3 = small_signal_vip3(transistor_iip3, TWO_TONE_DBM, rf_pole, if_pole)

    terms = {"gain_db": measure.db(low_frequency), "rf_pole_hz": rf_pole, "if_pole_hz": if_pole, "vip3_v": vip3}
    terms |= duty_terms(folder)
    terms_path = folder / "model_terms.txt"
    model.write_terms(terms_path, terms)
    build = folder / "model_build"
    intercept = model.run_model(build, terms_path, "two_tone", pin_dbm=TWO_TONE_DBM)
    single = model.run_model(build, terms_path, "gain", pin_dbm=SINGLE_DBM)

    measure.print_figure("transistor_gain_2g_db", measure.db(transistor_gain))
    measure.print_figure("transistor_two_tone_gain_db", measure.db(min(figure[0] for figure in tones.values())))
    measure.print_figure("transistor_iip3_dbm", transistor_iip3)
    measure.print_figure("gain_lf_db", terms["gain_db"])
    measure.print_figure("rf_pole_ghz", rf_pole / 1e9)
    measure.print_figure("if_pole_mhz", if_pole / 1e6)
    measure.print_figure("vip3_mv", 1e3 * vip3)
    measure.print_figure("model_gain_2g_db", single["gain_2g_db"])
    measure.print_figure("model_two_tone_gain_db", intercept["two_tone_gain_db"])
    measure.print_figure("iip3_dbm", intercept["iip3_dbm"])
    measure.print_figure("gain_error_db", abs(single["gain_2g_db"] - measure.db(transistor_gain)))
    iip3_error = intercept["iip3_dbm"] - transistor_iip3
    measure.print_figure("iip3_error_db", iip3_error)
    if abs(iip3_error) > IIP3_TOLERANCE:
        raise SystemExit(f"the model's intercept lies {iip3_error:+.3f} dB from the transistors', "
                         f"beyond {IIP3_TOLERANCE} dB: its third-order term is not referred right")


if __name__ == "__main__":
    sys.exit(main())
