import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

FREQ = 1e9
PERIOD = 1 / FREQ


def uneven_grid(stop, points):
    index = np.arange(points + 1)
    step = stop / points
    grid = index * step + 0.3 * step * np.sin(1.7 * index)
    grid[0], grid[-1] = 0, stop
    return grid


def cosine(t, amplitude, phase_deg, freq=FREQ):
    return amplitude * np.cos(2 * np.pi * freq * t + math.radians(phase_deg))


def square(duty, periods, edge=1e-12):
    vertices = []
    for k in range(periods + 1):
        for centre, low_first in ((k * PERIOD, True), ((k + duty) * PERIOD, False)):
            levels = (-1, 1) if low_first else (1, -1)
            vertices += [(centre - edge / 2, levels[0]), (centre + edge / 2, levels[1])]
    return np.array(vertices).T


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


# reading wrdata files

NGSPICE_TEXT = (
    " time            v(bb_i_p)       i(vdd)         \n"
    " 0.00000000e+00  1.40000000e+00 -2.16840434e-03 \n"
    " 1.00000000e-12  1.40100000e+00 -2.16900000e-03 \n"
    " 3.00000000e-12  1.40200000e+00 -2.17000000e-03 \n"
)


def test_reads_names_and_columns(tmp_path):
    waves = measure.read_waveforms(write(tmp_path, NGSPICE_TEXT))
    assert list(waves) == ["time", "v(bb_i_p)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0, 1e-12, 3e-12])
    assert waves["i(vdd)"][2] == pytest.approx(-2.17e-3)


def test_reads_complex_ac_columns(tmp_path):
    text = " frequency       v(rf)           v(rf)          \n 1.0e+06  0.5  -0.25 \n 1.0e+07  0.4  -0.30 \n"
    waves = measure.read_waveforms(write(tmp_path, text))
    assert waves["v(rf)"] == pytest.approx([0.5 - 0.25j, 0.4 - 0.3j])


def test_reads_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (
        "wrdata reader check\n"
        "vs bb_i_p 0 sin(0 0.1 100meg)\nrl bb_i_p 0 1k\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "tran 0.1n 20n\nwrdata wave.dat v(bb_i_p) i(vs)\n.endc\n.end\n"
    )
    (tmp_path / "check.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path, capture_output=True, check=True)
    waves = measure.read_waveforms(tmp_path / "wave.dat")
    assert list(waves) == ["time", "v(bb_i_p)", "i(vs)"]
    assert waves["time"][-1] == pytest.approx(20e-9)
    assert np.max(waves["i(vs)"]) == pytest.approx(1e-4, rel=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="nothing.dat"):
        measure.read_waveforms(tmp_path / "nothing.dat")


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        measure.read_waveforms(write(tmp_path, "\n"))


def test_missing_header(tmp_path):
    with pytest.raises(ValueError, match=r"wave\.dat:1: no header"):
        measure.read_waveforms(write(tmp_path, " 0.0  1.4\n 1e-12  1.5\n"))


@pytest.mark.parametrize("old, new, message", [
    ("1.40100000e+00", "1.401OO000e+00", r"wave\.dat:3: not a number"),
    ("-2.16900000e-03", "", r"wave\.dat:3: expected 3 fields, found 2"),
    ("1.40200000e+00", "nan", r"wave\.dat:4: non-finite"),
    ("3.00000000e-12", "0.50000000e-12", r"wave\.dat:4: time does not increase"),
    ("3.00000000e-12", "1.00000000e-12", r"wave\.dat:4: time does not increase"),
], ids=["garbled", "ragged", "nan", "decreasing_time", "repeated_time"])
def test_bad_record(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        measure.read_waveforms(write(tmp_path, NGSPICE_TEXT.replace(old, new)))


def test_missing_vector_names_the_others():
    with pytest.raises(ValueError, match=r"v\(bb_q_p\).*time, v\(bb_i_p\)"):
        measure.series({"time": [0.0], "v(bb_i_p)": [1.0]}, "v(bb_q_p)")


# windows

def test_whole_periods_span():
    t = np.linspace(0, 10 * PERIOD, 101)
    assert measure.whole_periods(t, 2 * PERIOD, PERIOD, 5) == pytest.approx((2 * PERIOD, 7 * PERIOD))


def test_window_past_record():
    t = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(ValueError, match="outside the record"):
        measure.whole_periods(t, 6 * PERIOD, PERIOD, 5)


def test_window_before_record():
    t = np.linspace(PERIOD, 10 * PERIOD, 91)
    with pytest.raises(ValueError, match="outside the record"):
        measure.mean(t, np.ones_like(t), 0, 3 * PERIOD)


# known answers

def test_mean_interpolates_window_ends():
    t = np.array([0.0, 0.25, 0.6, 0.65, 1.0])
    assert measure.mean(t, 3 * t, 0.1, 0.9) == pytest.approx(1.5, rel=1e-12)


def test_mean_of_offset_cosine_on_uneven_grid():
    t = uneven_grid(10 * PERIOD, 2000)
    y = 1.4 + cosine(t, 0.2, 30)
    assert measure.mean(t, y, 2.3 * PERIOD, 8.3 * PERIOD) == pytest.approx(1.4, abs=1e-5)


def test_cosine_amplitude_and_phase():
    t = uneven_grid(10 * PERIOD, 2000)
    value = measure.phasor(t, cosine(t, 0.3, 40), FREQ, 1.1 * PERIOD, 9.1 * PERIOD)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40, abs=0.05)


def test_sine_phase():
    t = uneven_grid(10 * PERIOD, 2000)
    y = 0.3 * np.sin(2 * np.pi * FREQ * t)
    value = measure.phasor(t, y, FREQ, 0, 8 * PERIOD)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-90, abs=0.05)


def test_phasor_rejects_partial_period():
    t = uneven_grid(10 * PERIOD, 2000)
    with pytest.raises(ValueError, match="periods"):
        measure.phasor(t, cosine(t, 0.3, 0), FREQ, 0, 7.5 * PERIOD)


def test_rising_and_falling_crossings():
    t = uneven_grid(3 * PERIOD, 3000)
    y = np.sin(2 * np.pi * FREQ * (t - 0.25 * PERIOD))
    rising = measure.crossings(t, y, rising=True)
    falling = measure.crossings(t, y, rising=False)
    assert rising == pytest.approx(np.array([0.25, 1.25, 2.25]) * PERIOD, abs=1e-15)
    assert falling == pytest.approx(np.array([0.75, 1.75, 2.75]) * PERIOD, abs=1e-15)


def test_crossing_level():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(t, np.array([0.0, 1.0, 0.0]), level=0.25) == pytest.approx([0.25])


@pytest.mark.parametrize("duty, expected", [(0.6, 0.1), (0.4, -0.1)])
def test_square_duty_error(duty, expected):
    t, y = square(duty, 12)
    assert measure.duty_error(t, y, 1.3 * PERIOD, PERIOD, 10) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("shift_deg, expected", [(-45, 45), (45, -45)])
def test_phase_lag(shift_deg, expected):
    t = uneven_grid(10 * PERIOD, 2000)
    lag = measure.phase_lag_deg(t, cosine(t, 0.3, 10), cosine(t, 0.1, 10 + shift_deg), FREQ, 0, 8 * PERIOD)
    assert lag == pytest.approx(expected, abs=0.05)


def test_phase_lag_wraps_to_half_turn():
    t = uneven_grid(10 * PERIOD, 2000)
    lag = measure.phase_lag_deg(t, cosine(t, 0.3, 0), cosine(t, 0.3, 200), FREQ, 0, 8 * PERIOD)
    assert lag == pytest.approx(160, abs=0.05)


def test_phase_lag_of_inverse_is_plus_half_turn():
    t = uneven_grid(10 * PERIOD, 2000)
    y = cosine(t, 0.3, 20)
    assert measure.phase_lag_deg(t, y, -y, FREQ, 0, 8 * PERIOD) == pytest.approx(180, abs=1e-9)


def test_db():
    assert measure.db(10) == pytest.approx(20)


@pytest.mark.parametrize("ratio", [0, -1, math.nan, math.inf])
def test_db_rejects(ratio):
    with pytest.raises(ValueError):
        measure.db(ratio)


def test_lo_rejection():
    assert measure.lo_rejection_db(0.1, 1.4, 1.403, 1.396) == pytest.approx(20 * math.log10(20), abs=1e-9)


# trim fit

def trim_line(c_zero):
    slope = (1 - 0.5j) * 1e-3
    intercept = slope * (0.2j - c_zero)
    codes = [4, 8, 12]
    return codes, [intercept + slope * code for code in codes], intercept, slope


@pytest.mark.parametrize("c_zero, chosen", [(6.7, 7), (5.2, 5), (17.2, 15), (-2.4, 0)])
def test_trim_fit(c_zero, chosen):
    codes, vectors, intercept, slope = trim_line(c_zero)
    result = measure.trim_fit(codes, vectors)
    assert result[0] == pytest.approx(intercept, rel=1e-9)
    assert result[1] == pytest.approx(slope, rel=1e-9)
    assert result[2] == pytest.approx(c_zero, abs=1e-9)
    assert result[3] == chosen


def test_trim_fit_needs_three_codes():
    codes, vectors, _, _ = trim_line(6.7)
    with pytest.raises(ValueError, match="at least 3"):
        measure.trim_fit(codes[:2], vectors[:2])


def test_trim_fit_rejects_flat_line():
    with pytest.raises(ValueError):
        measure.trim_fit([4, 8, 12], [1e-3 + 1e-3j] * 3)


def test_trim_fit_rejects_nan():
    with pytest.raises(ValueError, match="non-finite"):
        measure.trim_fit([4, 8, 12], [1e-3, complex(math.nan, 0), 2e-3])


# figures

@pytest.mark.parametrize("values", [{"tt": 31.0, "ss_cold": 27.5}, {"ss_cold": 27.5, "tt": 31.0}])
@pytest.mark.parametrize("lowest, expected", [(True, ("ss_cold", 27.5)), (False, ("tt", 31.0))])
def test_worst(values, lowest, expected):
    assert measure.worst(values, lowest=lowest) == expected


def test_worst_rejects_empty():
    with pytest.raises(ValueError):
        measure.worst({})


def test_worst_rejects_nan():
    with pytest.raises(ValueError, match="ff_hot"):
        measure.worst({"tt": 31.0, "ff_hot": math.nan})


def test_print_figure(capsys):
    measure.print_figure("lo_rejection_db", 35.123456789)
    assert capsys.readouterr().out == "lo_rejection_db = 35.1235\n"


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_print_figure_rejects_non_finite(value, capsys):
    with pytest.raises(ValueError):
        measure.print_figure("lo_rejection_db", value)
    assert capsys.readouterr().out == ""


def test_reads_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("flo = 7.450000e+08\nvdsat_gm_i_1 = 1.311077e-01\n")
    assert measure.read_values(path) == {"flo": 745e6, "vdsat_gm_i_1": 0.1311077}


@pytest.mark.parametrize("text", ["", "flo 745e6\n", "flo = fast\n", "flo = nan\n", " = 3\n"])
def test_printed_values_reject(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_values(path)


def test_printed_values_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_values(tmp_path / "absent.txt")
