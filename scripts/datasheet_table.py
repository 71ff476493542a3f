import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
# ngspice has no periodic noise analysis, so these benches' figures are estimates
ESTIMATES = {"noise": "estimate from .noise"}


def configuration(path):
    # rows, cells and benches of a configuration and of the files it includes
    data = tomllib.loads(Path(path).read_text())
    merged = {"spec": {}, "cell": {}, "bench": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in configuration(ROOT / include).items():
            merged[key] |= entries
    for key in merged:
        merged[key] |= {entry["name"]: entry for entry in data.get(key, [])}
    return merged


def instances(path):
    # subcircuit names of the x lines of a netlist, continuation lines joined
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    names = []
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and len(words) > 1:
            names.append(words[-1])
    return names


def deck_cells(deck, cells):
    # the configuration's cells that a deck instantiates, through mixer_top where it does
    found = set()
    for name in instances(deck):
        if name == "mixer_top":
            found |= deck_cells(ROOT / "cells" / "mixer_top.spice", cells)
        elif name in cells or (ROOT / "cells" / f"{name}.spice").exists():
            found.add(name)
    return found


def view(row, config):
    bench_name = row["figure"].split(".", 1)[0]
    if bench_name == "model":
        return "model"
    bench = config["bench"].get(bench_name)
    if bench is None:
        raise SystemExit(f"row {row['name']}: no bench {bench_name}")
    if "deck" in bench:
        used = deck_cells(ROOT / bench["deck"], config["cell"])
    else:
        listed = bench.get("cell", [])
        used = set([listed] if isinstance(listed, str) else listed)
    if not used:
        raise SystemExit(f"row {row['name']}: bench {bench_name} holds none of the configuration's cells")
    drawn = sorted(name for name in used if "layout" in config["cell"].get(name, {}))
    schematic = sorted(name for name in used if name not in drawn)
    parts = []
    if drawn:
        parts.append("extracted " + ", ".join(drawn))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    text = "; ".join(parts)
    if row["figure"] == "trim.code_step":
        text = f"{text}, against the model"
    if bench_name in ESTIMATES:
        text = f"{ESTIMATES[bench_name]}, {text}"
    return text


def read_values(path):
    # figures by row, each a list of (corner, sample) and value; sample 0 is the run without mismatch
    values = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"{path}: cannot read ({error})") from None
    if not records:
        raise SystemExit(f"{path}: no figures")
    for record in records:
        where = re.fullmatch(r"(\w+?)(?: sample (\d+))?", record.get("where") or "")
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path}: unreadable row {record}") from None
        if not where or not record.get("row"):
            raise SystemExit(f"{path}: unreadable place {record.get('where')!r} of {record.get('row')!r}")
        values.setdefault(record["row"], []).append(((where[1], int(where[2] or 0)), value))
    return values


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + " (stretch)" if row.get("stretch") else text


def typical(found):
    # the typical corner's figure, the median of its samples where the row has samples
    nominal = [value for (corner, sample), value in found if corner == TYPICAL and sample == 0]
    if nominal:
        return nominal[0]
    samples = [value for (corner, _), value in found if corner == TYPICAL]
    return statistics.median(samples) if samples else None


def number(value):
    return "not run" if value is None else f"{value:.4g}"


def table(config, values, run):
    lines = ["| row | limit | unit | min | typ | max | view |", "|---|---|---|---|---|---|---|"]
    for name, row in config["spec"].items():
        found = values.get(name, [])
        figures = [value for _, value in found]
        low, high = (min(figures), max(figures)) if figures else (None, None)
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {number(low)} | {number(typical(found))} | "
                     f"{number(high)} | {view(row, config)} |")
    return "\n".join(lines) + f"\n\nFrom {run}. Minimum and maximum are taken over every corner and sample that the row " \
        f"runs, and typ is the figure at {TYPICAL}, the median of its samples where the row has samples. Schematic " \
        "blocks carry junction areas, and the benches of the whole macro carry the estimated wire loads between " \
        "its blocks.\n"


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        raise SystemExit("usage: datasheet_table.py RUN_NAME CONFIG VALUES.csv [CONFIG VALUES.csv ...]")
    run, pairs = sys.argv[1], sys.argv[2:]
    out = []
    for config, values in zip(pairs[::2], pairs[1::2]):
        out.append(table(configuration(config), read_values(Path(values)), run))
    print("\n".join(out))


if __name__ == "__main__":
    main()
