import cmath
import math

import numpy as np

import measure
from baseband import differential, run_folder

FREQUENCIES = ("500e6", "600e6", "700e6", "850e6", "1000e6")
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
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


def main():
    folder = run_folder()
    worst = {}
    for label in FREQUENCIES:
        frequency = float(label)
        errors = edge_errors(measure.read_waveforms(folder / f"lo_phase_{label}.txt"), frequency)
        worst[label] = max(abs(error) for error in errors)
        measure.print_figure(f"error_{frequency / 1e6:.0f}m_deg", worst[label])
    measure.print_figure("error_deg", measure.worst(worst, lowest=False)[1])


if __name__ == "__main__":
    main()
