import measure
from baseband import print_gains, run_folder

SETTLE = 50e-9
LENGTH = 200e-9


def main():
    folder = run_folder()
    for label in ("1g", "2g"):
        printed = measure.read_values(folder / f"gain_{label}_op.txt")
        waves = measure.read_waveforms(folder / f"gain_{label}.txt")
        print_gains(waves, printed, f"_{label}", SETTLE, LENGTH)


if __name__ == "__main__":
    main()
