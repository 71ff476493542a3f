import measure
from baseband import print_gains, run_folder

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    printed = measure.read_values(folder / "mixer_core_op.txt")
    waves = measure.read_waveforms(folder / "mixer_core.txt")
    print_gains(waves, printed, "_2g", SETTLE, LENGTH)


if __name__ == "__main__":
    main()
