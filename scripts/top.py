import measure
from baseband import CHANNELS, common_mode, conversion_gain_db, if_window, run_folder, stack_margins

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    printed = measure.read_values(folder / "top_op.txt")
    waves = measure.read_waveforms(folder / "top.txt")
    lo, intermediate, rf = printed["lo_frequency"], printed["if_frequency"], printed["rf_frequency"]
    start, stop = if_window(SETTLE, (lo, intermediate, rf), LENGTH)

    gains = {channel: conversion_gain_db(waves, channel, rf, intermediate, start, stop) for channel in CHANNELS}
    for channel, gain in gains.items():
        measure.print_figure(f"gain_{channel}_db", gain)
    measure.print_figure("gain_db", measure.worst(gains)[1])

    levels = {channel: common_mode(waves, channel, start, stop) for channel in CHANNELS}
    measure.print_figure("out_cm_low_v", min(levels.values()))
    measure.print_figure("out_cm_high_v", max(levels.values()))

    margins = stack_margins(waves, printed, start, stop)
    device, margin = measure.worst(margins)
    print(f"stack margin set by {device}")
    measure.print_figure("stack_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    main()
