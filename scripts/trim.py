import os
import sys
from pathlib import Path

import measure
import model
import model_bench
from baseband import CHANNELS, differential, if_window, run_folder

ROOT = Path(__file__).resolve().parent.parent
LO_FREQUENCIES = {"500m": 500e6, "1g": 1e9}
SEARCH_CODES = (4, 8, 12)
MID_CODE = 8
# the rf tones' amplitude across the termination, arf of the trim deck
ARF = 14.142e-3
BEAT = 20e6
INTERMEDIATE = 10e6
SEARCH_INTERMEDIATE = 40e6
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
# the trimmed lower buffers, and the stage where the trim dac acts
TRIMMED = {"i": "xbuf0", "q": "xbuf45"}
LOWER = {"i": "lo0", "q": "lo45"}
ONE_HOT = (0, 1, 2, 4, 8)
SAVED = ["bb_i_p", "bb_i_n", "bb_q_p", "bb_q_n"] + [f"xdut.{buffer}_{side}" for buffer in BUFFERS for side in "pn"]

# production trim conditions
SEARCH_TEMPERATURE = 27
SEARCH_SUPPLY = 1.8

# power-up settling, and settling after each code step
SETTLE = 40e-9
CODE_SETTLE = 30e-9

# search: one beat period a code
SEARCH_WINDOW = 1 / BEAT

# record block, times after its start; each tone switches at the end of the window before it
OFF_BEFORE = (0, 20e-9)
TONE_0 = (30e-9, 50e-9)
TONE_90 = (60e-9, 80e-9)
OFF_AFTER = (90e-9, 110e-9)
BLOCK = OFF_AFTER[1]
WANTED = (10e-9, 110e-9)



def code_bits(code_i, code_q, segment):
    bits = {}
    for prefix, code in (("ti", code_i), ("tq", code_q)):
        bits |= {f"{prefix}{bit}_{segment}": (code >> bit) & 1 for bit in range(4)}
    return bits


def code_parameters(codes):
    # codes per segment; the last one holds to the end of the transient
    padded = list(codes) + [codes[-1]] * (3 - len(codes))
    parameters = {}
    for segment, (code_i, code_q) in enumerate(padded):
        parameters |= code_bits(code_i, code_q, segment)
    return parameters


def search_windows():
    return [(SETTLE + index * (SEARCH_WINDOW + CODE_SETTLE), SETTLE + index * (SEARCH_WINDOW + CODE_SETTLE) + SEARCH_WINDOW)
            for index in range(len(SEARCH_CODES))]


def block_starts(count):
    return [SETTLE + index * (BLOCK + CODE_SETTLE) for index in range(count)]


def wanted_window(count):
    end = block_starts(count)[-1] + BLOCK
    return end + WANTED[0], end + WANTED[1]


def search_transient(lo):
    windows = search_windows()
    parameters = {"flo": lo, "mode": 0, "step_1": windows[0][1], "step_2": windows[1][1]}
    parameters |= code_parameters([(code, code) for code in SEARCH_CODES])
    return parameters, windows[-1][1]


def record_transient(lo, settings):
    starts = block_starts(len(settings))
    parameters = {"flo": lo, "mode": 1, "step_1": starts[0] + BLOCK, "step_2": 1e-3}
    for letter, start in zip("ab", starts):
        parameters |= {f"tone0_{letter}": start + OFF_BEFORE[1], f"tone90_{letter}": start + TONE_0[1],
                       f"off_{letter}": start + TONE_90[1]}
    parameters["wanted_on"] = starts[-1] + BLOCK
    parameters |= code_parameters(settings)
    return parameters, wanted_window(len(settings))[1]


def draw_check_lines(name):
    # a mismatch draw is known by the output offsets at the trim conditions, at code 8 on every pin
    middle = code_parameters([(MID_CODE, MID_CODE)])
    lines = [f"alterparam {parameter}={value}" for parameter, value in middle.items()]
    lines += [f"alterparam vdd={SEARCH_SUPPLY}", "reset", f"option temp={SEARCH_TEMPERATURE}", "op",
              "let offset_i = v(bb_i_p) - v(bb_i_n)", "let offset_q = v(bb_q_p) - v(bb_q_n)",
              f"print offset_i offset_q > draw_{name}.txt"]
    return lines


