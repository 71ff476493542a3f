import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

R_DIFF = 100.0
PHASES = {"lo0": 0.0, "lo45": 0.125, "lo90": 0.25, "lo135": 0.375}
LOWER = {"i": "lo0", "q": "lo45"}
UPPER = {"i": "lo90", "q": "lo135"}
MID = 8

# the LO rejection runs at 64 steps a period, a quarter of the bench's run time: seen within
# 0.064 dB of the exact square-wave product, against 0.037 dB at the bench's 256
LOR_STEPS = 64


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    model.build(folder)
    return folder


def ideal_terms(**changes):
    """Ideal square waves, no cubic term, both poles far away; changes by name."""
    terms = {"gain_db": 10.0, "rf_pole_hz": 1e15, "if_pole_hz": 1e12, "vip3_v": 1e6}
    for lo in model.LO_NAMES:
        terms |= {f"duty_{buffer}_{lo}": 0.0 for buffer in PHASES}
        terms |= {f"weight_{channel}_b{bit}_{lo}": 0.0 for channel in model.CHANNELS for bit in range(4)}
    terms |= changes
    return terms


def run(build, tmp_path, terms, run, **options):
    path = model.write_terms(tmp_path / "terms.txt", terms)
    return model.run_model(build, path, run, **options)


def vip3_for(iip3_dbm):
    # available power into the differential termination: V_peak = sqrt(2 R P)
    return math.sqrt(2 * R_DIFF * 1e-3 * 10 ** (iip3_dbm / 10))


def duty_lower(terms, channel, lo, code):
    """d_lower(code) = d_lower_mid + sum_b (bit_b(code) - bit_b(8)) w_b"""
    duty = terms[f"duty_{LOWER[channel]}_{lo}"]
    for bit in range(4):
        duty += (((code >> bit) & 1) - ((MID >> bit) & 1)) * terms[f"weight_{channel}_b{bit}_{lo}"]
    return duty


def square_product_lines(d_lower, d_upper, phi_lower, phi_upper):
    """Exact amplitudes at f_lo and 2 f_lo of sq(x - phi_lower; d_lower) sq(x - phi_upper; d_upper),
    integrated piece by piece between the edges."""
    edges = sorted({0.0, 1.0, phi_lower % 1, (phi_lower + 0.5 + d_lower) % 1,
                    phi_upper % 1, (phi_upper + 0.5 + d_upper) % 1})

    def sq(x, d, phi):
        return 1.0 if (x - phi) % 1 < 0.5 + d else -1.0

    lines = []
    for harmonic in (1, 2):
        coefficient = 0j
        for start, stop in zip(edges, edges[1:]):
            middle = (start + stop) / 2
            level = sq(middle, d_lower, phi_lower) * sq(middle, d_upper, phi_upper)
            turn = -2j * math.pi * harmonic
            coefficient += level * (cmath.exp(turn * stop) - cmath.exp(turn * start)) / turn
        lines.append(2 * abs(coefficient))
    return lines


def lor_exact_db(d_lower, d_upper, channel):
    at_lo, at_twice = square_product_lines(d_lower, d_upper, PHASES[LOWER[channel]], PHASES[UPPER[channel]])
    return 20 * math.log10(at_twice / at_lo)


def lor_closed_db(d_lower, d_upper):
    # (8/pi^2) / ((8/pi) sqrt(dl^2 + du^2))
    return 20 * math.log10(1 / (math.pi * math.hypot(d_lower, d_upper)))


@pytest.mark.parametrize("run_name, figure", [("two_tone", "two_tone_gain_db"), ("gain", "gain_2g_db")])
def test_gain_at_low_if(build, tmp_path, run_name, figure):
    figures = run(build, tmp_path, ideal_terms(gain_db=12.5), run_name)
    # seen: 12.4983 dB, 0.0017 dB low from the step
    assert figures[figure] == pytest.approx(12.5, abs=0.05)


