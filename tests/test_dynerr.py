import math
import os

import numpy as np
import pytest

from essfir import bitstream, dynerr

VDD = 1.2
PERIOD = 7.8125e-9
GRID = 12.5e-12
TAP_UA = 12.5
PERIODS = bitstream.LEAD + bitstream.RECORD


def modulator(count=PERIODS, amplitude=0.5, bin_index=bitstream.BIN):
    """Bits of a second-order loop converting a -6 dBFS tone coherent over the record."""
    first = second = 0.0
    bits = np.empty(count)
    for index in range(count):
        bits[index] = 1.0 if second >= 0 else -1.0
        first += amplitude * math.sin(2 * math.pi * bin_index * index / bitstream.RECORD) \
            - bits[index]
        second += first - bits[index]
    return bits


def ramps(time, starts, width, before, after):
    """A level that moves from before[n] to after[n] linearly from starts[n] over width."""
    points = np.column_stack((starts, starts + width)).ravel()
    values = np.column_stack((before, after)).ravel()
    return np.interp(time, points, values)


def waveforms(bits, skew_ps=0.0, delay_ps=150.0, error_ua=0.0, error_bin=9):
    """Clock, q1 and the two pin currents of ideal taps, with an error current into sp alone."""
    count = len(bits)
    falls = (np.arange(count + 1) + 1) * PERIOD
    time = np.arange(0, falls[-1] + PERIOD / 4, GRID)
    edges = np.sort(np.concatenate((falls, falls + PERIOD / 2))) - 50e-12
    clock = ramps(time, edges, 100e-12, np.tile([VDD, 0.0], count + 1),
                  np.tile([0.0, VDD], count + 1))
    crossings = falls[:-1]

    previous = np.concatenate(([-1.0], bits[:-1]))
    q1 = ramps(time, crossings + 100e-12, 50e-12, (previous + 1) * VDD / 2, (bits + 1) * VDD / 2)

    difference = np.zeros_like(time)
    for tap in range(4):
        state = np.concatenate((np.full(tap, -1.0), bits[:count - tap]))
        old = np.concatenate(([-1.0], state[:-1]))
        shift = np.where(state > old, skew_ps / 2, -skew_ps / 2) * 1e-12
        difference += TAP_UA * ramps(time, crossings + delay_ps * 1e-12 + shift, 50e-12, old, state)
    error = error_ua * np.sin(2 * math.pi * error_bin / bitstream.RECORD * time / PERIOD)
    return {"time": time, "ck": clock, "q1": q1, "isp": (difference / 2 + error) * 1e-6,
            "isn": -difference / 2 * 1e-6}


@pytest.fixture(scope="module")
def bits():
    return modulator()


def tone_amplitude(bits):
    record = bits[-bitstream.RECORD:]
    _, power = dynerr.tone(record, 16)
    return 4 * math.sqrt(power / 1.5) / len(record)


# known answers

def test_ideal_taps_leave_nothing(bits):
    figures = dynerr.measure(waveforms(bits), VDD, bits)
    assert figures["residual_dbc"] < -120
    assert figures["tone_bin"] == bitstream.BIN
    assert figures["full_scale_ua"] == pytest.approx(4 * TAP_UA, rel=1e-4)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(tone_amplitude(bits)), abs=0.01)
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.5)


def test_taps_and_lag_follow_the_crossing(bits):
    figures = dynerr.measure(waveforms(bits, delay_ps=150.0), VDD, bits)
    late = 175e-12 / PERIOD
    assert figures["delay_ps"] == pytest.approx(175.0, abs=0.5)
    assert [figures[f"tap{k}"] for k in range(1, 5)] == pytest.approx([1 - late, 1, 1, 1], abs=1e-4)
    assert figures["lag1"] == pytest.approx(late, abs=1e-4)
    assert abs(figures["lag2"]) < 1e-4 and abs(figures["lag3"]) < 1e-4


def test_error_tone_reads_at_its_level(bits):
    # 0.025 uA against a 0.5 x 50 uA tone is -60 dBc
    figures = dynerr.measure(waveforms(bits, error_ua=0.025), VDD, bits)
    expected = 20 * math.log10(0.025 / (tone_amplitude(bits) * 4 * TAP_UA))
    assert figures["residual_dbc"] == pytest.approx(expected, abs=0.2)


def test_error_outside_the_band_is_not_counted(bits):
    figures = dynerr.measure(waveforms(bits, error_ua=0.025, error_bin=40), VDD, bits)
    assert figures["residual_dbc"] < -100


def test_crossover_skew_is_even_and_grows_with_itself(bits):
    figures = {skew: dynerr.measure(waveforms(bits, skew_ps=skew), VDD, bits)["residual_dbc"]
               for skew in (-20.0, 20.0, 40.0)}
    assert figures[20.0] == pytest.approx(figures[-20.0], abs=0.5)
    assert figures[40.0] - figures[20.0] == pytest.approx(20 * math.log10(2), abs=0.5)
    assert -90 < figures[20.0] < -60


