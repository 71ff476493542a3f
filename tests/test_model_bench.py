import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402
import model_bench  # noqa: E402

STEP = 10e-12
RF_POLE = 2.1e9
IF_POLE = 100e6
GAIN = 2.9
OUTPUT_OHM = 1900.0
LEVEL = 1.45


def write_table(path, names, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="% .12e", header=" ".join(f"{name:<18}" for name in names), comments=" ")
    return path


def record_time():
    return STEP * np.arange(round((model_bench.SETTLE + model_bench.LENGTH) / STEP) + 1)


def response(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def transistor_gain(rf, intermediate, scale=1.0):
    return scale * GAIN * response(rf, RF_POLE) * response(intermediate, IF_POLE)


def square(time, frequency, lag, duty):
    # trapezoidal edges a few samples long, high for half a period plus the duty error
    turns = frequency * time - lag
    ramp = 1 - 4 * np.abs(turns - np.round(turns))
    return np.clip(3 * (ramp + 2 * duty), -1, 1)


def write_tones(path, tones, outputs, buffers=None):
    """tones: (frequency, amplitude) across the termination; outputs: per channel, (frequency,
    amplitude) lines of the differential baseband; buffers: duty error per buffer, at the comparison's LO."""
    time = record_time()
    source = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in tones)
    names, columns = ["time", "v(rf_p)", "v(rf_n)"], [time, 0.5 * source, -0.5 * source]
    for channel in ("i", "q"):
        output = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in outputs[channel])
        # an lo leak at twice the lo, which the windows of whole periods reject
        output = output + 2e-3 * np.cos(2 * np.pi * 2 * model_bench.TWO_TONE_LO * time)
        names += [f"v(bb_{channel}_p)", f"v(bb_{channel}_n)"]
        columns += [LEVEL + output / 2, LEVEL - output / 2]
    for index, (buffer, duty) in enumerate((buffers or {}).items()):
        wave = square(time, model_bench.COMPARISON[1], index / 8, duty)
        names += [f"v(xdut.{buffer}_p)", f"v(xdut.{buffer}_n)"]
        columns += [0.9 + 0.3 * wave, 0.9 - 0.3 * wave]
    return write_table(path, names, columns)


def write_impedance(path, poles):
    frequency = 1e6 * 10 ** (np.arange(0, 66) / 20)
    columns = [frequency] + [OUTPUT_OHM / np.sqrt(1 + (frequency / pole) ** 2) for pole in poles.values()]
    return write_table(path, ["frequency"] + [f"z_{channel}" for channel in poles], columns)


def two_tone_lines(iip3_dbm, gain, tone_dbm=model_bench.TWO_TONE_DBM):
    # a fundamental of gain a and a product that puts the read intercept at iip3_dbm
    first, second = model_bench.TWO_TONE
    lo = model_bench.TWO_TONE_LO
    tone = model_bench.amplitude(tone_dbm)
    fundamental = gain * tone
    product = fundamental * 10 ** (-(iip3_dbm - tone_dbm) / 10)
    return [(abs(first - 2 * lo), fundamental), (abs(2 * first - second - 2 * lo), product),
            (abs(2 * second - first - 2 * lo), 0.8 * product)]


DUTIES = {"lo0": 0.004, "lo45": -0.003, "lo90": 0.002, "lo135": -0.001}


def bench_folder(folder, iip3=None, scales=None, output_poles=None, compression=0.8):
    """Every record of the bench, from a macro with one rf pole, one output pole, gains of GAIN
    scaled per channel and intercepts per channel in dBm."""
    iip3 = iip3 or {"i": -4.0, "q": -5.0}
    scales = scales or {"i": 1.0, "q": 1.05}
    write_impedance(folder / "output_impedance.txt", output_poles or {"i": IF_POLE, "q": 1.2 * IF_POLE})
    tone = model_bench.amplitude(model_bench.SINGLE_DBM)
    points = {f"gain_{label}.txt": point for label, point in model_bench.GAIN_POINTS.items()}
    points["gain_2g.txt"] = model_bench.COMPARISON
    for name, (rf, lo) in points.items():
        intermediate = abs(rf - 2 * lo)
        outputs = {channel: [(intermediate, tone * transistor_gain(rf, intermediate, scale))]
                   for channel, scale in scales.items()}
        write_tones(folder / name, [(rf, tone)], outputs, DUTIES if name == "gain_2g.txt" else None)
    # the two-tone gain is compressed, so that a comparison made on it would show
    first = model_bench.TWO_TONE[0]
    wanted = abs(first - 2 * model_bench.TWO_TONE_LO)
    outputs = {channel: two_tone_lines(iip3[channel], compression * transistor_gain(first, wanted, scales[channel]))
               for channel in scales}
    two_tone = model_bench.amplitude(model_bench.TWO_TONE_DBM)
    write_tones(folder / "two_tone.txt", [(first, two_tone), (model_bench.TWO_TONE[1], two_tone)], outputs)
    return folder


