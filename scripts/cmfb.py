import math

import numpy as np

import measure
from baseband import CHANNELS, run_folder

LEVELS = ("0.2", "-0.2", "0")
STATES = tuple((lower, upper) for lower in LEVELS for upper in LEVELS)


def loop_gain(drive, bleed, injected):
    # Middlebrook's double injection: drive and bleed from the voltage run, the source's
    # current from the current run, where 1 A enters the bleed side
    voltage_ratio = -drive / bleed
    forward = -injected
    current_ratio = -forward / (forward + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise ValueError(f"need a sweep with one gain a point, got {frequency.shape} and {gain.shape}")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain at {frequency[0]:.6g} Hz has phase {phase[0]:.1f} deg: positive feedback")
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.6g} Hz does not exceed one")
    below = np.flatnonzero(magnitude <= 1)
    if not len(below):
        raise ValueError(f"loop gain stays above one up to {frequency[-1]:.6g} Hz")

    # first crossing, interpolated in log frequency and log magnitude
    index = below[0]
    level = np.log(magnitude[index - 1:index + 1])
    share = level[0] / (level[0] - level[1])
    log_frequency = np.log(frequency[index - 1:index + 1])
    crossing = math.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1]), crossing


def record_name(lower, upper, channel, injection):
    return f"cmfb_{lower}_{upper}_{channel}_{injection}.txt"


def state_margin(folder, lower, upper, channel):
    voltage = measure.read_waveforms(folder / record_name(lower, upper, channel, "voltage"))
    current = measure.read_waveforms(folder / record_name(lower, upper, channel, "current"))
    frequency = measure.series(voltage, "frequency")
    if not np.array_equal(frequency, measure.series(current, "frequency")):
        raise ValueError(f"the two runs of lower {lower}, upper {upper}, channel {channel} differ in frequency")

    gain = loop_gain(measure.series(voltage, f"v(drive_{channel})"), measure.series(voltage, f"v(bleed_{channel})"),
                     measure.series(current, f"i(vinj_{channel})"))
    return margin(frequency, gain)


def main():
    folder = run_folder()
    margins, crossings = {}, {}
    for lower, upper in STATES:
        for channel in CHANNELS:
            case = f"channel {channel}, lower {lower} V, upper {upper} V"
            margins[case], crossings[case] = state_margin(folder, lower, upper, channel)
            print(f"{case}: {margins[case]:.2f} deg at {crossings[case] / 1e6:.3f} MHz")

    case, worst = measure.worst(margins)
    print(f"phase margin set by {case}")
    measure.print_figure("phase_margin_deg", worst)
    measure.print_figure("unity_gain_mhz", measure.worst(crossings, lowest=False)[1] / 1e6)


if __name__ == "__main__":
    main()
