"""The datasheet's curves, drawn from the run folders of `make plots`.

    python doc/plots.py --model DIR --ota DIR --loop DIR --level CSV --out doc

DIR is a signoff run folder: the model bench's (sndr.txt), the ota1 and ota2 benches'
(ota1_loopgain.txt, ota2_loopgain.txt) and the loop bench's (loop.txt). Each plot's title names
its source, and every plot fails rather than drawing from a missing or garbled file.
"""

import argparse
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from essfir import loopmeas, modelbench, spectrum  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def found(folder, name, corner="tt"):
    """The one file of that name in a run folder's folder of the corner."""
    paths = glob.glob(os.path.join(folder, "**", corner, name), recursive=True)
    if len(paths) != 1:
        raise PlotError(f"{folder} holds {len(paths)} files {corner}/{name}, not one")
    return paths[0]


def model_spectrum(folder, target, label):
    bits, _, _ = spectrum.load(found(folder, "sndr.txt"))
    count = len(bits)
    sndr = spectrum.sndr_db(bits, modelbench.BIN)
    window = spectrum.window(count)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    # a full-scale sine (amplitude 1 in bits) reads 0 dBFS at its peak bin
    power /= (np.sum(window) / 2) ** 2
    frequency = np.arange(len(power)) * spectrum.FS / count
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(spectrum.BAND / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Bitstream, -6 dBFS at 0.70 MHz, {label}: SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, target)


def level_table(path):
    """Levels and SNDR of the level sweep's table; an empty SNDR (no tone) reads as nan."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != "level_dbfs,sndr_db" or len(lines) < 3:
        raise PlotError(f"{path} is not a level sweep")
    levels, values = [], []
    for line in lines[1:]:
        fields = line.split(",")
        try:
            levels.append(float(fields[0]))
            values.append(float(fields[1]) if fields[1] else math.nan)
        except (IndexError, ValueError):
            raise PlotError(f"{path}: cannot read '{line}'") from None
    return np.array(levels), np.array(values)


def level_sweep(path, target, label):
    levels, values = level_table(path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, values, marker="o", markersize=3)
    axes.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 MHz (dB)")
    axes.set_title(f"SNDR against input level, {label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, target)


def loop_gain(path):
    """Frequency, magnitude and phase of a wrdata table of tmag and tph."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 4 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path} is not a table of frequency, tmag, frequency and tph")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def ota_loop_gains(folder, target, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for name in ("ota1", "ota2"):
        frequency, magnitude, phase = loop_gain(found(folder, f"{name}_loopgain.txt"))
        top.semilogx(frequency, magnitude, label=name)
        bottom.semilogx(frequency, phase, label=name)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.set_title(f"Integrator loop gains under load, {label}", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, target)


def loop_wake(folder, target, label, vdd):
    try:
        data = loopmeas.load(found(folder, "loop.txt"))
        edges, bits = loopmeas.bitstream(data, vdd)
    except loopmeas.MeasureError as error:
        raise PlotError(str(error)) from None
    if len(bits) < loopmeas.WAKE_WINDOW:
        raise PlotError("the loop record is shorter than one wake window")
    means = np.convolve(bits, np.ones(loopmeas.WAKE_WINDOW) / loopmeas.WAKE_WINDOW, mode="valid")
    time = data["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.plot(time, (data["x1p"] - data["x1n"]) * 1e3, linewidth=0.5, label="x1")
    top.plot(time, (data["x2p"] - data["x2n"]) * 1e3, linewidth=0.5, label="x2")
    top.set_ylabel("differential (mV)")
    top.legend(fontsize=8)
    bottom.plot(edges[loopmeas.WAKE_WINDOW - 1:] * 1e9, means, linewidth=0.8,
                label="32-sample mean of dout")
    bottom.plot(time, data["ready"] / vdd, linewidth=0.8, label="ready / VDD")
    bottom.axhline(0.25, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8)
    top.set_title(f"Wake-up at +0.25 of full scale, {label}", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plots.py")
    parser.add_argument("--model", required=True, help="model bench run folder at tt")
    parser.add_argument("--ota", required=True, help="ota1 and ota2 bench run folder at tt")
    parser.add_argument("--loop", required=True, help="loop bench run folder at tt")
    parser.add_argument("--level", required=True, help="level sweep table of make sweeps")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args(argv)
    if not math.isfinite(options.vdd) or options.vdd <= 0:
        parser.error("--vdd must be a positive number")
    try:
        model_spectrum(options.model, os.path.join(options.out, "model-spectrum.png"),
                       "model with the tt decks' figures")
        level_sweep(options.level, os.path.join(options.out, "sndr-level.png"),
                    "model at tt (make sweeps)")
        ota_loop_gains(options.ota, os.path.join(options.out, "ota-loop-gain.png"),
                       "tt, core extracted")
        loop_wake(options.loop, os.path.join(options.out, "loop-wake.png"),
                  "loop bench at tt, core extracted", options.vdd)
    except (PlotError, spectrum.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
