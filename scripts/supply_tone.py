import measure
from baseband import CHANNELS, differential, node, run_folder

START = 100e-9
STOP = 1100e-9
TONES = {"1m": 1e6, "10m": 10e6}


def main():
    waves = measure.read_waveforms(run_folder() / "supply_tone.txt")
    time = measure.series(waves, "time")
    for label, frequency in TONES.items():
        supply = abs(measure.phasor(time, node(waves, "vdd"), frequency, START, STOP))
        rejections = {}
        for channel in CHANNELS:
            output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
            rejections[channel] = measure.db(supply / abs(measure.phasor(time, output, frequency, START, STOP)))
            measure.print_figure(f"rejection_{label}_{channel}_db", rejections[channel])
        measure.print_figure(f"rejection_{label}_db", measure.worst(rejections)[1])


if __name__ == "__main__":
    main()
