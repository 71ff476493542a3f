import os
import subprocess
import sys
from pathlib import Path

import measure
from baseband import CHANNELS, differential, if_window, run_folder

ROOT = Path(__file__).resolve().parent.parent
LO_FREQUENCIES = {"500m": 500e6, "1g": 1e9}
SEARCH_CODES = (4, 8, 12)
MID_CODE = 8
BEAT = 10e6
INTERMEDIATE = 10e6
SEARCH_INTERMEDIATE = 20e6
SETTLE = 40e-9
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
SAVED = ["bb_i_p", "bb_i_n", "bb_q_p", "bb_q_n"] + [f"xdut.{buffer}_{side}" for buffer in BUFFERS for side in "pn"]

# figure record windows after the settling time; each tone switches at the end of the window before it
OFF_BEFORE = (0, 20e-9)
TONE_0 = (30e-9, 50e-9)
TONE_90 = (60e-9, 80e-9)
OFF_AFTER = (90e-9, 110e-9)
WANTED = (120e-9, 220e-9)
DUTY_CHECK = (0, 20e-9)


def code_parameters(code_i, code_q):
    bits = []
    for prefix, code in (("ti", code_i), ("tq", code_q)):
        bits += [f"{prefix}{bit}={(code >> bit) & 1}" for bit in range(4)]
    return bits


def timing_parameters():
    switching = {"tone0_on": OFF_BEFORE[1], "tone90_on": TONE_0[1], "tone_off": TONE_90[1], "wanted_on": OFF_AFTER[1]}
    parameters = {"settle": SETTLE, "beat": BEAT, "fif": INTERMEDIATE, "search_if": SEARCH_INTERMEDIATE, **switching}
    return [f"{name}={value:.6g}" for name, value in parameters.items()]


def run_deck(folder, name, transients):
    lines = [f"* trim {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/mixer_top.spice", f".include {ROOT}/benches/trim_body.sp", ".option num_threads=1",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for record, parameters, stop in transients:
        lines += [f"alterparam {parameter}" for parameter in parameters + timing_parameters()]
        lines += ["reset", f"tran 10p {stop * 1e9:.0f}n 0 10p",
                  f"wrdata {record} " + " ".join(f"v({net})" for net in SAVED)]
    lines += [".endc", ".end"]
    deck = folder / f"trim_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    log = folder / f"trim_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return [measure.read_waveforms(folder / record) for record, _, _ in transients]


def duty_errors(waves, lo, start, stop):
    time = measure.series(waves, "time")
    count = round((stop - start) * lo)
    return {buffer: measure.duty_error(time, differential(waves, f"xdut.{buffer}_p", f"xdut.{buffer}_n"),
                                       start, 1 / lo, count) for buffer in BUFFERS}


def search(folder):
    transients, keys = [], []
    for label, lo in LO_FREQUENCIES.items():
        for code in SEARCH_CODES:
            transients.append((f"search_{label}_{code}.txt", [f"flo={lo:.6g}", "mode=0"] + code_parameters(code, code),
                               SETTLE + 1 / BEAT))
            keys.append((label, code))
    records = dict(zip(keys, run_deck(folder, "search", transients)))

    vectors, wanted, duties, early = {}, {}, {}, {}
    start, stop = SETTLE, SETTLE + 1 / BEAT
    for (label, code), waves in records.items():
        time = measure.series(waves, "time")
        for channel in CHANNELS:
            output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
            vectors[label, channel, code] = measure.phasor(time, output, BEAT, start, stop)
            wanted[label, channel, code] = abs(measure.phasor(time, output, SEARCH_INTERMEDIATE, start, stop))
        if code == MID_CODE:
            lo = LO_FREQUENCIES[label]
            duties[label] = duty_errors(waves, lo, start, stop)
            early[label] = duty_errors(waves, lo, SETTLE + DUTY_CHECK[0], SETTLE + DUTY_CHECK[1])
    return vectors, wanted, duties, early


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


def record(folder, codes):
    settings = sorted({(MID_CODE, MID_CODE), (codes["i"], codes["q"])}, key=lambda pair: pair != (MID_CODE, MID_CODE))
    transients, keys = [], []
    for label, lo in LO_FREQUENCIES.items():
        for code_i, code_q in settings:
            transients.append((f"record_{label}_{code_i}_{code_q}.txt",
                               [f"flo={lo:.6g}", "mode=1"] + code_parameters(code_i, code_q), SETTLE + WANTED[1]))
            keys.append((label, code_i, code_q))
    return dict(zip(keys, run_deck(folder, "record", transients)))


def rejection(waves, channel, lo):
    time = measure.series(waves, "time")
    output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")

    def level(segment):
        length = segment[1] - segment[0]
        start, stop = if_window(SETTLE + segment[0], (lo,), length)
        measure.whole_periods(time, start, 1 / lo, round(length * lo))
        return measure.mean(time, output, start, stop)

    # the tone-off level is taken on both sides of the tones, so a slow drift of the outputs cancels
    before, after = level(OFF_BEFORE), level(OFF_AFTER)
    centre_before, centre_after = sum(OFF_BEFORE) / 2, sum(OFF_AFTER) / 2

    def shift(segment):
        centre = sum(segment) / 2
        baseline = before + (after - before) * (centre - centre_before) / (centre_after - centre_before)
        return level(segment) - baseline
    wanted = abs(measure.phasor(time, output, INTERMEDIATE, SETTLE + WANTED[0], SETTLE + WANTED[1]))
    return measure.lo_rejection_db(wanted, 0, shift(TONE_0), shift(TONE_90))


def main():
    folder = run_folder()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SystemExit(f"{variable} is not set")

    vectors, wanted, duties, early = search(folder)
    codes = {channel: choose_code(vectors, wanted, channel) for channel in CHANNELS}
    for channel, code in codes.items():
        measure.print_figure(f"code_{channel}", code)

    records = record(folder, codes)
    for label, lo in LO_FREQUENCIES.items():
        waves = records[label, MID_CODE, MID_CODE]
        for buffer, duty in duties[label].items():
            measure.print_figure(f"duty_{buffer}_{label}_pct", 100 * duty)

        # both decks must hold the same mismatch draw, or the search and the record disagree
        check = duty_errors(waves, lo, SETTLE + DUTY_CHECK[0], SETTLE + DUTY_CHECK[1])
        for buffer, duty in check.items():
            if abs(duty - early[label][buffer]) > 1e-4:
                raise SystemExit(f"{buffer} duty error moved between decks: {early[label][buffer]:.6g} against {duty:.6g}")

        before = {channel: rejection(waves, channel, lo) for channel in CHANNELS}
        after = {channel: rejection(records[label, codes["i"], codes["q"]], channel, lo) for channel in CHANNELS}
        for channel in CHANNELS:
            measure.print_figure(f"lor_pre_{label}_{channel}_db", before[channel])
            measure.print_figure(f"lor_{label}_{channel}_db", after[channel])
        measure.print_figure(f"lor_pre_{label}_db", measure.worst(before)[1])
        measure.print_figure(f"lor_{label}_db", measure.worst(after)[1])


if __name__ == "__main__":
    sys.exit(main())
