import re
import sys
from pathlib import Path

# the figures each bench's table shows; the per-channel figures stay in the logs
SHOWN = {
    "bias": ["margin_mv", "reference_error_pct"],
    "lo_phase": ["error_deg", "rise_ps", "fall_ps", "edge_ps"],
    "top": ["gain_db", "out_cm_low_v", "out_cm_high_v", "stack_margin_mv"],
    "gain": ["gain_1g_db", "gain_2g_db"],
    "supply": ["idd_ma", "out_cm_low_v", "out_cm_high_v"],
    "supply_tone": ["rejection_1m_db", "rejection_10m_db"],
    "cmfb": ["phase_margin_deg", "unity_gain_mhz"],
    "trim": ["code_i", "code_q", "lor_pre_500m_db", "lor_500m_db", "lor_pre_1g_db", "lor_1g_db"],
}
# "bench corner: a=1, b=2", or over samples "bench corner mismatch: a=1..3(sigma 0.5), ..."
SUMMARY = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")


def read_log(path, bench):
    # every summary line signoff sim prints for this bench, by corner or sample
    runs = {}
    for line in path.read_text().splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            figures[name.strip()] = value.split("(")[0].strip()
        runs[match.group(2) + (", lowest..highest over samples" if match.group(3) else "")] = figures
    return runs


def table(bench, corners, folder):
    names = SHOWN[bench]
    lines = [f"{bench}", "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing"] + [f"     - {name}" for name in names]
    for corner in corners:
        path = folder / f"{bench}.{corner}.log"
        if not path.exists():
            lines += [f"   * - {corner}"] + ["     - not run"] * len(names)
            continue
        runs = read_log(path, bench)
        if not runs:
            lines += [f"   * - {corner}"] + ["     - no figures, see the log"] * len(names)
        for run, figures in sorted(runs.items()):
            lines += [f"   * - {run}"] + [f"     - {figures.get(name, 'not printed')}" for name in names]
    return lines + [""]


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: crossing_table.py FOLDER CORNER...")
    folder, corners = Path(sys.argv[1]), sys.argv[2:]
    out = []
    for bench in SHOWN:
        out += table(bench, corners, folder)
    print("\n".join(out))


if __name__ == "__main__":
    main()
