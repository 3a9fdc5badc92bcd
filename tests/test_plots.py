import importlib.util
import math
import os

import numpy as np
import pytest

PLOTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots.py")
spec = importlib.util.spec_from_file_location("plots", PLOTS)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def runs(root):
    """A run folder with small stand-ins for each bench's table at tt."""
    count = 2 ** 15
    bits = np.where(np.sin(2 * math.pi * 179 * np.arange(count) / count)
                    + 0.3 * np.random.default_rng(1).standard_normal(count) > 0, 1, -1)
    model = root / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "sndr.txt").write_text("".join(f"{bit} -0.1 0.1\n" for bit in bits))
    for name in ("ota1", "ota2"):
        folder = root / "spec" / name / "tt"
        folder.mkdir(parents=True)
        frequency = np.logspace(3, 9, 50)
        (folder / f"{name}_loopgain.txt").write_text("".join(
            f"{f} {60 - 20 * math.log10(f / 1e3)} {f} -90\n" for f in frequency))
    loop = root / "spec" / "loop" / "tt"
    loop.mkdir(parents=True)
    time = np.arange(4000) * 1e-10
    clock = np.where((time * 128e6) % 1 < 0.5, 0.0, 1.2)
    rows = np.column_stack([time, clock, np.where((time * 64e6) % 1 < 0.6, 1.2, 0.0),
                            np.where(time > 1e-7, 1.2, 0.0), 0.6 + 0 * time, 0.6 + 0 * time,
                            0.6 + 0 * time, 0.6 + 0 * time, 1e-3 + 0 * time, 1e-5 + 0 * time])
    header = "time clk dout ready x1p x1n x2p x2n idd iref\n"
    (loop / "loop.txt").write_text(header + "\n".join(" ".join(f"{v:.6g}" for v in row)
                                                      for row in rows) + "\n")
    level = root / "level.csv"
    level.write_text("# made by the test\nlevel_dbfs,sndr_db\n-60,3.1\n-30,33.0\n-6,57.0\n0,\n")
    return root


def arguments(root, out):
    return ["--model", str(root), "--ota", str(root), "--loop", str(root),
            "--level", str(root / "level.csv"), "--out", str(out)]


def test_every_curve_is_drawn(tmp_path):
    root = runs(tmp_path / "runs")
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(arguments(root, out)) == 0
    for name in ("model-spectrum", "sndr-level", "ota-loop-gain", "loop-wake"):
        assert (out / f"{name}.png").stat().st_size > 1000


@pytest.mark.parametrize("missing", ["spec/model/tt/sndr.txt", "spec/ota2/tt/ota2_loopgain.txt",
                                     "spec/loop/tt/loop.txt", "level.csv"])
def test_a_missing_table_fails(tmp_path, missing):
    root = runs(tmp_path / "runs")
    (root / missing).unlink()
    assert plots.main(arguments(root, tmp_path)) == 1


def test_a_garbled_loop_gain_fails(tmp_path):
    root = runs(tmp_path / "runs")
    (root / "spec" / "ota1" / "tt" / "ota1_loopgain.txt").write_text("1 2 three 4\n")
    assert plots.main(arguments(root, tmp_path)) == 1