def one_hot_lines():
    # the dac's offset at the trimmed stage for each one-hot code, at the trim conditions
    lines = []
    for code in ONE_HOT:
        lines += [f"alterparam {parameter}={value}" for parameter, value in code_parameters([(code, code)]).items()]
        lines += [f"alterparam vdd={SEARCH_SUPPLY}", "reset", f"option temp={SEARCH_TEMPERATURE}", "op"]
        lines += [f"let stage2_{channel} = v(xdut.{buffer}.stage2_p) - v(xdut.{buffer}.stage2_n)"
                  for channel, buffer in TRIMMED.items()]
        lines += [f"print stage2_i stage2_q > one_hot_{code}.txt"]
    return lines


def weights(folder, steps):
    # the one-hot offsets give the bits' ratio at the trimmed stage, and the duty step at the buffer's
    # output between the outer search codes gives the scale. The stage's own slope would overstate
    # the step, since the limiting stages and the ac-coupled output pass only part of it.
    levels = {code: measure.read_values(folder / f"one_hot_{code}.txt") for code in ONE_HOT}
    low, high = SEARCH_CODES[0], SEARCH_CODES[-1]
    moved = [((high >> bit) & 1) - ((low >> bit) & 1) for bit in range(4)]
    terms = {}
    for channel in CHANNELS:
        name = f"stage2_{channel}"
        for code, values in levels.items():
            if name not in values:
                raise SystemExit(f"one_hot_{code}.txt holds no {name}")
        shifts = [levels[1 << bit][name] - levels[0][name] for bit in range(4)]
        between = sum(count * shift for count, shift in zip(moved, shifts))
        if between == 0:
            raise SystemExit(f"codes {low} and {high} leave {name} where it was")
        for label in LO_FREQUENCIES:
            for bit in range(4):
                terms[f"weight_{channel}_b{bit}_{label}"] = steps[label, channel] * shifts[bit] / between
    return terms