# single-tone gains and the rf pole

@pytest.mark.parametrize("scales", [{"i": 1.0, "q": 1.3}, {"i": 1.3, "q": 1.0}])
def test_single_tone_takes_the_worse_channel(tmp_path, scales):
    bench_folder(tmp_path, scales=scales)
    rf, lo = model_bench.COMPARISON
    assert model_bench.single_tone(tmp_path / "gain_2g.txt", rf, lo) == pytest.approx(
        transistor_gain(rf, model_bench.GAIN_IF), rel=1e-4)
    gains = model_bench.rf_response(tmp_path)
    for label, (rf, lo) in model_bench.GAIN_POINTS.items():
        assert gains[rf] == pytest.approx(transistor_gain(rf, model_bench.GAIN_IF), rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_pole_known_answer(order):
    points = [1.0e9, 1.5e9][::order]
    gains = {frequency: 3.0 * response(frequency, 2.2e9) for frequency in points}
    low_frequency, pole = model_bench.fit_pole(gains)
    assert low_frequency == pytest.approx(3.0, rel=1e-9)
    assert pole == pytest.approx(2.2e9, rel=1e-9)


def test_fit_pole_flat():
    assert model_bench.fit_pole({1.0e9: 2.0, 1.5e9: 2.0}) == (2.0, math.inf)


def test_fit_pole_too_steep():
    with pytest.raises(SystemExit, match="faster than one pole"):
        model_bench.fit_pole({1.0e9: 2.0, 1.5e9: 0.5})


# the output pole

@pytest.mark.parametrize("poles", [{"i": 90e6, "q": 130e6}, {"i": 130e6, "q": 90e6}])
def test_output_pole_takes_the_lower(tmp_path, poles):
    write_impedance(tmp_path / "output_impedance.txt", poles)
    # seen: 0.3% high, the straight line between points 20 a decade apart
    assert model_bench.output_pole(tmp_path) == pytest.approx(90e6, rel=0.01)


def test_output_pole_at_the_second_point(tmp_path):
    # a fall past 3 dB at the sweep's second point, read on the line between the first two
    frequency = np.array([1e6, 2e6, 3e6])
    write_table(tmp_path / "output_impedance.txt", ["frequency", "z_i", "z_q"],
                [frequency, np.array([1900.0, 1000.0, 900.0]), np.array([1900.0, 1800.0, 1000.0])])
    target = 1900 / math.sqrt(2)
    assert model_bench.output_pole(tmp_path) == pytest.approx(1e6 + 1e6 * (1900 - target) / 900, rel=1e-9)


def test_output_pole_beyond_the_sweep(tmp_path):
    write_impedance(tmp_path / "output_impedance.txt", {"i": 1e11, "q": 90e6})
    with pytest.raises(SystemExit, match="does not fall by 3 dB"):
        model_bench.output_pole(tmp_path)


def test_output_pole_missing_record(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model_bench.output_pole(tmp_path)


# the two-tone reading

@pytest.mark.parametrize("iip3", [{"i": -4.0, "q": -6.5}, {"i": -6.5, "q": -4.0}])
def test_two_tone_known_answer(tmp_path, iip3):
    bench_folder(tmp_path, iip3=iip3)
    figures = model_bench.two_tone(tmp_path)
    first = model_bench.TWO_TONE[0]
    wanted = abs(first - 2 * model_bench.TWO_TONE_LO)
    for channel, (gain, intercept) in figures.items():
        scale = {"i": 1.0, "q": 1.05}[channel]
        assert gain == pytest.approx(0.8 * transistor_gain(first, wanted, scale), rel=1e-4)
        assert intercept == pytest.approx(iip3[channel], abs=1e-3)


def test_two_tone_garbled_record(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / "two_tone.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        model_bench.two_tone(tmp_path)


def test_two_tone_short_record(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / "two_tone.txt"
    # the record stops two thirds of the way into the window
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    with pytest.raises(ValueError, match="outside the record"):
        model_bench.two_tone(tmp_path)


# the small-signal referral

def model_read_dbm(vip3, tone_dbm, rf_pole, if_pole):
    """The model's cubic on two tones, sampled and read as on the transistors."""
    first, second = model_bench.TWO_TONE
    lo = model_bench.TWO_TONE_LO
    tone = model_bench.amplitude(tone_dbm)
    time = np.arange(200000) * 1e-12
    gains = [1 / complex(1, frequency / rf_pole) for frequency in (first, second)]
    v = sum(tone * abs(h) * np.cos(2 * np.pi * f * time + np.angle(h)) for h, f in zip(gains, (first, second)))
    y = v - (4 / 3) * v ** 3 / vip3 ** 2

    def line(frequency):
        return abs(2 * np.mean(y * np.exp(-2j * np.pi * frequency * time)))
    fundamental = line(first) * response(abs(first - 2 * lo), if_pole)
    product = line(2 * first - second) * response(abs(2 * first - second - 2 * lo), if_pole)
    return tone_dbm + 10 * math.log10(fundamental / product)


def test_referral_without_poles():
    # A^2 = vip3^2 - 3 a^2 for the bare cubic
    read, tone = -11.0, -20.0
    vip3 = model_bench.small_signal_vip3(read, tone, 1e15, 1e15)
    assert vip3 ** 2 == pytest.approx(model_bench.amplitude(read) ** 2 + 3 * model_bench.amplitude(tone) ** 2, rel=1e-9)


@pytest.mark.parametrize("vip3, rf_pole, if_pole", [(0.12, 2.1e9, 100e6), (0.25, 1.5e9, 40e6), (0.08, 3e9, 1e12)])
def test_referral_inverts_the_cubic(vip3, rf_pole, if_pole):
    read = model_read_dbm(vip3, model_bench.TWO_TONE_DBM, rf_pole, if_pole)
    assert model_bench.small_signal_vip3(read, model_bench.TWO_TONE_DBM, rf_pole, if_pole) == pytest.approx(vip3, rel=1e-5)
    # the read intercept itself, through the rf pole alone, would sit well below
    naive = model_bench.amplitude(read) * response(sum(model_bench.TWO_TONE) / 2, rf_pole)
    assert naive < 0.97 * vip3


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    model.build(folder)
    return folder


@pytest.mark.parametrize("read_dbm", [-11.0, -3.5])
def test_model_reads_the_transistors_intercept(build, tmp_path, read_dbm):
    vip3 = model_bench.small_signal_vip3(read_dbm, model_bench.TWO_TONE_DBM, RF_POLE, IF_POLE)
    terms = {"gain_db": 9.0, "rf_pole_hz": RF_POLE, "if_pole_hz": IF_POLE, "vip3_v": vip3}
    terms |= {f"duty_{buffer}_1g": duty for buffer, duty in DUTIES.items()}
    path = model.write_terms(tmp_path / "terms.txt", terms)
    figures = model.run_model(build, path, "two_tone", pin_dbm=model_bench.TWO_TONE_DBM)
    # seen: within 0.002 dB
    assert figures["iip3_dbm"] == pytest.approx(read_dbm, abs=0.02)


# the whole bench on synthetic records

def run_bench(folder, monkeypatch, capsys, records=bench_folder, **options):
    monkeypatch.setattr(measure, "run_ngspice", lambda deck: records(folder, **options))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.sp"))
    monkeypatch.setattr(sys, "argv", ["model_bench.py", str(folder)])
    try:
        model_bench.main()
    finally:
        printed = capsys.readouterr().out
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in printed.splitlines())}


@pytest.mark.parametrize("iip3, scales", [({"i": -4.0, "q": -6.5}, {"i": 1.0, "q": 1.1}),
                                          ({"i": -6.5, "q": -4.0}, {"i": 1.1, "q": 1.0})])
def test_bench_known_answer(tmp_path, monkeypatch, capsys, iip3, scales):
    printed = run_bench(tmp_path, monkeypatch, capsys, iip3=iip3, scales=scales)
    expected_gain = 20 * math.log10(transistor_gain(model_bench.COMPARISON[0], model_bench.GAIN_IF))
    assert printed["transistor_gain_2g_db"] == pytest.approx(expected_gain, abs=1e-3)
    assert printed["transistor_iip3_dbm"] == pytest.approx(-6.5, abs=1e-3)
    assert printed["rf_pole_ghz"] == pytest.approx(RF_POLE / 1e9, rel=1e-3)
    assert printed["if_pole_mhz"] == pytest.approx(IF_POLE / 1e6, rel=0.01)
    assert printed["gain_lf_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    # the model, fitted below 2 GHz, meets the single tone there; the compressed two-tone gain
    # lies 1.9 dB lower and plays no part
    assert printed["gain_error_db"] < 0.05
    assert printed["iip3_dbm"] == pytest.approx(-6.5, abs=0.02)
    terms = model.read_terms(tmp_path / "model_terms.txt")
    for buffer, duty in DUTIES.items():
        assert terms[f"duty_{buffer}_1g"] == pytest.approx(duty, abs=1e-6)


def test_bench_output_pole_moves_the_gain(tmp_path, monkeypatch, capsys):
    # a wrong output pole leaves the fit's low-if gain off and the comparison with it
    printed = run_bench(tmp_path, monkeypatch, capsys, output_poles={"i": 2 * IF_POLE, "q": 2 * IF_POLE})
    assert printed["gain_lf_db"] < 20 * math.log10(GAIN) - 0.015
    assert printed["if_pole_mhz"] == pytest.approx(2 * IF_POLE / 1e6, rel=0.01)


@pytest.mark.parametrize("name", ["output_impedance.txt", "gain_1g.txt", "gain_1g5.txt", "gain_2g.txt", "two_tone.txt"])
def test_bench_missing_record(tmp_path, monkeypatch, capsys, name):
    def records(folder):
        bench_folder(folder)
        (folder / name).unlink()
    with pytest.raises(ValueError, match=name.replace(".", r"\.")):
        run_bench(tmp_path, monkeypatch, capsys, records=records)
    assert not (tmp_path / "model_terms.txt").exists()


def test_bench_record_without_buffers(tmp_path, monkeypatch, capsys):
    def records(folder):
        bench_folder(folder)
        rf, lo = model_bench.COMPARISON
        write_tones(folder / "gain_2g.txt", [(rf, 0.01)], {"i": [(20e6, 0.01)], "q": [(20e6, 0.01)]})
    with pytest.raises(ValueError, match=r"no vector 'v\(xdut\.lo0_p\)'"):
        run_bench(tmp_path, monkeypatch, capsys, records=records)


def test_bench_fails_when_the_model_misses_the_intercept(tmp_path, monkeypatch, capsys):
    # an intercept read from the transistors that the referral does not carry to the model
    monkeypatch.setattr(model_bench, "small_signal_vip3", lambda read, *rest: model_bench.amplitude(read))
    with pytest.raises(SystemExit, match="not referred right"):
        run_bench(tmp_path, monkeypatch, capsys)


def transients(deck):
    # the tone settings in force at each transient, and the record it writes
    settings, found = {}, []
    for line in deck.read_text().splitlines():
        if line.startswith("alterparam "):
            name, _, value = line.removeprefix("alterparam ").partition("=")
            settings[name] = float(value)
        elif line.startswith("wrdata ") and not line.startswith("wrdata output_impedance"):
            found.append((line.split()[1], dict(settings)))
    return found


def test_deck_tones(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    runs = dict(transients(model_bench.deck(tmp_path)))
    single, two = model_bench.amplitude(-30), model_bench.amplitude(-20)
    assert list(runs) == ["gain_1g.txt", "gain_1g5.txt", "gain_2g.txt", "two_tone.txt"]
    for name, (rf, lo) in [("gain_1g.txt", (1.0e9, 490e6)), ("gain_1g5.txt", (1.5e9, 740e6)),
                           ("gain_2g.txt", (2.0e9, 990e6))]:
        assert runs[name]["flo"] == pytest.approx(lo) and runs[name]["frf1"] == pytest.approx(rf)
        assert runs[name]["arf1"] == pytest.approx(single, rel=1e-6) and runs[name]["arf2"] == 0
    tones = runs["two_tone.txt"]
    assert (tones["frf1"], tones["frf2"], tones["flo"]) == pytest.approx((2.000e9, 2.010e9, 990e6))
    assert tones["arf1"] == pytest.approx(two, rel=1e-6) and tones["arf2"] == pytest.approx(two, rel=1e-6)
    # the buffers are saved where the duty errors are read
    assert "v(xdut.lo135_n)" in next(line for line in (tmp_path / "model_terms.sp").read_text().splitlines()
                                     if line.startswith("wrdata gain_2g.txt"))
