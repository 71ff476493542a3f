import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    unit = match.group(2).lower()
    if not unit:
        return float(match.group(1))
    if unit.startswith("meg"):
        return float(match.group(1)) * 1e6
    if unit[0] not in SUFFIX or unit[1:] not in ("", "f"):
        raise ValueError(f"unknown unit in {text}")
    return float(match.group(1)) * SUFFIX[unit[0]]


def read_netlist(path):
    # coupling in fF between each two nets, from the C cards of an extracted netlist
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{path}: no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SystemExit(f"{path}: no .ends line, the netlist is cut short")
    coupling = defaultdict(float)
    for number, line in enumerate(lines, 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        try:
            if len(fields) < 4 or "=" in fields[3]:
                raise ValueError("fewer than two nets and a value")
            farads = value(fields[3])
        except ValueError as error:
            raise SystemExit(f"{path}:{number}: unread capacitor ({error}): {line}")
        if farads < 0:
            raise SystemExit(f"{path}:{number}: negative capacitance: {line}")
        if fields[1] != fields[2]:
            coupling[frozenset(fields[1:3])] += farads * 1e15
    if not coupling:
        raise SystemExit(f"{path}: no capacitors, so nothing was extracted")
    return dict(coupling)


def nets_of(coupling):
    return sorted({net for key in coupling for net in key})


def found_pairs(nets):
    return [net[:-2] for net in nets if net.endswith("_p") and net[:-2] + "_n" in nets]


def total(coupling, net):
    return sum(farads for key, farads in coupling.items() if net in key)


def between(coupling, a, b):
    return coupling.get(frozenset((a, b)), 0.0)


def mismatch(p, n):
    # percent of the larger of the two
    larger = max(p, n)
    return 100 * abs(p - n) / larger if larger else 0.0


def pair_rows(coupling, pairs, ground, percent):
    rows = []
    for stem in pairs:
        p, n = stem + "_p", stem + "_n"
        for what, value_p, value_n in (("total", total(coupling, p), total(coupling, n)),
                                       (f"to {ground}", between(coupling, p, ground), between(coupling, n, ground))):
            share = mismatch(value_p, value_n)
            rows.append({"pair": stem, "what": what, "p": value_p, "n": value_n, "difference": value_n - value_p,
                         "percent": share, "over": share > percent})
    return rows


def coupling_rows(coupling, aggressors, victims, limit):
    # each lo net against the p and n net of every other pair; a differential victim sees only the difference
    rows = []
    for stem in aggressors:
        for net in (stem + "_p", stem + "_n"):
            for victim in victims:
                to_p, to_n = between(coupling, net, victim + "_p"), between(coupling, net, victim + "_n")
                if to_p == 0 and to_n == 0:
                    continue
                rows.append({"from": net, "into": victim, "p": to_p, "n": to_n, "difference": to_n - to_p,
                             "over": abs(to_n - to_p) > limit})
    return rows


def group_rows(coupling, nets, limit):
    # nets that must carry equal total capacitance: each against the group's smallest
    totals = {net: total(coupling, net) for net in nets}
    low = min(totals.values())
    spread = max(totals.values()) - low
    return [{"net": net, "total": value, "above": value - low, "over": spread > limit}
            for net, value in totals.items()], spread


def worst(rows, key):
    return max(rows, key=lambda row: abs(row[key])) if rows else None


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for column, cell in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + cell)
    return lines + [""]


