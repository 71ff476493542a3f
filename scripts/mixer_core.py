import measure
from baseband import CHANNELS, conversion_gain_db, if_window, run_folder

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    printed = measure.read_values(folder / "mixer_core_op.txt")
    waves = measure.read_waveforms(folder / "mixer_core.txt")
    lo, intermediate, rf = printed["lo_frequency"], printed["if_frequency"], printed["rf_frequency"]
    start, stop = if_window(SETTLE, (lo, intermediate, rf), LENGTH)
    gains = {channel: conversion_gain_db(waves, channel, rf, intermediate, start, stop) for channel in CHANNELS}
    for channel, gain in gains.items():
        measure.print_figure(f"gain_2g_{channel}_db", gain)
    measure.print_figure("gain_2g_db", measure.worst(gains)[1])


if __name__ == "__main__":
    main()
