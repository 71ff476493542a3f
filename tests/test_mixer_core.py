import re
import sys

import pytest

from test_benches import IF, RF_AMPLITUDE, db, gain_nodes, grid, run_main, write_record, write_values

import mixer_core  # noqa: E402

LO, RF = 995e6, 2.0e9


def core_folder(folder, gains):
    time = grid(250e-9, 50e-12)
    outputs = {channel: RF_AMPLITUDE * value for channel, value in gains.items()}
    write_record(folder / "mixer_core.txt", time, gain_nodes(time, outputs, RF, IF))
    write_values(folder / "mixer_core_op.txt", {"lo_frequency": LO, "if_frequency": IF, "rf_frequency": RF})


@pytest.mark.parametrize("gains", [{"i": 3.0, "q": 2.0}, {"i": 1.5, "q": 2.5}])
def test_core_gain(tmp_path, monkeypatch, capsys, gains):
    core_folder(tmp_path, gains)
    printed = run_main(mixer_core, tmp_path, monkeypatch, capsys)
    for channel, value in gains.items():
        assert printed[f"gain_2g_{channel}_db"] == pytest.approx(db(value), abs=1e-4)
    assert printed["gain_2g_db"] == pytest.approx(db(min(gains.values())), abs=1e-4)


@pytest.mark.parametrize("name", ["mixer_core.txt", "mixer_core_op.txt"])
def test_core_missing_file(tmp_path, monkeypatch, capsys, name):
    core_folder(tmp_path, {"i": 3.0, "q": 2.0})
    (tmp_path / name).unlink()
    monkeypatch.setattr(sys, "argv", ["mixer_core.py", str(tmp_path)])
    with pytest.raises(ValueError, match=re.escape(name)):
        mixer_core.main()
    assert "gain_2g_db" not in capsys.readouterr().out
