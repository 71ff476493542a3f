import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import baseband  # noqa: E402
import gain  # noqa: E402
import lo_phase  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import supply_tone  # noqa: E402
import top  # noqa: E402
import trim  # noqa: E402

CORE = "xdut.xcore"
LO, RF, IF = 745e6, 1.5e9, 10e6
RF_AMPLITUDE = 0.02


def grid(stop, step, start=0.0):
    return start + step * np.arange(round((stop - start) / step) + 1)


def tone(t, amplitude, freq, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * freq * t + math.radians(phase_deg))


def split(level, difference):
    return level + difference / 2, level - difference / 2


def write_record(path, time, nodes):
    names = ["time"] + [f"v({net})" for net in nodes]
    table = np.column_stack([time, *nodes.values()])
    np.savetxt(path, table, fmt="% .12e", header=" ".join(f"{name:<18}" for name in names), comments=" ")
    return path


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return path


def record(tmp_path, time, nodes):
    return measure.read_waveforms(write_record(tmp_path / "record.txt", time, nodes))


def run_main(module, folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", [f"{module.__name__}.py", str(folder)])
    module.main()
    return figures(capsys.readouterr().out)


def figures(text):
    printed = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed


def db(ratio):
    return 20 * math.log10(ratio)


# run folder

def test_run_folder_from_argument(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["top.py", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_DIR", "/elsewhere")
    assert baseband.run_folder() == tmp_path


def test_run_folder_from_environment(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["top.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert baseband.run_folder() == tmp_path


def test_run_folder_missing(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["top.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="no run folder"):
        baseband.run_folder()


# conversion gain

def gain_nodes(time, outputs, rf_frequency=RF, if_frequency=IF):
    # each pin pair also carries a tone at the other frequency, so a swap of the two shows
    nodes = dict(zip(("rf_p", "rf_n"), split(0.9, tone(time, RF_AMPLITUDE, rf_frequency, 30)
                                             + tone(time, 0.004, if_frequency, 70))))
    for channel, amplitude in outputs.items():
        difference = tone(time, amplitude, if_frequency, -50) + tone(time, 0.03, rf_frequency, 10)
        nodes[f"bb_{channel}_p"], nodes[f"bb_{channel}_n"] = split(1.4, difference)
    return nodes


@pytest.mark.parametrize("channel, amplitude", [("i", 0.1), ("q", 0.05)])
def test_conversion_gain(tmp_path, channel, amplitude):
    time = grid(250e-9, 50e-12)
    waves = record(tmp_path, time, gain_nodes(time, {"i": 0.1, "q": 0.05}))
    result = baseband.conversion_gain_db(waves, channel, RF, IF, 50e-9, 250e-9)
    assert result == pytest.approx(db(amplitude / RF_AMPLITUDE), abs=1e-6)


def test_conversion_gain_ignores_output_sign(tmp_path):
    time = grid(250e-9, 50e-12)
    nodes = gain_nodes(time, {"i": 0.1})
    nodes["bb_i_p"], nodes["bb_i_n"] = nodes["bb_i_n"], nodes["bb_i_p"]
    waves = record(tmp_path, time, nodes)
    assert baseband.conversion_gain_db(waves, "i", RF, IF, 50e-9, 250e-9) == pytest.approx(db(5), abs=1e-6)


@pytest.mark.parametrize("start, stop", [(50e-9, 200e-9), (50e-9, 249.9e-9)])
def test_conversion_gain_rejects_partial_periods(tmp_path, start, stop):
    time = grid(250e-9, 50e-12)
    waves = record(tmp_path, time, gain_nodes(time, {"i": 0.1}))
    with pytest.raises(ValueError, match="periods"):
        baseband.conversion_gain_db(waves, "i", RF, IF, start, stop)


# stack margins

STACK_LEVELS = {"source_{}_p": 0.25, "source_{}_n": 0.25, "gm_{}_p": 0.55, "gm_{}_n": 0.55,
                "mid_{}_p": 0.95, "mid_{}_n": 0.95}
DROPS = {"gm": 0.30, "lower": 0.40, "upper": 0.45}
SATURATION = {
    "vdsat_gm_i_1": 0.05, "vdsat_gm_i_2": 0.07, "vdsat_lower_i": 0.15, "vdsat_upper_i": 0.20,
    "vdsat_gm_q_1": 0.06, "vdsat_gm_q_2": 0.08, "vdsat_lower_q": 0.16, "vdsat_upper_q": 0.21,
}

# drain and source of each device, read from the core and switch quad netlists
DEVICES = {
    "gm_i_1": (f"{CORE}.gm_i_p", f"{CORE}.source_i_p"),
    "gm_q_2": (f"{CORE}.gm_q_n", f"{CORE}.source_q_n"),
    "lower_i_3": (f"{CORE}.mid_i_n", f"{CORE}.gm_i_n"),
    "lower_q_4": (f"{CORE}.mid_q_p", f"{CORE}.gm_q_n"),
    "upper_i_2": ("bb_i_n", f"{CORE}.mid_i_p"),
    "upper_q_1": ("bb_q_p", f"{CORE}.mid_q_p"),
}


def stack_nodes(time, common_modes):
    nodes = {}
    for channel in baseband.CHANNELS:
        for pattern, level in STACK_LEVELS.items():
            nodes[f"{CORE}.{pattern.format(channel)}"] = np.full_like(time, level)
        for side in "pn":
            nodes[f"bb_{channel}_{side}"] = np.full_like(time, common_modes[channel])
    return nodes


def triangle(time, centre, depth, width=2e-9):
    return depth * np.clip(1 - np.abs(time - centre) / (width / 2), 0, 1)


def squeeze(nodes, time, device, depth, centre):
    drain, source = DEVICES[device]
    nodes[drain] = nodes[drain] - triangle(time, centre, depth)
    nodes[source] = nodes[source] + triangle(time, centre, depth)


def saturation_key(device):
    level, channel, _ = device.split("_")
    return f"vdsat_{device}" if level == "gm" else f"vdsat_{level}_{channel}"


def base_margin(device):
    return DROPS[device.split("_")[0]] - SATURATION[saturation_key(device)]


@pytest.mark.parametrize("worse, milder", [
    ("gm_i_1", "upper_q_1"), ("upper_q_1", "gm_i_1"),
    ("lower_i_3", "gm_q_2"), ("gm_q_2", "lower_i_3"),
    ("upper_i_2", "lower_q_4"), ("lower_q_4", "upper_i_2"),
])
def test_stack_margins(tmp_path, worse, milder):
    time = grid(250e-9, 50e-12)
    nodes = stack_nodes(time, {"i": 1.40, "q": 1.40})

    # a deeper squeeze before the window must be ignored
    squeeze(nodes, time, worse, 0.06, 120e-9)
    squeeze(nodes, time, milder, 0.03, 200e-9)
    squeeze(nodes, time, worse, 0.2, 20e-9)
    waves = record(tmp_path, time, nodes)

    margins = baseband.stack_margins(waves, SATURATION, 50e-9, 250e-9)
    assert len(margins) == 20
    assert margins[worse] == pytest.approx(base_margin(worse) - 0.12, abs=1e-9)
    assert margins[milder] == pytest.approx(base_margin(milder) - 0.06, abs=1e-9)
    assert measure.worst(margins) == (worse, pytest.approx(base_margin(worse) - 0.12, abs=1e-9))


def test_stack_margins_need_every_saturation_voltage(tmp_path):
    time = grid(250e-9, 50e-12)
    waves = record(tmp_path, time, stack_nodes(time, {"i": 1.40, "q": 1.40}))
    partial = {name: value for name, value in SATURATION.items() if name != "vdsat_upper_q"}
    with pytest.raises(KeyError, match="vdsat_upper_q"):
        baseband.stack_margins(waves, partial, 50e-9, 250e-9)


# top bench

def top_folder(folder, gains, common_modes, widest):
    time = grid(250e-9, 50e-12)
    nodes = gain_nodes(time, {channel: RF_AMPLITUDE * value for channel, value in gains.items()})
    for channel, level in common_modes.items():
        for side, sign in (("p", 1), ("n", -1)):
            nodes[f"bb_{channel}_{side}"] += level - 1.4 + sign * (0.008 + tone(time, 0.0005, 2 * LO))
    nodes |= {net: wave for net, wave in stack_nodes(time, common_modes).items() if not net.startswith("bb_")}
    write_record(folder / "top.txt", time, nodes)

    printed = {"lo_frequency": LO, "if_frequency": IF, "rf_frequency": RF}
    for channel in baseband.CHANNELS:
        printed |= {f"vdsat_gm_{channel}_1": 0.12, f"vdsat_gm_{channel}_2": 0.12,
                    f"vdsat_lower_{channel}": 0.10, f"vdsat_upper_{channel}": 0.11}
    printed[saturation_key(widest)] = 0.17
    write_values(folder / "top_op.txt", printed)


@pytest.mark.parametrize("gains, common_modes, widest", [
    ({"i": 4.0, "q": 2.5}, {"i": 1.40, "q": 1.45}, "gm_q_2"),
    ({"i": 2.5, "q": 4.0}, {"i": 1.45, "q": 1.40}, "gm_i_1"),
])
def test_top(tmp_path, monkeypatch, capsys, gains, common_modes, widest):
    top_folder(tmp_path, gains, common_modes, widest)
    monkeypatch.setattr(sys, "argv", ["top.py", str(tmp_path)])
    top.main()
    output = capsys.readouterr().out
    printed = figures(output)

    assert printed["gain_i_db"] == pytest.approx(db(gains["i"]), abs=1e-4)
    assert printed["gain_q_db"] == pytest.approx(db(gains["q"]), abs=1e-4)
    assert printed["gain_db"] == pytest.approx(db(2.5), abs=1e-4)
    assert printed["out_cm_low_v"] == pytest.approx(1.40, abs=1e-5)
    assert printed["out_cm_high_v"] == pytest.approx(1.45, abs=1e-5)
    assert printed["stack_margin_mv"] == pytest.approx(130, abs=1e-3)
    assert f"stack margin set by {widest}" in output


@pytest.mark.parametrize("name", ["top.txt", "top_op.txt"])
def test_top_missing_file(tmp_path, monkeypatch, capsys, name):
    top_folder(tmp_path, {"i": 4.0, "q": 2.5}, {"i": 1.40, "q": 1.45}, "gm_q_2")
    (tmp_path / name).unlink()
    monkeypatch.setattr(sys, "argv", ["top.py", str(tmp_path)])
    with pytest.raises(ValueError, match=re.escape(name)):
        top.main()
    assert capsys.readouterr().out == ""


def test_top_garbled_record(tmp_path, monkeypatch, capsys):
    top_folder(tmp_path, {"i": 4.0, "q": 2.5}, {"i": 1.40, "q": 1.45}, "gm_q_2")
    path = tmp_path / "top.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    monkeypatch.setattr(sys, "argv", ["top.py", str(tmp_path)])
    with pytest.raises(ValueError, match="expected 19 fields"):
        top.main()
    assert capsys.readouterr().out == ""


# gain bench

GAIN_POINTS = {"1g": (505e6, 1.0e9), "2g": (995e6, 2.0e9)}


def gain_folder(folder, gains):
    time = grid(250e-9, 50e-12)
    for label, (lo, rf) in GAIN_POINTS.items():
        outputs = {channel: RF_AMPLITUDE * value for channel, value in gains[label].items()}
        write_record(folder / f"gain_{label}.txt", time, gain_nodes(time, outputs, rf, IF))
        write_values(folder / f"gain_{label}_op.txt", {"lo_frequency": lo, "if_frequency": IF, "rf_frequency": rf})


@pytest.mark.parametrize("gains", [
    {"1g": {"i": 3.0, "q": 2.0}, "2g": {"i": 1.5, "q": 2.5}},
    {"1g": {"i": 2.0, "q": 3.0}, "2g": {"i": 2.5, "q": 1.5}},
])
def test_gain(tmp_path, monkeypatch, capsys, gains):
    gain_folder(tmp_path, gains)
    printed = run_main(gain, tmp_path, monkeypatch, capsys)
    for label, values in gains.items():
        for channel, value in values.items():
            assert printed[f"gain_{label}_{channel}_db"] == pytest.approx(db(value), abs=1e-4)
    assert printed["gain_1g_db"] == pytest.approx(db(2.0), abs=1e-4)
    assert printed["gain_2g_db"] == pytest.approx(db(1.5), abs=1e-4)


@pytest.mark.parametrize("name", ["gain_1g.txt", "gain_1g_op.txt", "gain_2g.txt", "gain_2g_op.txt"])
def test_gain_missing_file(tmp_path, monkeypatch, capsys, name):
    gain_folder(tmp_path, {"1g": {"i": 3.0, "q": 2.0}, "2g": {"i": 1.5, "q": 2.5}})
    (tmp_path / name).unlink()
    monkeypatch.setattr(sys, "argv", ["gain.py", str(tmp_path)])
    with pytest.raises(ValueError, match=re.escape(name)):
        gain.main()
    assert "gain_2g_db" not in capsys.readouterr().out


# supply tone bench

SUPPLY_TONES = {"1m": (1e6, 0.010), "10m": (10e6, 0.008)}


def supply_folder(folder, outputs):
    time = grid(1.1e-6, 1e-9)
    for lo_label, lo in supply_tone.LO_FREQUENCIES.items():
        nodes = {"vdd": 1.8 + sum(tone(time, amplitude, frequency, 20) for frequency, amplitude in SUPPLY_TONES.values())}
        for channel, amplitudes in outputs[lo_label].items():
            difference = sum(tone(time, amplitudes[label], SUPPLY_TONES[label][0], -35) for label in SUPPLY_TONES)
            nodes[f"bb_{channel}_p"], nodes[f"bb_{channel}_n"] = split(1.42, difference)
        write_record(folder / f"supply_tone_{lo}.txt", time, nodes)


QUIET = {"i": {"1m": 1e-5, "10m": 2e-5}, "q": {"1m": 2e-5, "10m": 1e-5}}


@pytest.mark.parametrize("outputs, worst_1m, worst_10m", [
    ({"500m": {"i": {"1m": 1e-4, "10m": 2e-4}, "q": {"1m": 3e-4, "10m": 5e-5}}, "1g": QUIET}, 3e-4, 2e-4),
    ({"500m": {"i": {"1m": 3e-4, "10m": 5e-5}, "q": {"1m": 1e-4, "10m": 2e-4}}, "1g": QUIET}, 3e-4, 2e-4),
    ({"500m": QUIET, "1g": {"i": {"1m": 1e-4, "10m": 4e-4}, "q": {"1m": 6e-4, "10m": 5e-5}}}, 6e-4, 4e-4),
    ({"500m": {"i": {"1m": 1e-4, "10m": 1e-4}, "q": {"1m": 1e-4, "10m": 3e-4}},
      "1g": {"i": {"1m": 2e-4, "10m": 1e-4}, "q": {"1m": 1e-4, "10m": 1e-4}}}, 2e-4, 3e-4),
])
def test_supply_tone(tmp_path, monkeypatch, capsys, outputs, worst_1m, worst_10m):
    supply_folder(tmp_path, outputs)
    printed = run_main(supply_tone, tmp_path, monkeypatch, capsys)
    for lo_label in supply_tone.LO_FREQUENCIES:
        for label, (_, supply) in SUPPLY_TONES.items():
            for channel in baseband.CHANNELS:
                expected = db(supply / outputs[lo_label][channel][label])
                assert printed[f"rejection_{label}_{channel}_lo{lo_label}_db"] == pytest.approx(expected, abs=1e-4)
    assert printed["rejection_1m_db"] == pytest.approx(db(0.010 / worst_1m), abs=1e-4)
    assert printed["rejection_10m_db"] == pytest.approx(db(0.008 / worst_10m), abs=1e-4)


def test_supply_tone_missing_record(tmp_path, monkeypatch, capsys):
    supply_folder(tmp_path, {"500m": QUIET, "1g": QUIET})
    (tmp_path / "supply_tone_1e9.txt").unlink()
    monkeypatch.setattr(sys, "argv", ["supply_tone.py", str(tmp_path)])
    with pytest.raises(ValueError, match=r"supply_tone_1e9\.txt"):
        supply_tone.main()
    assert "rejection_1m_db" not in capsys.readouterr().out


# lo phase

def trapezoid(time, frequency, lag_deg, duty_error=0.0):
    # linear edges several samples long, so interpolated crossings are exact
    turns = frequency * time - lag_deg / 360
    ramp = 1 - 4 * np.abs(turns - np.round(turns))
    return np.clip(3 * (ramp + 2 * duty_error), -1, 1)


def buffer_nodes(time, frequency, lags, duty_errors=None):
    nodes = {}
    for buffer, lag in zip(lo_phase.BUFFERS, lags):
        wave = trapezoid(time, frequency, lag, (duty_errors or {}).get(buffer, 0.0))
        nodes[f"xdut.{buffer}_p"], nodes[f"xdut.{buffer}_n"] = split(0.9, 0.6 * wave)
    return nodes


def phase_record(path, frequency, lags):
    time = grid(51e-9, 10e-12, start=29e-9)
    return write_record(path, time, buffer_nodes(time, frequency, lags))


@pytest.mark.parametrize("frequency", [500e6, 1e9])
def test_edge_errors_zero(tmp_path, frequency):
    waves = measure.read_waveforms(phase_record(tmp_path / "phase.txt", frequency, (0, 45, 90, 135)))
    assert lo_phase.edge_errors(waves, frequency) == pytest.approx([0] * 8, abs=1e-6)


@pytest.mark.parametrize("moved, expected", [
    ("lo0", [-2, 0, 0, 2, -2, 0, 0, 2]),
    ("lo45", [2, -2, 0, 0, 2, -2, 0, 0]),
    ("lo135", [0, 0, 2, -2, 0, 0, 2, -2]),
])
def test_edge_errors_one_buffer_late(tmp_path, moved, expected):
    lags = [45 * index + 2 * (buffer == moved) for index, buffer in enumerate(lo_phase.BUFFERS)]
    waves = measure.read_waveforms(phase_record(tmp_path / "phase.txt", 500e6, lags))
    assert lo_phase.edge_errors(waves, 500e6) == pytest.approx(expected, abs=1e-6)


def test_edge_errors_duty_error(tmp_path):
    time = grid(51e-9, 10e-12, start=29e-9)
    nodes = buffer_nodes(time, 500e6, (0, 45, 90, 135), {"lo45": 0.01})
    waves = record(tmp_path, time, nodes)
    assert lo_phase.edge_errors(waves, 500e6) == pytest.approx([-1.8, 1.8, 0, 0, 1.8, -1.8, 0, 0], abs=1e-6)


def test_edge_errors_reversed_order(tmp_path):
    waves = measure.read_waveforms(phase_record(tmp_path / "phase.txt", 500e6, (0, -45, -90, -135)))
    assert lo_phase.edge_errors(waves, 500e6) == pytest.approx([270] * 8, abs=1e-6)


@pytest.mark.parametrize("last_edge", [0, 25e-9])
def test_edge_errors_need_edges(tmp_path, last_edge):
    time = grid(51e-9, 10e-12)
    nodes = buffer_nodes(time, 500e6, (0, 45, 90, 135))
    held = time > last_edge
    for side, level in (("p", 1.2), ("n", 0.6)):
        nodes[f"xdut.lo90_{side}"] = np.where(held, level, nodes[f"xdut.lo90_{side}"])
    waves = record(tmp_path, time, nodes)
    with pytest.raises(ValueError, match="no edge"):
        lo_phase.edge_errors(waves, 500e6)


@pytest.mark.parametrize("moved, expected", [
    ({"600e6": (0, 46, 93, 135), "850e6": (0, 45, 91.5, 135)}, {"600e6": 3.0, "850e6": 1.5}),
    ({"600e6": (0, 45, 88.5, 135), "850e6": (0, 44, 87, 135)}, {"600e6": 1.5, "850e6": 3.0}),
])
def test_lo_phase(tmp_path, monkeypatch, capsys, moved, expected):
    for label in lo_phase.FREQUENCIES:
        phase_record(tmp_path / f"lo_phase_{label}.txt", float(label), moved.get(label, (0, 45, 90, 135)))
    printed = run_main(lo_phase, tmp_path, monkeypatch, capsys)
    for label in lo_phase.FREQUENCIES:
        assert printed[f"error_{float(label) / 1e6:.0f}m_deg"] == pytest.approx(expected.get(label, 0), abs=1e-6)
    assert printed["error_deg"] == pytest.approx(3.0, abs=1e-6)


def test_lo_phase_missing_record(tmp_path, monkeypatch, capsys):
    for label in lo_phase.FREQUENCIES[:-1]:
        phase_record(tmp_path / f"lo_phase_{label}.txt", float(label), (0, 45, 90, 135))
    monkeypatch.setattr(sys, "argv", ["lo_phase.py", str(tmp_path)])
    with pytest.raises(ValueError, match=r"lo_phase_1000e6\.txt"):
        lo_phase.main()
    assert "error_deg" not in capsys.readouterr().out



def edge_wave(time, frequency, rise, fall, low=0.6, high=1.2):
    # linear edges: rising over the first rise seconds of each period, falling from mid-period
    phase = np.mod(time * frequency, 1) / frequency
    half = 0.5 / frequency
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - half) / fall, 0, 1)
    return low + (high - low) * np.where(phase < half, up, 1 - down)


def edge_nodes(time, slow=None):
    # every gate rises over 100 ps and falls over 50 ps, 10 to 90% of 80 and 40 ps
    slow = slow or {}
    nodes = {}
    for index, buffer in enumerate(lo_phase.BUFFERS):
        for side in ("p", "n"):
            name = f"xdut.{buffer}_{side}"
            rise, fall = slow.get(name, (100e-12, 50e-12))
            shifted = time - index / 8e9 - (0.5e-9 if side == "n" else 0)
            nodes[name] = edge_wave(shifted, 1e9, rise, fall)
    return nodes


def test_transition_time_rise_and_fall():
    time = grid(51e-9, 1e-12, start=29e-9)
    wave = edge_wave(time, 1e9, 100e-12, 50e-12)
    inside = (time >= lo_phase.START) & (time <= lo_phase.STOP)
    assert lo_phase.transition_time(time[inside], wave[inside], rising=True) == pytest.approx(80e-12, abs=1e-13)
    assert lo_phase.transition_time(time[inside], wave[inside], rising=False) == pytest.approx(40e-12, abs=1e-13)


def test_transition_time_ignores_ringing():
    time = grid(10e-9, 1e-12)
    wave = edge_wave(time, 1e9, 100e-12, 50e-12)
    # a dip back through the 10% level early in each rise must not shorten the edge
    phase = np.mod(time * 1e9, 1)
    wave = np.where((phase > 0.015) & (phase < 0.02), 0.6, wave)
    assert lo_phase.transition_time(time, wave, rising=True) == pytest.approx(70e-12, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_time_flat(rising):
    time = grid(10e-9, 1e-12)
    with pytest.raises(ValueError, match="flat"):
        lo_phase.transition_time(time, np.full_like(time, 0.9), rising=rising)


def test_transition_time_no_complete_edge():
    time = grid(1e-9, 1e-12)
    wave = np.clip(time / 1e-9, 0, 1)
    with pytest.raises(ValueError, match="no complete falling edge"):
        lo_phase.transition_time(time, wave, rising=False)


@pytest.mark.parametrize("slow, rise, fall", [
    ({"xdut.lo45_n": (150e-12, 50e-12), "xdut.lo90_p": (100e-12, 125e-12)}, 120e-12, 100e-12),
    ({"xdut.lo135_p": (125e-12, 50e-12), "xdut.lo0_n": (100e-12, 150e-12)}, 100e-12, 120e-12),
])
def test_lo_phase_edges(tmp_path, monkeypatch, capsys, slow, rise, fall):
    time = grid(51e-9, 1e-12, start=29e-9)
    for label in lo_phase.FREQUENCIES:
        if label == lo_phase.EDGE_FREQUENCY:
            write_record(tmp_path / f"lo_phase_{label}.txt", time, edge_nodes(time, slow))
        else:
            phase_record(tmp_path / f"lo_phase_{label}.txt", float(label), (0, 45, 90, 135))
    printed = run_main(lo_phase, tmp_path, monkeypatch, capsys)
    assert printed["rise_ps"] == pytest.approx(1e12 * rise, abs=0.1)
    assert printed["fall_ps"] == pytest.approx(1e12 * fall, abs=0.1)
    assert printed["edge_ps"] == pytest.approx(1e12 * max(rise, fall), abs=0.1)


def test_lo_phase_edges_flat_gate(tmp_path, monkeypatch, capsys):
    time = grid(51e-9, 1e-12, start=29e-9)
    nodes = edge_nodes(time)
    nodes["xdut.lo90_n"] = np.full_like(time, 0.9)
    for label in lo_phase.FREQUENCIES:
        if label == lo_phase.EDGE_FREQUENCY:
            write_record(tmp_path / f"lo_phase_{label}.txt", time, nodes)
        else:
            phase_record(tmp_path / f"lo_phase_{label}.txt", float(label), (0, 45, 90, 135))
    monkeypatch.setattr(sys, "argv", ["lo_phase.py", str(tmp_path)])
    with pytest.raises(ValueError, match=r"xdut\.lo90_n"):
        lo_phase.main()
    assert "rise_ps" not in capsys.readouterr().out


def test_lo_phase_garbled_record(tmp_path, monkeypatch, capsys):
    for label in lo_phase.FREQUENCIES:
        phase_record(tmp_path / f"lo_phase_{label}.txt", float(label), (0, 45, 90, 135))
    path = tmp_path / f"lo_phase_{lo_phase.EDGE_FREQUENCY}.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(sys, "argv", ["lo_phase.py", str(tmp_path)])
    with pytest.raises(ValueError, match="not a number"):
        lo_phase.main()
    assert "_ps" not in capsys.readouterr().out


# trim

@pytest.mark.parametrize("codes, expected", [
    ([(0, 15)], {"ti0_0": 0, "ti3_0": 0, "tq0_0": 1, "tq3_0": 1, "ti3_2": 0, "tq1_2": 1}),
    ([(8, 5), (11, 8)], {"ti3_0": 1, "ti0_0": 0, "tq0_0": 1, "tq2_0": 1, "tq1_0": 0,
                         "ti0_1": 1, "ti1_1": 1, "ti2_1": 0, "ti3_1": 1, "tq3_1": 1, "tq0_1": 0, "ti0_2": 1, "tq3_2": 1}),
    ([(4, 4), (8, 8), (12, 12)], {"ti2_0": 1, "ti3_0": 0, "ti3_1": 1, "ti2_1": 0, "ti2_2": 1, "ti3_2": 1, "tq2_2": 1}),
])
def test_code_parameters(codes, expected):
    parameters = trim.code_parameters(codes)
    assert len(parameters) == 24
    assert {name: parameters[name] for name in expected} == expected


def test_search_windows_step_between_codes():
    windows = trim.search_windows()
    parameters, stop = trim.search_transient(500e6)
    assert [stop - start for start, stop in windows] == pytest.approx([1 / trim.BEAT] * 3)
    assert parameters["step_1"] == pytest.approx(windows[0][1])
    assert parameters["step_2"] == pytest.approx(windows[1][1])
    assert windows[1][0] - parameters["step_1"] == pytest.approx(trim.CODE_SETTLE)
    assert stop == pytest.approx(windows[2][1])


def test_duty_errors(tmp_path):
    duties = {"lo0": 0.02, "lo45": -0.01, "lo90": 0.0, "lo135": 0.005}
    time = grid(70e-9, 10e-12)
    waves = record(tmp_path, time, buffer_nodes(time, 500e6, (0, 45, 90, 135), duties))
    assert trim.duty_errors(waves, 500e6, 40e-9, 60e-9) == pytest.approx(duties, abs=1e-9)


SLOPES = {"500m": (0.6 - 0.8j) * 1e-3, "1g": (-0.28 + 0.96j) * 1e-3}


def search_vectors(vectors, wanted, channel, zeros, amplitudes):
    # lines that pass half a code to one side of zero, nearest at the given code
    for label, zero in zeros.items():
        for code in trim.SEARCH_CODES:
            vectors[label, channel, code] = SLOPES[label] * (code - zero + 0.5j)
        wanted[label, channel, trim.MID_CODE] = amplitudes[label]


@pytest.mark.parametrize("zeros, amplitudes, expected", [
    ({"500m": 6.7, "1g": 6.9}, {"500m": 0.05, "1g": 0.05}, 7),
    ({"500m": 5.0, "1g": 11.0}, {"500m": 0.1, "1g": 0.05}, 9),
    ({"500m": 5.0, "1g": 11.0}, {"500m": 0.05, "1g": 0.1}, 7),
    ({"500m": 11.0, "1g": 5.0}, {"500m": 0.1, "1g": 0.05}, 7),
    ({"500m": 17.2, "1g": 16.4}, {"500m": 0.05, "1g": 0.05}, 15),
    ({"500m": -2.4, "1g": -0.8}, {"500m": 0.05, "1g": 0.05}, 0),
])
def test_choose_code(zeros, amplitudes, expected):
    vectors, wanted = {}, {}
    search_vectors(vectors, wanted, "i", zeros, amplitudes)
    search_vectors(vectors, wanted, "q", {"500m": 3.2, "1g": 2.9}, {"500m": 0.05, "1g": 0.05})
    assert trim.choose_code(vectors, wanted, "i") == expected
    assert trim.choose_code(vectors, wanted, "q") == 3


def one_hot_files(folder, shifts_i, shifts_q):
    for code in trim.ONE_HOT:
        level = {channel: 0.3 + sum(shift for bit, shift in enumerate(shifts) if code >> bit & 1)
                 for channel, shifts in (("i", shifts_i), ("q", shifts_q))}
        write_values(folder / f"one_hot_{code}.txt", {"stage2_i": level["i"], "stage2_q": level["q"]})


def output_steps(step_i, step_q):
    return {(label, channel): step * scale for label, scale in (("500m", 1.0), ("1g", 1.3))
            for channel, step in (("i", step_i), ("q", step_q))}


@pytest.mark.parametrize("sign_i, sign_q, output_sign", [(1, 1, 1), (1, -1, 1), (-1, 1, -1)])
def test_trim_weights_from_output_step(tmp_path, sign_i, sign_q, output_sign):
    # bits not quite binary, unlike on I and Q; codes 4 to 12 move bit 3 alone
    shifts_i = [sign_i * value for value in (1.1e-3, 2.0e-3, 4.2e-3, 7.9e-3)]
    shifts_q = [sign_q * value for value in (0.9e-3, 2.1e-3, 3.8e-3, 8.3e-3)]
    one_hot_files(tmp_path, shifts_i, shifts_q)
    steps = output_steps(output_sign * 0.012, -output_sign * 0.009)
    terms = trim.weights(tmp_path, steps)
    assert len(terms) == 16
    for (label, channel), step in steps.items():
        shifts = shifts_i if channel == "i" else shifts_q
        for bit in range(4):
            # the output step shared out in the stage's ratio, of the sign the stage gives
            expected = step * shifts[bit] / shifts[3]
            assert terms[f"weight_{channel}_b{bit}_{label}"] == pytest.approx(expected, rel=1e-9)
        assert terms[f"weight_{channel}_b3_{label}"] == pytest.approx(step, rel=1e-9)
        # the output's sign, whatever the stage's
        assert (terms[f"weight_{channel}_b2_{label}"] > 0) == (step > 0)


def test_trim_weights_swapped_channels(tmp_path):
    one_hot_files(tmp_path, (1e-3, 2e-3, 4e-3, 8e-3), (1e-3, 2e-3, 4e-3, 8e-3))
    terms = trim.weights(tmp_path, output_steps(0.016, 0.008))
    assert terms["weight_i_b0_500m"] == pytest.approx(0.002)
    assert terms["weight_q_b0_500m"] == pytest.approx(0.001)
    assert terms["weight_q_b3_1g"] == pytest.approx(0.008 * 1.3)


def test_trim_weights_missing_one_hot(tmp_path):
    one_hot_files(tmp_path, (1e-3, 2e-3, 4e-3, 8e-3), (1e-3, 2e-3, 4e-3, 8e-3))
    (tmp_path / "one_hot_4.txt").unlink()
    with pytest.raises(ValueError, match="one_hot_4"):
        trim.weights(tmp_path, output_steps(0.01, 0.01))


def test_trim_weights_garbled_one_hot(tmp_path):
    one_hot_files(tmp_path, (1e-3, 2e-3, 4e-3, 8e-3), (1e-3, 2e-3, 4e-3, 8e-3))
    (tmp_path / "one_hot_8.txt").write_text("stage2_i = 1.2e-3\n")
    with pytest.raises(SystemExit, match="no stage2_q"):
        trim.weights(tmp_path, output_steps(0.01, 0.01))
    (tmp_path / "one_hot_8.txt").write_text("stage2_i 1.2e-3\nstage2_q = 1.1e-3\n")
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        trim.weights(tmp_path, output_steps(0.01, 0.01))


def test_trim_weights_dead_top_bit(tmp_path):
    one_hot_files(tmp_path, (1e-3, 2e-3, 4e-3, 0.0), (1e-3, 2e-3, 4e-3, 8e-3))
    with pytest.raises(SystemExit, match="leave stage2_i where it was"):
        trim.weights(tmp_path, output_steps(0.01, 0.01))


def test_search_output_steps(tmp_path, monkeypatch):
    # the duty step between the outer codes, per channel and lo, from the buffer outputs
    wanted = {label: {"i": 0.05, "q": 0.05} for label in trim.LO_FREQUENCIES}
    macro = Macro(macro_lines(6.0, 10.0, 0.05, 0.2), wanted, zeros={"i": 6.0, "q": 10.0})
    monkeypatch.setattr(trim, "run_deck", macro.run_deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    _, _, _, duties, steps = trim.search(tmp_path)
    for label in trim.LO_FREQUENCIES:
        for channel in baseband.CHANNELS:
            assert steps[label, channel] == pytest.approx(8 * DUTY_STEP, rel=1e-3)
        assert duties[label]["lo0"] == pytest.approx(2 * DUTY_STEP, abs=1e-6)
        assert duties[label]["lo45"] == pytest.approx(-2 * DUTY_STEP, abs=1e-6)


# a synthetic macro: the lo tone's dc shift is a straight line in the code, as a vector
# whose real part shows with the tone at 0 degrees and imaginary part at 90 degrees.
# the outputs and the buffers follow the code and tone schedule 2 ns late.
# each trim unit shifts the trimmed stage by UNIT volts, and moves the lower buffer's output duty
# by DUTY_STEP, so the lower duty error crosses zero at the line's zero; a stage swinging STAGE2
# volts peak would have its slope give UNIT / (pi STAGE2), 0.78 of which reaches the output, as
# in the macro. The upper level keeps a small error of its own.
STAGE2 = 0.2
UNIT = 1e-3
DUTY_STEP = 0.78 * UNIT / (math.pi * STAGE2)


class Macro:
    def __init__(self, lines, wanted, drift=2e3, zeros=None):
        self.lines, self.wanted, self.drift = lines, wanted, drift
        self.zeros = zeros or {"i": 8.0, "q": 8.0}
        self.calls = []

    def duties(self, code_i=8, code_q=8):
        return {"lo0": (code_i - self.zeros["i"]) * DUTY_STEP, "lo45": (code_q - self.zeros["q"]) * DUTY_STEP,
                "lo90": 1e-3, "lo135": -1e-3}

    def shift(self, label, channel, code):
        intercept, slope = self.lines[label][channel]
        return intercept + slope * code

    def codes(self, time, channel, parameters):
        late = time - 2e-9
        codes = [self.code(parameters, channel, segment) for segment in range(3)]
        return np.where(late < parameters["step_1"], codes[0], np.where(late < parameters["step_2"], codes[1], codes[2]))

    def output(self, time, label, channel, parameters):
        lo = parameters["flo"]
        late = time - 2e-9
        code = self.codes(time, channel, parameters)
        shifts = np.array([self.shift(label, channel, value) for value in code])
        output = 4e-3 + self.drift * time + tone(time, 1e-3, 2 * lo, 30)
        wanted = self.wanted[label][channel]
        if parameters["mode"] == 0:
            output += np.real(shifts * np.exp(2j * np.pi * trim.BEAT * time))
            output += wanted * np.cos(2 * np.pi * trim.SEARCH_INTERMEDIATE * time)
            return output
        for letter in "ab":
            if f"tone0_{letter}" not in parameters:
                continue
            tone_0 = (late >= parameters[f"tone0_{letter}"]) & (late < parameters[f"tone90_{letter}"])
            tone_90 = (late >= parameters[f"tone90_{letter}"]) & (late < parameters[f"off_{letter}"])
            output += np.real(shifts) * tone_0 + np.imag(shifts) * tone_90
        on = late >= parameters["wanted_on"]
        output += wanted * np.sin(2 * np.pi * trim.INTERMEDIATE * time) * on
        return output

    @staticmethod
    def code(parameters, channel, segment):
        prefix = "ti" if channel == "i" else "tq"
        return sum(parameters[f"{prefix}{bit}_{segment}"] << bit for bit in range(4))

    def run_deck(self, folder, name, transients, conditions=None, extra=()):
        self.calls.append((name, conditions))
        if extra:
            for code in trim.ONE_HOT:
                write_values(folder / f"one_hot_{code}.txt", {"stage2_i": UNIT * code, "stage2_q": UNIT * code})
        records = []
        for record_name, parameters, stop in transients:
            label = {500e6: "500m", 1e9: "1g"}[parameters["flo"]]
            time = grid(stop, 25e-12)
            duties = self.duties(self.codes(time, "i", parameters), self.codes(time, "q", parameters))
            nodes = buffer_nodes(time, parameters["flo"], (0, 45, 90, 135), duties)
            for channel in baseband.CHANNELS:
                nodes[f"bb_{channel}_p"], nodes[f"bb_{channel}_n"] = split(
                    1.43, self.output(time, label, channel, parameters))
            records.append(measure.read_waveforms(write_record(folder / record_name, time, nodes)))
        return {"offset_i": 1.25e-3, "offset_q": -0.5e-3}, records


def macro_lines(zero_i, zero_q, miss_i, miss_q):
    # a line through zero at the given code, passing the given distance from the origin
    lines = {}
    for label, slope in SLOPES.items():
        lines[label] = {channel: (slope * (-zero + 1j * miss), slope) for channel, zero, miss in (
            ("i", zero_i, miss_i), ("q", zero_q, miss_q))}
    return lines


@pytest.mark.parametrize("zero_i, zero_q, miss_i, miss_q, wanted_i, wanted_q", [
    (6.0, 10.0, 0.05, 0.2, 0.05, 0.04),
    (10.0, 6.0, 0.2, 0.05, 0.04, 0.05),
    (8.0, 8.0, 0.1, 0.3, 0.05, 0.05),
    # five codes out, where weights 1 / 0.78 too large would stop the model's optimum a code short
    (3.0, 13.0, 0.05, 0.2, 0.05, 0.04),
    (13.0, 3.0, 0.2, 0.05, 0.04, 0.05),
])
def test_trim_main(tmp_path, monkeypatch, capsys, zero_i, zero_q, miss_i, miss_q, wanted_i, wanted_q):
    wanted = {label: {"i": wanted_i, "q": wanted_q} for label in trim.LO_FREQUENCIES}
    macro = Macro(macro_lines(zero_i, zero_q, miss_i, miss_q), wanted, zeros={"i": zero_i, "q": zero_q})
    monkeypatch.setattr(trim, "run_deck", macro.run_deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    printed = run_main(trim, tmp_path, monkeypatch, capsys)

    codes = {"i": round(zero_i), "q": round(zero_q)}
    assert printed["code_i"] == codes["i"] and printed["code_q"] == codes["q"]
    assert printed["model_code_i"] == codes["i"] and printed["model_code_q"] == codes["q"]
    assert printed["code_step"] == 0
    assert macro.calls == [("search", (trim.SEARCH_TEMPERATURE, trim.SEARCH_SUPPLY)), ("record", (-40.0, 1.71))]
    for label in trim.LO_FREQUENCIES:
        before, after = {}, {}
        for channel in baseband.CHANNELS:
            before[channel] = db(wanted[label][channel] / abs(macro.shift(label, channel, trim.MID_CODE)))
            after[channel] = db(wanted[label][channel] / abs(macro.shift(label, channel, codes[channel])))
            assert printed[f"lor_pre_{label}_{channel}_db"] == pytest.approx(before[channel], abs=0.05)
            assert printed[f"lor_{label}_{channel}_db"] == pytest.approx(after[channel], abs=0.05)
        assert printed[f"lor_pre_{label}_db"] == pytest.approx(min(before.values()), abs=0.05)
        assert printed[f"lor_{label}_db"] == pytest.approx(min(after.values()), abs=0.05)
        assert printed[f"duty_lo0_{label}_pct"] == pytest.approx(100 * macro.duties()["lo0"], abs=0.01)


def test_trim_main_draw_moved(tmp_path, monkeypatch, capsys):
    wanted = {label: {"i": 0.05, "q": 0.05} for label in trim.LO_FREQUENCIES}
    macro = Macro(macro_lines(6.0, 10.0, 0.05, 0.2), wanted)
    draws = iter([{"offset_i": 1.25e-3, "offset_q": -0.5e-3}, {"offset_i": 1.35e-3, "offset_q": -0.5e-3}])

    def run_deck(folder, name, transients, conditions=None, extra=()):
        return next(draws), macro.run_deck(folder, name, transients, conditions, extra)[1]
    monkeypatch.setattr(trim, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(sys, "argv", ["trim.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="offset_i moved"):
        trim.main()
    assert "lor_500m_db" not in capsys.readouterr().out


@pytest.mark.parametrize("line, failed", [
    ("xdut.xcm_i.error                         0.732", False),
    ("Error: no such vector v(bb_i_p)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-08", True),
    ("ERROR - measure error_i failed", True),
    ("tran simulation(s) aborted", True),
    ("Warning : voltage source vti3 has non-increasing PWL time points.", False),
])
def test_ngspice_failures(line, failed):
    assert bool(measure.failures(f"Circuit: trim search\n{line}\nDone\n")) == failed


def test_trim_main_needs_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setattr(sys, "argv", ["trim.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        trim.main()


def test_rejection_short_record(tmp_path):
    time = grid(200e-9, 50e-12)
    waves = record(tmp_path, time, {"bb_i_p": 1.43 + 0 * time, "bb_i_n": 1.43 + 0 * time})
    with pytest.raises(ValueError, match="outside the record"):
        trim.rejection(waves, "i", 500e6, trim.block_starts(2)[-1], trim.wanted_window(2))


# noise

NOISE_VALUES = {"output_density": 2e-16, "gain": 3.0}


def noise_folder(folder, **changes):
    write_values(folder / "noise_values.txt", NOISE_VALUES | changes)


@pytest.mark.parametrize("celsius", [-40, 27, 105])
def test_noise_source_alone(tmp_path, monkeypatch, capsys, celsius):
    monkeypatch.setenv("SIGNOFF_TEMP", str(celsius))
    noise_folder(tmp_path, output_density=0.0)
    printed = run_main(noise, tmp_path, monkeypatch, capsys)
    assert printed["nf_dsb_db"] == pytest.approx(10 * math.log10(math.pi**2 / 8), abs=1e-5)
    assert printed["input_circuit_nv"] == 0


@pytest.mark.parametrize("celsius", [-40, 27, 105])
@pytest.mark.parametrize("voltage_gain", [1.5, 3.0])
def test_noise_circuit_equal_to_source(tmp_path, monkeypatch, capsys, celsius, voltage_gain):
    monkeypatch.setenv("SIGNOFF_TEMP", str(celsius))
    source = 4 * 1.380649e-23 * (celsius + 273.15) * 100 / 4
    noise_folder(tmp_path, output_density=source * voltage_gain**2, gain=voltage_gain)
    printed = run_main(noise, tmp_path, monkeypatch, capsys)
    assert printed["nf_dsb_db"] == pytest.approx(10 * math.log10(math.pi**2 / 4), abs=1e-5)
    assert printed["input_circuit_nv"] == pytest.approx(1e9 * math.sqrt(source), rel=1e-5)


def test_noise_circuit_three_times_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    source = 4 * 1.380649e-23 * 300.15 * 100 / 4
    noise_folder(tmp_path, output_density=3 * source * 9.0, gain=3.0)
    printed = run_main(noise, tmp_path, monkeypatch, capsys)
    assert printed["nf_dsb_db"] == pytest.approx(10 * math.log10(math.pi**2 / 8 * 4), abs=1e-5)


@pytest.mark.parametrize("name", list(NOISE_VALUES))
def test_noise_missing_value(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = dict(NOISE_VALUES)
    del values[name]
    write_values(tmp_path / "noise_values.txt", values)
    monkeypatch.setattr(sys, "argv", ["noise.py", str(tmp_path)])
    with pytest.raises(KeyError, match=name):
        noise.main()
    assert capsys.readouterr().out == ""


def test_noise_missing_temperature(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    noise_folder(tmp_path)
    monkeypatch.setattr(sys, "argv", ["noise.py", str(tmp_path)])
    with pytest.raises(KeyError, match="SIGNOFF_TEMP"):
        noise.main()
    assert capsys.readouterr().out == ""


def test_noise_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["noise.py", str(tmp_path)])
    with pytest.raises(ValueError, match=r"noise_values\.txt"):
        noise.main()
    assert capsys.readouterr().out == ""


class DeckWritten(Exception):
    pass


def conditions_at_transients(deck):
    # the supply and temperature that the control block leaves in force at each transient
    vdd = temperature = None
    found = []
    for line in deck.read_text().splitlines():
        if line.startswith("alterparam vdd="):
            vdd = float(line.split("=", 1)[1])
        elif line.startswith("option temp="):
            temperature = float(line.split("=", 1)[1])
        elif line.startswith("tran "):
            found.append((temperature, vdd))
    return found


@pytest.mark.parametrize("celsius, supply", [(-40, 1.71), (105, 1.89), (27, 1.8)])
def test_record_deck_at_corner_conditions(tmp_path, monkeypatch, celsius, supply):
    def stop(deck):
        raise DeckWritten
    monkeypatch.setattr(measure, "run_ngspice", stop)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", str(celsius))
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    with pytest.raises(DeckWritten):
        trim.record(tmp_path, {"i": 6, "q": 10})
    deck = tmp_path / "trim_record.sp"
    # the draw check runs at the trim conditions first, and the records follow at the corner's own
    assert f"alterparam vdd={trim.SEARCH_SUPPLY}" in deck.read_text()
    assert conditions_at_transients(deck) == [(celsius, supply)] * len(trim.LO_FREQUENCIES)


def test_search_deck_at_trim_conditions(tmp_path, monkeypatch):
    def stop(deck):
        raise DeckWritten
    monkeypatch.setattr(measure, "run_ngspice", stop)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    with pytest.raises(DeckWritten):
        trim.search(tmp_path)
    expected = (trim.SEARCH_TEMPERATURE, trim.SEARCH_SUPPLY)
    assert conditions_at_transients(tmp_path / "trim_search.sp") == [expected] * len(trim.LO_FREQUENCIES)


def test_record_needs_corner_conditions(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="temperature and supply"):
        trim.record(tmp_path, {"i": 8, "q": 8})
