import math
import os
import re
import stat

import numpy as np
import pytest

from essfir import modelbench, spectrum

CODES = range(8)
RATES = "\n".join(f"rate {code} = {96.0e6 / 1.062 ** code:.6g}\n"
                  f"rate2 {code} = {29.7e6 / 1.062 ** code:.6g}" for code in CODES)


def write(path, text):
    path.write_text(text)
    return str(path)


# deck preparation

@pytest.fixture
def project(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "benches").mkdir()
    for name in ("values.param", "integ2.sp", "ota1.sp", "bias.sp"):
        write(tmp_path / "netlist" / name, "* stub\n")
    return tmp_path


DECK = """ota1 loop gain under load

.include netlist/values.param
.include netlist/integ2.sp
.include netlist/ota1.sp
.INCLUDE "netlist/bias.sp"
vdd vdd 0 {vdd}
.end
"""


def test_plain_deck_includes_corner_and_cells(project):
    source = write(project / "benches" / "ota1.sp", DECK)
    lines = modelbench.plain_deck(source, "/run/header.spice", "/run/cells.spice",
                                  {"ota1", "ota2", "bias"}, str(project)).splitlines()
    assert lines[:3] == ["ota1 loop gain under load", ".include /run/header.spice",
                         ".include /run/cells.spice"]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[2:] == [f".include {project}/netlist/values.param",
                            f".include {project}/netlist/integ2.sp"]
    assert "vdd vdd 0 {vdd}" in lines and lines[-1] == ".end"


def test_plain_deck_keeps_a_netlist_that_is_not_a_cell(project):
    source = write(project / "benches" / "ota1.sp", DECK)
    text = modelbench.plain_deck(source, "h", "n", {"ota2"}, str(project))
    assert f".include {project}/netlist/ota1.sp" in text
    assert f".include {project}/netlist/bias.sp" in text


def test_plain_deck_with_missing_include_fails(project):
    source = write(project / "benches" / "comp.sp", "title\n.include netlist/comparator.sp\n")
    with pytest.raises(modelbench.BenchError, match="does not exist"):
        modelbench.plain_deck(source, "h", "n", set(), str(project))


def test_plain_deck_with_own_models_fails(project):
    source = write(project / "benches" / "comp.sp", "title\n.lib models.lib mos_tt\n")
    with pytest.raises(modelbench.BenchError, match="own models"):
        modelbench.plain_deck(source, "h", "n", set(), str(project))


def test_plain_deck_with_own_cell_fails(project):
    source = write(project / "benches" / "comp.sp", "title\n.subckt ota1 a b\n.ends\n")
    with pytest.raises(modelbench.BenchError, match="defines cell"):
        modelbench.plain_deck(source, "h", "n", {"ota1"}, str(project))


def test_missing_deck_fails(project):
    with pytest.raises(modelbench.BenchError, match="cannot read"):
        modelbench.plain_deck(str(project / "benches" / "noise.sp"), "h", "n", set(), str(project))


def test_cells_come_from_the_netlist(tmp_path):
    netlist = write(tmp_path / "cells.spice", "* cells\n.subckt OTA1 a b\n.ends\n.SUBCKT firdac c\n.ends\n")
    assert modelbench.netlist_cells(netlist) == {"ota1", "firdac"}


# figures

def test_trim_picks_code_and_second_rate():
    found = modelbench.trim("xa = 1\n" + RATES)
    assert found["trim_code"] == 3
    assert found["rate1"] == pytest.approx(96.0e6 / 1.062 ** 3, rel=1e-5)
    assert found["rate2"] == pytest.approx(29.7e6 / 1.062 ** 3, rel=1e-5)


def test_trim_without_second_ramp_fails():
    text = "\n".join(line for line in RATES.splitlines() if not line.startswith("rate2 6 "))
    with pytest.raises(modelbench.BenchError, match="second ramp"):
        modelbench.trim(text)


