"""Loop coefficients of essfir and the component values that realise them.

Time is in clock periods. The loop filter is

    x1' = k1 (u - p(t)) - g x2
    x2' = k2 x1
    y[n] = c1 x1(n) + c2 x2(n) - sum_i f_i v[n - i]

with p(t) the DAC pulse train. The target is the discrete-time loop filter
L(z) = 1/NTF(z) - 1 of NTF(z) = 1 - 2 cos(theta) z^-1 + z^-2.
"""

import argparse
import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm

FS = 128e6
BAND = 2e6
OSR = FS / (2 * BAND)
ZERO_HZ = BAND / math.sqrt(3)
FIR_TAPS = (0.25, 0.25, 0.25, 0.25)
NRZ = (1.0,)
ELD = 0.5

FULL_SCALE = 0.5          # V differential, DAC level of one v
R_IN = 10e3
IREF = 10e-6
SWING_X1 = 0.30           # V differential, peak at -6 dBFS
SWING_X2 = 0.30
C2 = 0.6e-12
SUMMER_R = 5e3            # R_f1 || R_f2, sets the summing node time constant

# Capacitance that the bank switches and the OTA add across each integrator, taken from the
# ramps of all eight codes in the trim deck at tt on the schematic. The fixed cap is made
# smaller by it, so that the mid code lands on the nominal RC.
BANK_PARASITIC = {"c1": 72e-15, "c2": 19e-15}

TRIM_CODES = 8
TRIM_LOW = 0.82
TRIM_RATIO = 1.062

RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6         # ohm m, per end, divided by w
CMIM_AREA = 1.5e-3        # F/m2
CMIM_EDGE = 40e-12        # F/m


def loop_filter(theta):
    """L(z) = 1/NTF(z) - 1 as a discrete-time transfer function of one-period steps."""
    a1 = 2 * math.cos(theta)
    return control.tf([a1, -1.0], [1.0, -a1, 1.0], dt=1)


def loop_target(theta, count):
    """Samples l[0..count-1] of L(z)."""
    response = control.impulse_response(loop_filter(theta), T=np.arange(count))
    return np.asarray(response.outputs, dtype=float).reshape(-1)[:count]


def check_taps(taps):
    """Return the taps as floats, or raise ValueError on a garbled list."""
    if taps is None or isinstance(taps, (str, bytes)):
        raise ValueError("taps must be a list of numbers")
    try:
        values = [float(t) if not isinstance(t, (str, bytes)) else None for t in taps]
    except (TypeError, ValueError):
        raise ValueError("taps must be a list of numbers") from None
    if not values:
        raise ValueError("taps list is empty")
    if any(v is None for v in values):
        raise ValueError("taps must be numbers, not strings")
    if len(values) > 16:
        raise ValueError(f"{len(values)} taps: at most 16 are supported")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("taps must be finite")
    if abs(sum(values) - 1.0) > 1e-9:
        raise ValueError(f"taps sum to {sum(values):g}, not 1")
    return tuple(values)


def _integral(a, start, stop):
    """Integral of exp(-a t) dt from start to stop, exactly."""
    size = a.shape[0]
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size] = -a
    block[:size, size:] = np.eye(size)
    span = expm(block * (stop - start))
    return expm(-a * start) @ span[:size, size:]


def pulse_moment(a, taps, delay=ELD):
    """M = integral of exp(-A t) p(t) dt for tap i held from delay+i to delay+i+1."""
    return sum(h * _integral(a, delay + i, delay + i + 1) for i, h in enumerate(taps))


def partial_response(a, b, c, taps, n, delay=ELD):
    """Sampled response at t = n to the pulse, counting only what has arrived."""
    total = 0.0
    for i, h in enumerate(taps):
        start, stop = delay + i, min(delay + i + 1, n)
        if stop > start:
            total += h * (c @ expm(a * n) @ _integral(a, start, stop) @ b)
    return float(total)


