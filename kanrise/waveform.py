import math
import os

import numpy as np

from . import MeasurementError


def check_trace(time, value):
    """Return (time, value) as float arrays; fail unless equal length, >= 2 finite points, time increasing."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("time or value is not numeric") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value shapes differ: {time.shape} vs {value.shape}")
    if time.size < 2:
        raise MeasurementError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_table(path, names):
    """Read an ngspice `wrdata` file (wr_singlescale, wr_vecnames).

    Returns {'time': ..., name: ...} for every requested name (case-insensitive
    match against the header). Column 0 is the time column; a repeated time
    point (breakpoint) keeps its first row, a decreasing time fails.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot read ({exc})") from None
    lines = [(n, ln.split()) for n, ln in enumerate(lines, 1) if ln.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = [h.lower() for h in lines[0][1]]
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line of column names")
    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{n}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{n}: does not parse: {' '.join(fields)[:80]}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasurementError(f"{path}:{n}: NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    dt = np.diff(data[:, 0])
    if np.any(dt < 0):
        n = int(np.argmax(dt < 0)) + 1
        raise MeasurementError(f"{path}: time decreases at data row {n + 1}")
    data = data[np.concatenate(([True], dt > 0))]
    out = {"time": data[:, 0]}
    for name in names:
        if name.lower() == "time":
            continue
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name!r} (have {' '.join(header)})")
        out[name] = data[:, header.index(name.lower())]
    return out


def uniform(time, value, step):
    """Linear interpolation onto t = time[0] + k*step, k = 0.. while t <= time[-1]. Returns (t, v)."""
    time, value = check_trace(time, value)
    if not step > 0:
        raise MeasurementError(f"step must be positive, got {step}")
    n = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    t = time[0] + step * np.arange(n)
    return t, np.interp(t, time, value)


def crossings(time, value, level, rising=True):
    """Times where value crosses level (rising: from below to >= level), linearly interpolated."""
    time, value = check_trace(time, value)
    a, b = value[:-1], value[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    frac = (level - a[idx]) / (b[idx] - a[idx])
    return time[idx] + frac * (time[idx + 1] - time[idx])


def read_run(table_name, edge_count):
    """Reads OUTP-OUTN and the PCLK edges at the pin from a deck's table in $SIGNOFF_DIR."""
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(os.path.join(run, table_name), ["vout", "v(xfix.pclk)"])
    edges = crossings(table["time"], table["v(xfix.pclk)"], vdd / 2, rising=True)
    if len(edges) != edge_count:
        raise MeasurementError(f"{len(edges)} pclk edges, expected {edge_count}")
    return table["time"], table["vout"], edges
