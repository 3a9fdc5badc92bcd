"""The dac deck's timing figures, run by ngspice on ideal waveforms of known timing.

The deck's own .control blocks run against sources that stand in for the core. ngspice is needed;
without it the test fails.
"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "dac.sp")

# edge 42 turns tap 1 towards sp and edge 51 towards sn; the fall of ck crosses half supply at t42
# and t51. towards sp the current ramps from 200 to 300 ps; towards sn it ramps 90 % of its step from
# 280 to 320 ps and the rest linearly until 1320 ps, a charge deficit of 302 + 50 ps.
STAND_IN = """dac deck's timing on ideal waveforms
.param tclk=7.8125n tdclk=2n tslow=30n
.csparam vsupply=1.2 period={tclk} tfirst={tdclk+tclk/2} slow={tslow}
.param tzero={tdclk+42*tclk+5*tslow}
.csparam zero={tzero}
.csparam tstop={tzero+tclk/2+5*tclk+4n}
.param t42={tdclk+tclk/2+42*tclk} t51={tzero+tclk/2+4*tclk}

vck ck 0 pwl(0 1.2 {t42-10p} 1.2 {t42+10p} 0 {t42+3n} 0 {t42+3.02n} 1.2
+ {t51-10p} 1.2 {t51+10p} 0)
isp 0 isp pwl(0 -50u {t42+200p} -50u {t42+300p} -25u
+ {t51-3n} -25u {t51-2.9n} 50u {t51+280p} 50u {t51+320p} {50u-0.9*snstep} {t51+1320p} {50u-snstep})
vsp isp 0 0

xcore 0 core
.subckt core vss
vgp gp1 vss pwl(0 0 {t42+190p} 0 {t42+210p} 1.2)
vgn gn1 vss pwl(0 0 {t51+140p} 0 {t51+160p} {gnhigh})
.ends

* nodes the deck saves, idle here
vvcm vcm 0 0.66
vspv sp 0 0.66
vsnv sn 0 0.66
vq1 q1 0 0
vq4 q4 0 0
vsn sn snc 0
rsn snc 0 1meg
vrinp vcm rinp 0
rrinp rinp 0 1meg
vrinn vcm rinn 0
rrinn rinn 0 1meg
vddcore vddc 0 1.2
rddcore vddc 0 1meg
vdd vddn 0 1.2
rdd vddn 0 1meg
viref irefn 0 0
rref irefn 0 1meg
"""


def expand(match):
    with open(os.path.join(ROOT, match.group(1))) as handle:
        return handle.read()


def control():
    """The deck's control blocks in order, those of its includes under benches/ among them."""
    with open(DECK) as handle:
        text = re.sub(r"(?m)^\.include (benches/\S+)$", expand, handle.read())
    blocks = re.findall(r"(?ms)^\.control\n(.*?)^\.endc$", text)
    assert blocks, "benches/dac.sp has no .control block"
    return ".control\nset num_threads=1\n" + "".join(blocks) + ".endc\n.end\n"


def run(tmp_path, gnhigh=1.2, snstep=25e-6):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "timing.sp"
    deck.write_text(STAND_IN + f".param gnhigh={gnhigh} snstep={snstep}\n" + control())
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return run(tmp_path_factory.mktemp("dac_timing"))


def test_gate_rise_from_each_own_edge(printed):
    assert printed["gp_rise_ps"] == pytest.approx(200, abs=1)
    assert printed["gn_rise_ps"] == pytest.approx(150, abs=1)
    assert printed["gate_skew_ps"] == pytest.approx(50, abs=1)


def test_charge_deficit_each_way(printed):
    assert printed["deficit_sp_ps"] == pytest.approx(250, abs=2)
    assert printed["deficit_sn_ps"] == pytest.approx(352, abs=2)
    assert printed["charge_skew_ps"] == pytest.approx(-102, abs=2)


def test_crossover_skew_is_sp_less_sn(printed):
    assert printed["crossover_skew_ps"] == pytest.approx(250 - (280 + 40 * 0.5 / 0.9), abs=2)
    assert printed["crossover_ps"] == pytest.approx(abs(printed["crossover_skew_ps"]))


def test_gate_that_never_crosses_half_supply_prints_no_gate_figure(tmp_path):
    printed = run(tmp_path, gnhigh=0.5)
    assert not {"gp_rise_ps", "gn_rise_ps", "gate_skew_ps"} & set(printed)
    assert "charge_skew_ps" in printed


def test_tap_that_does_not_turn_prints_no_charge_figure(tmp_path):
    printed = run(tmp_path, snstep=0)
    assert not {"deficit_sp_ps", "deficit_sn_ps", "charge_skew_ps", "crossover_skew_ps"} & set(printed)
    assert "gate_skew_ps" in printed
