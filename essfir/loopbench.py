"""Loop bench: trim search on the first integrator, then the whole macro converting a DC input.

Run by signoff as a command bench at each corner. The decks are benches/trim.sp and
benches/loop.sp; this script writes the corner's includes and the chosen trim code into
$SIGNOFF_DIR, runs ngspice there and prints the figures.
"""

import math
import os
import resource
import subprocess
import sys
import time

from essfir import coefficients, loopmeas

TRIM_DECK = os.path.join("benches", "trim.sp")
LOOP_DECK = os.path.join("benches", "loop.sp")
EDGE = 0.1e-9


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise SystemExit(f"loopbench: {error.args[0]} is not set; run it through signoff")


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def run_ngspice(deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", os.path.abspath(deck)], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0 or "Error" in text or "error:" in text.lower():
        tail = "\n".join(text.splitlines()[-15:])
        raise SystemExit(f"loopbench: ngspice failed on {deck} (exit {done.returncode})\n{tail}")
    return text, seconds


def printed(text, prefix):
    """Values echoed as 'prefix KEY = VALUE' (or 'prefix = VALUE'), keyed by KEY."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == prefix and words[-2] == "=":
            key = words[1] if len(words) == 4 else None
            values[key] = float(words[-1])
    return values


def parse_rates(text):
    rates = {int(key): value for key, value in printed(text, "rate").items()}
    if sorted(rates) != list(range(coefficients.TRIM_CODES)):
        raise SystemExit(f"loopbench: trim search measured codes {sorted(rates)}")
    return rates


def pick_code(rates, ideal):
    """Code whose ramp is nearest the nominal RC's, in ratio."""
    return min(rates, key=lambda code: abs(math.log(rates[code] / ideal)))


def nominal_rate():
    loop = coefficients.fir_loop(coefficients.nrz_loop(coefficients.zero_angle()),
                                 coefficients.FIR_TAPS)
    comp = coefficients.components(loop)
    return 1 / (comp.r_in * comp.c1)


def deck_value(text, name):
    values = printed(text, name)
    if None not in values:
        raise SystemExit(f"loopbench: the loop deck did not print {name}")
    return values[None]


def main():
    env = environment()
    folder = env["folder"]
    write(folder, "corner.inc", f".include {env['header']}\n.include {env['netlist']}\n")

    text, trim_seconds = run_ngspice(TRIM_DECK, folder)
    code = pick_code(parse_rates(text), nominal_rate())
    bits = " ".join(f"b{i}={(code >> i) & 1}" for i in range(3))
    write(folder, "trim.inc", f".param {bits}\n")

    started = time.time()
    text, loop_seconds = run_ngspice(LOOP_DECK, folder)
    release = deck_value(text, "release") + EDGE / 2
    target = deck_value(text, "dc_input")

    try:
        figures = loopmeas.measure(loopmeas.load(os.path.join(folder, "loop.txt")), env["vdd"],
                                   release, target)
    except loopmeas.MeasureError as error:
        raise SystemExit(f"loopbench: {error}")
    figures = {"trim_code": code, **figures, "cpu_s": loop_seconds,
               "wall_s": time.time() - started, "trim_cpu_s": trim_seconds}
    print(loopmeas.report(figures))


if __name__ == "__main__":
    sys.exit(main())
