import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bias  # noqa: E402


def write(folder, devices, reference):
    (folder / "bias_devices.txt").write_text("".join(f"{name} = {value}\n" for name, value in devices.items()))
    (folder / "bias_reference.txt").write_text("".join(f"{name} = {value}\n" for name, value in reference.items()))


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines()) if _}


DEVICES = {"vds_mn1": 0.50, "vdsat_mn1": 0.12, "vds_mp4": 0.40, "vdsat_mp4": 0.15}


@pytest.mark.parametrize("first, second, lowest", [((0.30, 0.20), (0.50, 0.10), 100), ((0.50, 0.10), (0.30, 0.20), 100)])
def test_lowest_margin(tmp_path, monkeypatch, capsys, first, second, lowest):
    devices = {"vds_ma": first[0], "vdsat_ma": first[1], "vds_mb": second[0], "vdsat_mb": second[1]}
    write(tmp_path, devices, {"reference_a": 50e-6, "unit_ohm": 474.0})
    monkeypatch.setattr(sys, "argv", ["bias.py", str(tmp_path)])
    bias.main()
    printed = figures(capsys.readouterr().out)
    assert printed["margin_mv"] == pytest.approx(lowest)
    assert printed["reference_ua"] == pytest.approx(50.0)
    assert printed["reference_error_pct"] == pytest.approx(100 * (50e-6 * 474.0 / bias.DESIGN_VOLTS - 1))


def test_reference_follows_resistance(tmp_path, monkeypatch, capsys):
    # twice the resistance at half the current is no error; twice the current is +100%
    unit = bias.DESIGN_VOLTS / 50e-6
    for current, ohm, expected in ((25e-6, 2 * unit, 0.0), (100e-6, unit, 100.0)):
        write(tmp_path, DEVICES, {"reference_a": current, "unit_ohm": ohm})
        monkeypatch.setattr(sys, "argv", ["bias.py", str(tmp_path)])
        bias.main()
        assert figures(capsys.readouterr().out)["reference_error_pct"] == pytest.approx(expected, abs=1e-9)


def test_missing_vdsat(tmp_path, monkeypatch):
    write(tmp_path, {"vds_mn1": 0.5}, {"reference_a": 50e-6, "unit_ohm": 474.0})
    monkeypatch.setattr(sys, "argv", ["bias.py", str(tmp_path)])
    with pytest.raises(ValueError, match="no vdsat for mn1"):
        bias.main()


def test_missing_reference(tmp_path, monkeypatch):
    write(tmp_path, DEVICES, {"reference_a": 50e-6, "unit_ohm": 474.0})
    (tmp_path / "bias_reference.txt").unlink()
    monkeypatch.setattr(sys, "argv", ["bias.py", str(tmp_path)])
    with pytest.raises(ValueError, match="bias_reference"):
        bias.main()


def test_garbled_devices(tmp_path, monkeypatch):
    write(tmp_path, DEVICES, {"reference_a": 50e-6, "unit_ohm": 474.0})
    (tmp_path / "bias_devices.txt").write_text("vds_mn1 = 0.5\nvdsat_mn1 = lots\n")
    monkeypatch.setattr(sys, "argv", ["bias.py", str(tmp_path)])
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        bias.main()