@dataclass
class Loop:
    theta: float
    k1: float
    k2: float
    g: float
    c: np.ndarray
    f: np.ndarray
    taps: tuple

    @property
    def a(self):
        return np.array([[0.0, -self.g], [self.k2, 0.0]])

    @property
    def b(self):
        return np.array([self.k1, 0.0])

    def sampled(self, count):
        """Loop response l[0..count-1] of the CT loop with its compensation taps."""
        out = np.zeros(count)
        for n in range(1, count):
            out[n] = partial_response(self.a, self.b, self.c, self.taps, n)
            if n <= len(self.f):
                out[n] += self.f[n - 1]
        return out


def nrz_loop(theta, k1=1.0, k2=1.0):
    """CT loop for an NRZ pulse from 0.5 to 1.5 with its direct path, by impulse invariance."""
    g = theta * theta / k2
    target = loop_target(theta, 4)
    a = np.array([[0.0, -g], [k2, 0.0]])
    b = np.array([k1, 0.0])
    rows = []
    for n in (2, 3):
        rows.append([partial_response(a, b, np.eye(2)[j], NRZ, n) for j in range(2)])
    c = np.linalg.solve(np.array(rows), target[2:4])
    direct = target[1] - partial_response(a, b, c, NRZ, 1)
    return Loop(theta, k1, k2, g, c, np.array([direct]), NRZ)


def fir_loop(base, taps):
    """Retune the feedforward for an FIR pulse by the method of moments, C' = C M_nrz M_fir^-1."""
    taps = check_taps(taps)
    a, b = base.a, base.b
    c = base.c @ pulse_moment(a, base.taps) @ np.linalg.inv(pulse_moment(a, taps))
    target = loop_target(base.theta, len(taps) + 1)
    f = np.array([target[n] - partial_response(a, b, c, taps, n) for n in range(1, len(taps) + 1)])
    return Loop(base.theta, base.k1, base.k2, base.g, c, f, taps)


def zero_angle(hz=ZERO_HZ):
    return 2 * math.pi * hz / FS


def simulate_dt(count, amplitude, bin_index, theta):
    """Discrete-time modulator with loop filter L(z) = 1/NTF - 1, NTF = 1 - 2 cos(theta) z^-1 + z^-2."""
    u = amplitude * np.sin(2 * math.pi * bin_index * np.arange(count) / count)
    a1 = 2 * math.cos(theta)
    v = np.empty(count)
    # direct form of L(z) = (a1 z^-1 - z^-2) / (1 - a1 z^-1 + z^-2) on e = u - v
    e1 = e2 = y1 = y2 = 0.0
    for k in range(count):
        y = a1 * e1 - e2 + a1 * y1 - y2
        v[k] = 1.0 if y >= 0 else -1.0
        e2, e1 = e1, u[k] - v[k]
        y2, y1 = y1, y
    return v


def simulate_ct(loop, count, amplitude=0.5, bin_index=None, dc=0.0, gain=1.0, delay=ELD):
    """Exact state-space run of the CT loop. Returns the bitstream and the sampled states.

    gain scales every integrating path (the 1/RC error left after trim), while
    the compensation taps do not scale. delay is the excess loop delay.
    """
    omega = 2 * math.pi * bin_index / count if bin_index else 0.0
    ntaps = len(loop.taps)
    size = 5 + ntaps
    a = np.zeros((size, size))
    a[:2, :2] = loop.a * gain
    a[0, 2] = loop.k1 * gain * amplitude
    a[0, 4] = loop.k1 * gain * dc
    a[2, 3] = omega
    a[3, 2] = -omega
    for i, h in enumerate(loop.taps):
        a[0, 5 + i] = -loop.k1 * gain * h

    early = expm(a * delay)
    late = expm(a * (1.0 - delay))
    state = np.zeros(size)
    state[3] = state[4] = 1.0
    history = np.zeros(max(ntaps, len(loop.f)))
    v = np.empty(count)
    states = np.empty((count, 2))
    for n in range(count):
        states[n] = state[:2]
        y = loop.c @ state[:2] - loop.f @ history[:len(loop.f)]
        v[n] = 1.0 if y >= 0 else -1.0
        history = np.roll(history, 1)
        history[0] = v[n]
        state = early @ state
        state[5:] = history[:ntaps]
        state = late @ state
    return v, states


