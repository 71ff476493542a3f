import os
import sys
from pathlib import Path

import numpy as np

import measure

CHANNELS = ("i", "q")


def run_folder():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give it as an argument or in SIGNOFF_DIR")
    return Path(folder)


def node(waves, name):
    return measure.series(waves, f"v({name})")


def differential(waves, positive, negative):
    return node(waves, positive) - node(waves, negative)


def if_window(settle, frequencies, length):
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise ValueError(f"{length:.6g} s is not a whole number of periods of {frequency:.6g} Hz")
    return settle, settle + length


def conversion_gain_db(waves, channel, rf_frequency, if_frequency, start, stop):
    time = measure.series(waves, "time")
    rf = measure.phasor(time, differential(waves, "rf_p", "rf_n"), rf_frequency, start, stop)
    output = differential(waves, f"bb_{channel}_p", f"bb_{channel}_n")
    baseband = measure.phasor(time, output, if_frequency, start, stop)
    return measure.db(abs(baseband) / abs(rf))


def print_gains(waves, printed, label, settle, length):
    lo, intermediate, rf = printed["lo_frequency"], printed["if_frequency"], printed["rf_frequency"]
    start, stop = if_window(settle, (lo, intermediate, rf), length)
    gains = {channel: conversion_gain_db(waves, channel, rf, intermediate, start, stop) for channel in CHANNELS}
    for channel, gain in gains.items():
        measure.print_figure(f"gain{label}_{channel}_db", gain)
    measure.print_figure(f"gain{label}_db", measure.worst(gains)[1])
    return start, stop


def common_mode(waves, channel, start, stop):
    time = measure.series(waves, "time")
    level = (node(waves, f"bb_{channel}_p") + node(waves, f"bb_{channel}_n")) / 2
    return measure.mean(time, level, start, stop)


def stack_devices(channel):
    core = "xdut.xcore"
    gm_p, gm_n = f"{core}.gm_{channel}_p", f"{core}.gm_{channel}_n"
    mid_p, mid_n = f"{core}.mid_{channel}_p", f"{core}.mid_{channel}_n"
    out_p, out_n = f"bb_{channel}_p", f"bb_{channel}_n"
    source_p, source_n = f"{core}.source_{channel}_p", f"{core}.source_{channel}_n"
    devices = [
        (f"gm_{channel}_1", gm_p, source_p, f"vdsat_gm_{channel}_1"),
        (f"gm_{channel}_2", gm_n, source_n, f"vdsat_gm_{channel}_2"),
    ]
    for level, (drain_p, drain_n, source_p, source_n) in (
            ("lower", (mid_p, mid_n, gm_p, gm_n)),
            ("upper", (out_p, out_n, mid_p, mid_n))):
        pairs = ((drain_p, source_p), (drain_n, source_p), (drain_n, source_n), (drain_p, source_n))
        for index, (drain, source) in enumerate(pairs, 1):
            devices.append((f"{level}_{channel}_{index}", drain, source, f"vdsat_{level}_{channel}"))
    return devices


def stack_margins(waves, saturation, start, stop):
    time = measure.series(waves, "time")
    inside = (time >= start) & (time <= stop)
    margins = {}
    for channel in CHANNELS:
        for name, drain, source, vdsat in stack_devices(channel):
            drop = differential(waves, drain, source)[inside]
            margins[name] = float(np.min(drop)) - saturation[vdsat]
    return margins
