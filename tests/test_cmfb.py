import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cmfb  # noqa: E402

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def two_pole_margin(dc_gain, first_pole, second_pole):
    # |T| = 1 is a quadratic in the squared frequency
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole**2 + 1 / second_pole**2
    squared = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a)
    crossing = math.sqrt(squared)
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole)), crossing


def admittances(frequency):
    # unequal on the two sides, so that neither injection alone gives the loop gain
    s = 2j * np.pi * frequency
    driver = 1 / 20e3 + s * 0.2e-12
    load = 1 / 5e3 + s * 0.8e-12
    return driver, load


def injection_runs(frequency, gain):
    # linear model of the break: the driver's current into its side is gm times the load side's voltage
    driver, load = admittances(frequency)
    transconductance = -gain * (driver + load)
    determinant = driver + load - transconductance
    bleed = driver / determinant
    drive = bleed - 1
    injected = (driver - transconductance) / determinant
    return drive, bleed, injected


def write_complex(path, frequency, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for values in vectors.values():
        columns += [values.real, values.imag]
    np.savetxt(path, np.column_stack(columns), fmt="% .12e", header=" ".join(names), comments=" ")
    return path


def write_state(folder, lower, upper, channel, gain, frequency=FREQUENCY):
    drive, bleed, injected = injection_runs(frequency, gain)
    write_complex(folder / cmfb.record_name(lower, upper, channel, "voltage"), frequency,
                  {f"v(drive_{channel})": drive, f"v(bleed_{channel})": bleed})
    write_complex(folder / cmfb.record_name(lower, upper, channel, "current"), frequency,
                  {f"i(vinj_{channel})": injected})


def write_folder(folder, loops):
    for lower, upper in cmfb.STATES:
        for channel in ("i", "q"):
            dc_gain, second_pole = loops.get((lower, upper, channel), (80, 80e6))
            write_state(folder, lower, upper, channel, two_pole(FREQUENCY, dc_gain, 80e3, second_pole))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["cmfb.py", str(folder)])
    cmfb.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed


# loop gain from the two injections

def test_loop_gain_recovers_the_model():
    gain = two_pole(FREQUENCY, 80, 80e3, 80e6)
    assert cmfb.loop_gain(*injection_runs(FREQUENCY, gain)) == pytest.approx(gain, rel=1e-9)


def test_neither_injection_alone_is_the_loop_gain():
    gain = two_pole(FREQUENCY, 80, 80e3, 80e6)
    drive, bleed, injected = injection_runs(FREQUENCY, gain)
    assert abs(-drive[0] / bleed[0] - gain[0]) > 0.1 * abs(gain[0])
    forward = -injected[0]
    assert abs(-forward / (forward + 1) - gain[0]) > 0.1 * abs(gain[0])


# phase margin and crossing

@pytest.mark.parametrize("dc_gain, first_pole, second_pole", [
    (80, 80e3, 80e6),
    (160, 80e3, 80e6),
    (500, 20e3, 30e6),
    (30, 300e3, 15e6),
])
def test_margin_of_two_poles(dc_gain, first_pole, second_pole):
    expected_margin, expected_crossing = two_pole_margin(dc_gain, first_pole, second_pole)
    margin, crossing = cmfb.margin(FREQUENCY, two_pole(FREQUENCY, dc_gain, first_pole, second_pole))
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=2e-3)


def test_margin_of_a_third_pole():
    gain = two_pole(FREQUENCY, 100, 50e3, 60e6) / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 40e6))
    expected = 180 + np.degrees(-np.arctan(5e6 / 50e3) - np.arctan(5e6 / 60e6) - np.arctan(5e6 / 40e6))
    margin, crossing = cmfb.margin(FREQUENCY, gain)
    assert crossing == pytest.approx(4.88e6, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_margin_rejects_positive_feedback():
    with pytest.raises(ValueError, match="positive feedback"):
        cmfb.margin(FREQUENCY, -two_pole(FREQUENCY, 80, 80e3, 80e6))


def test_margin_needs_gain_above_one():
    with pytest.raises(ValueError, match="does not exceed one"):
        cmfb.margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 80e3, 80e6))


def test_margin_needs_a_crossing():
    with pytest.raises(ValueError, match="stays above one"):
        cmfb.margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 80e3, 80e6))


def test_margin_needs_matching_vectors():
    with pytest.raises(ValueError, match="one gain a point"):
        cmfb.margin(FREQUENCY, two_pole(FREQUENCY, 80, 80e3, 80e6)[:-1])


# whole post script

@pytest.mark.parametrize("slowest, fastest", [
    (("0", "0.2", "i"), ("0.2", "-0.2", "q")),
    (("0.2", "-0.2", "q"), ("0", "0.2", "i")),
])
def test_main_takes_the_worst_state(tmp_path, monkeypatch, capsys, slowest, fastest):
    # the lowest margin and the highest crossing lie in different states and channels
    write_folder(tmp_path, {slowest: (80, 20e6), fastest: (160, 80e6)})
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["phase_margin_deg"] == pytest.approx(two_pole_margin(80, 80e3, 20e6)[0], abs=0.05)
    assert printed["unity_gain_mhz"] == pytest.approx(two_pole_margin(160, 80e3, 80e6)[1] / 1e6, rel=2e-3)


def test_main_missing_record(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, {})
    name = cmfb.record_name("-0.2", "0", "q", "current")
    (tmp_path / name).unlink()
    monkeypatch.setattr(sys, "argv", ["cmfb.py", str(tmp_path)])
    with pytest.raises(ValueError, match=re.escape(name)):
        cmfb.main()
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_main_garbled_record(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, {})
    path = tmp_path / cmfb.record_name("0", "0", "i", "voltage")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    monkeypatch.setattr(sys, "argv", ["cmfb.py", str(tmp_path)])
    with pytest.raises(ValueError, match="expected 5 fields"):
        cmfb.main()
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_main_runs_on_different_sweeps(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, {})
    gain = two_pole(FREQUENCY[:-1], 80, 80e3, 80e6)
    _, _, injected = injection_runs(FREQUENCY[:-1], gain)
    write_complex(tmp_path / cmfb.record_name("0", "0", "q", "current"), FREQUENCY[:-1], {"i(vinj_q)": injected})
    monkeypatch.setattr(sys, "argv", ["cmfb.py", str(tmp_path)])
    with pytest.raises(ValueError, match="differ in frequency"):
        cmfb.main()
