"""Loop bench: trim search on the first integrator, then the whole macro converting a DC input.

Run by signoff as a command bench at each corner. It writes its decks into
$SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice and
prints the figures.
"""

import math
import os
import resource
import subprocess
import sys
import time

from essfir import coefficients, loopmeas

PERIOD = 1 / coefficients.FS
RAMP = 20e-9
RELEASE = 50e-9
STOP = 1.6e-6
INPUT = 0.25
TRIM_INPUT = 0.05
TRIM_RELEASE = 400e-9
TRIM_SPAN = (405e-9, 435e-9)
VCM_LOAD = 2e-12
DRIVER_TAU = 10e-9

DRIVER = """* driver follows vcm through its own common-mode settling
cvcm vcm 0 {vcm_load}
rdrv vcm vcmf {driver_r}
cdrv vcmf 0 1p
bdp dp 0 v=v(vcmf)+{half}
bdn dn 0 v=v(vcmf)-{half}
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p
"""

TRIM_DECK = """trim search on the first integrator
.include {header}
.include {netlist}
.include {root}/netlist/values.param
.include {root}/netlist/integ1.sp
.param b0=0 b1=0 b2=0
vdd vdd 0 {{vdd}}
ven bias_en 0 pwl(0 0 1n 0 1.1n {{vdd}})
xbias bias_en vbn vbp vcm vdd 0 bias
{driver}vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
vt0 t0 0 {{b0*vdd}}
vt1 t1 0 {{b1*vdd}}
vt2 t2 0 {{b2*vdd}}
xint1 inp inn sp sn x1p x1n vcm vcm rst t0 t1 t2 vcm vbn vbp vdd 0 integ1
.control
set num_threads=1
{searches}.endc
.end
"""

LOOP_DECK = """whole macro converting a DC input
.include {header}
.include {netlist}
.include {root}/netlist/values.param
.include {root}/netlist/integ1.sp
.include {root}/netlist/integ2.sp
.include {root}/netlist/comparator.sp
.include {root}/netlist/firchain.sp
.include {root}/netlist/sequencer.sp
.include {root}/netlist/essfir.sp
* reltol 1e-3 halves the cpu time of reltol 1e-4 on this deck (500 ns at tt: 177 s against 342 s)
.option reltol=1e-3

* The supply ramps up with pd held high, as the port table asks. Starting from zero with uic
* avoids an operating point of the power-down state, which failed at ss_cold.
vdd vdd 0 pwl(0 0 {ramp} {{vdd}})

{driver}
vclk clks 0 pulse(0 {{vdd}} {clk_delay} 100p 100p {clk_high} {period})
rclk clks clk 50
vpd pds 0 pwl(0 0 {ramp} {{vdd}} {release} {{vdd}} {release_end} 0)
rpd pds pd 50

* system reference: 0.1 V across an rppd of R_in, so that I_D R_in holds over the resistor
* corners, copied to the pin by a pmos mirror that cannot pull iref above vdd
vsrc vsrc 0 pwl(0 0 {ramp} {{vdd}})
vrefv rtop 0 0.1
xrref rtop rbot 0 rppd w={{r_in_w}} l={{r_in_l}} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout irefs pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
viref irefs iref 0

vt0 t0 0 {b0v}
vt1 t1 0 {b1v}
vt2 t2 0 {b2v}
xdut inp inn vcm clk pd iref t0 t1 t2 dout ready vdd 0 essfir
cdout dout 0 100f
cready ready 0 20f
.control
set num_threads=1
save v(clk) v(dout) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(viref)
tran 50p {stop} 0 50p uic
let clk = v(clk)
let dout = v(dout)
let ready = v(ready)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let idd = -i(vdd)
let iref = i(viref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {table} clk dout ready x1p x1n x2p x2n idd iref
.endc
.end
"""


TRIM_STEP = """alterparam b0 = {b0}
alterparam b1 = {b1}
alterparam b2 = {b2}
reset
tran 0.1n {stop} 0 0.1n
let x1 = v(x1p) - v(x1n)
meas tran xa find x1 at={t0}
meas tran xb find x1 at={t1}
let slope = (xb - xa) / {span}
echo "slope {code} = $&slope"
"""


def trim_searches(**timing):
    steps = []
    for code in range(coefficients.TRIM_CODES):
        bits = {f"b{i}": (code >> i) & 1 for i in range(3)}
        steps.append(TRIM_STEP.format(code=code, **bits, **timing))
    return "".join(steps)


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


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(log) as handle:
        text = handle.read()
    failed = done.returncode != 0 or "Error" in text or "error:" in text.lower()
    if failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise SystemExit(f"loopbench: ngspice failed on {name}.sp (exit {done.returncode})\n{tail}")
    return text, seconds


def parse_slopes(text):
    slopes = {}
    for line in text.splitlines():
        if line.startswith("slope ") and "=" in line:
            left, right = line.split("=")
            slopes[int(left.split()[1])] = float(right)
    if sorted(slopes) != list(range(coefficients.TRIM_CODES)):
        raise SystemExit(f"loopbench: trim search measured codes {sorted(slopes)}")
    return slopes


def pick_code(slopes, ideal):
    """Code whose ramp is nearest the nominal RC's, in ratio."""
    return min(slopes, key=lambda code: abs(math.log(slopes[code] / ideal)))


def nominal_slope():
    loop = coefficients.fir_loop(coefficients.nrz_loop(coefficients.zero_angle()),
                                 coefficients.FIR_TAPS)
    comp = coefficients.components(loop)
    return 2 * TRIM_INPUT / (comp.r_in * comp.c1)


def driver(half):
    return DRIVER.format(vcm_load=VCM_LOAD, driver_r=DRIVER_TAU / 1e-12, half=half)


def main():
    env = environment()
    root = os.getcwd()
    vdd = env["vdd"]
    common = dict(header=env["header"], netlist=env["netlist"], root=root)

    timing = dict(stop=TRIM_SPAN[1] + 5e-9, t0=TRIM_SPAN[0], t1=TRIM_SPAN[1],
                  span=TRIM_SPAN[1] - TRIM_SPAN[0])
    trim = TRIM_DECK.format(driver=driver(TRIM_INPUT), release=TRIM_RELEASE,
                            release_end=TRIM_RELEASE + 0.1e-9, searches=trim_searches(**timing),
                            **common)
    text, trim_seconds = run_ngspice(trim, env["folder"], "trim")
    slopes = parse_slopes(text)
    code = pick_code(slopes, nominal_slope())

    table = os.path.join(env["folder"], "loop.txt")
    bits = [(code >> i) & 1 for i in range(3)]
    deck = LOOP_DECK.format(driver=driver(INPUT * coefficients.FULL_SCALE / 2), release=RELEASE,
                            release_end=RELEASE + 0.1e-9, period=PERIOD,
                            clk_high=PERIOD / 2 - 100e-12, clk_delay=RAMP + 6e-9, ramp=RAMP,
                            stop=STOP, table=table, b0v=bits[0] * vdd, b1v=bits[1] * vdd,
                            b2v=bits[2] * vdd, **common)
    started = time.time()
    _, loop_seconds = run_ngspice(deck, env["folder"], "loop")

    try:
        figures = loopmeas.measure(loopmeas.load(table), vdd, RELEASE + 0.05e-9, INPUT)
    except loopmeas.MeasureError as error:
        raise SystemExit(f"loopbench: {error}")
    figures = {"trim_code": code, **figures, "cpu_s": loop_seconds,
               "wall_s": time.time() - started, "trim_cpu_s": trim_seconds}
    print(loopmeas.report(figures))


if __name__ == "__main__":
    sys.exit(main())
