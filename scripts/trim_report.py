import csv
import re
import sys
from pathlib import Path

LO_LABELS = {"500m": "500 MHz", "1g": "1 GHz"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def read_curves(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"{path}: cannot read ({error})") from None
    curves = {}
    for row in rows:
        try:
            curves[row["lo"], row["channel"], int(row["code"])] = float(row["lor_db"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path}: unreadable row {row}") from None
    return curves


def read_run(run):
    log = run / "command.log"
    if not log.exists():
        raise SystemExit(f"{log}: the trim bench left no log")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    for name in ("code_i", "code_q", "model_code_i", "model_code_q", "code_step", "lor_500m_db", "lor_1g_db"):
        if name not in figures:
            raise SystemExit(f"{log}: no {name} printed")
    return figures, read_curves(run / "search_lor.csv"), read_curves(run / "model_lor.csv")


def plot(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the first run of each corner
    shown = {}
    for name, result in results.items():
        shown.setdefault(name.split("_sample_")[0], (name, result))
    figure, axes = plt.subplots(2, len(shown), figsize=(4 * len(shown), 6), sharex=True, squeeze=False)
    for column, (corner, result) in enumerate(shown.values()):
        figures, search, model = result
        for row, channel in enumerate(("i", "q")):
            axis = axes[row][column]
            for label, name in LO_LABELS.items():
                codes = list(range(16))
                line, = axis.plot(codes, [model[label, channel, code] for code in codes], label=f"model, LO {name}")
                searched = sorted(code for lo, ch, code in search if lo == label and ch == channel)
                axis.plot(searched, [search[label, channel, code] for code in searched], "o", color=line.get_color(),
                          label=f"transistors, LO {name}")
            axis.axvline(figures[f"code_{channel}"], color="k", linestyle="--", linewidth=0.8)
            axis.set_title(f"{corner}, {channel.upper()}: chosen {figures[f'code_{channel}']:.0f}, "
                           f"model {figures[f'model_code_{channel}']:.0f}", fontsize=9)
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel("LO rejection (dB)")
            if row == 1:
                axis.set_xlabel("trim code")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def report(results, commit):
    lines = ["Trim search on both views", "=========================", "",
             f"Written by scripts/trim_report.py from ``make trim`` on commit {commit}; do not edit by hand.", "",
             "At each corner the trim bench searches at 27 C and 1.8 V on transistors at codes 4, 8 and 12 and on the "
             "real-number model at all sixteen codes, with the model's duty-cycle errors and dac weights probed in the "
             "same search deck, and records the chosen code at the corner's own temperature and supply. The "
             "transistor figures at the three codes are the search's beat readings, wanted tone over the LO tone's "
             "DC vector; the model's are its own LO rejection. Each corner runs three mismatch samples, the seeds of the sign-off, and the plot "
             "shows the first of each. The extracted core is used.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Chosen code, I and Q", "     - Model optimum, I and Q", "     - code_step",
             "     - LO rejection after trim, 500 MHz and 1 GHz"]
    for corner, (figures, _, _) in results.items():
        lines += [f"   * - {corner}", f"     - {figures['code_i']:.0f}, {figures['code_q']:.0f}",
                  f"     - {figures['model_code_i']:.0f}, {figures['model_code_q']:.0f}",
                  f"     - {figures['code_step']:.0f}",
                  f"     - {figures['lor_500m_db']:.1f} dB, {figures['lor_1g_db']:.1f} dB"]
    lines += ["", ".. image:: trim_lor.png", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: trim_report.py RUN_FOLDER COMMIT OUT.rst OUT.png")
    folder, commit, rst, png = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), Path(sys.argv[4])
    runs = sorted(path for path in (folder / "spec" / "trim").iterdir() if path.is_dir())
    if not runs:
        raise SystemExit(f"{folder}: no trim runs")
    results = {run.name: read_run(run) for run in runs}
    plot(results, png)
    rst.write_text(report(results, commit))


if __name__ == "__main__":
    main()