def report(coupling, pairs, aggressors, ground="vss", percent=2.0, limit=0.05, group=(), group_limit=1.0):
    matched = pair_rows(coupling, pairs, ground, percent)
    lo = coupling_rows(coupling, aggressors, [stem for stem in pairs if stem not in aggressors], limit)
    lines = table(["pair", "capacitance", "p (fF)", "n (fF)", "n - p (fF)", "mismatch (%)", f"within {percent:g}%"],
                  [[row["pair"], row["what"], f"{row['p']:.2f}", f"{row['n']:.2f}", f"{row['difference']:+.2f}",
                    f"{row['percent']:.1f}", "no" if row["over"] else "yes"] for row in matched])
    if aggressors:
        lines += table(["LO net", "into pair", "to p (fF)", "to n (fF)", "n - p (fF)", f"within {limit:g} fF"],
                       [[row["from"], row["into"], f"{row['p']:.3f}", f"{row['n']:.3f}", f"{row['difference']:+.3f}",
                         "no" if row["over"] else "yes"] for row in lo])
    equal, spread = group_rows(coupling, group, group_limit) if group else ([], 0.0)
    if equal:
        lines += table(["net", "total (fF)", "above the smallest (fF)"],
                       [[row["net"], f"{row['total']:.2f}", f"{row['above']:+.2f}"] for row in equal])
    pair_worst, lo_worst = worst(matched, "percent"), worst(lo, "difference")
    if pair_worst:
        lines.append(f"worst pair: {pair_worst['pair']} {pair_worst['what']}, {pair_worst['percent']:.1f}% "
                     f"({pair_worst['difference']:+.2f} fF)")
    if lo_worst:
        lines.append(f"worst LO coupling: {lo_worst['from']} into {lo_worst['into']}, "
                     f"{lo_worst['difference']:+.3f} fF")
    if equal:
        highest = max(equal, key=lambda row: row["total"])
        lowest = min(equal, key=lambda row: row["total"])
        lines.append(f"equal group: spread {spread:.2f} fF ({lowest['net']} {lowest['total']:.2f} to "
                     f"{highest['net']} {highest['total']:.2f}), {'over' if spread > group_limit else 'within'} "
                     f"{group_limit:g} fF")
    over = [row for row in matched + lo if row["over"]] + ([equal[0]] if equal and equal[0]["over"] else [])
    entries = len(matched) + len(lo) + (1 if equal else 0)
    lines.append(f"over the limits: {len(over)} of {entries} entries")
    return lines, matched, lo, len(over)


def main(argv=None):
    parser = argparse.ArgumentParser(description="p/n capacitance table of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pairs", help="comma-separated stems; default every NAME_p with a NAME_n")
    parser.add_argument("--lo", default="^lo", help="regular expression for the LO pairs' stems; empty where every "
                        "pair carries the LO, which leaves the coupling table out")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--percent", type=float, default=2.0)
    parser.add_argument("--coupling", type=float, default=0.05, help="limit in fF")
    parser.add_argument("--equal", help="comma-separated nets that must carry equal total capacitance")
    parser.add_argument("--equal-limit", type=float, default=1.0,
                        help="largest spread of the --equal nets' totals in fF")
    args = parser.parse_args(argv)

    coupling = read_netlist(args.netlist)
    nets = nets_of(coupling)
    if args.ground not in nets:
        raise SystemExit(f"{args.netlist}: no net {args.ground}")
    pairs = args.pairs.split(",") if args.pairs else found_pairs(nets)
    missing = [stem + side for stem in pairs for side in ("_p", "_n") if stem + side not in nets]
    if missing:
        raise SystemExit(f"{args.netlist}: no net {', '.join(missing)}")
    if not pairs:
        raise SystemExit(f"{args.netlist}: no p/n pairs")
    aggressors = [stem for stem in pairs if re.search(args.lo, stem)] if args.lo else []
    if args.lo and not aggressors:
        raise SystemExit(f"{args.netlist}: no pair matches {args.lo}")

    group = args.equal.split(",") if args.equal else []
    absent = [net for net in group if net not in nets]
    if absent:
        raise SystemExit(f"{args.netlist}: no net {', '.join(absent)}")
    if len(group) == 1:
        raise SystemExit(f"{args.netlist}: --equal needs two nets or more")

    lines, _, _, over = report(coupling, pairs, aggressors, args.ground, args.percent, args.coupling,
                               group, args.equal_limit)
    print("\n".join(lines))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