def sqnr_db(v, bin_index, osr=OSR):
    """In-band SQNR from a Blackman-windowed spectrum of the bitstream."""
    count = len(v)
    window = np.blackman(count)
    spectrum = np.abs(np.fft.rfft((v - np.mean(v)) * window)) ** 2
    edge = int(count / (2 * osr))
    signal_bins = range(max(bin_index - 3, 1), bin_index + 4)
    signal = sum(spectrum[k] for k in signal_bins)
    noise = sum(spectrum[k] for k in range(1, edge + 1) if k not in signal_bins)
    return 10 * math.log10(signal / noise)


def tone_bins(count, fractions=(0.1, 1 / 6, 0.25, 1 / 3)):
    """Odd FFT bins at the given fractions of the band."""
    edge = count / (2 * OSR)
    return [int(edge * f) | 1 for f in fractions]


def mean_sqnr_db(run, count):
    """SQNR averaged over tones across the band, since one tone's figure wanders by +-0.5 dB."""
    return float(np.mean([sqnr_db(run(k), k) for k in tone_bins(count)]))


def trim_factors(low=TRIM_LOW, ratio=TRIM_RATIO, codes=TRIM_CODES):
    """Bank capacitance of each code, relative to the nominal C, from a base and three binary bits.

    The geometric targets low * ratio**k are fitted by an affine function of
    the code's bits, which is what a base plus three switched caps can give.
    """
    targets = low * ratio ** np.arange(codes)
    bits = np.array([[1.0, k & 1, (k >> 1) & 1, (k >> 2) & 1] for k in range(codes)])
    weights, *_ = np.linalg.lstsq(bits, targets, rcond=None)
    return bits @ weights, weights


def trim_code(rc_factor, factors=None):
    """Code whose bank brings the RC product nearest to nominal."""
    factors = trim_factors()[0] if factors is None else factors
    return int(np.argmin(np.abs(np.log(rc_factor * factors))))


def rppd_length(ohms, width):
    """Length of an rppd. The model widens the body by 6 nm twice (weff and xw)."""
    return (ohms - 2 * RPPD_HEAD / width) * (width + 12e-9) / RPPD_SHEET


def cmim_side(farads):
    """Side of a square cap_cmim of the given capacitance, sidewall included."""
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a)


