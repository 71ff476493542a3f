import measure
from baseband import CHANNELS, differential, node, run_folder

START = 100e-9
STOP = 1100e-9
TONES = {"1m": 1e6, "10m": 10e6}
LO_FREQUENCIES = {"500m": "500e6", "1g": "1e9"}


def rejections(waves):
    time = measure.series(waves, "time")
    found = {}
    for label, frequency in TONES.items():
        supply = abs(measure.phasor(time, node(waves, "vdd"), frequency, START, STOP))
        for channel in CHANNELS:
            output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
            found[label, channel] = measure.db(supply / abs(measure.phasor(time, output, frequency, START, STOP)))
    return found


def main():
    folder = run_folder()
    found = {}
    for lo_label, lo in LO_FREQUENCIES.items():
        for (label, channel), value in rejections(measure.read_waveforms(folder / f"supply_tone_{lo}.txt")).items():
            found[label, channel, lo_label] = value
            measure.print_figure(f"rejection_{label}_{channel}_lo{lo_label}_db", value)
    for label in TONES:
        each = {f"{channel} lo {lo_label}": value for (tone, channel, lo_label), value in found.items() if tone == label}
        name, value = measure.worst(each)
        print(f"supply tone {label} worst at {name}")
        measure.print_figure(f"rejection_{label}_db", value)


if __name__ == "__main__":
    main()
