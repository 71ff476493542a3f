import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossing_table  # noqa: E402


def test_summary_lines_of_the_bench_only(tmp_path):
    log = tmp_path / "top.tt_low_rc.log"
    log.write_text("cmfb tt_low_rc: phase_margin_deg=70\n"
                   "top tt_low_rc: gain_db=9.1, out_cm_low_v=1.41, stack_margin_mv=120\n"
                   "Not a sign-off. Schematic of lo_network\n")
    runs = crossing_table.read_log(log, "top")
    assert runs == {"tt_low_rc": {"gain_db": "9.1", "out_cm_low_v": "1.41", "stack_margin_mv": "120"}}


def test_table_says_what_is_missing(tmp_path):
    (tmp_path / "top.tt_low_rc.log").write_text("top tt_low_rc: gain_db=9.1\n")
    (tmp_path / "top.tt_high_rc.log").write_text("ngspice failed\n")
    text = "\n".join(crossing_table.table("top", ["tt_low_rc", "tt_high_rc", "ss_cold_low_rc"], tmp_path))
    assert "     - 9.1" in text
    assert "not printed" in text
    assert "no figures, see the log" in text
    assert "   * - ss_cold_low_rc\n     - not run" in text


def test_samples_give_their_range(tmp_path):
    log = tmp_path / "trim.ss_hot_low_vdd.log"
    log.write_text("trim ss_hot_low_vdd mismatch: code_i=8..9(sigma 0.7), lor_1g_db=37.2..40.1(sigma 2.05)\n")
    runs = crossing_table.read_log(log, "trim")
    assert runs == {"ss_hot_low_vdd, lowest..highest over samples": {"code_i": "8..9", "lor_1g_db": "37.2..40.1"}}
