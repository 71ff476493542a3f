import math
import re
import subprocess

import numpy as np

# ngspice's own words for a run that went wrong; node names such as xcm_i.error are not among them
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector", re.I)


def failures(text):
    return [line for line in text.splitlines() if FAILURE.search(line)]


def run_ngspice(deck):
    # one batch run in the deck's own folder; a non-zero exit or any failure line voids it
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or failures(log.read_text()):
        raise SystemExit(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _parse_rows(path, rows, width):
    data = []
    for line_number, fields in rows:
        if len(fields) != width:
            raise ValueError(f"{path}:{line_number}: expected {width} fields, found {len(fields)}")
        values = [_number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise ValueError(f"{path}:{line_number}: not a number: {field!r}")
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line_number}: non-finite value: {field!r}")
        data.append(values)
    return np.array(data).T


def _columns_to_vectors(path, names, columns):
    # an ac plot writes each complex vector as a real and an imaginary column under one name
    waves = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in waves:
            raise ValueError(f"{path}:1: vector {name!r} appears twice")
        paired = names[0] == "frequency" and index + 1 < len(names) and names[index + 1] == name
        if paired:
            waves[name] = columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            waves[name] = columns[index]
            index += 1
    return waves


def _read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None


def read_waveforms(path):
    lines = _read_lines(path)

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")
    header_line, names = rows[0]
    if all(_number(name) is not None for name in names):
        raise ValueError(f"{path}:{header_line}: no header of vector names")
    if len(rows) == 1:
        raise ValueError(f"{path}: no data rows")

    columns = _parse_rows(path, rows[1:], len(names))
    steps = np.diff(columns[0])
    if np.any(steps <= 0):
        line_number = rows[2 + int(np.argmax(steps <= 0))][0]
        raise ValueError(f"{path}:{line_number}: {names[0]} does not increase")
    return _columns_to_vectors(path, names, columns)


def read_values(path):
    lines = _read_lines(path)

    values = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        value = _number(text.strip()) if equals else None
        if value is None or not name.strip() or not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: not a 'name = number' line: {line!r}")
        values[name.strip()] = value
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def series(waves, name):
    if name not in waves:
        raise ValueError(f"no vector {name!r}, the record holds: {', '.join(waves)}")
    return waves[name]


def _check_window(t, start, stop):
    if not stop > start:
        raise ValueError(f"empty window {start:.6g} to {stop:.6g}")

    # wrdata prints nine significant digits by default, so allow the ends a few parts in 1e9
    slack = 1e-8 * max(abs(start), abs(stop))
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} lies outside the record {t[0]:.6g} to {t[-1]:.6g}")


def whole_periods(t, start, period, count):
    if not period > 0 or count < 1 or int(count) != count:
        raise ValueError(f"need a positive period and a whole count, got {period:.6g} and {count}")
    stop = start + count * period
    _check_window(np.asarray(t, dtype=float), start, stop)
    return start, stop


def _window(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError(f"need two vectors of one length, got shapes {t.shape} and {y.shape}")
    _check_window(t, start, stop)

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def _integral(times, values):
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2


def mean(t, y, start, stop):
    times, values = _window(t, y, start, stop)
    return _integral(times, values) / (stop - start)


def phasor(t, y, freq, start, stop):
    cycles = freq * (stop - start)
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * whole:
        raise ValueError(f"window {start:.6g} to {stop:.6g} holds {cycles:.6g} periods of {freq:.6g}")

    times, values = _window(t, y, start, stop)
    rotated = values * np.exp(-2j * np.pi * freq * times)
    return 2 * _integral(times, rotated) / (stop - start)


def crossings(t, y, level=0, rising=True):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - y[edges]) / (y[edges + 1] - y[edges])
    return t[edges] + fraction * (t[edges + 1] - t[edges])


def duty_error(t, y, start, period, count):
    start, stop = whole_periods(t, start, period, count)
    times, values = _window(t, y, start, stop)

    low = np.minimum(values[:-1], values[1:])
    high = np.maximum(values[:-1], values[1:])
    flat = (high > 0).astype(float)
    share = np.clip(np.divide(high, high - low, out=flat, where=high > low), 0, 1)
    return np.sum(share * np.diff(times)) / (stop - start) - 0.5


def phase_lag_deg(t, a, b, freq, start, stop):
    reference = phasor(t, a, freq, start, stop)
    delayed = phasor(t, b, freq, start, stop)
    if reference == 0 or delayed == 0:
        raise ValueError(f"no component at {freq:.6g} to take a phase from")
    lag = math.degrees(np.angle(reference * np.conj(delayed)))
    return 180 - (180 - lag) % 360


def db(ratio):
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"cannot take dB of {ratio!r}")
    return 20 * math.log10(ratio)


def lo_rejection_db(wanted_amplitude, dc_off, dc_0, dc_90):
    shift = math.hypot(dc_0 - dc_off, dc_90 - dc_off)
    if shift == 0:
        raise ValueError("no DC shift, rejection is unbounded")
    return db(wanted_amplitude / shift)


def trim_fit(codes, vectors):
    codes = np.asarray(codes, dtype=float)
    vectors = np.asarray(vectors, dtype=complex)
    if codes.ndim != 1 or codes.shape != vectors.shape or len(codes) < 3:
        raise ValueError(f"need at least 3 codes with one vector each, got {codes.shape} and {vectors.shape}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(vectors))):
        raise ValueError("non-finite code or vector")

    spread = codes - codes.mean()
    if not np.any(spread):
        raise ValueError("all codes are equal")
    slope = np.sum(spread * (vectors - vectors.mean())) / np.sum(spread**2)
    if slope == 0:
        raise ValueError("the shift does not change with the code")
    intercept = vectors.mean() - slope * codes.mean()

    c_star = float(-np.real(np.conj(slope) * intercept) / abs(slope) ** 2)
    chosen = min(max(math.floor(c_star + 0.5), 0), 15)
    return complex(intercept), complex(slope), c_star, chosen


def worst(values, lowest=True):
    if not values:
        raise ValueError("no values to choose from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def print_figure(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} could not be measured ({value!r})")
    print(f"{name} = {value:.6g}")
