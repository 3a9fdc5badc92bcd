"""Model bench: block parameters from the corner's own decks, then the real-number model."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from essfir import coefficients, loopbench, loopmeas, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/essfir_model.sv", "model/model_tb.sv")
# the dac and comparator decks take about as long as the other four together, so three at a time
# end together
PARALLEL = 3

# deck, figure it prints, plusarg of the model
FIGURES = (
    ("ota1", "gain_db", "gain1_db"),
    ("ota1", "gbw_mhz", "gbw1_mhz"),
    ("ota2", "gain_db", "gain2_db"),
    ("ota2", "gbw_mhz", "gbw2_mhz"),
    ("compdelay", "delay_ps", "comp_delay_ps"),
    ("compdelay", "offset_mv", "comp_offset_mv"),
    ("dac", "clkq_ps", "clkq_ps"),
    ("dac", "weight1", "weight1"),
    ("dac", "weight2", "weight2"),
    ("dac", "weight3", "weight3"),
    ("dac", "weight4", "weight4"),
    # q rising less q falling, which is the model's tap turning up less one turning down
    ("dac", "crossover_skew_ps", "skew_ps"),
    ("noise", "inband_noise_estimate_uv", "noise_uv"),
)
DECKS = ("dac", "compdelay", "noise", "ota1", "ota2")
PRINTED = {"noise_uv": "noise_estimate_uv"}
JITTER_PS = 5.0

# records
SAMPLES = 2 ** 15
BIN = 179
AMPLITUDE = 0.25
SETTLE = 1024
DC_INPUT = 0.125
DC_WINDOW = loopmeas.WINDOW
SEED = 1

ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|undefined parameter", re.I)


class BenchError(Exception):
    pass


def environment():
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "folder": os.environ["SIGNOFF_DIR"]}
        init = os.environ["SPICE_USERINIT_DIR"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run it through signoff") from None
    try:
        with open(os.path.join(init, ".spiceinit")) as handle:
            settings = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read ngspice's start-up file: {error}") from None
    if not re.search(r"(?m)^set num_threads=1\s*$", settings):
        raise BenchError(f"{init}/.spiceinit does not hold ngspice to one thread")
    return env


def netlist_cells(netlist):
    with open(netlist) as handle:
        return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read())}


def plain_deck(source, header, netlist, cells, root=ROOT):
    """A signoff deck made runnable: the corner and cells included, their own copies dropped."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{source} is empty")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            raise BenchError(f"{source} loads its own models: {line.strip()}")
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            raise BenchError(f"{source} defines cell {words[1]}, which the netlist holds")
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"{source}: cannot read '{line.strip()}'")
            path = words[1].strip("\"'")
            name, extension = os.path.splitext(os.path.basename(path))
            if os.path.dirname(os.path.normpath(path)) == "netlist" and extension == ".sp" \
                    and name.lower() in cells:
                continue
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            if not os.path.isfile(path):
                raise BenchError(f"{source} includes {path}, which does not exist")
            line = f".include {path}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(deck, folder):
    """Run a deck; returns its log and wall seconds."""
    started = time.time()
    try:
        text, _ = loopbench.run_ngspice(deck, folder)
    except SystemExit as error:
        raise BenchError(str(error).replace("loopbench: ", "")) from None
    found = ABORTED.search(text)
    if found:
        raise BenchError(f"ngspice on {deck}: {found.group(0)}")
    return text, time.time() - started


def value(text, name, deck):
    try:
        values = loopbench.printed(text, name)
    except ValueError as error:
        raise BenchError(f"the {deck} deck printed {name} garbled: {error}") from None
    if None not in values:
        raise BenchError(f"the {deck} deck did not print {name}")
    if not math.isfinite(values[None]):
        raise BenchError(f"the {deck} deck printed {name} = {values[None]}")
    return values[None]


def trim(text):
    """Chosen code and both integrator rates at that code."""
    try:
        rates = loopbench.parse_rates(text)
        second = {int(key): rate for key, rate in loopbench.printed(text, "rate2").items()}
    except (SystemExit, ValueError, TypeError) as error:
        raise BenchError(f"trim deck: {str(error).replace('loopbench: ', '')}") from None
    if sorted(second) != list(range(coefficients.TRIM_CODES)):
        raise BenchError(f"trim deck: the second ramp measured codes {sorted(second)}")
    bad = [code for code in rates if not (math.isfinite(rates[code]) and rates[code] > 0
                                          and math.isfinite(second[code]) and second[code] > 0)]
    if bad:
        raise BenchError(f"trim deck: ramp of code {bad[0]} is not a positive number")
    code = loopbench.pick_code(rates, loopbench.nominal_rate())
    return {"trim_code": code, "rate1": rates[code], "rate2": second[code]}


