import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pn_table  # noqa: E402

PORTS = "lo0_p lo0_n gm_p gm_n vss"


def write_netlist(folder, capacitors, head=f".subckt core {PORTS}\n", tail=".ends core\n"):
    path = folder / "core.spice"
    cards = "".join(f"Cw{k} {a} {b} {value}\n" for k, (a, b, value) in enumerate(capacitors))
    path.write_text("* core, extracted by Magic\n" + head + "X0 gm_p lo0_p mid vss nfet w=5 l=0.15\n" + cards + tail)
    return path


def balanced(gm_n_vss="10e-15", lo_n_gm_p="0.5e-15"):
    return [("gm_p", "vss", "10e-15"), ("gm_n", "vss", gm_n_vss), ("gm_p", "gm_n", "2e-15"),
            ("lo0_p", "vss", "5e-15"), ("lo0_n", "vss", "5e-15"),
            ("lo0_p", "gm_p", "0.5e-15"), ("lo0_p", "gm_n", "0.5e-15"),
            ("lo0_n", "gm_p", lo_n_gm_p), ("lo0_n", "gm_n", "0.5e-15")]


def run(path, capsys, extra=()):
    status = pn_table.main([str(path), *extra])
    return status, capsys.readouterr().out


def test_known_values_in_femtofarads(tmp_path):
    coupling = pn_table.read_netlist(write_netlist(tmp_path, balanced(gm_n_vss="20e-15")))
    assert pn_table.total(coupling, "gm_p") == pytest.approx(13.0)
    assert pn_table.total(coupling, "gm_n") == pytest.approx(23.0)
    rows = pn_table.pair_rows(coupling, ["gm"], "vss", 2.0)
    assert rows[1]["p"] == pytest.approx(10.0) and rows[1]["n"] == pytest.approx(20.0)
    assert rows[1]["percent"] == pytest.approx(50.0)


def test_units_written_with_a_suffix(tmp_path):
    path = write_netlist(tmp_path, [("gm_p", "vss", "1.5f"), ("gm_n", "vss", "1.5fF"), ("lo0_p", "vss", "0.002p"),
                                    ("lo0_n", "vss", "2e-15")])
    coupling = pn_table.read_netlist(path)
    assert pn_table.between(coupling, "gm_n", "vss") == pytest.approx(1.5)
    assert pn_table.between(coupling, "lo0_p", "vss") == pytest.approx(2.0)


def test_balanced_core_passes(tmp_path, capsys):
    status, out = run(write_netlist(tmp_path, balanced()), capsys)
    assert status == 0
    assert "over the limits: 0 of" in out


@pytest.mark.parametrize("p, n", [("10e-15", "10.5e-15"), ("10.5e-15", "10e-15")])
def test_pair_mismatch_in_either_order(tmp_path, capsys, p, n):
    capacitors = balanced()
    capacitors[0], capacitors[1] = ("gm_p", "vss", p), ("gm_n", "vss", n)
    status, out = run(write_netlist(tmp_path, capacitors), capsys)
    assert status == 1
    assert "worst pair: gm to vss, 4.8%" in out
    sign = "+" if float(n) > float(p) else "-"
    assert f"({sign}0.50 fF)" in out


@pytest.mark.parametrize("to_p, to_n, sign", [("0.6e-15", "0.5e-15", "-"), ("0.5e-15", "0.6e-15", "+")])
def test_lo_coupling_in_either_order(tmp_path, capsys, to_p, to_n, sign):
    capacitors = balanced()
    capacitors[7], capacitors[8] = ("lo0_n", "gm_p", to_p), ("lo0_n", "gm_n", to_n)
    status, out = run(write_netlist(tmp_path, capacitors), capsys)
    assert status == 1
    assert f"worst LO coupling: lo0_n into gm, {sign}0.100 fF" in out


def test_worst_of_two_pairs_is_the_larger(tmp_path):
    capacitors = balanced(gm_n_vss="10.3e-15") + [("mid_p", "vss", "8e-15"), ("mid_n", "vss", "8.8e-15")]
    coupling = pn_table.read_netlist(write_netlist(tmp_path, capacitors))
    rows = pn_table.pair_rows(coupling, ["gm", "mid"], "vss", 2.0)
    assert pn_table.worst(rows, "percent")["pair"] == "mid"
    rows = pn_table.pair_rows(coupling, ["mid", "gm"], "vss", 2.0)
    assert pn_table.worst(rows, "percent")["pair"] == "mid"


def test_swapped_p_and_n_changes_the_sign_only(tmp_path):
    capacitors = balanced(gm_n_vss="12e-15")
    swapped = [(a.replace("gm_p", "x").replace("gm_n", "gm_p").replace("x", "gm_n"),
                b.replace("gm_p", "x").replace("gm_n", "gm_p").replace("x", "gm_n"), value) for a, b, value in capacitors]
    row = pn_table.pair_rows(pn_table.read_netlist(write_netlist(tmp_path, capacitors)), ["gm"], "vss", 2)[1]
    mirror = pn_table.pair_rows(pn_table.read_netlist(write_netlist(tmp_path, swapped)), ["gm"], "vss", 2)[1]
    assert row["difference"] == pytest.approx(2.0)
    assert mirror["difference"] == pytest.approx(-2.0)
    assert row["percent"] == pytest.approx(mirror["percent"])