def test_gain_through_both_poles(build, tmp_path):
    # one tone at 2 GHz to an IF of 20 MHz: 3 GHz and 40 MHz poles take 1.58 dB and 0.97 dB
    terms = ideal_terms(gain_db=10.0, rf_pole_hz=3e9, if_pole_hz=40e6)
    figures = run(build, tmp_path, terms, "gain")
    expected = 10.0 - 10 * math.log10(1 + (2e9 / 3e9) ** 2) - 10 * math.log10(1 + (20e6 / 40e6) ** 2)
    # seen: 0.002 dB low
    assert figures["gain_2g_db"] == pytest.approx(expected, abs=0.03)


def test_gain_takes_the_worse_channel(build, tmp_path):
    # a duty error of 0.08 on one lower level lowers its channel's line at 2 f_lo
    ideal = square_product_lines(0.0, 0.0, 0.0, 0.25)[1]
    for channel, other in (("i", "q"), ("q", "i")):
        lower = square_product_lines(0.08, 0.0, PHASES[LOWER[channel]], PHASES[UPPER[channel]])[1]
        loss = 20 * math.log10(lower / ideal)
        assert loss < -0.3
        terms = ideal_terms(**{f"duty_{LOWER[channel]}_1g": 0.08, f"duty_{LOWER[other]}_1g": 0.0})
        figures = run(build, tmp_path, terms, "gain")
        assert figures["gain_2g_db"] == pytest.approx(10.0 + loss, abs=0.03)


@pytest.mark.parametrize("iip3_dbm", [0.0, -8.0])
def test_iip3_known_answer(build, tmp_path, iip3_dbm):
    figures = run(build, tmp_path, ideal_terms(vip3_v=vip3_for(iip3_dbm)), "two_tone")
    # a factor 2 in vip3 moves the answer 6 dB, in its square 3 dB; seen: 0.013 dB low at 0 dBm
    # and 0.083 dB low at -8 dBm, the fundamental's own compression
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.3)


def trim_terms(sign):
    """I: lower duty +0.002 at code 8; Q: -0.0015; weights per bit of one sign, not binary, so
    that the nearest zero is the arithmetic's and not a symmetry's; the upper levels a little off
    zero so that every code's leak is finite."""
    weights = (0.00031, 0.00064, 0.00119, 0.00262)
    terms = ideal_terms()
    for lo in model.LO_NAMES:
        terms |= {f"duty_lo0_{lo}": 0.002, f"duty_lo45_{lo}": -0.0015,
                  f"duty_lo90_{lo}": 0.0006, f"duty_lo135_{lo}": -0.0004}
        for bit, weight in enumerate(weights):
            terms[f"weight_i_b{bit}_{lo}"] = sign * weight
            terms[f"weight_q_b{bit}_{lo}"] = sign * weight
    return terms


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_weight_sign(build, tmp_path, sign):
    terms = trim_terms(sign)
    figures = run(build, tmp_path, terms, "lor", steps=LOR_STEPS)
    # a positive duty error wants the code down under a positive weight and up under a negative one
    assert (figures["opt_i"] < MID) if sign > 0 else (figures["opt_i"] > MID)
    assert (figures["opt_q"] > MID) if sign > 0 else (figures["opt_q"] < MID)
    for channel in model.CHANNELS:
        # the same terms at both LO frequencies: the optimum is the code nearest zero duty error
        nearest = min(model.CODES, key=lambda code: abs(duty_lower(terms, channel, "500m", code)))
        assert figures[f"opt_{channel}"] == nearest


def closed_form_terms():
    """Unlike terms at the two LO frequencies, so that the optimum rests on the lower of the two."""
    terms = ideal_terms()
    settings = {
        "500m": {"lo0": 0.0021, "lo45": -0.0017, "lo90": 0.0009, "lo135": 0.0007, "i": 0.00045, "q": -0.0003},
        "1g": {"lo0": 0.0026, "lo45": -0.0011, "lo90": -0.0012, "lo135": 0.0011, "i": 0.0005, "q": -0.00035},
    }
    for lo, setting in settings.items():
        terms |= {f"duty_{buffer}_{lo}": setting[buffer] for buffer in PHASES}
        for bit in range(4):
            for channel in model.CHANNELS:
                terms[f"weight_{channel}_b{bit}_{lo}"] = setting[channel] * 2**bit
    return terms


