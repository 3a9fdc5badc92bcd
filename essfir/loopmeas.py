"""Figures of a loop run: wake-up, DC tracking, power and integrator swing.

The run is a table written by ngspice's wrdata (one time column, then one
column a vector, names in the first line).
"""

import math

import numpy as np

COLUMNS = ("time", "clk", "dout", "ready", "x1p", "x1n", "x2p", "x2n", "idd", "iref")
WINDOW = 128
WAKE_WINDOW = 32
WAKE_TOLERANCE = 0.1


class MeasureError(Exception):
    pass


def load(path, columns=COLUMNS):
    """Read a wrdata table with a header line into a dict of arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise MeasureError(f"garbled table {path}: {error}") from None
    if len(header) != rows.shape[1] or rows.shape[0] < 2:
        raise MeasureError(f"{path}: {len(header)} names for {rows.shape[1]} columns, "
                           f"{rows.shape[0]} rows")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    names = [name.lower() for name in header]
    data = dict(zip(names, rows.T))
    missing = [name for name in columns if name not in data]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bitstream(data, vdd):
    """dout sampled at each rising clock edge, as +1 and -1, with the edge times."""
    edges = crossings(data["time"], data["clk"], vdd / 2)
    level = np.interp(edges, data["time"], data["dout"])
    return edges, np.where(level > vdd / 2, 1.0, -1.0)


def settled_index(bits, target, width=WAKE_WINDOW, tolerance=WAKE_TOLERANCE):
    """Index of the last sample of the first window after which every window stays in tolerance."""
    if len(bits) < width:
        raise MeasureError(f"{len(bits)} samples, fewer than one window of {width}")
    means = np.convolve(bits, np.ones(width) / width, mode="valid")
    bad = np.nonzero(np.abs(means - target) > tolerance)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(means):
        raise MeasureError("the last window is still outside the tolerance")
    return first + width - 1


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def measure(data, vdd, release, target=0.25):
    """Figures of one loop run. release is the time at which pd falls."""
    ready = crossings(data["time"], data["ready"], vdd / 2)
    if len(ready) == 0:
        raise MeasureError("ready never rises")
    edges, bits = bitstream(data, vdd)
    after = np.nonzero(edges > ready[0])[0]
    if len(after) < WINDOW:
        raise MeasureError(f"only {len(after)} clock edges after ready, the window needs {WINDOW}")
    window = after[:WINDOW]
    start, stop = edges[window[0]], edges[window[-1]]
    mean = float(np.mean(bits[window]))

    live = np.nonzero(edges > release)[0]
    last = settled_index(bits[live], target)
    wake = edges[live[last]] - release

    inside = (data["time"] >= start) & (data["time"] <= stop)
    margins = {}
    for state in ("x1", "x2"):
        sides = [data[state + "p"][inside], data[state + "n"][inside]]
        margins[state] = min(min(np.min(side), vdd - np.max(side)) for side in sides)
    x1 = data["x1p"][inside] - data["x1n"][inside]
    supply = average(data["time"], vdd * (data["idd"] + data["iref"]), start, stop)

    return {
        "power_mw": supply * 1e3,
        "wake_ns": wake * 1e9,
        "dc_mean": mean,
        "dc_err": abs(mean - target),
        "x1_margin_mv": margins["x1"] * 1e3,
        "x2_margin_mv": margins["x2"] * 1e3,
        "x1_pp_mv": float(np.max(x1) - np.min(x1)) * 1e3,
        "ready_ns": ready[0] * 1e9,
    }


def report(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)
