import measure
from baseband import CHANNELS, conversion_gain_db, if_window, run_folder

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    for label in ("1g", "2g"):
        printed = measure.read_values(folder / f"gain_{label}_op.txt")
        waves = measure.read_waveforms(folder / f"gain_{label}.txt")
        lo, intermediate, rf = printed["lo_frequency"], printed["if_frequency"], printed["rf_frequency"]
        start, stop = if_window(SETTLE, (lo, intermediate, rf), LENGTH)
        gains = {channel: conversion_gain_db(waves, channel, rf, intermediate, start, stop) for channel in CHANNELS}
        for channel, gain in gains.items():
            measure.print_figure(f"gain_{label}_{channel}_db", gain)
        measure.print_figure(f"gain_{label}_db", measure.worst(gains)[1])


if __name__ == "__main__":
    main()