def swing_scale(loop, count=8192):
    """Peak of each state at -6 dBFS over a run, in loop units."""
    v, states = simulate_ct(loop, count, amplitude=0.5, bin_index=tone_bins(count)[-1])
    return np.max(np.abs(states[count // 8:]), axis=0)


@dataclass
class Components:
    r_in: float
    r_2: float
    r_g: float
    r_f1: float
    r_f2: float
    c1: float
    c2: float
    i_d: float
    summer_gain: float
    cdac: np.ndarray
    trim: np.ndarray


def components(loop):
    """Component values for the loop, with the states scaled for swing.

    A state of one loop unit is s_j volts. The summer weights x_j by
    Rp / R_fj, so one unit of y is summer_gain volts at the comparator.
    """
    peaks = swing_scale(loop)
    s1 = SWING_X1 / peaks[0]
    s2 = SWING_X2 / peaks[1]
    c1 = FULL_SCALE / (s1 * loop.k1 * R_IN * FS)
    r_g = s2 / (s1 * loop.g * c1 * FS)
    r_2 = s1 / (s2 * loop.k2 * FS * C2)

    weights = np.array([loop.c[0] / s1, loop.c[1] / s2])
    summer_gain = 1.0 / weights.sum()
    r_f1, r_f2 = SUMMER_R / (weights * summer_gain)
    cdac = summer_gain * loop.f / SUMMER_R / IREF

    factors, bank = trim_factors()
    nominal = bank / factors[trim_code(1.0, factors)]
    return Components(R_IN, r_2, r_g, r_f1, r_f2, c1, C2, FULL_SCALE / R_IN, summer_gain, cdac,
                      nominal)


def write_params(comp, path):
    lines = ["* generated by make netlists from essfir/coefficients.py, do not edit"]
    lines.append(f".param r_in_w=1u r_in_l={rppd_length(comp.r_in, 1e-6) * 1e6:.3f}u")
    lines.append(f".param r_2_w=1u r_2_l={rppd_length(comp.r_2, 1e-6) * 1e6:.3f}u")
    lines.append(f".param r_g_w=0.5u r_g_l={rppd_length(comp.r_g, 0.5e-6) * 1e6:.3f}u")
    lines.append(f".param r_f1_w=1u r_f1_l={rppd_length(comp.r_f1, 1e-6) * 1e6:.3f}u")
    lines.append(f".param r_f2_w=1u r_f2_l={rppd_length(comp.r_f2, 1e-6) * 1e6:.3f}u")
    for name, cap in (("c1", comp.c1), ("c2", comp.c2)):
        parts = cap * comp.trim
        parts[0] -= BANK_PARASITIC[name]
        sides = [cmim_side(part) * 1e6 for part in parts]
        lines.append(f".param {name}_base_s={sides[0]:.3f}u {name}_b0_s={sides[1]:.3f}u "
                     f"{name}_b1_s={sides[2]:.3f}u {name}_b2_s={sides[3]:.3f}u")
    ratios = " ".join(f"cdac_ratio{i + 1}={abs(r):.4f}" for i, r in enumerate(comp.cdac))
    lines.append(f".param {ratios}")
    signs = " ".join(f"cdac_sign{i + 1}={1 if r >= 0 else -1}" for i, r in enumerate(comp.cdac))
    lines.append(f".param {signs}")
    text = "\n".join(lines) + "\n"
    if path:
        with open(path, "w") as handle:
            handle.write(text)
    return text


def write_model_values(loop, nrz, comp, path):
    """Nominal loop constants of the real-number model, in volts, seconds and resistor ratios.

    The NRZ loop keeps the FIR loop's state scaling and summer gain, so that one model can run
    either DAC with the same integrators.
    """
    s1 = FULL_SCALE / (comp.c1 * loop.k1 * comp.r_in * FS)
    s2 = s1 / (comp.r_2 * loop.k2 * FS * comp.c2)
    summer = 1 / (1 / comp.r_f1 + 1 / comp.r_f2)
    values = {
        "Rate1Nominal": 1 / (comp.r_in * comp.c1),
        "Rate2Nominal": 1 / (comp.r_2 * comp.c2),
        "RatioG": comp.r_in / comp.r_g,
        "FullScale": FULL_SCALE,
        "Summer1": summer / comp.r_f1,
        "Summer2": summer / comp.r_f2,
        "Nrz1": comp.summer_gain * nrz.c[0] / s1,
        "Nrz2": comp.summer_gain * nrz.c[1] / s2,
        "NrzDirect": comp.summer_gain * nrz.f[0],
    }
    for k, ratio in enumerate(comp.cdac):
        values[f"Comp{k + 1}"] = ratio * IREF * summer
    lines = ["// generated by make netlists from essfir/coefficients.py, do not edit"]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in values.items()]
    text = "\n".join(lines) + "\n"
    if path:
        with open(path, "w") as handle:
            handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="essfir loop coefficients")
    parser.add_argument("--write", metavar="FILE", help="write the component values as .param lines")
    parser.add_argument("--model", metavar="FILE", help="write the model's nominal constants")
    args = parser.parse_args(argv)
    base = nrz_loop(zero_angle())
    loop = fir_loop(base, FIR_TAPS)
    comp = components(loop)
    print(f"nrz: c = {base.c}, direct = {base.f[0]:.6f}")
    print(f"fir: c = {loop.c}, taps = {loop.f}")
    print(f"R_in {comp.r_in:.0f}, C1 {comp.c1 * 1e15:.1f} fF, R_2 {comp.r_2:.0f}, "
          f"C2 {comp.c2 * 1e15:.1f} fF, R_g {comp.r_g:.0f}, R_f1 {comp.r_f1:.0f}, R_f2 {comp.r_f2:.0f}")
    print(f"summer gain {comp.summer_gain * 1e3:.1f} mV a unit, cdac ratios {comp.cdac}, "
          f"trim weights {comp.trim}")
    text = write_params(comp, args.write)
    if args.model:
        write_model_values(loop, base, comp, args.model)
    if not args.write:
        print(text, end="")


if __name__ == "__main__":
    main()