def run_deck(folder, name, transients, conditions=None, extra=()):
    lines = [f"* trim {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/mixer_top.spice", f".include {ROOT}/benches/trim_body.sp",
             ".option num_threads=1", ".option klu",
             "* dc shifts of a millivolt on outputs near 1.4 v; 3e-4 holds the rejections within 0.03 dB and the codes",
             "* of 1e-4 (tt, two mismatch samples) in two thirds of the time", ".option reltol=3e-4",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += draw_check_lines(name) + list(extra)
    for record, parameters, stop in transients:
        lines += [f"alterparam {parameter}={value:.9g}" for parameter, value in parameters.items()]
        if conditions:
            lines += [f"alterparam vdd={conditions[1]}", "reset", f"option temp={conditions[0]}"]
        else:
            lines += ["reset"]
        # 20 ps steps keep the mismatch-off rejection within 0.4 dB of 10 ps, in two thirds of the time
        lines += [f"tran 20p {stop * 1e9:.0f}n 0 20p",
                  f"wrdata {record} " + " ".join(f"v({net})" for net in SAVED)]
    lines += [".endc", ".end"]
    deck = folder / f"trim_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    measure.run_ngspice(deck)
    draw = measure.read_values(folder / f"draw_{name}.txt")
    return draw, [measure.read_waveforms(folder / record) for record, _, _ in transients]


def duty_errors(waves, lo, start, stop):
    time = measure.series(waves, "time")
    count = round((stop - start) * lo)
    return {buffer: measure.duty_error(time, differential(waves, f"xdut.{buffer}_p", f"xdut.{buffer}_n"),
                                       start, 1 / lo, count) for buffer in BUFFERS}


def search(folder):
    transients = []
    for label, lo in LO_FREQUENCIES.items():
        parameters, stop = search_transient(lo)
        transients.append((f"search_{label}.txt", parameters, stop))
    draw, records = run_deck(folder, "search", transients, (SEARCH_TEMPERATURE, SEARCH_SUPPLY), one_hot_lines())

    vectors, wanted, duties, steps = {}, {}, {}, {}
    for (label, lo), waves in zip(LO_FREQUENCIES.items(), records):
        time = measure.series(waves, "time")
        by_code = {}
        for code, (start, stop) in zip(SEARCH_CODES, search_windows()):
            for channel in CHANNELS:
                output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
                vectors[label, channel, code] = measure.phasor(time, output, BEAT, start, stop)
                wanted[label, channel, code] = abs(measure.phasor(time, output, SEARCH_INTERMEDIATE, start, stop))
            by_code[code] = duty_errors(waves, lo, start, stop)
        duties[label] = by_code[MID_CODE]
        for channel, buffer in LOWER.items():
            steps[label, channel] = by_code[SEARCH_CODES[-1]][buffer] - by_code[SEARCH_CODES[0]][buffer]
    return draw, vectors, wanted, duties, steps


def model_optimum(folder, wanted, duties, steps):
    # the model's terms from this run at the trim conditions: duty errors at code 8 and the dac's weights;
    # the gain and rf pole from the wanted tone at both lo frequencies, which set how the two weigh
    rf = {label: 2 * lo + SEARCH_INTERMEDIATE for label, lo in LO_FREQUENCIES.items()}
    gains = {rf[label]: min(wanted[label, channel, MID_CODE] for channel in CHANNELS) / ARF for label in LO_FREQUENCIES}
    low_frequency, rf_pole = model_bench.fit_pole(gains)
    terms = {"gain_db": measure.db(low_frequency), "rf_pole_hz": min(rf_pole, 1e12),
             # neither the output pole nor the third-order term moves the optimum at -30 dBm
             "if_pole_hz": 1e12, "vip3_v": 10.0}
    terms |= {f"duty_{buffer}_{label}": duties[label][buffer] for label in LO_FREQUENCIES for buffer in BUFFERS}
    terms |= weights(folder, steps)
    path = folder / "model_terms.txt"
    model.write_terms(path, terms)
    # 64 steps a period hold the model's rejection within 0.1 dB, far finer than one code
    figures = model.run_model(folder / "model_build", path, "lor", steps=64)
    write_curves(folder / "model_lor.csv", {(label, channel, code): figures[f"lor_{label}_{channel}_{code}_db"]
                                           for label in LO_FREQUENCIES for channel in CHANNELS for code in range(16)})
    return {channel: figures[f"opt_{channel}"] for channel in CHANNELS}


def write_curves(path, figures):
    # lo rejection against code, for make trim's report
    lines = ["lo,channel,code,lor_db"] + [f"{label},{channel},{code},{value:.4f}"
                                           for (label, channel, code), value in sorted(figures.items())]
    path.write_text("\n".join(lines) + "\n")


def choose_code(vectors, wanted, channel):
    lines = {}
    for label in LO_FREQUENCIES:
        shifts = [vectors[label, channel, code] for code in SEARCH_CODES]
        intercept, slope, closest, _ = measure.trim_fit(SEARCH_CODES, shifts)
        lines[label] = (intercept, slope, wanted[label, channel, MID_CODE])
        print(f"trim {channel} {label}: closest approach at code {closest:.2f}")

    # the code whose predicted rejection is best at the worse of the two lo frequencies
    def predicted_shift(code):
        return max(abs(intercept + slope * code) / amplitude for intercept, slope, amplitude in lines.values())
    return min(range(16), key=predicted_shift)


def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"the corner's temperature and supply are not set: {error}") from None


def record_settings(codes):
    chosen = (codes["i"], codes["q"])
    return [(MID_CODE, MID_CODE)] + [chosen] * (chosen != (MID_CODE, MID_CODE))