def test_lor_against_closed_form(build, tmp_path):
    terms = closed_form_terms()
    figures = run(build, tmp_path, terms, "lor", steps=LOR_STEPS)
    worst_closed = worst_exact = 0.0
    for channel in model.CHANNELS:
        worst = {}
        for code in model.CODES:
            for lo in model.LO_NAMES:
                d_lower = duty_lower(terms, channel, lo, code)
                d_upper = terms[f"duty_{UPPER[channel]}_{lo}"]
                printed = figures[f"lor_{lo}_{channel}_{code}_db"]
                exact = lor_exact_db(d_lower, d_upper, channel)
                worst_closed = max(worst_closed, abs(printed - lor_closed_db(d_lower, d_upper)))
                worst_exact = max(worst_exact, abs(printed - exact))
                worst[code] = min(worst.get(code, math.inf), exact)
        ranked = sorted(model.CODES, key=worst.get, reverse=True)
        # the optimum must stand clear of the model's own error for the comparison to mean anything
        assert worst[ranked[0]] - worst[ranked[1]] > 0.2
        assert figures[f"opt_{channel}"] == ranked[0]
    # seen: 0.028 dB from the closed form, which itself stands up to 0.043 dB from the exact
    # product, and 0.063 dB from the exact product, the stepped switching's aliases
    assert worst_closed < 0.5
    assert worst_exact < 0.1


def test_terms_round_trip(tmp_path):
    terms = closed_form_terms()
    assert model.read_terms(model.write_terms(tmp_path / "terms.txt", terms)) == terms


def test_missing_terms_file(build, tmp_path):
    with pytest.raises(SystemExit, match="cannot be opened"):
        model.run_model(build, tmp_path / "absent.txt", "two_tone")


@pytest.mark.parametrize("name, runs", [
    ("weight_q_b2_1g", ["lor", "all"]),
    ("duty_lo45_500m", ["lor"]),
    ("vip3_v", ["two_tone", "gain", "lor"]),
    ("duty_lo90_1g", ["two_tone", "gain"]),
    ("if_pole_hz", ["gain"]),
])
def test_missing_term(build, tmp_path, name, runs):
    terms = ideal_terms()
    del terms[name]
    for run_name in runs:
        with pytest.raises(SystemExit, match=f"lacks the term {name}"):
            run(build, tmp_path, terms, run_name)


def test_untrimmed_runs_need_no_weights(build, tmp_path):
    # the two-tone and gain runs hold code 8, where the weights multiply zero
    terms = {name: value for name, value in ideal_terms().items()
             if not name.startswith("weight_") and not name.endswith("_500m")}
    assert run(build, tmp_path, terms, "two_tone")["two_tone_gain_db"] == pytest.approx(10.0, abs=0.05)
    assert run(build, tmp_path, terms, "gain")["gain_2g_db"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("line, message", [
    ("gain_db 10", "is not \"name = value\""),
    ("gain_db = ten", "not a number"),
    ("gain_db = 10 dB", "not a number"),
    ("= 10", "is not \"name = value\""),
    ("gain_dB = 10", "unknown term gain_dB"),
])
def test_garbled_line(build, tmp_path, line, message):
    path = model.write_terms(tmp_path / "terms.txt", ideal_terms())
    text = path.read_text().replace("gain_db = 10.0", line)
    assert line in text
    path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        model.run_model(build, path, "two_tone")


def test_unknown_run(build, tmp_path):
    path = model.write_terms(tmp_path / "terms.txt", ideal_terms())
    with pytest.raises(SystemExit, match="unknown run"):
        model.run_model(build, path, "noise")
