import cmath
import math

import numpy as np

import measure
from baseband import differential, node, run_folder

FREQUENCIES = ("500e6", "600e6", "700e6", "850e6", "1000e6")
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
EDGE_FREQUENCY = "1000e6"
START = 30e-9
STOP = 50e-9


def edge_phase(times, frequency):
    if len(times) == 0:
        raise ValueError(f"no edge at {frequency:.6g} Hz")
    turns = np.exp(2j * np.pi * frequency * np.asarray(times))
    return math.degrees(cmath.phase(np.mean(turns))) % 360


def edge_errors(waves, frequency):
    time = measure.series(waves, "time")
    inside = (time >= START) & (time <= STOP)
    phases = []
    for rising in (True, False):
        for buffer in BUFFERS:
            output = differential(waves, f"xdut.{buffer}_p", f"xdut.{buffer}_n")
            edges = measure.crossings(time[inside], output[inside], rising=rising)
            phases.append(edge_phase(edges, frequency))

    # edges in order lo0, lo45, lo90, lo135 rising, then falling, each 45 degrees after the last
    steps = [(later - earlier) % 360 for earlier, later in zip(phases, phases[1:] + phases[:1])]
    return [step - 45 for step in steps]


def transition_time(time, wave, rising):
    low, high = float(np.min(wave)), float(np.max(wave))
    if not high > low:
        raise ValueError("flat waveform, no swing to take edges from")
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)
    first, last = (lower, upper) if rising else (upper, lower)
    starts = measure.crossings(time, wave, first, rising=rising)
    ends = measure.crossings(time, wave, last, rising=rising)

    # each end pairs with the latest start after the previous end, so ringing at a threshold adds no edge
    durations = []
    previous = -math.inf
    for end in ends:
        candidates = starts[(starts > previous) & (starts < end)]
        if len(candidates):
            durations.append(end - candidates[-1])
        previous = end
    if not durations:
        raise ValueError(f"no complete {'rising' if rising else 'falling'} edge")
    return float(np.mean(durations))


def transition_times(waves):
    time = measure.series(waves, "time")
    inside = (time >= START) & (time <= STOP)
    rise, fall = {}, {}
    for buffer in BUFFERS:
        for side in ("p", "n"):
            name = f"xdut.{buffer}_{side}"
            wave = node(waves, name)[inside]
            try:
                rise[name] = transition_time(time[inside], wave, rising=True)
                fall[name] = transition_time(time[inside], wave, rising=False)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
    return rise, fall


def main():
    folder = run_folder()
    worst = {}
    for label in FREQUENCIES:
        frequency = float(label)
        waves = measure.read_waveforms(folder / f"lo_phase_{label}.txt")
        worst[label] = max(abs(error) for error in edge_errors(waves, frequency))
        if label == EDGE_FREQUENCY:
            rise, fall = transition_times(waves)
    for label in FREQUENCIES:
        measure.print_figure(f"error_{float(label) / 1e6:.0f}m_deg", worst[label])
    measure.print_figure("error_deg", measure.worst(worst, lowest=False)[1])

    # slowest of the eight single-ended quad gate waveforms
    slowest_rise, slowest_fall = measure.worst(rise, lowest=False), measure.worst(fall, lowest=False)
    print(f"slowest rise on {slowest_rise[0]}, slowest fall on {slowest_fall[0]}")
    measure.print_figure("rise_ps", 1e12 * slowest_rise[1])
    measure.print_figure("fall_ps", 1e12 * slowest_fall[1])
    measure.print_figure("edge_ps", 1e12 * max(slowest_rise[1], slowest_fall[1]))


if __name__ == "__main__":
    main()