def test_common_delay_is_absorbed(bits):
    figures = dynerr.measure(waveforms(bits, delay_ps=400.0), VDD, bits)
    assert figures["residual_dbc"] < -120
    assert figures["delay_ps"] == pytest.approx(425.0, abs=0.5)


# wrong inputs

def test_swapped_sides_fail(bits):
    data = waveforms(bits)
    data["isp"], data["isn"] = data["isn"], data["isp"]
    with pytest.raises(dynerr.MeasureError, match="not positive"):
        dynerr.measure(data, VDD, bits)


def test_bits_one_period_off_fail(bits):
    with pytest.raises(dynerr.MeasureError, match="differs from the recorded bit"):
        dynerr.measure(waveforms(bits), VDD, np.roll(bits, 1))


def test_short_run_fails(bits):
    data = waveforms(bits)
    short = data["time"] < 500 * PERIOD
    with pytest.raises(dynerr.MeasureError, match="the fit needs"):
        dynerr.measure({name: values[short] for name, values in data.items()}, VDD)


def test_q1_between_rails_fails(bits):
    data = waveforms(bits)
    data["q1"] = data["q1"] * 0.5 + VDD / 4
    with pytest.raises(dynerr.MeasureError, match="q1 sits at"):
        dynerr.measure(data, VDD, bits)


def write_table(path, rows, header="time ck q1 isp isn"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                              for row in rows) + "\n")
    return str(path)


def test_table_reads_back(tmp_path):
    path = write_table(tmp_path / "dynerr.txt", [[0, 0, 0, 1e-6, -1e-6], [1e-12, 0.1, 0, 2e-6, 0]])
    data = dynerr.load(path)
    assert data["isp"].tolist() == [1e-6, 2e-6] and data["time"][1] == 1e-12


@pytest.mark.parametrize("header, rows, message", [
    ("time ck q1 isp", [[0, 0, 0, 1], [1, 0, 0, 1]], "missing isn"),
    ("time ck q1 isp isn", [[0, 0, 0, 1], [1, 0, 0, 1]], "4 columns"),
    ("time ck q1 isp isn", [[1, 0, 0, 1, 1], [0, 0, 0, 1, 1]], "does not increase"),
    ("time ck q1 isp isn", [[0, 0, 0, 1, 1], [1, 0, 0, math.nan, 1]], "not a number"),
])
def test_bad_table_fails(tmp_path, header, rows, message):
    path = write_table(tmp_path / "dynerr.txt", rows, header)
    with pytest.raises(dynerr.MeasureError, match=message):
        dynerr.load(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "dynerr.txt"
    path.write_text("time ck q1 isp isn\n0 0 0 1e-6 1e-6\n1e-12 0 0 2e-6x 0\n")
    with pytest.raises(dynerr.MeasureError, match="garbled"):
        dynerr.load(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(dynerr.MeasureError, match="cannot read"):
        dynerr.load(str(tmp_path / "dynerr.txt"))


def test_post_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dynerr.main() == 1


# the recorded bitstream

def test_bits_round_trip(tmp_path, bits):
    path = tmp_path / "bits.inc"
    path.write_text(bitstream.text(bits))
    assert bitstream.read(str(path)).tolist() == bits.astype(int).tolist()


def test_committed_bits_hold_the_tone():
    bits = bitstream.read(os.path.join(os.path.dirname(dynerr.__file__), "..", bitstream.PATH))
    assert len(bits) == bitstream.LEAD + bitstream.RECORD
    peak, _ = dynerr.tone(bits[-bitstream.RECORD:].astype(float), 16)
    assert peak == bitstream.BIN
    assert 20 * math.log10(tone_amplitude(bits.astype(float))) == pytest.approx(-6.0, abs=0.5)


@pytest.mark.parametrize("old, new, message", [
    ("* generated by", "* written by", "not a bitstream"),
    ("{tc+5*tclk} {vdd} {tc+5*tclk+tedge} 0", "{tc+5*tclk} {vdd} {tc+6*tclk+tedge} 0", "cannot read"),
    ("{tc+5*tclk} {vdd} {tc+5*tclk+tedge} 0", "{tc+5*tclk} 0 {tc+5*tclk+tedge} {vdd}",
     "does not follow"),
    (".param periods=1056", ".param periods=1056x", "period count"),
])
def test_garbled_bits_fail(tmp_path, old, new, message):
    path = tmp_path / "bits.inc"
    content = bitstream.text(np.array([1, 1, 1, 1, 1, -1, 1] + [-1] * 1049))
    assert old in content
    path.write_text(content.replace(old, new))
    with pytest.raises(bitstream.BitsError, match=message):
        bitstream.read(str(path))


def test_unclosed_bits_fail(tmp_path):
    path = tmp_path / "bits.inc"
    path.write_text(bitstream.text(np.array([1, -1, 1, -1])).rstrip(")\n") + "\n")
    with pytest.raises(bitstream.BitsError, match="does not close"):
        bitstream.read(str(path))