def record(folder, codes):
    settings = record_settings(codes)
    transients = []
    for label, lo in LO_FREQUENCIES.items():
        parameters, stop = record_transient(lo, settings)
        transients.append((f"record_{label}.txt", parameters, stop))
    # the draw check leaves 27 c and 1.8 v in force, so the corner's own are set again before each record
    draw, records = run_deck(folder, "record", transients, corner_conditions())
    return draw, dict(zip(LO_FREQUENCIES, records))


def rejection(waves, channel, lo, block_start, wanted):
    time = measure.series(waves, "time")
    output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")

    def level(segment):
        length = segment[1] - segment[0]
        start, stop = if_window(block_start + segment[0], (lo,), length)
        measure.whole_periods(time, start, 1 / lo, round(length * lo))
        return measure.mean(time, output, start, stop)

    # the tone-off level is taken on both sides of the tones, so a slow drift of the outputs cancels
    before, after = level(OFF_BEFORE), level(OFF_AFTER)
    centre_before, centre_after = sum(OFF_BEFORE) / 2, sum(OFF_AFTER) / 2

    def shift(segment):
        centre = sum(segment) / 2
        baseline = before + (after - before) * (centre - centre_before) / (centre_after - centre_before)
        return level(segment) - baseline
    amplitude = abs(measure.phasor(time, output, INTERMEDIATE, *wanted))
    return measure.lo_rejection_db(amplitude, 0, shift(TONE_0), shift(TONE_90))


def check_draw(search_draw, record_draw):
    # both decks must hold the same mismatch draw, or the search and the record disagree
    for name, value in search_draw.items():
        if name not in record_draw or abs(record_draw[name] - value) > 1e-7:
            raise SystemExit(f"{name} moved between decks: {value:.9g} against {record_draw.get(name)!r}")


def main():
    folder = run_folder()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SystemExit(f"{variable} is not set")

    search_draw, vectors, wanted, duties, steps = search(folder)
    codes = {channel: choose_code(vectors, wanted, channel) for channel in CHANNELS}
    write_curves(folder / "search_lor.csv", {(label, channel, code): measure.db(wanted[label, channel, code] / abs(vector))
                                             for (label, channel, code), vector in vectors.items()})
    optimum = model_optimum(folder, wanted, duties, steps)
    for channel, code in codes.items():
        measure.print_figure(f"code_{channel}", code)
        measure.print_figure(f"model_code_{channel}", optimum[channel])
    measure.print_figure("code_step", max(abs(codes[channel] - optimum[channel]) for channel in CHANNELS))
    for label in LO_FREQUENCIES:
        for buffer, duty in duties[label].items():
            measure.print_figure(f"duty_{buffer}_{label}_pct", 100 * duty)
        for channel in CHANNELS:
            measure.print_figure(f"duty_step_{channel}_{label}_pct", 100 * steps[label, channel])
    if os.environ.get("TRIM_SEARCH_ONLY") == "1":
        # the offset trim test compares codes only
        print("trim: the record was not run, TRIM_SEARCH_ONLY=1")
        return 0

    record_draw, records = record(folder, codes)
    check_draw(search_draw, record_draw)
    settings = record_settings(codes)
    starts = block_starts(len(settings))
    wanted_span = wanted_window(len(settings))
    for label, lo in LO_FREQUENCIES.items():
        waves = records[label]
        before = {channel: rejection(waves, channel, lo, starts[0], wanted_span) for channel in CHANNELS}
        after = {channel: rejection(waves, channel, lo, starts[-1], wanted_span) for channel in CHANNELS}
        for channel in CHANNELS:
            measure.print_figure(f"lor_pre_{label}_{channel}_db", before[channel])
            measure.print_figure(f"lor_{label}_{channel}_db", after[channel])
        measure.print_figure(f"lor_pre_{label}_db", measure.worst(before)[1])
        measure.print_figure(f"lor_{label}_db", measure.worst(after)[1])


if __name__ == "__main__":
    sys.exit(main())
