import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows_of(config):
    # every [[spec]] row of a configuration and of the files it includes, by name
    data = tomllib.loads(config.read_text())
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows |= rows_of(Path(include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"{path}: cannot read ({error})") from None
    for record in records:
        where = re.fullmatch(r"(\w+?)(?: sample (\d+))?", record.get("where") or "")
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path}: unreadable row {record}") from None
        if not where:
            raise SystemExit(f"{path}: unreadable place {record.get('where')!r}")
        values.setdefault(record["row"], {}).setdefault(where[1], []).append(value)
    return values


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(rows, values, run):
    lines = ["| row | limit | unit | tt | ss_cold | ff_hot | view |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        found = values.get(name, {})
        view = "model" if row["figure"].startswith("model.") else "transistors, extracted core"
        if row["figure"] == "trim.code_step":
            view = "transistors against the model"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cell(found.get(corner, [])) for corner in CORNERS) + f" | {view} |")
    return "\n".join(lines) + f"\n\nFrom {run}. Each cell is the lowest to highest figure over the samples at that corner, " \
        "or the one figure where the row runs without mismatch.\n"


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        raise SystemExit("usage: datasheet_table.py RUN_NAME CONFIG VALUES.csv [CONFIG VALUES.csv ...]")
    run, pairs = sys.argv[1], sys.argv[2:]
    out = []
    for config, values in zip(pairs[::2], pairs[1::2]):
        out.append(table(rows_of(Path(config)), read_values(Path(values)), run))
    print("\n".join(out))


if __name__ == "__main__":
    main()
