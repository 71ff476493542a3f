import measure
from baseband import run_folder

# buffer reference current times one output load unit, 50.50 uA and 469.3 ohm at tt;
# the swing follows this product
DESIGN_VOLTS = 23.70e-3


def margins(values):
    devices = sorted(name[len("vds_"):] for name in values if name.startswith("vds_"))
    if not devices:
        raise ValueError("no device operating points")
    found = {}
    for device in devices:
        if f"vdsat_{device}" not in values:
            raise ValueError(f"no vdsat for {device}")
        found[device] = values[f"vds_{device}"] - values[f"vdsat_{device}"]
    return found


def main():
    folder = run_folder()
    devices = measure.read_values(folder / "bias_devices.txt")
    reference = measure.read_values(folder / "bias_reference.txt")

    device, margin = measure.worst(margins(devices))
    print(f"lowest margin on x{device}")
    measure.print_figure("margin_mv", 1e3 * margin)

    volts = reference["reference_a"] * reference["unit_ohm"]
    measure.print_figure("reference_ua", 1e6 * reference["reference_a"])
    measure.print_figure("reference_error_pct", 100 * (volts / DESIGN_VOLTS - 1))


if __name__ == "__main__":
    main()