def test_pairs_found_by_name():
    assert pn_table.found_pairs(["bb_i_n", "bb_i_p", "lo0_n", "lo0_p", "rf_p", "vss"]) == ["bb_i", "lo0"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        pn_table.main([str(tmp_path / "absent.spice")])


@pytest.mark.parametrize("card", ["Cw9 gm_p vss", "Cw9 gm_p vss 1.2x", "Cw9 gm_p vss l=2", "Cw9 gm_p vss -1e-15"])
def test_unread_capacitor_fails(tmp_path, card):
    path = write_netlist(tmp_path, balanced(), tail=card + "\n.ends core\n")
    with pytest.raises(SystemExit, match=":1[0-9]:"):
        pn_table.read_netlist(path)


def test_cut_short_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no .ends"):
        pn_table.read_netlist(write_netlist(tmp_path, balanced(), tail=""))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(SystemExit, match="no capacitors"):
        pn_table.read_netlist(write_netlist(tmp_path, []))


def test_not_a_netlist_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("SIGNOFF FAIL mixer_core\n")
    with pytest.raises(SystemExit, match="no .subckt"):
        pn_table.read_netlist(path)


@pytest.mark.parametrize("extra, message", [(["--pairs", "gm,mid"], "no net mid_p, mid_n"),
                                             (["--lo", "^clk"], "no pair matches"),
                                             (["--ground", "gnd"], "no net gnd")])
def test_named_net_that_is_absent_fails(tmp_path, extra, message):
    with pytest.raises(SystemExit, match=message):
        pn_table.main([str(write_netlist(tmp_path, balanced())), *extra])


def phases(p90_n="20e-15"):
    # four phase nets of a network, each with 20 fF in all, beside the core's nets
    return balanced() + [("p0_p", "vss", "14e-15"), ("p0_p", "p0_n", "6e-15"), ("p0_n", "vss", "14e-15"),
                         ("p90_p", "vss", "14e-15"), ("p90_p", "p90_n", "6e-15"), ("p90_n", "vss", p90_n)]


def test_equal_group_within_the_limit_passes(tmp_path, capsys):
    status, out = run(write_netlist(tmp_path, phases("14.9e-15")), capsys,
                      ["--pairs", "gm,lo0", "--equal", "p0_p,p0_n,p90_p,p90_n", "--equal-limit", "1"])
    assert status == 0
    assert "equal group: spread 0.90 fF (p0_p 20.00 to p90_n 20.90), within 1 fF" in out
    assert "over the limits: 0 of" in out


@pytest.mark.parametrize("p90_n, spread, low, high", [("15.2e-15", "1.20", "p0_p 20.00", "p90_n 21.20"),
                                                      ("12.5e-15", "1.50", "p90_n 18.50", "p0_p 20.00")])
def test_equal_group_over_the_limit_fails_either_way(tmp_path, capsys, p90_n, spread, low, high):
    status, out = run(write_netlist(tmp_path, phases(p90_n)), capsys,
                      ["--pairs", "gm,lo0", "--equal", "p0_p,p0_n,p90_p,p90_n", "--equal-limit", "1"])
    assert status == 1
    assert f"equal group: spread {spread} fF ({low}" in out
    assert f"to {high}), over 1 fF" in out


def test_equal_group_counts_once_and_totals_every_coupling(tmp_path):
    coupling = pn_table.read_netlist(write_netlist(tmp_path, phases("15.2e-15")))
    rows, spread = pn_table.group_rows(coupling, ["p0_p", "p0_n", "p90_p", "p90_n"], 1.0)
    assert [row["total"] for row in rows] == pytest.approx([20.0, 20.0, 20.0, 21.2])
    assert spread == pytest.approx(1.2)
    assert all(row["over"] for row in rows)
    lines, _, _, over = pn_table.report(coupling, ["gm"], ["lo0"], group=["p0_p", "p0_n", "p90_p", "p90_n"])
    assert over == 1
    assert lines[-1] == "over the limits: 1 of 5 entries"


def test_no_group_keeps_the_old_report(tmp_path):
    coupling = pn_table.read_netlist(write_netlist(tmp_path, phases()))
    lines, _, _, over = pn_table.report(coupling, ["gm"], ["lo0"])
    assert over == 0
    assert not any(line.startswith("equal group") for line in lines)
    assert lines[-1] == "over the limits: 0 of 4 entries"


@pytest.mark.parametrize("group, message", [("p0_p,p45_p", "no net p45_p"), ("p0_p", "two nets or more")])
def test_equal_group_of_absent_or_single_net_fails(tmp_path, group, message):
    with pytest.raises(SystemExit, match=message):
        pn_table.main([str(write_netlist(tmp_path, phases())), "--equal", group])


def test_empty_lo_leaves_the_coupling_table_out(tmp_path, capsys):
    # lo0_n couples 0.4 fF more into gm_p than into gm_n, which the coupling table would flag
    path = write_netlist(tmp_path, [("gm_p", "vss", "50e-15"), ("gm_n", "vss", "50e-15"),
                                    ("lo0_p", "vss", "5e-15"), ("lo0_n", "vss", "5e-15"),
                                    ("lo0_p", "gm_p", "0.5e-15"), ("lo0_p", "gm_n", "0.5e-15"),
                                    ("lo0_n", "gm_p", "0.7e-15"), ("lo0_n", "gm_n", "0.3e-15")])
    status, out = run(path, capsys, ["--pairs", "gm,lo0", "--lo", ""])
    assert status == 0
    assert "LO net" not in out and "worst LO coupling" not in out
    assert "over the limits: 0 of 4 entries" in out
    status, out = run(path, capsys, ["--pairs", "gm,lo0"])
    assert status == 1 and "LO net" in out
