"""The kit's rppd and rhigh, used in R_in, R_g and the OTAs, make thermal noise in .noise.

The noise deck's estimate counts these resistors, so a model that left them silent would make it
too low. ngspice and the kit are needed; without them the test fails.
"""

import math
import os
import re
import shutil
import subprocess

import pytest

CASE = os.path.join(os.path.dirname(__file__), "cases", "resistor_noise.sp")
BOLTZMANN = 1.380649e-23


def run(tmp_path):
    root = os.environ.get("PDK_ROOT", "")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    assert os.path.isdir(models), f"the kit is not under PDK_ROOT ({root!r})"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(os.path.join(models, ".spiceinit"), tmp_path / ".spiceinit")
    (tmp_path / "models.inc").write_text(f".lib {models}/models/cornerRES.lib res_typ\n")
    shutil.copy(CASE, tmp_path / "resistor_noise.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "resistor_noise.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(\w+ (?:r|density)) = (\S+)$", done.stdout))
    return {key: float(value) for key, value in found.items()}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return run(tmp_path_factory.mktemp("resistor_noise"))


@pytest.mark.parametrize("name, ohms", [("ppd", 10e3), ("high", 220e3)])
def test_poly_resistor_makes_thermal_noise(printed, name, ohms):
    resistance = printed[f"{name} r"]
    assert resistance == pytest.approx(ohms, rel=0.1)
    thermal = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance)
    assert printed[f"{name} density"] == pytest.approx(thermal, rel=0.05)