def test_trim_without_first_ramp_fails():
    text = "\n".join(line for line in RATES.splitlines() if not line.startswith("rate 2 "))
    with pytest.raises(modelbench.BenchError, match="measured codes"):
        modelbench.trim(text)


@pytest.mark.parametrize("bad", ["nan", "-2.4e7", "0"])
def test_trim_with_bad_ramp_fails(bad):
    text = "\n".join(f"rate2 5 = {bad}" if line.startswith("rate2 5 ") else line
                     for line in RATES.splitlines())
    with pytest.raises(modelbench.BenchError, match="not a positive number"):
        modelbench.trim(text)


def test_value_read_back():
    assert modelbench.value("tail_mv = 229.8\ngain_db = 57.043\n", "gain_db", "ota1") == 57.043


@pytest.mark.parametrize("text, message", [
    ("gbw_mhz = 304.6\n", "did not print"),
    ("gain_db = nan\n", "gain_db = nan"),
    ("gain_db = 5x7\n", "garbled"),
])
def test_value_missing_or_bad_fails(text, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.value(text, "gain_db", "ota1")


def deck_output(skew):
    texts = {"trim": RATES}
    for deck, figure, _ in modelbench.FIGURES:
        if figure != "crossover_skew_ps":
            texts[deck] = texts.get(deck, "") + f"{figure} = 1.5\n"
    if skew is not None:
        texts["dac"] += f"crossover_ps = {abs(skew)}\ncrossover_skew_ps = {skew}\n"
    return texts


@pytest.mark.parametrize("skew", [-31.5, 14.6])
def test_crossover_skew_reaches_the_model_with_its_sign(skew):
    found = modelbench.figures(deck_output(skew))
    arguments = modelbench.plusargs(modelbench.model_arguments(found))
    assert f"+skew_ps={skew}" in arguments
    assert f"skew_ps = {skew}" in modelbench.report(found, {"sndr_db": 55.2}).splitlines()


def test_dac_deck_without_crossover_skew_fails():
    texts = deck_output(None)
    texts["dac"] += "crossover_ps = 31.5\n"
    with pytest.raises(modelbench.BenchError, match="dac deck did not print crossover_skew_ps"):
        modelbench.figures(texts)


def test_environment_needs_one_ngspice_thread(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    write(tmp_path / ".spiceinit", "set ng_nomodcheck\nset num_threads=1\n")
    assert modelbench.environment()["folder"] == str(tmp_path)
    write(tmp_path / ".spiceinit", "set num_threads=4\n")
    with pytest.raises(modelbench.BenchError, match="one thread"):
        modelbench.environment()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(modelbench.BenchError, match="SIGNOFF_NETLIST"):
        modelbench.environment()


def test_every_plusarg_is_read_by_the_model():
    with open(os.path.join(modelbench.ROOT, "model", "essfir_model.sv")) as handle:
        read = set(re.findall(r'\$value\$plusargs\("(\w+)=', handle.read()))
    found = {"rate1": 1.0, "rate2": 1.0, **{plusarg: 1.0 for _, _, plusarg in modelbench.FIGURES}}
    names = {argument[1:].split("=")[0] for argument in
             modelbench.plusargs(modelbench.model_arguments(found))}
    assert names <= read


# records through a stand-in for the model binary

def fake_model(tmp_path, body):
    path = tmp_path / "fake_model"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


WRITE_LINES = 'out=$(echo "$@" | tr " " "\\n" | sed -n "s/^+out=//p")\n' \
              'i=0; while [ $i -lt {count} ]; do echo "1 -0.1 0.2" >> "$out"; i=$((i+1)); done\n'


def test_record_reads_what_the_model_wrote(tmp_path):
    binary = fake_model(tmp_path, WRITE_LINES.format(count=128))
    bits, lows, highs = modelbench.record(binary, str(tmp_path), "dc", {"seed": 1}, 128, dc=0.125)
    assert len(bits) == 128 and spectrum.swing(lows, highs) == pytest.approx(0.3)


def test_short_record_fails(tmp_path):
    binary = fake_model(tmp_path, WRITE_LINES.format(count=100))
    with pytest.raises(modelbench.BenchError, match="expected 128"):
        modelbench.record(binary, str(tmp_path), "dc", {"seed": 1}, 128)


def test_model_that_stops_fails(tmp_path):
    binary = fake_model(tmp_path, WRITE_LINES.format(count=128) + "exit 1\n")
    with pytest.raises(modelbench.BenchError, match="stopped"):
        modelbench.record(binary, str(tmp_path), "dc", {"seed": 1}, 128)


def test_model_that_writes_nothing_fails(tmp_path):
    binary = fake_model(tmp_path, "exit 0\n")
    with pytest.raises(modelbench.BenchError, match="cannot read"):
        modelbench.record(binary, str(tmp_path), "dc", {"seed": 1}, 128)


def test_crossover_skew_on_the_model_command_line(tmp_path):
    found = modelbench.figures(deck_output(-31.5))
    binary = fake_model(tmp_path, 'echo "$@" > "$(dirname "$0")/arguments"\n'
                        + WRITE_LINES.format(count=128))
    modelbench.record(binary, str(tmp_path), "dc", modelbench.model_arguments(found), 128, dc=0.125)
    assert "+skew_ps=-31.5" in (tmp_path / "arguments").read_text().split()


def test_report_of_a_missing_number_fails():
    found = {"trim_code": 3, "rate1": 8e7, "rate2": 2.4e7,
             **{plusarg: 1.0 for _, _, plusarg in modelbench.FIGURES}}
    assert "noise_estimate_uv = 1" in modelbench.report(found, {"sndr_db": 58.0})
    with pytest.raises(modelbench.BenchError, match="sndr_db"):
        modelbench.report(found, {"sndr_db": math.nan})


# the verilated model at its nominal parameters

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("model"))
    return modelbench.build(folder), folder


def test_model_tracks_dc_input(model):
    binary, folder = model
    swing, mean = modelbench.dc_record(binary, folder, {"seed": 1})
    assert mean == pytest.approx(modelbench.DC_INPUT / 0.5, abs=0.05)
    assert 0.2 < swing < 0.7


def test_model_sndr_with_input_noise(model):
    binary, folder = model
    # 1 mV rms in the band against the tone's 176.8 mV rms: 44.9 dB, quantization apart
    sndr = modelbench.sndr_record(binary, folder, {"noise_uv": 1000.0, "seed": 1})
    assert sndr == pytest.approx(20 * math.log10(0.25 / math.sqrt(2) / 1e-3), abs=1.0)


def second_harmonic_dbc(binary, folder, model):
    bits, _, _ = modelbench.record(binary, folder, "skew", model, modelbench.SAMPLES,
                                   amplitude=modelbench.AMPLITUDE, bin=modelbench.BIN,
                                   skip=modelbench.SETTLE)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * spectrum.window(len(bits)))) ** 2
    lobe = np.arange(-spectrum.LOBE, spectrum.LOBE + 1)
    return 10 * math.log10(power[2 * modelbench.BIN + lobe].sum() / power[modelbench.BIN + lobe].sum())


def test_model_crossover_skew_gives_an_even_harmonic(model):
    binary, folder = model
    quiet = {"noise_uv": 0.0, "jitter_ps": 0.0, "seed": 1}
    levels = {skew: second_harmonic_dbc(binary, folder, {**quiet, "skew_ps": skew})
              for skew in (0.0, 40.0, -40.0, 80.0)}
    assert levels[0.0] < -80
    assert -64 < levels[40.0] < -54
    assert levels[-40.0] == pytest.approx(levels[40.0], abs=2)
    assert 3 < levels[80.0] - levels[40.0] < 8
