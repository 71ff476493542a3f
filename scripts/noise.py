import math
import os

import measure
from baseband import run_folder

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100


def main():
    values = measure.read_values(run_folder() / "noise_values.txt")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    gain = values["gain"]

    # referred to the pins as a differential voltage density; the kit's res_high_po is noisy in .noise,
    # so the loads and degeneration are already in the output density
    source = 4 * BOLTZMANN * temperature * SOURCE_OHM / 4
    circuit = values["output_density"] / gain**2

    # square-wave commutation: the two sidebands carry 8/pi^2 of the source noise that reaches the output
    factor = math.pi**2 / 8 * (1 + circuit / source)
    measure.print_figure("input_circuit_nv", 1e9 * math.sqrt(circuit))
    measure.print_figure("nf_dsb_db", 10 * math.log10(factor))


if __name__ == "__main__":
    main()
