"""SNDR and first-integrator swing from a record of the real-number model.

A record has one line a clock cycle, "<bit> <x1_min> <x1_max>", with the bit as 1 or -1 and the
extremes of x1 in volts over the period that ends at that cycle's rising edge.
"""

import math

import numpy as np

FS = 128e6
BAND = 2e6

# periodic 4-term Blackman-Harris: a coherent tone falls in exactly 7 bins
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 3
DC_BINS = LOBE + 1

# an offset of 0.1 bin leaks under -85 dBc outside the lobe
COHERENCE_BINS = 0.1
MIN_BAND_BINS = 64


class RecordError(Exception):
    pass


def load(path, count=None):
    """Bits and x1 extremes of a model record, as arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3:
            raise RecordError(f"{path}:{number}: expected 3 fields, found {len(words)}")
        try:
            bit = int(words[0])
            low, high = float(words[1]), float(words[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if bit not in (1, -1):
            raise RecordError(f"{path}:{number}: bit {bit} is neither 1 nor -1")
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise RecordError(f"{path}:{number}: x1 extremes {low} and {high}")
        rows.append((bit, low, high))
    if not rows:
        raise RecordError(f"{path}: empty record")
    if count is not None and len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} samples, expected {count}")
    bits, lows, highs = np.array(rows).T
    return bits, lows, highs


def window(count):
    phase = 2 * math.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))


def band_edge(count, band=BAND, fs=FS):
    """Highest FFT bin inside the band."""
    return int(math.floor(band * count / fs + 1e-9))


def tone_and_noise(bits, bin_index, weights, lobe, dc_bins, min_bins, band=BAND, fs=FS):
    """Windowed power spectrum of a coherent record, the tone's lobe and the rest of the band."""
    samples = np.asarray(bits, dtype=float)
    count = len(samples)
    edge = band_edge(count, band, fs)
    if edge < min_bins:
        raise RecordError(f"{count} samples put {edge} bins in the band, fewer than {min_bins}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not a number")
    if not dc_bins + lobe <= bin_index <= edge - lobe:
        raise RecordError(f"bin {bin_index} leaves no room for its lobe between DC and bin {edge}")

    power = np.abs(np.fft.rfft((samples - samples.mean()) * weights(count))) ** 2
    inside = np.arange(dc_bins, edge + 1)
    within = np.abs(inside - bin_index) <= lobe
    signal = power[inside[within]]
    noise = power[inside[~within]].sum()

    strongest = inside[np.argmax(power[inside])]
    if strongest != bin_index:
        raise RecordError(f"the strongest in-band bin is {strongest}, not {bin_index}")
    offset = float(np.dot(np.arange(-lobe, lobe + 1), signal) / signal.sum())
    if abs(offset) > COHERENCE_BINS:
        raise RecordError(f"the tone sits {offset:+.3f} bin from bin {bin_index}; "
                          "the record is not coherent")
    if noise <= 0:
        raise RecordError("no noise in the band")
    return power, signal.sum(), noise, edge


def sndr_db(bits, bin_index, band=BAND, fs=FS):
    """In-band SNDR of a record holding a coherent tone at bin_index of len(bits)."""
    _, signal, noise, _ = tone_and_noise(bits, bin_index, window, LOBE, DC_BINS, MIN_BAND_BINS,
                                         band, fs)
    return 10 * math.log10(signal / noise)


def swing(lows, highs, start=0, count=None):
    """Peak-to-peak of x1 over count periods from start."""
    stop = len(lows) if count is None else start + count
    if start < 0 or stop > len(lows) or stop <= start or len(highs) != len(lows):
        raise RecordError(f"window {start} to {stop} does not fit a record of {len(lows)}")
    return float(np.max(highs[start:stop]) - np.min(lows[start:stop]))


# short records: a periodic Hann puts a coherent tone in exactly 3 bins, so a 1024-sample record
# (16 bins in the band) still leaves room for the tone's second and third harmonics
SHORT_LOBE = 1
SHORT_DC_BINS = 2
MIN_SHORT_BAND_BINS = 8


def hann(count):
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)


def short_record(bits, bin_index, band=BAND, fs=FS):
    """SNDR and in-band harmonics (dBc, keyed by order) of a short coherent record."""
    power, signal, noise, edge = tone_and_noise(bits, bin_index, hann, SHORT_LOBE, SHORT_DC_BINS,
                                                MIN_SHORT_BAND_BINS, band, fs)
    harmonics = {}
    order = 2
    while order * bin_index + SHORT_LOBE <= edge:
        centre = order * bin_index
        part = power[centre - SHORT_LOBE:centre + SHORT_LOBE + 1].sum()
        harmonics[order] = 10 * math.log10(max(part, 1e-300) / signal)
        order += 1
    return 10 * math.log10(signal / noise), harmonics
