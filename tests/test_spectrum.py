import math

import numpy as np
import pytest

from essfir import spectrum

COUNT = 2 ** 15
BIN = 179
# 2^18 samples hold 4096 bins in the band, so the noise sum scatters by under 0.1 dB
LONG = 2 ** 18
LONG_BIN = 1433


def tone(amplitude, bin_index, count=COUNT):
    return amplitude * np.sin(2 * math.pi * bin_index * np.arange(count) / count + 0.3)


def noise(sigma, count=COUNT, seed=7):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def expected_db(amplitude, sigma, band):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / spectrum.FS))


def write(tmp_path, lines):
    path = tmp_path / "record.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


# sndr

def test_sine_in_white_noise():
    sndr = spectrum.sndr_db(tone(0.25, LONG_BIN, LONG) + noise(0.002, LONG), LONG_BIN)
    assert sndr == pytest.approx(expected_db(0.25, 0.002, spectrum.BAND), abs=0.3)


def test_wider_band_holds_more_noise():
    record = tone(0.5, LONG_BIN, LONG) + noise(0.01, LONG)
    sndr = spectrum.sndr_db(record, LONG_BIN, band=16e6)
    assert sndr == pytest.approx(expected_db(0.5, 0.01, 16e6), abs=0.3)


def test_double_noise_power_costs_3_db():
    record = tone(0.25, LONG_BIN, LONG)
    base = spectrum.sndr_db(record + noise(0.002, LONG), LONG_BIN)
    double = spectrum.sndr_db(record + noise(0.002 * math.sqrt(2), LONG, seed=8), LONG_BIN)
    assert base - double == pytest.approx(10 * math.log10(2), abs=0.3)


def test_dc_offset_is_not_noise():
    record = tone(0.5, BIN) + noise(0.01)
    sndr = spectrum.sndr_db(record + 0.2, BIN)
    assert sndr == pytest.approx(spectrum.sndr_db(record, BIN), abs=1e-6)


def test_harmonic_counts_as_distortion():
    record = tone(0.5, BIN) + tone(0.005, 2 * BIN)
    assert spectrum.sndr_db(record, BIN) == pytest.approx(40.0, abs=0.1)


def test_weak_tone_in_noise_is_found():
    sndr = spectrum.sndr_db(tone(0.01, BIN) + noise(0.04), BIN)
    assert sndr == pytest.approx(expected_db(0.01, 0.04, spectrum.BAND), abs=1.0)


@pytest.mark.parametrize("actual", [BIN + 0.5, BIN + 0.25, BIN - 0.2])
def test_tone_off_its_bin_fails(actual):
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        spectrum.sndr_db(tone(0.5, actual) + noise(1e-4), BIN)


@pytest.mark.parametrize("actual", [BIN + 1, BIN + 2, 2 * BIN])
def test_tone_at_another_bin_fails(actual):
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(tone(0.5, actual) + noise(1e-4), BIN)


def test_record_too_short_for_band_fails():
    with pytest.raises(spectrum.RecordError, match="bins in the band"):
        spectrum.sndr_db(tone(0.5, 5, 1024) + noise(0.01, 1024), 5)


def test_bin_outside_band_fails():
    with pytest.raises(spectrum.RecordError, match="no room"):
        spectrum.sndr_db(tone(0.5, 600) + noise(0.01), 600)


def test_bit_record_of_first_order_modulator():
    u = tone(0.5, BIN)
    bits = np.empty(COUNT)
    state = 0.0
    for k in range(COUNT):
        bits[k] = 1.0 if state >= 0 else -1.0
        state += u[k] - bits[k]
    # first-order shaping at an oversampling ratio of 32: about 46 dB at -6 dBFS
    assert 40 < spectrum.sndr_db(bits, BIN) < 52


# record file

