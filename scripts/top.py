import measure
from baseband import CHANNELS, common_mode, print_gains, run_folder, stack_margins

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    printed = measure.read_values(folder / "top_op.txt")
    waves = measure.read_waveforms(folder / "top.txt")
    start, stop = print_gains(waves, printed, "", SETTLE, LENGTH)

    levels = {channel: common_mode(waves, channel, start, stop) for channel in CHANNELS}
    measure.print_figure("out_cm_low_v", min(levels.values()))
    measure.print_figure("out_cm_high_v", max(levels.values()))

    margins = stack_margins(waves, printed, start, stop)
    device, margin = measure.worst(margins)
    print(f"stack margin set by {device}")
    measure.print_figure("stack_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    main()
