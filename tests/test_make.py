import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# what a recipe line runs that needs the drawn blocks' GDS
SIMULATES = re.compile(r"\bsignoff (sim|run)\b|\bngspice\b|scripts/offset_trim\.py|layout/plot\.py")
# every drawn block's script; primitives.py and plot.py draw no block
BLOCKS = sorted(path.stem for path in (ROOT / "layout").glob("*.py") if path.stem not in ("primitives", "plot"))
BUILDS_GDS = re.compile(r"layout/(\w+)\.py build/gds/\1\.gds")


def readme_commands(text):
    # the make commands of the README's Running section, in its code block
    section = re.search(r"^## Running\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError("the README has no Running section")
    block = re.search(r"^```\n(.*?)^```", section.group(1), re.MULTILINE | re.DOTALL)
    if not block:
        raise ValueError("the README's Running section has no code block")
    commands = [line.split("#", 1)[0].split() for line in block.group(1).splitlines()]
    commands = [words for words in commands if words]
    for words in commands:
        if words[0] != "make" or len(words) != 2:
            raise ValueError(f"not a make command of one target: {' '.join(words)}")
    return [words[1] for words in commands]


def first_unbuilt_simulation(lines):
    # the first line that simulates before every block's GDS has been built, or None
    built = set()
    for line in lines:
        match = BUILDS_GDS.search(line)
        if match:
            built.add(match.group(1))
        elif SIMULATES.search(line) and not built.issuperset(BLOCKS):
            return line
    return None


def fresh_clone(destination):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in filter(None, files.decode().split("\0")):
        source = ROOT / name
        if not source.exists():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return destination


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    if result.returncode:
        raise AssertionError(f"make -n {target} failed:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    return fresh_clone(tmp_path_factory.mktemp("clone"))


def test_readme_commands_found():
    targets = readme_commands((ROOT / "README.md").read_text())
    assert "top" in targets and "test" in targets


@pytest.mark.parametrize("target", readme_commands((ROOT / "README.md").read_text()))
def test_readme_command_builds_what_it_simulates(clone, target):
    assert not (clone / "build").exists()
    line = first_unbuilt_simulation(dry_run(clone, target))
    assert line is None, f"make {target} simulates before the GDS is built: {line}"


def test_first_unbuilt_simulation():
    gds = [f"/opt/eda/bin/python layout/{block}.py build/gds/{block}.gds" for block in BLOCKS]
    simulation = "signoff sim signoff/mixer.toml top --corner tt"
    assert first_unbuilt_simulation(gds + [simulation]) is None
    assert first_unbuilt_simulation([simulation] + gds) == simulation
    # one block's gds is not enough while another block is drawn
    assert first_unbuilt_simulation(gds[:1] + [simulation] + gds[1:]) == (simulation if len(gds) > 1 else None)
    assert first_unbuilt_simulation(["python3 scripts/offset_trim.py"]) == "python3 scripts/offset_trim.py"
    assert first_unbuilt_simulation(["python3 -m pytest -q tests"]) is None


def test_dry_run_catches_a_target_without_its_gds(tmp_path):
    (tmp_path / "Makefile").write_text("top:\n\tsignoff sim signoff/mixer.toml top --corner tt\n")
    assert first_unbuilt_simulation(dry_run(tmp_path, "top")).startswith("signoff sim")


@pytest.mark.parametrize("text, message", [
    ("# title\n", "no Running section"),
    ("## Running\n\nno block here\n", "no code block"),
    ("## Running\n\n```\nsignoff run signoff/mixer.toml\n```\n", "not a make command"),
])
def test_readme_commands_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        readme_commands(text)
