import pytest

from essfir import loopbench

RATES = "\n".join(f"rate {code} = {98.5e6 / 1.062 ** code:.6g}" for code in range(8))


def test_rates_read_back():
    rates = loopbench.parse_rates("xa = 1\n" + RATES + "\nxb = 2\n")
    assert sorted(rates) == list(range(8))
    assert rates[0] == pytest.approx(98.5e6)
    assert rates[7] == pytest.approx(98.5e6 / 1.062 ** 7, rel=1e-5)


def test_missing_code_fails():
    text = "\n".join(line for line in RATES.splitlines() if not line.startswith("rate 5 "))
    with pytest.raises(SystemExit):
        loopbench.parse_rates(text)


def test_garbled_rate_fails():
    with pytest.raises(ValueError):
        loopbench.parse_rates(RATES.replace("rate 3 = ", "rate 3 = x"))


def test_nearest_code_in_ratio():
    rates = loopbench.parse_rates(RATES)
    assert loopbench.pick_code(rates, 80.0e6) == 3
    # 1.1 and 0.9 of a target are not equally far in ratio: 0.9 is further
    assert loopbench.pick_code({0: 1.1, 1: 0.9}, 1.0) == 0
    assert loopbench.pick_code({0: 0.9, 1: 1.1}, 1.0) == 1


def test_deck_value_is_read_or_fails():
    assert loopbench.deck_value("release = 5e-08\ndc_input = 0.25\n", "release") == 5e-08
    with pytest.raises(SystemExit):
        loopbench.deck_value("dc_input = 0.25\n", "release")