def parameters(env, root=ROOT, parallel=PARALLEL):
    """Every model parameter from the decks, run at the corner of env, PARALLEL at a time."""
    folder = env["folder"]
    cells = netlist_cells(env["netlist"])
    loopbench.write(folder, "corner.inc", f".include {env['header']}\n.include {env['netlist']}\n")
    decks = {}
    for name in DECKS:
        source = os.path.join(root, "benches", name + ".sp")
        if not os.path.isfile(source):
            raise BenchError(f"benches/{name}.sp does not exist")
        decks[name] = os.path.join(folder, name + ".sp")
        loopbench.write(folder, name + ".sp",
                        plain_deck(source, env["header"], env["netlist"], cells, root))

    jobs = [("trim", os.path.join(root, loopbench.TRIM_DECK))] + list(decks.items())
    pool = ThreadPoolExecutor(max_workers=parallel)
    try:
        futures = {name: pool.submit(simulate, path, folder) for name, path in jobs}
        done = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    texts = {name: text for name, (text, _) in done.items()}
    loopbench.write(folder, "decks.txt", "".join(f"{name} {seconds:.1f} s\n"
                                                 for name, (_, seconds) in done.items()))

    return figures(texts)


def figures(texts):
    """Model parameters from the decks' printed output, keyed by plusarg."""
    found = trim(texts["trim"])
    for deck, figure, plusarg in FIGURES:
        found[plusarg] = value(texts[deck], figure, deck)
    return found


def build(folder, root=ROOT):
    """Verilate the model bench into folder; returns the binary's path."""
    target = os.path.join(folder, "obj")
    command = ["verilator", "--binary", "--timing", "-j", "1", "-O2", "-I" + os.path.join(root, "model"),
               "--top-module", "model_tb", *(os.path.join(root, source) for source in MODEL_SOURCES),
               "-Mdir", target, "-o", "model_tb"]
    log = os.path.join(folder, "verilator.log")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    binary = os.path.join(target, "model_tb")
    if done.returncode != 0 or not os.access(binary, os.X_OK):
        raise BenchError(f"the model did not build (exit {done.returncode}); see {log}")
    return binary


def plusargs(values):
    return [f"+{name}={values[name]:.9g}" for name in values]


def record(binary, folder, name, model, count, **stimulus):
    """Run one record of count samples and load it."""
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    arguments = [binary, f"+out={path}", f"+samples={count}"]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    arguments += plusargs(model)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the model stopped on record {name} (exit {done.returncode}); see {log}")
    try:
        return spectrum.load(path, count)
    except spectrum.RecordError as error:
        raise BenchError(str(error)) from None


def model_arguments(found, jitter_ps=JITTER_PS, seed=SEED):
    model = {key: found[key] for key in ("rate1", "rate2")}
    model.update({plusarg: found[plusarg] for _, _, plusarg in FIGURES})
    model["jitter_ps"] = jitter_ps
    model["seed"] = seed
    return model


def sndr_record(binary, folder, model, name="sndr", amplitude=AMPLITUDE):
    bits, _, _ = record(binary, folder, name, model, SAMPLES, amplitude=f"{amplitude:.9g}",
                        bin=BIN, skip=SETTLE)
    try:
        return spectrum.sndr_db(bits, BIN)
    except spectrum.RecordError as error:
        raise BenchError(f"record {name}: {error}") from None


def dc_record(binary, folder, model, name="dc"):
    bits, lows, highs = record(binary, folder, name, model, DC_WINDOW, dc=f"{DC_INPUT:.9g}", skip=0)
    return spectrum.swing(lows, highs), float(bits.mean())


def report(found, figures):
    printed = {key: found[key] for key in ("trim_code", "rate1", "rate2")}
    printed.update({PRINTED.get(plusarg, plusarg): found[plusarg] for _, _, plusarg in FIGURES})
    printed["jitter_ps"] = JITTER_PS
    printed.update(figures)
    try:
        return loopmeas.report(printed)
    except loopmeas.MeasureError as error:
        raise BenchError(str(error)) from None


def main():
    try:
        env = environment()
        folder = env["folder"]
        started = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        found = parameters(env)
        deck_seconds = time.time() - started
        deck_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        started = time.time()
        binary = build(folder)
        model = model_arguments(found)
        sndr = sndr_record(binary, folder, model)
        swing, mean = dc_record(binary, folder, model)
        model_seconds = time.time() - started

        print(report(found, {"sndr_db": sndr, "x1_pp_mv": swing * 1e3, "dc_mean": mean,
                             "deck_s": deck_seconds, "deck_cpu_s": deck_cpu,
                             "model_s": model_seconds}))
    except BenchError as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
