"""Dynamic error of the FIR DAC core from a recorded bitstream.

Each side's charge is integrated between falling clock edges, the differential charge is fitted
by least squares to a short linear filter of the tap states, and what the fit leaves is read in
the band against the tone.
"""

import math
import os
import sys

import numpy as np

from essfir import bitstream, loopmeas, spectrum

COLUMNS = ("time", "ck", "q1", "isp", "isn")
TABLE = "dynerr.txt"
RECORD = bitstream.RECORD
TAPS = 4
LAGS = 3

# hann, because blackman-harris's seven-bin lobe would take nearly half of the 16 bins in the band,
# and the residual holds no strong tone whose far leakage would matter
SIGNAL_LOBE = spectrum.SHORT_LOBE
DC_BINS = spectrum.SHORT_DC_BINS

# q1 read at three quarters of each window, well after its edge
STATE_POINT = 0.75
STATE_MARGIN = 0.1


class MeasureError(Exception):
    pass


def load(path):
    """The run's wrdata table (one time column, names in the first line) as a dict of arrays."""
    try:
        return loopmeas.load(path, COLUMNS)
    except loopmeas.MeasureError as error:
        raise MeasureError(str(error)) from None


def falling_edges(time, clock, vdd):
    return loopmeas.crossings(time, clock, vdd / 2, rising=False)


def charges(time, current, edges):
    """Charge of each window between consecutive edges, trapezoidal on the simulator's points."""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(steps)))
    return np.diff(np.interp(edges, time, total))


def states(time, level, edges, vdd):
    """q1 in each window as +1 or -1, read late in the window."""
    points = edges[:-1] + STATE_POINT * np.diff(edges)
    values = np.interp(points, time, level) / vdd
    unclear = np.nonzero((values > STATE_MARGIN) & (values < 1 - STATE_MARGIN))[0]
    if len(unclear):
        raise MeasureError(f"q1 sits at {values[unclear[0]] * vdd:.3f} V in window {unclear[0]}")
    return np.where(values > 0.5, 1.0, -1.0)


def regressors(bits, count=RECORD):
    """Constant, the four tap states and the lag terms of the last count windows."""
    history = TAPS + LAGS - 1
    if len(bits) < count + history:
        raise MeasureError(f"{len(bits)} windows, the fit needs {count + history}")
    start = len(bits) - count
    columns = [np.ones(count)]
    columns += [bits[start - delay:len(bits) - delay] for delay in range(TAPS + LAGS)]
    return np.column_stack(columns)


def fit(charge, bits, count=RECORD):
    """Filter coefficients (taps then lags) and what the fit leaves, over the last count windows."""
    matrix = regressors(bits, count)
    target = charge[-count:]
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the tap states are not independent over the record")
    return solution[1:], target - matrix @ solution


def tone(record, band_edge):
    """Bin of the strongest in-band tone and its power, checked for coherence."""
    power = np.abs(np.fft.rfft((record - record.mean()) * spectrum.hann(len(record)))) ** 2
    inside = np.arange(DC_BINS, band_edge + 1)
    peak = int(inside[np.argmax(power[inside])])
    if peak - SIGNAL_LOBE < DC_BINS or peak + SIGNAL_LOBE > band_edge:
        raise MeasureError(f"the strongest in-band bin is {peak}, too close to DC or the band edge")
    lobe = np.arange(peak - SIGNAL_LOBE, peak + SIGNAL_LOBE + 1)
    offset = float(np.dot(lobe - peak, power[lobe]) / power[lobe].sum())
    if abs(offset) > spectrum.COHERENCE_BINS:
        raise MeasureError(f"the tone sits {offset:+.3f} bin from bin {peak}; not coherent")
    return peak, float(power[lobe].sum())


def inband_power(record, band_edge):
    power = np.abs(np.fft.rfft(record * spectrum.hann(len(record)))) ** 2
    return float(power[DC_BINS:band_edge + 1].sum())


def measure(data, vdd, expected=None, count=RECORD):
    """Figures of one run; expected holds the recorded bits that q1 must follow."""
    time = data["time"]
    edges = falling_edges(time, data["ck"], vdd)
    if len(edges) < 2:
        raise MeasureError("ck does not fall twice")
    period = float(np.median(np.diff(edges)))
    bits = states(time, data["q1"], edges, vdd)
    if expected is not None:
        if len(bits) != len(expected):
            raise MeasureError(f"{len(bits)} windows for {len(expected)} recorded bits")
        wrong = np.nonzero(bits != expected)[0]
        if len(wrong):
            raise MeasureError(f"q1 differs from the recorded bit in window {wrong[0]}")

    # sink current into the core's pin taken as positive, so a high tap gives positive charge
    charge = charges(time, data["isp"], edges) - charges(time, data["isn"], edges)
    coefficients, residual = fit(charge, bits, count)
    total = float(coefficients.sum())
    if total <= 0:
        raise MeasureError(f"the taps' differential charge {total:.3g} C is not positive")

    edge = spectrum.band_edge(count)
    peak, signal = tone(charge[-count:], edge)
    residual_power = inband_power(residual, edge)
    if residual_power <= 0:
        raise MeasureError("no residual in the band")

    # a coherent sine of amplitude a puts (a N / 4)^2 into its bin and a quarter of that either side
    amplitude = 4 * math.sqrt(signal / 1.5) / count
    quarter = total / TAPS
    centroid = float(np.dot(np.arange(len(coefficients)), coefficients)) / total
    figures = {
        "residual_dbc": 10 * math.log10(residual_power / signal),
        "signal_dbfs": 20 * math.log10(amplitude / total),
        "tone_bin": float(peak),
        "full_scale_ua": total / period * 1e6,
        "delay_ps": (centroid - (TAPS - 1) / 2) * period * 1e12,
    }
    for index, value in enumerate(coefficients):
        name = f"tap{index + 1}" if index < TAPS else f"lag{index - TAPS + 1}"
        figures[name] = value / quarter
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"dynerr: {error.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 1
    except ValueError:
        print("dynerr: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    try:
        expected = bitstream.read(bitstream.PATH)
        figures = measure(load(os.path.join(folder, TABLE)), vdd, expected)
        print(loopmeas.report(figures))
    except (MeasureError, bitstream.BitsError, loopmeas.MeasureError) as error:
        print(f"dynerr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
