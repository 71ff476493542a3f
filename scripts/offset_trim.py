"""Offset trim test: a deliberate offset on the I channel's lower-level buffer must move the
transistor search's code and the model's optimum for I by the same step, and leave Q alone.

Each case in tests/cases/offset_*.patch is applied to a copy of the tracked files and of the drawn
blocks' GDS, and make gds redraws any block whose script the case edits, because a drawn block is
simulated from its extraction. The trim bench's search then runs on the copy and on the tree itself
at tt, mismatch off, 27 C and 1.8 V, all side by side; the record of the rejection is not run,
since only the codes are compared.
A case that fails is a miss: it is printed, and it fails this test unless signoff/pending lists it
under offset_trim_CASE, CASE being the patch's name after offset_. A run that cannot be read fails.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mixer.toml"
CORNER = "tt"
FIGURES = ("code_i", "model_code_i", "code_q", "model_code_q")
GDS = Path("build/gds")


def copy_tree(destination):
    if destination.exists():
        shutil.rmtree(destination)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in filter(None, files.decode().split("\0")):
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    shutil.copytree(ROOT / GDS, destination / GDS)


def redraw(tree):
    result = subprocess.run(["make", "gds"], cwd=tree, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{tree}: make gds failed:\n{result.stdout}{result.stderr}")


def apply_patch(tree, patch):
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tree,
                            capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")


def start(tree, out, log):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", CORNER, "--samples", "0", "--out", str(out)]
    environment = dict(os.environ, TRIM_SEARCH_ONLY="1")
    return subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT, env=environment)


def command_log(out):
    path = out / "spec" / "trim" / CORNER / "command.log"
    try:
        return path, path.read_text()
    except OSError as error:
        raise SystemExit(f"{path}: cannot read ({error})")


def read_codes(out):
    path, text = command_log(out)
    codes = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{path}: {name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SystemExit(f"{path}: {name} = {found[0]!r} is not a number")
        if not 0 <= value <= 15 or value != int(value):
            raise SystemExit(f"{path}: {name} = {found[0]} is not a trim code")
        codes[name] = int(value)
    return codes


def read_approaches(out):
    # the search's closest approach for each channel and lo, as the trim bench prints it
    path, text = command_log(out)
    approaches = {}
    for channel in ("i", "q"):
        for label in ("500m", "1g"):
            found = re.findall(rf"^trim {channel} {label}: closest approach at code (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise SystemExit(f"{path}: the closest approach of {channel} at {label} is printed {len(found)} times")
            try:
                approaches[channel, label] = float(found[0])
            except ValueError:
                raise SystemExit(f"{path}: closest approach {found[0]!r} is not a number")
    return approaches


def judge(base, offset):
    steps = {name: offset[name] - base[name] for name in FIGURES}
    failures = []
    if steps["code_i"] == 0:
        failures.append("the transistor search's code for I did not move")
    if steps["code_i"] != steps["model_code_i"]:
        failures.append(f"I moved by {steps['code_i']:+d} on transistors and {steps['model_code_i']:+d} in the model")
    if steps["code_q"] or steps["model_code_q"]:
        failures.append(f"Q moved by {steps['code_q']:+d} on transistors and {steps['model_code_q']:+d} in the model")
    return steps, failures


def pending_key(patch):
    return "offset_trim_" + patch.stem.removeprefix("offset_")


def listed_misses():
    keys = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    return {key for key in keys if key.startswith("offset_trim_")}


def main():
    folder = ROOT / "build" / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    cases = sorted((ROOT / "tests" / "cases").glob("offset_*.patch"))
    if not cases:
        raise SystemExit("no offset case in tests/cases")
    blocks = sorted(path.stem for path in (ROOT / "layout").glob("*.py") if path.stem not in ("primitives", "plot"))
    missing = [block for block in blocks if not (ROOT / GDS / f"{block}.gds").is_file()]
    if missing:
        raise SystemExit(f"no GDS for {', '.join(missing)} in {GDS}: make gds first")

    runs = {"base": (ROOT, folder / "base")}
    for patch in cases:
        tree = folder / patch.stem / "tree"
        copy_tree(tree)
        apply_patch(tree, patch)
        redraw(tree)
        runs[patch.stem] = (tree, folder / patch.stem / "run")

    processes = {}
    for name, (tree, out) in runs.items():
        if out.exists():
            shutil.rmtree(out)
        log = open(folder / f"{name}.log", "w")
        processes[name] = (start(tree, out, log), log)
    for name, (process, log) in processes.items():
        process.wait()
        log.close()
        # the trim rows' own limits are the sign-off's business; a run that printed no codes fails below
        print(f"offset trim test: {name} run ended with status {process.returncode} (log build/offset/{name}.log)")

    base = read_codes(runs["base"][1])
    print(f"offset trim test: base codes {base}")
    for name, (_, out) in runs.items():
        approaches = read_approaches(out)
        print(f"offset trim test: {name} closest approaches " + ", ".join(
            f"{channel} {label} {code:.2f}" for (channel, label), code in approaches.items()))
    misses = listed_misses()
    unlisted = []
    for patch in cases:
        key = pending_key(patch)
        steps, failures = judge(base, read_codes(runs[patch.stem][1]))
        print(f"offset trim test: {patch.stem} steps {steps}")
        if not failures:
            print(f"offset trim test: {patch.stem} PASS")
            if key in misses:
                unlisted.append(f"{patch.stem} passes but signoff/pending still lists {key}")
            continue
        for failure in failures:
            print(f"offset trim test: {patch.stem} MISS: {failure}")
        if key not in misses:
            unlisted.append(f"{patch.stem} fails and signoff/pending does not list {key}")
        else:
            print(f"offset trim test: {patch.stem} is a listed miss ({key} in signoff/pending)")
    stale = misses - {pending_key(patch) for patch in cases}
    unlisted += [f"signoff/pending lists {name}, which is not a case" for name in sorted(stale)]
    for problem in unlisted:
        print(f"offset trim test: {problem}")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
