import sys
from pathlib import Path

import numpy as np

import measure
import model
import model_bench
from baseband import CHANNELS, differential, if_window

CORNERS = ("tt", "ss_cold", "ff_hot")


def gain_points(run):
    # the transistors' conversion gain, worse of I and Q: single tones at -30 dBm, and the two-tone run
    single = dict(model_bench.rf_response(run))
    tones = model_bench.two_tone(run)
    return single, min(figure[0] for figure in tones.values())


def model_two_tone(run):
    # the model's gain in the two-tone run: its small-signal gain less the cubic's compression,
    # 1 - 3 a^2 / vip3^2 for two equal tones of amplitude a after the rf pole
    terms = model.read_terms(run / "model_terms.txt")
    centre = model_bench.TWO_TONE[0]
    level = model_bench.amplitude(model_bench.TWO_TONE_DBM) * model_bench.response(centre, terms["rf_pole_hz"])
    return model_curve(run, [centre])[0] + measure.db(1 - 3 * level ** 2 / terms["vip3_v"] ** 2)


def model_curve(run, frequencies):
    terms = model.read_terms(run / "model_terms.txt")
    response = [model_bench.response(f, terms["rf_pole_hz"]) * model_bench.response(15e6, terms["if_pole_hz"])
                for f in frequencies]
    return terms["gain_db"] + 20 * np.log10(response)


def plot_gain(runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 4))
    frequencies = np.linspace(1.0e9, 2.0e9, 51)
    centre = model_bench.TWO_TONE[0] / 1e9
    for corner, run in runs.items():
        single, two_tone = gain_points(run)
        line, = axis.plot(frequencies / 1e9, model_curve(run, frequencies), label=f"model, {corner}")
        colour = line.get_color()
        axis.plot([f / 1e9 for f in single], [measure.db(g) for g in single.values()], "o", color=colour,
                  label=f"transistors, -30 dBm, {corner}")
        axis.plot([centre], [measure.db(two_tone)], "x", color=colour, label=f"transistors, two tones, {corner}")
        axis.plot([centre], [model_two_tone(run)], "+", markersize=10, color=colour, label=f"model, two tones, {corner}")
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain, worse of I and Q, extracted core; two tones at "
                   f"{model_bench.TWO_TONE_DBM} dBm each", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, bbox_to_anchor=(1.02, 1), loc="upper left")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_spectrum(run, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measure.read_waveforms(run / "two_tone.txt")
    time = measure.series(waves, "time")
    start, stop = if_window(model_bench.SETTLE, (1 / model_bench.LENGTH,), model_bench.LENGTH)
    # the window holds whole periods of every baseband tone, so each lands on a bin
    frequencies = np.arange(1, 61) / model_bench.LENGTH
    figure, axis = plt.subplots(figsize=(6, 4))
    for channel in CHANNELS:
        output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
        levels = [measure.db(abs(measure.phasor(time, output, f, start, stop))) for f in frequencies]
        axis.plot(frequencies / 1e6, levels, marker=".", linewidth=0.6, label=channel.upper())
    axis.set_xlabel("baseband frequency (MHz)")
    axis.set_ylabel("output amplitude (dBV)")
    first, second = model_bench.TWO_TONE
    axis.set_title(f"Output, two tones at {first / 1e9:.3f} and {second / 1e9:.3f} GHz, {model_bench.TWO_TONE_DBM} dBm "
                   f"each, LO {model_bench.TWO_TONE_LO / 1e6:.0f} MHz, {corner}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py MODEL_RUN_FOLDER OUT_FOLDER")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    runs = {corner: folder / corner for corner in CORNERS if (folder / corner / "model_terms.txt").exists()}
    if not runs:
        raise SystemExit(f"{folder}: no model bench runs with their terms")
    plot_gain(runs, out / "gain_vs_rf.png")
    corner = "tt" if "tt" in runs else next(iter(runs))
    plot_spectrum(runs[corner], corner, out / "output_spectrum.png")
    print(f"corners plotted: {', '.join(runs)}")


if __name__ == "__main__":
    main()
