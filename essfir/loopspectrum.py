"""Spectrum of the whole macro on transistors beside the model's, for the same tones and record.

Run by signoff as the command bench of signoff/scratch/spectrum.toml, outside CI.
"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from essfir import coefficients, loopbench, loopmeas, modelbench, spectrum

DECK = os.path.join("benches", "spectrum.sp")
COLUMNS = ("time", "clk", "dout", "ready")
SAMPLES = 1024
# -6 dBFS, as the model bench's sndr record
LEVEL = 0.5
# cycles from ready to the first sample: the loop and the model leave reset in about 20
SETTLE = 64
FS = spectrum.FS
TCLK = 1 / FS
RELEASE = 50e-9
# bias_en on edge 3 and the release on edge 48 after pd falls, with margin for the synchronizer
READY_CYCLES = 52


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m essfir.loopspectrum")
    parser.add_argument("--bins", default="3,5",
                        help="tone bins of the %d-sample record, comma separated" % SAMPLES)
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--no-model", action="store_true",
                        help="transistor runs only, as for the simulator's floor")
    options = parser.parse_args(argv)
    try:
        options.bins = [int(word) for word in options.bins.split(",")]
    except ValueError:
        parser.error(f"--bins takes whole numbers, not {options.bins}")
    edge = spectrum.band_edge(SAMPLES)
    for bin_index in options.bins:
        if not spectrum.SHORT_DC_BINS + spectrum.SHORT_LOBE <= bin_index <= edge - spectrum.SHORT_LOBE:
            parser.error(f"bin {bin_index} does not fit the band of {edge} bins")
    if not (0 < options.reltol < 0.1):
        parser.error("--reltol must lie between 0 and 0.1")
    return options


def stop_time():
    return RELEASE + (READY_CYCLES + SETTLE + SAMPLES + 4) * TCLK


def transistor_run(env, code, bin_index, reltol):
    """Bits of one tone, SAMPLES long, from the first rising edge SETTLE cycles after ready, and
    the run's wall time (the runs share one process, so its cpu count would mix them)."""
    folder = os.path.join(env["folder"], f"bin{bin_index}_reltol{reltol:g}")
    os.makedirs(folder, exist_ok=True)
    loopbench.write(folder, "corner.inc", f".include {env['header']}\n.include {env['netlist']}\n")
    bits = " ".join(f"b{i}={(code >> i) & 1}" for i in range(3))
    loopbench.write(folder, "trim.inc", f".param {bits}\n")
    loopbench.write(folder, "tone.inc",
                    f".param amplitude={LEVEL:.9g} ftone={bin_index * FS / SAMPLES:.9g} "
                    f"tstop={stop_time():.9g}\n.option reltol={reltol:g}\n")
    started = time.time()
    loopbench.run_ngspice(DECK, folder)
    seconds = time.time() - started
    try:
        data = loopmeas.load(os.path.join(folder, "spectrum.txt"), COLUMNS)
        vdd = env["vdd"]
        ready = loopmeas.crossings(data["time"], data["ready"], vdd / 2)
        if len(ready) == 0:
            raise loopmeas.MeasureError("ready never rises")
        edges, stream = loopmeas.bitstream(data, vdd)
    except loopmeas.MeasureError as error:
        raise SystemExit(f"loopspectrum: bin {bin_index}: {error}")
    first = int(next(i for i, edge in enumerate(edges) if edge > ready[0])) + SETTLE
    if first + SAMPLES > len(stream):
        raise SystemExit(f"loopspectrum: bin {bin_index}: {len(stream) - first} samples after "
                         f"settling, the record needs {SAMPLES}")
    return stream[first:first + SAMPLES], seconds


def model_runs(env, bins):
    """Bits of the model with the corner's figures, noise and jitter off, for the same records,
    keyed by bin and skew: none, and the dac deck's crossover skew applied per transition."""
    found = modelbench.parameters(env)
    try:
        with open(os.path.join(env["folder"], "dac.log")) as handle:
            skew = modelbench.value(handle.read(), "crossover_skew_ps", "dac")
    except OSError as error:
        raise modelbench.BenchError(f"cannot read the dac deck's log: {error.strerror}") from None
    binary = modelbench.build(env["folder"])
    model = modelbench.model_arguments(found, jitter_ps=0.0)
    model["noise_uv"] = 0.0
    records = {}
    for bin_index in bins:
        for name, value in (("model", 0.0), ("skewed", skew)):
            records[bin_index, name], _, _ = modelbench.record(
                binary, env["folder"], f"{name}_bin{bin_index}", {**model, "skew_ps": value},
                SAMPLES, amplitude=f"{coefficients.FULL_SCALE * LEVEL:.9g}", bin=bin_index,
                skip=SETTLE)
    return records, skew


def analysed(bits, bin_index):
    try:
        return spectrum.short_record(bits, bin_index)
    except spectrum.RecordError as error:
        raise SystemExit(f"loopspectrum: bin {bin_index}: {error}")


def main(argv=None):
    options = arguments(argv)
    env = loopbench.environment()
    folder = env["folder"]
    loopbench.write(folder, "corner.inc", f".include {env['header']}\n.include {env['netlist']}\n")
    text, _ = loopbench.run_ngspice(loopbench.TRIM_DECK, folder)
    code = loopbench.pick_code(loopbench.parse_rates(text), loopbench.nominal_rate())

    started = time.time()
    with ThreadPoolExecutor(max_workers=len(options.bins)) as pool:
        runs = {bin_index: pool.submit(transistor_run, env, code, bin_index, options.reltol)
                for bin_index in options.bins}
        results = {bin_index: future.result() for bin_index, future in runs.items()}

    models = {}
    if not options.no_model:
        try:
            models, skew = model_runs(env, options.bins)
            print(f"crossover_skew_ps = {skew:.6g}")
        except modelbench.BenchError as error:
            raise SystemExit(f"loopspectrum: model: {error}")

    rows = []
    for bin_index in options.bins:
        bits, seconds = results[bin_index]
        sndr, harmonics = analysed(bits, bin_index)
        row = {"bin": bin_index, "tone_khz": bin_index * FS / SAMPLES / 1e3, "sndr_db": sndr,
               "h2_dbc": harmonics.get(2, math.nan), "h3_dbc": harmonics.get(3, math.nan),
               "wall_s": seconds}
        for name in ("model", "skewed"):
            if (bin_index, name) in models:
                sndr, harmonics = analysed(models[bin_index, name], bin_index)
                row.update({f"{name}_sndr_db": sndr, f"{name}_h2_dbc": harmonics.get(2, math.nan),
                            f"{name}_h3_dbc": harmonics.get(3, math.nan)})
        rows.append(row)

    for row in rows:
        for name, value in row.items():
            if name != "bin" and math.isfinite(value):
                print(f"bin{row['bin']}_{name} = {value:.6g}")
    print(f"trim_code = {code}")
    print(f"reltol = {options.reltol:g}")
    print(f"total_wall_s = {time.time() - started:.6g}")


if __name__ == "__main__":
    sys.exit(main())
