"""Runs the macro model's Icarus bench: a terms file in, the printed figures out.

python3 scripts/model.py TERMS FOLDER [--run two_tone|gain|lor|all] [--pin-dbm P] [--steps N]
compiles model/*.sv into FOLDER (again only when a source is newer) and prints the figures.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TOP = "mixer_model_tb"
VVP_NAME = "mixer_model.vvp"

LO_NAMES = ("500m", "1g")
CHANNELS = ("i", "q")
CODES = range(16)
BUFFERS = ("lo0", "lo45", "lo90", "lo135")
RUNS = ("two_tone", "gain", "lor", "all")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
# Icarus's own words for a run that went wrong
FAILURE = re.compile(r"\b(FATAL|ERROR|error)\b")


def term_names():
    names = ["gain_db", "rf_pole_hz", "if_pole_hz", "vip3_v"]
    for lo in LO_NAMES:
        names += [f"duty_{buffer}_{lo}" for buffer in BUFFERS]
        names += [f"weight_{channel}_b{bit}_{lo}" for channel in CHANNELS for bit in range(4)]
    return names


def write_terms(path, terms):
    """Writes the terms as given, known names first in their order; the bench judges them."""
    path = Path(path)
    order = {name: index for index, name in enumerate(term_names())}
    lines = ["# model terms: name = value"]
    for name in sorted(terms, key=lambda name: (order.get(name, len(order)), name)):
        lines.append(f"{name} = {float(terms[name])!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_terms(path):
    terms = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not re.fullmatch(r"\w+", name):
            raise SystemExit(f"{path} line {number} is not \"name = value\": {line}")
        try:
            terms[name] = float(value)
        except ValueError:
            raise SystemExit(f"{path} line {number}: value of {name} is not a number: {value}") from None
    return terms


def sources():
    return sorted(MODEL.glob("*.sv"))


def build(folder):
    """Compiles the model and bench into folder once, and again only when a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP_NAME
    newest = max(source.stat().st_mtime for source in sources())
    if target.exists() and target.stat().st_mtime >= newest:
        return target
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target), *map(str, sources())]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("iverilog is not installed; the model needs Icarus Verilog") from None
    if result.returncode != 0:
        target.unlink(missing_ok=True)
        raise SystemExit(f"iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return target


def expected_figures(run):
    names = []
    if run in ("two_tone", "all"):
        names += ["two_tone_gain_db", "iip3_dbm"]
    if run in ("gain", "all"):
        names += ["gain_2g_db"]
    if run in ("lor", "all"):
        names += [f"lor_{lo}_{channel}_{code}_db" for lo in LO_NAMES for code in CODES for channel in CHANNELS]
        names += ["opt_i", "opt_q"]
    return names


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def run_model(folder, terms_path, run="all", pin_dbm=None, steps=None):
    """Runs the bench on a terms file; returns the figures by name, opt_i and opt_q as codes."""
    if run not in RUNS:
        raise SystemExit(f"unknown run {run}: one of {', '.join(RUNS)}")
    command = ["vvp", "-n", str(build(folder)), f"+terms={terms_path}", f"+run={run}"]
    if pin_dbm is not None:
        command.append(f"+pin_dbm={pin_dbm}")
    if steps is not None:
        command.append(f"+steps={steps}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("vvp is not installed; the model needs Icarus Verilog") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        raise SystemExit(f"model run {run} on {terms_path} failed (exit {result.returncode}):\n{output}")
    printed = parse_figures(result.stdout)
    figures = {}
    for name in expected_figures(run):
        if name not in printed:
            raise SystemExit(f"model run {run} printed no {name}:\n{output}")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"model run {run}: {name} = {printed[name]} is not a finite number")
        figures[name] = value
    for name in ("opt_i", "opt_q"):
        if name in figures:
            if figures[name] not in CODES:
                raise SystemExit(f"model run {run}: {name} = {printed[name]} is not a trim code")
            figures[name] = int(figures[name])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the macro model's Icarus bench on a terms file.")
    parser.add_argument("terms", help="terms file, lines \"name = value\"")
    parser.add_argument("folder", help="build folder for the compiled bench")
    parser.add_argument("--run", default="all", choices=RUNS)
    parser.add_argument("--pin-dbm", type=float, help="level of each tone of the two-tone and gain runs, dBm (bench default -30)")
    parser.add_argument("--steps", type=int, help="model steps per LO period (bench default 256)")
    options = parser.parse_args(argv)
    figures = run_model(options.folder, options.terms, options.run, options.pin_dbm, options.steps)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
