import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_trim  # noqa: E402

BASE = {"code_i": 8, "model_code_i": 8, "code_q": 8, "model_code_q": 8}


def write_log(out, text):
    path = out / "spec" / "trim" / offset_trim.CORNER / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return out


def log_text(codes, extra=""):
    return "trim i 500m: closest approach at code 8.03\n" + "".join(f"{name} = {value}\n" for name, value in codes.items()) + extra


def test_reads_codes(tmp_path):
    assert offset_trim.read_codes(write_log(tmp_path, log_text(BASE, "code_step = 0\n"))) == BASE


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        offset_trim.read_codes(tmp_path)


def test_missing_figure_fails(tmp_path):
    codes = dict(BASE)
    del codes["model_code_q"]
    with pytest.raises(SystemExit, match="model_code_q is printed 0 times"):
        offset_trim.read_codes(write_log(tmp_path, log_text(codes)))


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="code_i is printed 2 times"):
        offset_trim.read_codes(write_log(tmp_path, log_text(BASE, "code_i = 9\n")))


@pytest.mark.parametrize("value", ["8.5", "16", "-1", "nan", "eight"])
def test_garbled_code_fails(tmp_path, value):
    with pytest.raises(SystemExit):
        offset_trim.read_codes(write_log(tmp_path, log_text(BASE | {"code_i": value})))


APPROACHES = ("trim i 500m: closest approach at code 8.03\ntrim q 500m: closest approach at code 7.61\n"
              "trim i 1g: closest approach at code 8.42\ntrim q 1g: closest approach at code 7.94\n")


def test_reads_approaches(tmp_path):
    approaches = offset_trim.read_approaches(write_log(tmp_path, APPROACHES + "code_i = 8\n"))
    assert approaches == {("i", "500m"): 8.03, ("i", "1g"): 8.42, ("q", "500m"): 7.61, ("q", "1g"): 7.94}


def test_missing_approach_fails(tmp_path):
    text = APPROACHES.replace("trim q 1g: closest approach at code 7.94\n", "")
    with pytest.raises(SystemExit, match="q at 1g is printed 0 times"):
        offset_trim.read_approaches(write_log(tmp_path, text))


def test_garbled_approach_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        offset_trim.read_approaches(write_log(tmp_path, APPROACHES.replace("8.42", "8.4x")))


def test_same_step_passes():
    steps, failures = offset_trim.judge(BASE, BASE | {"code_i": 5, "model_code_i": 5})
    assert steps["code_i"] == -3 and not failures


def test_unequal_step_fails():
    _, failures = offset_trim.judge(BASE, BASE | {"code_i": 10, "model_code_i": 11})
    assert failures == ["I moved by +2 on transistors and +3 in the model"]


def test_no_step_fails():
    _, failures = offset_trim.judge(BASE, BASE)
    assert failures == ["the transistor search's code for I did not move"]


def test_q_step_fails():
    _, failures = offset_trim.judge(BASE, BASE | {"code_i": 5, "model_code_i": 5, "model_code_q": 7})
    assert failures == ["Q moved by +0 on transistors and -1 in the model"]


def test_pending_key():
    assert offset_trim.pending_key(Path("tests/cases/offset_lo0_output.patch")) == "offset_trim_lo0_output"


def test_cases_apply(tmp_path):
    # every case applies to a copy of the tracked cells, the buffer's layout script and the benches'
    # cell list, and says that it is a deliberate test bug
    root = Path(__file__).resolve().parents[1]
    cases = sorted((root / "tests" / "cases").glob("offset_*.patch"))
    assert cases
    for patch in cases:
        assert patch.read_text().startswith("deliberate test bug")
        tree = tmp_path / patch.stem
        for name in ("cells/lo_buffer.spice", "cells/mixer_top.spice", "layout/lo_buffer.py", "benches/mixer.benches.toml"):
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            (tree / name).write_text((root / name).read_text())
        offset_trim.apply_patch(tree, patch)