def test_record_reads_back(tmp_path):
    path = write(tmp_path, ["1 -1.0e-02 2.5e-02", "-1 2.5e-02 3.0e-02"])
    bits, lows, highs = spectrum.load(path, 2)
    assert list(bits) == [1, -1]
    assert list(lows) == [-0.01, 0.025]
    assert list(highs) == [0.025, 0.03]


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="cannot read"):
        spectrum.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("line, message", [
    ("1 0.1", "3 fields"),
    ("1 0.1 0.2 0.3", "3 fields"),
    ("1 0.1 x", "not a number"),
    ("one 0.1 0.2", "not a number"),
    ("0 0.1 0.2", "neither"),
    ("1 nan 0.2", "extremes"),
    ("1 0.3 0.2", "extremes"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = write(tmp_path, ["1 0.0 0.1", line, "-1 0.0 0.1"])
    with pytest.raises(spectrum.RecordError, match=message):
        spectrum.load(path)


def test_wrong_count_fails(tmp_path):
    path = write(tmp_path, ["1 0.0 0.1"] * 5)
    with pytest.raises(spectrum.RecordError, match="expected 6"):
        spectrum.load(path, 6)


def test_empty_file_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="empty"):
        spectrum.load(write(tmp_path, []))


# swing

LOWS = np.array([0.00, -0.10, -0.30, 0.05])
HIGHS = np.array([0.20, 0.10, 0.00, 0.50])


def test_swing_maximum_after_minimum():
    assert spectrum.swing(LOWS, HIGHS) == pytest.approx(0.80)


def test_swing_maximum_before_minimum():
    assert spectrum.swing(LOWS[::-1], HIGHS[::-1]) == pytest.approx(0.80)


def test_swing_of_window():
    assert spectrum.swing(LOWS, HIGHS, start=1, count=2) == pytest.approx(0.40)


def test_swing_of_offset_record():
    assert spectrum.swing(LOWS + 1.0, HIGHS + 1.0) == pytest.approx(0.80)


def test_swing_window_past_record_fails():
    with pytest.raises(spectrum.RecordError, match="does not fit"):
        spectrum.swing(LOWS, HIGHS, start=2, count=3)


# short records (Hann)

SHORT = 1024
SHORT_BIN = 3


def test_short_record_tones_as_noise():
    # 12 noise bins of white noise scatter by several dB, so known tones stand in for it
    record = tone(0.25, SHORT_BIN, SHORT) + tone(0.002, 7, SHORT) + tone(0.001, 11, SHORT)
    sndr, harmonics = spectrum.short_record(record, SHORT_BIN)
    assert sndr == pytest.approx(10 * math.log10(0.25 ** 2 / (0.002 ** 2 + 0.001 ** 2)), abs=0.01)
    assert sorted(harmonics) == [2, 3, 4, 5]


def test_short_record_harmonics_by_order():
    record = tone(0.5, SHORT_BIN, SHORT) + tone(0.005, 2 * SHORT_BIN, SHORT) \
        + tone(0.0005, 3 * SHORT_BIN, SHORT) + noise(1e-6, SHORT)
    sndr, harmonics = spectrum.short_record(record, SHORT_BIN)
    assert harmonics[2] == pytest.approx(-40.0, abs=0.1)
    assert harmonics[3] == pytest.approx(-60.0, abs=0.1)
    assert sorted(harmonics) == [2, 3, 4, 5]
    assert sndr == pytest.approx(-10 * math.log10(1e-4 + 1e-6), abs=0.1)


def test_short_record_double_noise_costs_3_db():
    record = tone(0.25, SHORT_BIN, SHORT)
    base, _ = spectrum.short_record(record + noise(0.002, SHORT), SHORT_BIN)
    double, _ = spectrum.short_record(record + noise(0.002, SHORT) * math.sqrt(2), SHORT_BIN)
    assert base - double == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("actual", [SHORT_BIN + 0.5, SHORT_BIN - 0.3])
def test_short_record_off_bin_fails(actual):
    with pytest.raises(spectrum.RecordError, match="not coherent|strongest"):
        spectrum.short_record(tone(0.5, actual, SHORT) + noise(1e-4, SHORT), SHORT_BIN)


def test_short_record_too_short_fails():
    with pytest.raises(spectrum.RecordError, match="fewer than"):
        spectrum.short_record(tone(0.5, 1, 256) + noise(1e-4, 256), 1)


@pytest.mark.parametrize("bin_index", [2, 16])
def test_short_record_lobe_outside_band_fails(bin_index):
    with pytest.raises(spectrum.RecordError, match="no room"):
        spectrum.short_record(tone(0.5, bin_index, SHORT) + noise(1e-4, SHORT), bin_index)
