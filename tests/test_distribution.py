import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import distribution  # noqa: E402


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    for row, values in rows.items():
        lines += [f"{row},ss_cold sample {seed},{value},dB,schematic" for seed, value in values.items()]
    lines.append("supply_current,tt,9.1,mA,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(low_seed, other_seed):
    values = {row: {seed: 40.0 for seed in range(1, 6)} for row in distribution.ROWS}
    values["lor_trimmed_1g"][low_seed] = 25.0
    values["lor_trimmed_1g"][other_seed] = 30.0
    return values


@pytest.mark.parametrize("low_seed, other_seed", [(2, 4), (4, 2)])
def test_summary(tmp_path, low_seed, other_seed):
    samples = distribution.read_samples(write_values(tmp_path / "values.csv", rows(low_seed, other_seed)))
    found = distribution.summary(samples["lor_trimmed_1g"])
    assert found["count"] == 5
    assert found["lowest"] == 25.0
    assert found["mean"] == pytest.approx(35.0)
    # sample sigma of 25, 30, 40, 40, 40
    assert found["sigma"] == pytest.approx(7.0711, abs=1e-4)
    assert found["worst"][:2] == [low_seed, other_seed]
    assert found["below"] == {26: [low_seed], 35: sorted([low_seed, other_seed])}


def test_main_prints_every_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["distribution.py", str(write_values(tmp_path / "values.csv", rows(3, 1)))])
    distribution.main()
    out = capsys.readouterr().out
    assert "lor_trimmed_1g: 5 samples, lowest 25.0 dB" in out
    assert "lor_trimmed_1g: below 26 dB: 3" in out
    assert "lor_untrimmed_500m: below 35 dB: none" in out


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        distribution.read_samples(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    path = write_values(tmp_path / "values.csv", rows(2, 4))
    path.write_text(path.read_text().replace("25.0", "twenty-five"))
    with pytest.raises(ValueError, match="not a sample"):
        distribution.read_samples(path)


def test_row_missing(tmp_path):
    values = rows(2, 4)
    del values["lor_untrimmed_1g"]
    with pytest.raises(ValueError, match="lor_untrimmed_1g has 0 samples"):
        distribution.read_samples(write_values(tmp_path / "values.csv", values))
