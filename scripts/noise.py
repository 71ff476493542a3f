import math
import os

import measure
from baseband import run_folder

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100


def main():
    values = measure.read_values(run_folder() / "noise_values.txt")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    thermal = 4 * BOLTZMANN * temperature
    gain = values["gain"]

    # everything referred to the pins as a differential voltage density
    source = thermal * SOURCE_OHM / 4
    devices = values["device_density"] / gain**2
    loads = 2 * thermal / values["load_ohm"] * values["load_transimpedance"] ** 2 / gain**2
    degeneration = thermal * values["degeneration_ohm"]

    # square-wave commutation: the two sidebands carry 8/pi^2 of the source noise that reaches the output
    factor = math.pi**2 / 8 * (1 + (devices + loads + degeneration) / source)
    for name, density in (("devices", devices), ("loads", loads), ("degeneration", degeneration)):
        measure.print_figure(f"input_{name}_nv", 1e9 * math.sqrt(density))
    measure.print_figure("nf_dsb_db", 10 * math.log10(factor))


if __name__ == "__main__":
    main()
