import csv
import math
import re
import sys
from pathlib import Path

ROWS = ("lor_untrimmed_500m", "lor_trimmed_500m", "lor_untrimmed_1g", "lor_trimmed_1g")
BOUNDS = (26, 35)
WORST_COUNT = 3


def read_samples(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    samples = {row: {} for row in ROWS}
    for number, record in enumerate(records, 2):
        if record.get("row") not in samples:
            continue
        where = re.fullmatch(r"\S+ sample (\d+)", record.get("where") or "")
        try:
            value = float(record.get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not where or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not a sample of a trim row: {record}")
        samples[record["row"]][int(where[1])] = value
    for row, values in samples.items():
        if len(values) < 2:
            raise ValueError(f"{path}: {row} has {len(values)} samples, a distribution needs two or more")
    return samples


def summary(values):
    figures = list(values.values())
    mean = sum(figures) / len(figures)
    sigma = math.sqrt(sum((figure - mean) ** 2 for figure in figures) / (len(figures) - 1))
    worst = sorted(values, key=values.get)[:WORST_COUNT]
    below = {bound: sorted(seed for seed, figure in values.items() if figure < bound) for bound in BOUNDS}
    return {"count": len(figures), "lowest": min(figures), "mean": mean, "sigma": sigma, "worst": worst, "below": below}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: distribution.py values.csv")
    samples = read_samples(Path(sys.argv[1]))
    for row in ROWS:
        found = summary(samples[row])
        worst = ", ".join(f"seed {seed} {samples[row][seed]:.1f} dB" for seed in found["worst"])
        print(f"{row}: {found['count']} samples, lowest {found['lowest']:.1f} dB, mean {found['mean']:.1f} dB, "
              f"sigma {found['sigma']:.2f} dB; worst {worst}")
        for bound, seeds in found["below"].items():
            print(f"{row}: below {bound} dB: {', '.join(map(str, seeds)) or 'none'}")


if __name__ == "__main__":
    main()
