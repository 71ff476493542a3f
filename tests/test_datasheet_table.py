import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_table  # noqa: E402

CONFIG = '''include = "benches.toml"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 5
unit = "dB"

[[spec]]
name = "lor"
figure = "trim.lor_db"
min = 26
unit = "dB"
samples = 3

[[spec]]
name = "step"
figure = "trim.code_step"
max = 1

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 14
stretch = true
'''

BENCHES = '''[[cell]]
name = "mixer_core"
schematic = ["cells/mixer_core.spice"]
layout = "build/gds/mixer_core.gds"

[[cell]]
name = "lo_buffer"
schematic = ["cells/lo_buffer.spice"]

[[cell]]
name = "bias_mirror"
schematic = ["cells/bias_mirror.spice"]

[[bench]]
name = "gain"
deck = "DECK"

[[bench]]
name = "noise"
deck = "NOISE"

[[bench]]
name = "trim"
command = "python3 trim.py"
cell = ["mixer_core", "lo_buffer"]
'''

GAIN_DECK = '''* gain
xdut rf_p rf_n lo_p lo_n
+ bb_p bb_n vdd 0 mixer_top
xcopy d g s 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
'''

NOISE_DECK = '''* noise
xbias ibias out vdd 0 bias_mirror
xcore rf_p rf_n
+ bb_p bb_n vdd 0 mixer_core
'''


def write_config(folder):
    (folder / "gain.sp").write_text(GAIN_DECK)
    (folder / "noise.sp").write_text(NOISE_DECK)
    (folder / "benches.toml").write_text(BENCHES.replace("DECK", str(folder / "gain.sp"))
                                         .replace("NOISE", str(folder / "noise.sp")))
    path = folder / "config.toml"
    path.write_text(CONFIG.replace("benches.toml", str(folder / "benches.toml")))
    return path


def write_values(folder, records):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,c\n"
                                                              for row, where, value in records))
    return path


@pytest.fixture
def config(tmp_path, monkeypatch):
    # mixer_top of the fixture: the core, one buffer and the mirror
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "mixer_top.spice").write_text(".subckt mixer_top a b\nxcore a b mixer_core\nxbuf a b lo_buffer\n"
                                           "xbias a b bias_mirror\n.ends mixer_top\n")
    monkeypatch.setattr(datasheet_table, "ROOT", tmp_path)
    return datasheet_table.configuration(write_config(tmp_path))


def test_views(config):
    rows = config["spec"]
    assert datasheet_table.view(rows["gain"], config) == "extracted mixer_core; schematic bias_mirror, lo_buffer"
    assert datasheet_table.view(rows["lor"], config) == "extracted mixer_core; schematic lo_buffer"
    assert datasheet_table.view(rows["step"], config).endswith(", against the model")
    assert datasheet_table.view(rows["iip3"], config) == "model"
    assert datasheet_table.view(rows["nf"], config) == \
        "estimate from .noise, extracted mixer_core; schematic bias_mirror"


def test_view_of_a_drawn_block(config):
    config["cell"]["lo_buffer"]["layout"] = "build/gds/lo_buffer.gds"
    assert datasheet_table.view(config["spec"]["lor"], config) == "extracted lo_buffer, mixer_core"


def test_view_without_bench(config):
    del config["bench"]["gain"]
    with pytest.raises(SystemExit, match="no bench gain"):
        datasheet_table.view(config["spec"]["gain"], config)


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_typical_maximum(tmp_path, config, order):
    records = [("lor", "tt sample 1", 40.0), ("lor", "tt sample 2", 30.0), ("lor", "tt sample 3", 35.0),
               ("lor", "ss_cold sample 1", 28.0), ("lor", "ff_hot sample 2", 45.0),
               ("gain", "tt", 10.0), ("gain", "ss_cold", 12.0), ("gain", "ff_hot", 8.0)]
    values = datasheet_table.read_values(write_values(tmp_path, records[::order]))
    lines = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in
             datasheet_table.table(config, values, "run").splitlines() if line.startswith("| ")}
    assert lines["lor"][3:6] == ["28", "35", "45"]
    assert lines["gain"][3:6] == ["8", "10", "12"]
    assert lines["iip3"][3:6] == ["not run"] * 3


def test_limits():
    assert datasheet_table.limit({"min": 5}) == "at least 5"
    assert datasheet_table.limit({"min": -15, "max": 15}) == "at least -15 and at most 15"
    assert datasheet_table.limit({"max": 14, "stretch": True}) == "at most 14 (stretch)"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nlor,tt sample one,40,dB,c\n",
    "row,where,value,unit,netlist\nlor,tt,forty,dB,c\n",
    "row,where,value,unit,netlist\n,tt,40,dB,c\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)


def test_missing_values(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_project_configurations_have_views():
    # every row of the project's configurations names a bench whose view can be told
    for path in ("signoff/mixer.toml", "signoff/mixer_core.toml"):
        config = datasheet_table.configuration(datasheet_table.ROOT / path)
        for row in config["spec"].values():
            assert datasheet_table.view(row, config)
