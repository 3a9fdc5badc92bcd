import numpy as np
import pytest

from essfir import loopmeas

VDD = 1.2
PERIOD = 7.8125e-9
RELEASE = 50e-9
STEP = PERIOD / 40


def make_run(rising_bits, falling_bits=None, ready_at=400e-9, cycles=200, x1=(0.6, 0.6),
             x2=(0.6, 0.6), idd=1e-3, iref=10e-6):
    """A synthetic loop run: clock from 0, dout holding rising_bits[k] around rising edge k
    and falling_bits[k] around falling edge k."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase < 0.5, 0.0, VDD)
    # rising edges at (k + 0.5) periods, falling edges at k periods
    index = np.rint(time / PERIOD - 0.5).astype(int)
    near_rising = (phase > 0.25) & (phase < 0.75)
    falling_bits = rising_bits if falling_bits is None else falling_bits
    rise = np.asarray(rising_bits)[np.clip(index, 0, len(rising_bits) - 1)]
    fall = np.asarray(falling_bits)[np.clip(np.floor(time / PERIOD).astype(int), 0,
                                            len(falling_bits) - 1)]
    dout = np.where(np.where(near_rising, rise, fall) > 0, VDD, 0.0)
    ready = np.where(time > ready_at, VDD, 0.0)
    ones = np.ones_like(time)
    return {
        "time": time, "clk": clk, "dout": dout, "ready": ready,
        "x1p": x1[0] * ones, "x1n": x1[1] * ones, "x2p": x2[0] * ones, "x2n": x2[1] * ones,
        "idd": idd * ones, "iref": iref * ones,
    }


def pattern(settle, count=200):
    """-1 until sample settle, then a repeating pattern of mean 0.25."""
    unit = [1, 1, 1, 1, 1, -1, -1, -1]
    bits = [-1] * settle + (unit * count)[: count - settle]
    return bits


def rising_time(k):
    return (k + 0.5) * PERIOD


def test_known_mean_and_settling():
    settle = 45
    figures = loopmeas.measure(make_run(pattern(settle)), VDD, RELEASE)
    assert figures["dc_mean"] == pytest.approx(0.25, abs=1e-12)
    assert figures["dc_err"] == pytest.approx(0.0, abs=1e-12)
    # windows of 32 stay within 0.1 of 0.25 once they hold at most two of the leading -1s
    # (two -1s replacing pattern bits move a window by less than 0.1); brute force agrees
    bits = np.array(pattern(settle), dtype=float)
    edges = np.array([rising_time(k) for k in range(len(bits))])
    live = edges > RELEASE
    means = np.convolve(bits[live], np.ones(32) / 32, mode="valid")
    good = [all(abs(m - 0.25) <= 0.1 for m in means[i:]) for i in range(len(means))]
    first = good.index(True)
    expected = edges[live][first + 31] - RELEASE
    assert figures["wake_ns"] == pytest.approx(expected * 1e9, abs=STEP * 1e9)
    assert 400 < figures["wake_ns"] < 600


def test_later_settling_gives_later_wake():
    runs = [make_run(pattern(settle, 300), ready_at=800e-9, cycles=300) for settle in (20, 50)]
    early, late = (loopmeas.measure(run, VDD, RELEASE)["wake_ns"] for run in runs)
    assert late - early == pytest.approx(30 * PERIOD * 1e9, abs=8 * PERIOD * 1e9)


def test_swapped_edge_is_caught():
    # the falling-edge samples hold a stream of mean -0.5; only rising-edge sampling gives 0.25
    falls = ([1, -1, -1, -1] * 60)[:200]
    figures = loopmeas.measure(make_run(pattern(40), falling_bits=falls), VDD, RELEASE)
    assert figures["dc_mean"] == pytest.approx(0.25, abs=1e-12)


def test_swapped_sign_is_caught():
    inverted = [-b for b in pattern(40)]
    with pytest.raises(loopmeas.MeasureError, match="still outside"):
        loopmeas.measure(make_run(inverted), VDD, RELEASE, target=0.25)
    figures = loopmeas.measure(make_run(inverted), VDD, RELEASE, target=-0.25)
    assert figures["dc_mean"] == pytest.approx(-0.25, abs=1e-12)


def test_factor_of_two_is_caught():
    unit = [1, 1, 1, -1]      # mean 0.5, twice the input
    with pytest.raises(loopmeas.MeasureError, match="still outside"):
        loopmeas.measure(make_run((unit * 50)[:200]), VDD, RELEASE)
    figures = loopmeas.measure(make_run((unit * 50)[:200]), VDD, RELEASE, target=0.5)
    assert figures["dc_err"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("x1, expected", [
    ((0.20, 0.90), 200.0),    # p near the low rail
    ((0.90, 0.20), 200.0),    # n near the low rail
    ((1.05, 0.60), 150.0),    # p near the high rail
    ((0.60, 1.05), 150.0),    # n near the high rail
])
def test_margin_picks_the_worst(x1, expected):
    figures = loopmeas.measure(make_run(pattern(40), x1=x1), VDD, RELEASE)
    assert figures["x1_margin_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["x2_margin_mv"] == pytest.approx(600.0, abs=1e-6)


@pytest.mark.parametrize("x2, expected", [((0.3, 0.95), 250.0), ((0.95, 0.3), 250.0)])
def test_second_state_margin(x2, expected):
    figures = loopmeas.measure(make_run(pattern(40), x2=x2), VDD, RELEASE)
    assert figures["x2_margin_mv"] == pytest.approx(expected, abs=1e-6)


def test_peak_to_peak_of_x1():
    run = make_run(pattern(40))
    run["x1p"] = 0.6 + 0.1 * np.sin(run["time"] / 20e-9)
    run["x1n"] = 0.6 - 0.1 * np.sin(run["time"] / 20e-9)
    figures = loopmeas.measure(run, VDD, RELEASE)
    assert figures["x1_pp_mv"] == pytest.approx(400.0, rel=0.01)


def test_power_counts_reference():
    figures = loopmeas.measure(make_run(pattern(40), idd=1e-3, iref=10e-6), VDD, RELEASE)
    assert figures["power_mw"] == pytest.approx(VDD * 1.01, rel=1e-9)


def test_window_past_record_end_fails():
    with pytest.raises(loopmeas.MeasureError, match="clock edges after ready"):
        loopmeas.measure(make_run(pattern(40), ready_at=1.0e-6), VDD, RELEASE)


def test_ready_never_rising_fails():
    with pytest.raises(loopmeas.MeasureError, match="ready never rises"):
        loopmeas.measure(make_run(pattern(40), ready_at=10.0), VDD, RELEASE)


def test_unsettled_stream_fails():
    with pytest.raises(loopmeas.MeasureError, match="still outside"):
        loopmeas.measure(make_run([-1] * 200), VDD, RELEASE)


def write_table(path, run):
    names = list(loopmeas.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(run[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_table_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    write_table(path, make_run(pattern(40)))
    figures = loopmeas.measure(loopmeas.load(str(path)), VDD, RELEASE)
    assert figures["dc_err"] == pytest.approx(0.0, abs=1e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError, match="cannot read"):
        loopmeas.load(str(tmp_path / "absent.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_table(path, make_run(pattern(40)))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopmeas.MeasureError, match="garbled"):
        loopmeas.load(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    run = make_run(pattern(40))
    with open(path, "w") as handle:
        handle.write("time clk dout\n")
        for row in zip(run["time"], run["clk"], run["dout"]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with pytest.raises(loopmeas.MeasureError, match="missing"):
        loopmeas.load(str(path))


def test_report_refuses_nan():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.report({"dc_err": float("nan")})
    assert loopmeas.report({"dc_err": 0.0125}) == "dc_err = 0.0125"
