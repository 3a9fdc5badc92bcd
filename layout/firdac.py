import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("firdac")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def put(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params).cell_index()
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(x, y)))


def via(bottom, upper, x, y):
    put("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)


def label(net, metal, x1, y1, x2, y2):
    rect(metal + ".pin", x1, y1, x2, y2)
    top.shapes(layer[metal + ".pin"]).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def hwire(metal, x1, x2, y, half=0.12):
    rect(metal, x1, y - half, x2, y + half)


def vwire(metal, x, y1, y2, half=0.12):
    rect(metal, x - half, y1, x + half, y2)


# logic rows
# Devices stand on y0 with a channel of M2 tracks below and the supply rails above. Every gate is
# jogged in poly to its own column right of the device, so that each terminal has its own M1 stub.
TRACK_PITCH = 0.7
SUPPLIES = ("VDD", "VSS")


def track_y(y0, tracks, net):
    return y0 - 1.2 - TRACK_PITCH * tracks[net]


def logic_row(sections, x, y0, rail, tracks, terminals, axes=None):
    for kind, devices in sections:
        start = x
        previous = None
        for w, ng, s, g, d, *extra in devices:
            l = next((e for e in extra if not isinstance(e, str)), 0.13)
            side = next((e for e in extra if isinstance(e, str)), "right")
            if previous == "left" and side == "right":
                if axes is not None:
                    axes.append(x + 0.525)
                x += 1.05
            previous = side
            pitch = l + 0.38
            height = w / ng
            width = 0.3 + ng * pitch
            columns = []
            if side in ("left", "both"):
                columns.append(x + 0.6)
                x += 1.05
            first, last = x + 0.34, x + 0.34 + l + (ng - 1) * pitch
            if side in ("right", "both"):
                columns.append(x + width + 0.45)
            put(kind, x, y0, w=f"{w}u", l=f"{l}u", ng=ng)
            for i in range(ng + 1):
                xs = x + 0.15 + i * pitch
                net = s if i % 2 == 0 else d
                if net in SUPPLIES:
                    rect("Metal1", xs - 0.08, y0 + height - 0.2, xs + 0.08, rail + 0.2)
                else:
                    terminals.setdefault(net, []).append((xs, y0 + 0.1))
            for j in range(ng):
                rect("GatPoly", x + 0.34 + j * pitch, y0 - 0.6, x + 0.34 + l + j * pitch, y0 - 0.1)
            low = min([first] + [column - 0.15 for column in columns])
            high = max([last] + [column + 0.15 for column in columns])
            rect("GatPoly", low, y0 - 0.6, high, y0 - 0.3)
            for column in columns:
                via("GatPoly", "Metal1", column, y0 - 0.45)
                terminals.setdefault(g, []).append((column, y0 - 0.45))
            if side == "both" and axes is not None:
                axes.append(x + width / 2)
            x += width + (0.6 + 0.45 if side != "left" else 0.0)

        # tap strip under the section's rail
        if kind == "pmos":
            put("ntap1", start, rail, w=f"{x - start:.2f}u", l="1.6u")
            rect("NWell", start - 0.6, y0 - 0.4, x + 0.6, rail + 1.9)
        else:
            put("ptap1", start, rail, w=f"{x - start:.2f}u", l="1.6u")
        rect("Metal1", start, rail, x, rail + 1.6)
        level = rail + 1.25 if kind == "pmos" else rail + 0.35
        for xv in frange(start + 0.6, x - 0.3, 2.0):
            via("Metal1", "Metal2", xv, level)
        x += 1.6
    return x


def channel(terminals, y0, tracks, extend):
    for net, points in terminals.items():
        y = track_y(y0, tracks, net)
        for xs, ys in points:
            rect("Metal1", xs - 0.08, y, xs + 0.08, ys)
            via("Metal1", "Metal2", xs, y)
        xs = [p[0] for p in points] + extend.get(net, [])
        hwire("Metal2", min(xs) - 0.145, max(xs) + 0.145, y)


def rails(rail, x_left, x_right, x_vss, x_vdd):
    hwire("Metal2", x_left, x_right, rail + 0.35, 0.25)
    hwire("Metal2", x_left, x_right, rail + 1.25, 0.25)
    via("Metal2", "Metal3", x_vss, rail + 0.35)
    via("Metal2", "Metal3", x_vdd, rail + 1.25)


def frange(start, stop, step):
    values = []
    while start <= stop + 1e-9:
        values.append(round(start, 3))
        start += step
    return values


# flip-flop and tap device lists, (w, ng, s, g, d) with the length last where it is not 0.13
def flop(k, d, q, qb):
    def n(name):
        return f"{name}{k}"

    pmos = [
        (2, 1, "VDD", n("ck"), n("ckb")),
        (1, 1, "VDD", d, n("m1")),
        (1, 1, n("m1"), n("ckb"), n("x")),
        (0.3, 1, "VDD", n("m"), n("x"), 0.5),
        (4, 1, "VDD", n("x"), n("m")),
        (4, 1, "VDD", n("m"), n("mb")),
        (0.3, 1, "VDD", qb, q, 0.5),
        (4, 1, q, n("ck"), n("qtp")),
        (4, 1, n("qtp"), n("mb"), "VDD"),
        (4, 1, "VDD", n("m"), n("qtn")),
        (4, 1, n("qtn"), n("ck"), qb),
        (0.3, 1, "VDD", q, qb, 0.5),
    ]
    nmos = [
        (1, 1, "VSS", n("ck"), n("ckb")),
        (1, 1, "VSS", d, n("m2")),
        (1, 1, n("m2"), n("ck"), n("x")),
        (0.3, 1, "VSS", n("m"), n("x"), 0.5),
        (0.5, 1, "VSS", "pd", n("x")),
        (2, 1, "VSS", n("x"), n("m")),
        (2, 1, "VSS", n("m"), n("mb")),
        (0.5, 1, "VSS", qb, q),
        (3, 1, q, n("ckb"), n("qsp")),
        (3, 1, n("qsp"), n("mb"), "VSS"),
        (3, 1, "VSS", n("m"), n("qsn")),
        (3, 1, n("qsn"), n("ckb"), qb),
        (0.5, 1, qb, q, "VSS"),
    ]
    return [("pmos", pmos), ("nmos", nmos)]


# switch gate stage
# The gn half is drawn right of the clock pmos and the gp half is its mirror image. The cross
# devices take the other half's gate from a track of their own (gp<k>x, gn<k>x), joined to it under
# the stage.
def half(k, gate, other, data, node):
    def n(name):
        return f"{name}{k}"

    pmos = [
        (4, 1, "VDD", n(data), n("st" + node)),
        (4, 1, n("st" + node), n("ck"), n(gate)),
        (0.3, 1, n(gate), n(other) + "x", "VDD", 0.5),
        (1, 1, n("ckg"), n("ck"), "VDD"),
    ]
    nmos = [
        (0.5, 1, "VSS", n(data), n("sb" + node)),
        (1, 1, n("sb" + node), n("ckg"), n(gate)),
        (0.5, 1, n(gate), n(other) + "x", "VSS"),
        (0.5, 1, n("ckg"), n("ck"), "VSS"),
    ]
    return pmos, nmos


def mirror(devices):
    return [(w, ng, d, g, s, *extra, "left") for w, ng, s, g, d, *extra in reversed(devices)]


def drive(k):
    right_p, right_n = half(k, "gn", "gp", "m", "n")
    left_p, left_n = half(k, "gp", "gn", "mb", "p")
    return mirror(left_n), mirror(left_p) + right_p, right_n


def steer(k):
    pmos = []
    nmos = [(2, 1, f"tail{k}", f"gp{k}", "sp"), (2, 1, f"tail{k}", f"gn{k}", "sn")]
    return pmos, nmos


def tap(k):
    (left, pmos, right), (steer_p, steer_n) = drive(k), steer(k)
    swp, swn = steer_n
    return [("nmos", mirror([swp]) + left), ("pmos", steer_p + pmos), ("nmos", right + [swn])]


# sink array
# Five units a tap on three rows of seven, centre slot a dummy. Each tap's positions sum to
# (0, 0), so a linear gradient in either direction cancels within every tap.
SLOTS = {
    1: [(-3, -1), (-2, -1), (1, 0), (1, 1), (3, 1)],
    2: [(-3, 0), (-2, 0), (0, -1), (2, 1), (3, 0)],
    3: [(3, -1), (2, -1), (-1, 0), (-1, 1), (-3, 1)],
    4: [(-2, 1), (-1, -1), (0, 1), (1, -1), (2, 0)],
}
for positions in SLOTS.values():
    assert len(positions) == 5 and tuple(map(sum, zip(*positions))) == (0, 0)
OWNER = {slot: k for k, positions in SLOTS.items() for slot in positions}
assert len(OWNER) == 20

UNIT_X, UNIT_Y = 6.6, 11.8
TAIL_Y = {1: 3.0, 2: 4.5, 3: 6.0, 4: 7.5}


def unit(x, y, owner):
    put("nmos", x, y, w="1u", l="4u", ng=1)
    put("nmos", x + 4.38, y + 1.8, w="8u", l="1u", ng=1)
    rect("GatPoly", x + 0.34, y + 1.1, x + 5.72, y + 1.65)
    rect("Metal1", x + 4.45, y + 0.5, x + 4.61, y + 2.3)
    rect("Metal1", x + 0.07, y - 0.6, x + 0.23, y + 0.5)
    if owner:
        via("GatPoly", "Metal2", x + 2.0, y + 1.4)
        rect("Metal1", x + 1.8, y + 1.25, x + 2.2, y + 1.55)
        via("Metal1", "Metal2", x + 5.91, y + TAIL_Y[owner])
    else:
        # dummy, every terminal on VSS
        via("GatPoly", "Metal1", x + 2.0, y + 1.4)
        rect("Metal1", x + 1.92, y - 0.6, x + 2.08, y + 1.4)
        rect("Metal1", x + 4.45, y - 0.6, x + 4.61, y + 0.5)
        rect("Metal1", x + 5.83, y - 0.6, x + 5.99, y + 2.3)


def sink_array(x0, y0, x_vndac, x_tails):
    left, right = x0 - 2.0, x0 + 9 * UNIT_X + 0.8
    bottom, upper = y0 - 2.6, y0 + 5 * UNIT_Y - 1.2
    inner = right - left - 1.56

    # rows, each on its own substrate strip
    for row in range(-2, 3):
        y = y0 + (row + 2) * UNIT_Y
        put("ptap1", left + 0.78, y - 1.2, w=f"{inner:.2f}u", l="0.78u")
        rect("Metal1", left + 0.78, y - 1.2, right - 0.78, y - 0.42)
        for column in range(-4, 5):
            unit(x0 + (column + 4) * UNIT_X, y, OWNER.get((column, row)))
        if abs(row) < 2:
            hwire("Metal2", x_vndac - 0.2, x0 + 9 * UNIT_X, y + 1.4, 0.1)
            via("Metal2", "Metal3", x_vndac, y + 1.4)
        for k, x in x_tails.items():
            drains = [x0 + (column + 4) * UNIT_X + 5.91 for column, r in SLOTS[k] if r == row]
            if drains:
                hwire("Metal2", min(drains + [x]) - 0.2, max(drains + [x]) + 0.2, y + TAIL_Y[k], 0.15)
                via("Metal2", "Metal3", x, y + TAIL_Y[k])

    # ptap ring
    put("ptap1", left, bottom, w=f"{right - left:.2f}u", l="0.78u")
    put("ptap1", left, upper, w=f"{right - left:.2f}u", l="0.78u")
    put("ptap1", left, bottom + 0.78, w="0.78u", l=f"{upper - bottom - 0.78:.2f}u")
    put("ptap1", right - 0.78, bottom + 0.78, w="0.78u", l=f"{upper - bottom - 0.78:.2f}u")
    rect("Metal1", left, bottom, right, bottom + 0.78)
    rect("Metal1", left, upper, right, upper + 0.78)
    rect("Metal1", left, bottom, left + 0.78, upper + 0.78)
    rect("Metal1", right - 0.78, bottom, right, upper + 0.78)
    return left, right, bottom, upper + 0.78


# return array
# One 25-finger device a side a tap, eight rows in the order sp sn sn sp sp sn sn sp, so both
# sides share one centroid.
RETURN_ORDER = ["sp", "sn", "sn", "sp", "sp", "sn", "sn", "sp"]
RETURN_PITCH = 3.5


def return_row(x, y):
    put("pmos", x, y, w="25u", l="6u", ng=25)
    for j in range(25):
        gx = x + 0.34 + j * 6.38
        rect("GatPoly", gx + 2.85, y - 0.95, gx + 3.15, y - 0.1)
        via("GatPoly", "Metal1", gx + 3.0, y - 0.8)
    rect("Metal1", x - 1.0, y - 0.9, x + 159.8, y - 0.7)
    via("Metal1", "Metal2", x - 0.8, y - 0.8)
    for i in range(26):
        xs = x + 0.15 + i * 6.38
        via("Metal1", "Metal2", xs, y + 0.5)
        if i % 2 == 0:
            vwire("Metal2", xs, y - 1.1, y + 0.5, 0.1)
        else:
            vwire("Metal2", xs, y + 0.5, y + 2.0, 0.1)


def return_array(x0, y0, x_vpdac, x_lines, x_vdd):
    left, right = x0 - 3.0, x0 + 159.8 + 2.0
    bottom = y0 - 3.0
    upper = y0 + (len(RETURN_ORDER) - 1) * RETURN_PITCH + 2.6
    for row, side in enumerate(RETURN_ORDER):
        y = y0 + row * RETURN_PITCH
        return_row(x0, y)
        hwire("Metal2", x0, x_vdd, y - 0.9, 0.2)
        via("Metal2", "Metal3", x_vdd, y - 0.9)
        via("Metal1", "Metal2", right + 0.5, y - 0.9)
        hwire("Metal2", x0, x_lines[side] + 0.145, y + 1.8, 0.2)
        via("Metal2", "Metal3", x_lines[side], y + 1.8)
        hwire("Metal2", x_vpdac - 0.2, x0 - 0.6, y - 0.8, 0.1)
        via("Metal2", "Metal3", x_vpdac, y - 0.8)

    # ntap ring, 1 um wide for NBL.a
    put("ntap1", left, bottom, w=f"{right - left + 1:.2f}u", l="1u")
    put("ntap1", left, upper, w=f"{right - left + 1:.2f}u", l="1u")
    put("ntap1", left, bottom + 1, w="1u", l=f"{upper - bottom - 1:.2f}u")
    put("ntap1", right, bottom + 1, w="1u", l=f"{upper - bottom - 1:.2f}u")
    for x1, y1, x2, y2 in ((left, bottom, right + 1, bottom + 1), (left, upper, right + 1, upper + 1),
                           (left, bottom, left + 1, upper + 1), (right, bottom, right + 1, upper + 1)):
        rect("Metal1", x1, y1, x2, y2)
    rect("NWell", left - 0.5, bottom - 0.5, right + 1.5, upper + 1.5)
    return left, right + 1, bottom, upper + 1


def main(path):
    x_vss, x_vndac, x_vpdac = 1.5, 3.6, 4.6
    x0 = 7.0
    flop_pitch = 51.0
    flop_x = [x0 + 12.0 + flop_pitch * k for k in range(4)]
    x_sp, x_sn, x_vdd = x0 + 215.0, x0 + 216.0, x0 + 219.0
    width = x_vdd + 1.5

    # return array
    *_, p_top = return_array(x0 + 3.0, 5.0, x_vpdac, {"sp": x_sp, "sn": x_sn}, x_vdd)
    vwire("Metal3", x_vpdac, 5.0 - 1.0, 5.0 + 7 * RETURN_PITCH - 0.6, 0.2)

    # sink array, centred under the taps
    array_x = (flop_x[0] + flop_x[3]) / 2 + 22.0 - 4.5 * UNIT_X
    array_y = p_top + 5.0
    x_tails = {k: array_x + (2 * k - 1) * UNIT_X + 3.0 for k in range(1, 5)}
    a_left, a_right, a_bottom, a_top = sink_array(array_x, array_y, x_vndac, x_tails)
    vwire("Metal3", x_vndac, array_y + UNIT_Y + 1.2, array_y + 3 * UNIT_Y + 1.6, 0.2)
    strap = a_bottom + 0.39
    hwire("Metal2", x_vss, a_right, strap, 0.3)
    for xv in frange(a_left + 0.6, a_right - 0.6, 2.0):
        via("Metal1", "Metal2", xv, strap)
    via("Metal2", "Metal3", x_vss, strap)

    # tap row, one tap under each flip-flop
    # mirrored nets share a depth, each on its own side of the axis
    depth = {"ck": 0, "ckg": 1, "stp": 2, "stn": 2, "mb": 3, "m": 3, "sbp": 4, "sbn": 4, "gp": 5, "gn": 5}
    tap_tracks = {}
    for k in range(1, 5):
        tap_tracks.update({f"{name}{k}": i for name, i in depth.items()})
        tap_tracks.update({f"gp{k}x": 6, f"gn{k}x": 6, f"tail{k}": 10 + k})
    tap_tracks.update({"sp": 16, "sn": 15})
    tap_y0 = a_top + 1.2 + 16 * TRACK_PITCH + 1.4
    tap_rail = tap_y0 + 4.6
    tap_terminals = {}
    axes = []
    for k in range(1, 5):
        logic_row(tap(k), flop_x[k - 1], tap_y0, tap_rail, tap_tracks, tap_terminals, axes)
    rails(tap_rail, x_vss - 1.0, width, x_vss, x_vdd)

    # each gate joins its cross devices on the other side through a jumper below the stage, gp's
    # on track 8 and gn's on track 9, with equal lengths of M3. VSS shields on tracks 7 and 10 give
    # each jumper the same neighbours (the other jumper and a shield) and keep the tails, which
    # run below, off the gates: a tail nearer one gate takes that gate's swing as charge in one
    # direction only.
    tap_extend = {}
    for track in (7, 10):
        y_shield = track_y(tap_y0, {"shield": track}, "shield")
        hwire("Metal2", x_vss, x_vdd, y_shield)
        via("Metal2", "Metal3", x_vss, y_shield)
    for k, axis in enumerate(axes, 1):
        x_a = max(x for x, _ in tap_terminals[f"gp{k}"]) + 0.25
        x_b = min(x for x, _ in tap_terminals[f"gp{k}x"]) + 0.3
        y = {i: track_y(tap_y0, {"i": i}, "i") for i in (5, 6, 8, 9)}
        for gate, a, b, level in ((f"gp{k}", x_a, x_b, 8), (f"gn{k}", 2 * axis - x_a, 2 * axis - x_b, 9)):
            tap_extend[gate] = [a]
            vwire("Metal3", a, y[9] - 0.1, y[5] + 0.1, 0.1)
            vwire("Metal3", b, y[9] - 0.1, y[6] + 0.1, 0.1)
            hwire("Metal2", min(a, b) - 0.145, max(a, b) + 0.145, y[level])
            for x, i in ((a, 5), (a, level), (b, level), (b, 6)):
                via("Metal2", "Metal3", x, y[i])
        assert 2 * axis - x_a - x_a > 0.8

    # flop row
    # nets that switch together are kept off neighbouring tracks, with the static pd and c
    # as shields, because their coupling counts twice
    local = ["ck", "m1", "ckb", "x", "m2", "mb", "qt", "m", "qs"]
    shared = ["q1", "q3", "pd", "q2", "q4", "c", "q1b", "q2b", "q3b", "q4b", "dn", "dout"]
    flop_tracks = {f"{name}{k}": i for i, name in enumerate(local) for k in range(1, 5)}
    for k in range(1, 5):
        flop_tracks.update({f"qsp{k}": local.index("qs"), f"qsn{k}": local.index("qs")})
        flop_tracks.update({f"qtp{k}": local.index("qt"), f"qtn{k}": local.index("qt")})
    flop_tracks.update({name: len(local) + i for i, name in enumerate(shared)})
    flop_y0 = tap_rail + 1.6 + 1.2 + 20 * TRACK_PITCH + 1.4
    flop_rail = flop_y0 + 5.6
    flop_terminals = {}

    # bitstream buffer next to the first flop, to keep q1 short
    buffer = [
        ("pmos", [(1, 1, "VDD", "q1", "dn"), (6, 2, "VDD", "dn", "dout")]),
        ("nmos", [(0.5, 1, "VSS", "q1", "dn"), (3, 1, "VSS", "dn", "dout")]),
    ]
    logic_row(buffer, x0, flop_y0, flop_rail, flop_tracks, flop_terminals)
    for k in range(1, 5):
        logic_row(flop(k, "c" if k == 1 else f"q{k - 1}", f"q{k}", f"q{k}b"), flop_x[k - 1], flop_y0,
                  flop_rail, flop_tracks, flop_terminals)
    rails(flop_rail, x_vss - 1.0, width, x_vss, x_vdd)

    # master outputs down to the gate stage, a mirrored pair about its axis
    flop_extend = {}
    for k, axis in enumerate(axes, 1):
        x_mb = max(x for x, _ in tap_terminals[f"mb{k}"]) - 0.3
        for net, x in ((f"mb{k}", x_mb), (f"m{k}", 2 * axis - x_mb)):
            flop_extend[net] = [x]
            tap_extend[net] = [x]
            vwire("Metal3", x, track_y(tap_y0, tap_tracks, net), track_y(flop_y0, flop_tracks, net), 0.1)
            via("Metal2", "Metal3", x, track_y(flop_y0, flop_tracks, net))
            via("Metal2", "Metal3", x, track_y(tap_y0, tap_tracks, net))

    # tails down into the array, sp and sn down to the returns and the block edge
    for k, x in x_tails.items():
        y = track_y(tap_y0, tap_tracks, f"tail{k}")
        tap_extend[f"tail{k}"] = [x]
        vwire("Metal3", x, array_y + UNIT_Y + TAIL_Y[k] - 0.2, y, 0.1)
        via("Metal2", "Metal3", x, y)
    for net, x in (("sp", x_sp), ("sn", x_sn)):
        y = track_y(tap_y0, tap_tracks, net)
        tap_extend[net] = [x]
        vwire("Metal3", x, 0.0, y + 0.1, 0.2)
        via("Metal2", "Metal3", x, y)
        label(net, "Metal3", x - 0.2, 0.0, x + 0.2, 0.6)

    # clock tree, equal branches to the four flops, each entering once on its gate stage's axis
    drops = axes
    level = [flop_rail + 2.5, flop_rail + 3.5]
    height = flop_rail + 4.5
    for k, x in enumerate(drops, 1):
        y = track_y(flop_y0, flop_tracks, f"ck{k}")
        y_tap = track_y(tap_y0, tap_tracks, f"ck{k}")
        flop_extend[f"ck{k}"] = [x]
        tap_extend[f"ck{k}"] = [x]
        vwire("Metal3", x, y_tap - 0.1, level[0], 0.1)
        via("Metal2", "Metal3", x, y)
        via("Metal2", "Metal3", x, y_tap)
        via("Metal2", "Metal3", x, level[0])
    pairs = [(drops[0] + drops[1]) / 2, (drops[2] + drops[3]) / 2]
    hwire("Metal2", drops[0] - 0.145, drops[1] + 0.145, level[0], 0.1)
    hwire("Metal2", drops[2] - 0.145, drops[3] + 0.145, level[0], 0.1)
    for x in pairs:
        vwire("Metal3", x, level[0] - 0.1, level[1] + 0.1, 0.1)
        via("Metal2", "Metal3", x, level[0])
        via("Metal2", "Metal3", x, level[1])
    hwire("Metal2", pairs[0] - 0.145, pairs[1] + 0.145, level[1], 0.1)
    middle = sum(pairs) / 2
    vwire("Metal3", middle, level[1] - 0.1, height, 0.1)
    via("Metal2", "Metal3", middle, level[1])
    label("ck", "Metal3", middle - 0.1, height - 0.6, middle + 0.1, height)

    channel(tap_terminals, tap_y0, tap_tracks, tap_extend)
    channel(flop_terminals, flop_y0, flop_tracks, flop_extend)

    # supply trunks
    vwire("Metal3", x_vss, 0.0, height, 1.0)
    vwire("Metal3", x_vdd, 0.0, height, 1.0)
    label("VSS", "Metal3", x_vss - 1.0, height - 1.0, x_vss + 1.0, height)
    label("VDD", "Metal3", x_vdd - 1.0, height - 1.0, x_vdd + 1.0, height)

    # port labels
    label("vndac", "Metal3", x_vndac - 0.2, array_y + UNIT_Y + 1.2, x_vndac + 0.2, array_y + UNIT_Y + 1.8)
    label("vpdac", "Metal3", x_vpdac - 0.2, 4.0, x_vpdac + 0.2, 4.6)
    for net in ("c", "pd", "dout", "q1", "q2", "q3", "q4", "q1b", "q2b", "q3b", "q4b"):
        x = min(x for x, _ in flop_terminals[net])
        y = track_y(flop_y0, flop_tracks, net)
        label(net, "Metal2", x - 0.145, y - 0.12, x + 0.145, y + 0.12)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"firdac {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
