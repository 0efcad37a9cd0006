"""Folded-cascode OTA layout"""

import sys

from layout.devices import Drawing, box, generate, span

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
MOS = {"guard": 0, "topc": 1, "botc": 0}

DEVICES = {
    "pair": (PFET, {"w": 15, "l": 0.5, "nf": 5, **MOS}),
    "dummy": (PFET, {"w": 15, "l": 0.5, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    "cascode_in": (PFET, {"w": 7, "l": 0.5, "nf": 4, **MOS}),
    "replica": (PFET, {"w": 7, "l": 0.5, "nf": 1, **MOS}),
    "sink": (NFET, {"w": 7, "l": 4, "nf": 4, **MOS}),
    "cascode": (NFET, {"w": 7, "l": 2, "nf": 2, **MOS}),
    "pcascode": (PFET, {"w": 10, "l": 1, "nf": 1, **MOS}),
    "load": (PFET, {"w": 6, "l": 2, "nf": 1, **MOS}),
    "tail": (PFET, {"w": 7, "l": 2, "nf": 7, **MOS}),
    "diode": (PFET, {"w": 7, "l": 2, "nf": 4, **MOS}),
    "mirror_n": (PFET, {"w": 7, "l": 2, "nf": 2, **MOS}),
    "mirror_c": (PFET, {"w": 7, "l": 2, "nf": 1, **MOS}),
    "sink_ref": (NFET, {"w": 7, "l": 4, "nf": 2, **MOS}),
    "cascode_bias": (NFET, {"w": 0.84, "l": 2, "nf": 1, **MOS}),
    "degen": ("sky130_fd_pr__res_high_po_1p41", {"w": 1.41, "l": 18, "guard": 0}),
    "selfbias": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 22.015, "guard": 0}),
    "drop": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 17.015, "guard": 0}),
}

# Rows of the input pair, and the pitch of its units
PAIR_UPPER, PAIR_LOWER = 0.0, -17.56
PAIR_X = [4.14, 9.14, 14.14, 19.14]
DUMMY_X = [0.72, 22.56]
PAIR_RIGHT = 23.28
PAIR_CENTER = 11.64
STRAP = (0, PAIR_LOWER + 7.88, PAIR_RIGHT, PAIR_UPPER - 7.88)
IN_TRACK = 9.0
IN_LEFT, IN_RIGHT = (-2.5,), (PAIR_RIGHT + 2.5,)
VCMD_X = (-1.3, PAIR_RIGHT + 1.3)
VCMD_TRACK = -26.3
DRAIN_A_X, DRAIN_B_X = 10.4, 12.9
CASCODE_IN_BAR = -27.4
CASCODE_IN_Y = -31.48
CASCODE_IN_X = (8.9, 14.4)
REPLICA_X = 19.6
TAIL_X = 19.2
FOLD_A_X, FOLD_B_X = 9.0, 14.4
SINK_UPPER, SINK_LOWER = -41.42, -51.655
SINK_X = (2.54, 20.74)
SOURCE_A_Y, SOURCE_B_Y = -46.2, -46.9
DEGEN_X = (-11.9, -14.6)
DEGEN_DUMMY_X = (-9.2, -17.3)
CASCODE_Y = -62.655
CASCODE_X = (3.39, 8.89, 14.39, 19.89)
FOLD_A_Y = -56.6
PCASCODE_Y = -73.9
PCASCODE_X = (8.34, 10.54, 12.74, 14.94)
LOAD_Y = -85.34
LOAD_X = (10.04, 13.24)
PCASCODE_GATE_X, OUT_X, LOAD_GATE_X = 11.64, 13.0, 12.0
LOAD_A_Y, LOAD_B_Y = -80.4, -81.1
SELFBIAS_X = (31.0, 33.2)
LOAD_GATE_RISE_X = 34.6
OUT_Y = -70.0
TAIL_Y = -94.2
TAIL_HALVES_X = (3.04, 20.24)
BIAS_Y = -102.64
DIODE_X, MIRROR_N_X, MIRROR_C_X = 4.0, 12.5, 17.5
WELL = (-6.3, -67.8, 29.6, -107.6)
REFERENCE_Y = -113.2
REPLICA_SINK_X, SINK_REF_X, REF_CASCODE_X, CASCODE_BIAS_X = -1.0, 8.7, (16.4, 22.0), 26.6
BIAS_N_LINK_Y = -108.6
RESISTOR_Y = -129.5
RESISTOR_PITCH = 1.81
VSS_Y = -119.5
DROP_X = (27.5, 29.7)
VSS_X = -19.5
BUS = {"bias_n": 36.5, "cascode_n": 37.5, "cascode_in": 38.5, "replica": 39.5}


def end_gates(ends):
    """Centres of the via landings at the outer ends of the two end units' gate bars."""
    left, right = ends
    return left[0] + 0.25, right[2] - 0.25


def draw_pair(top, devices):
    """Input pair, ABBA over BAAB with a dummy at each row end, sources on one strap."""
    ports = {}
    bars = {}
    gates = {}
    for y, flip, order in ((PAIR_UPPER, False, "ABBA"), (PAIR_LOWER, True, "BAAB")):
        sign = -1 if flip else 1
        for x, side in zip(PAIR_X, order):
            unit = top.place(devices["pair"], x, y, flip_y=flip)
            terminal = top.mos(unit, drain_at=0.3 if side == "A" else 0.7)
            bars.setdefault((y, side), []).append(terminal["drain"])
            gates.setdefault((y, side), []).append(terminal["gate"])

        # Dummies: every terminal on the strap
        for x in DUMMY_X:
            dummy = top.place(devices["dummy"], x, y - sign * 0.36, flip_y=flip)
            strips = dummy.strips()
            edge = strips[0][1] if not flip else strips[0][3]
            strap_edge = STRAP[3] if not flip else STRAP[1]
            top.rect("met1", (strips[0][0], min(edge + sign * 0.05, strap_edge),
                              strips[1][2], max(edge + sign * 0.05, strap_edge)))

        # Join the drains of each side across the row
        for side in "AB":
            top.rect("met2", span(bars[(y, side)]))

    # Common source strap with the well tap under it
    strap = STRAP
    top.rect("met1", strap)
    middle = (strap[1] + strap[3]) / 2
    top.tap("n", (-0.7, middle - 0.25, PAIR_RIGHT + 0.7, middle + 0.25))
    ports["tail"] = strap

    # Well taps beside the row ends, for latch-up
    for x in (-0.45, PAIR_RIGHT + 0.45):
        top.tap("n", (x - 0.25, middle + 0.25, x + 0.25, PAIR_UPPER + 7.3), metal=False)
        top.tap("n", (x - 0.25, PAIR_LOWER - 7.3, x + 0.25, middle - 0.25), metal=False)

    # Gate straps: the centre pair joined, the end units each on their own
    # The end units reach their legs on met2 or met3, because a met1 strap past the
    # row's end would short the dummy's strips to the gate net.
    for y, centre, ends in ((PAIR_UPPER, "B", "A"), (PAIR_LOWER, "A", "B")):
        left, right = sorted(gates[(y, ends)])
        joined = span(gates[(y, centre)])
        top.rect("met1", joined)
        top.rect("met1", left)
        top.rect("met1", right)
        ports[(y, "centre")] = joined
        ports[(y, "ends")] = (left, right)

    # in: one track over the upper row, legs down both sides to the lower row's end units
    track = (IN_LEFT[0] - 0.3, IN_TRACK - 0.3, IN_RIGHT[0] + 0.3, IN_TRACK + 0.3)
    top.rect("met3", track)
    top.via("met1", "met3", (PAIR_CENTER - 0.25, 7.47, PAIR_CENTER + 0.25, 7.85))
    top.rect("met3", (PAIR_CENTER - 0.25, 7.47, PAIR_CENTER + 0.25, IN_TRACK))
    low = PAIR_LOWER - 7.64
    for leg, end in zip((IN_LEFT, IN_RIGHT), end_gates(ports[(PAIR_LOWER, "ends")])):
        top.vwire("met3", leg[0], low - 0.2, IN_TRACK, 0.6)
        top.via("met1", "met2", box(end, low, 0.5, 0.26))
        top.via("met2", "met3", box(end, low, 0.5, 0.38))
        top.hwire("met3", leg[0], end, low, 0.38)
    ports["in"] = track

    # vcmd: legs inside those of in, joined under the lower row
    high = PAIR_UPPER + 7.64
    for x, end in zip(VCMD_X, end_gates(ports[(PAIR_UPPER, "ends")])):
        top.via("met1", "met2", box(end, high, 0.5, 0.26))
        top.hwire("met2", x, end, high, 0.38)
        top.vwire("met2", x, VCMD_TRACK - 0.25, high + 0.19, 0.5)
    top.via("met1", "met2", box(PAIR_CENTER, low, 0.5, 0.38))
    top.vwire("met2", PAIR_CENTER, VCMD_TRACK, low, 0.5)
    ports["vcmd"] = (VCMD_X[0] - 0.25, VCMD_TRACK - 0.25, VCMD_X[1] + 0.25, VCMD_TRACK + 0.25)
    top.rect("met2", ports["vcmd"])

    # Drains: one met3 column each through both rows
    for x, side in ((DRAIN_A_X, "A"), (DRAIN_B_X, "B")):
        for y in (PAIR_UPPER, PAIR_LOWER):
            bar = span(bars[(y, side)])
            top.via("met2", "met3", (x - 0.25, bar[1] - 0.04, x + 0.25, bar[3] + 0.04))
        top.vwire("met3", x, CASCODE_IN_BAR, span(bars[(PAIR_UPPER, side)])[3], 0.5)
    return ports


def draw_cascode_in(top, devices):
    """Pair cascodes and the replica that sets their gate, in the pair's well."""
    ports = {}
    gates = []
    for x, drain_x, fold_x in zip(CASCODE_IN_X, (DRAIN_A_X, DRAIN_B_X), (FOLD_A_X, FOLD_B_X)):
        device = top.place(devices["cascode_in"], x, CASCODE_IN_Y, flip_y=True)
        terminal = top.mos(device)
        gates.append(terminal["gate"])
        bar = terminal["source"]
        top.via("met1", "met3", (drain_x - 0.25, bar[1] - 0.03, drain_x + 0.25, bar[3] + 0.03))
        drain = terminal["drain"]
        top.via("met2", "met3", (fold_x - 0.25, drain[1] - 0.04, fold_x + 0.25, drain[3] + 0.04))
    ports["cascode_in"] = span(gates)
    top.rect("met1", ports["cascode_in"])

    replica = top.place(devices["replica"], REPLICA_X, CASCODE_IN_Y, flip_y=True)
    terminal = top.mos(replica)

    # Tie the replica's gate to its drain
    top.rect("met1", replica.map((0.0, 3.30, 0.51, 3.755)))
    bar = terminal["source"]
    top.via("met1", "met3", (TAIL_X - 0.25, bar[1] - 0.03, TAIL_X + 0.25, bar[3] + 0.03))
    ports["replica"] = terminal["drain"]

    # Tail from the pair's strap
    strap_y = (PAIR_LOWER + PAIR_UPPER) / 2
    top.via("met1", "met3", box(TAIL_X, strap_y, 0.5, 0.46))
    top.vwire("met3", TAIL_X, bar[1], strap_y, 0.5)
    return ports


def draw_sinks(top, devices):
    """Folding sinks as AB over BA, sources facing, degeneration at the left."""
    ports = {}
    bars = {}
    gates = {}
    sources = {}
    for y, flip, order in ((SINK_UPPER, False, "AB"), (SINK_LOWER, True, "BA")):
        for x, side in zip(SINK_X, order):
            device = top.place(devices["sink"], x, y, flip_y=flip)
            terminal = top.mos(device, drain_at=0.3 if side == "A" else 0.7)
            bars.setdefault(side, []).append(terminal["drain"])
            gates.setdefault(y, []).append(terminal["gate"])
            sources[(y, side)] = terminal["source"]
        top.rect("met1", span(gates[y]))
    for side in "AB":
        for bar in bars[side]:
            top.rect("met2", (SINK_X[0] - 8.25, bar[1], SINK_X[1] + 8.25, bar[3]))
    ports["bias_n"] = (span(gates[SINK_UPPER]), span(gates[SINK_LOWER]))

    # Fold columns through both rows
    for x, side in ((FOLD_A_X, "A"), (FOLD_B_X, "B")):
        for bar in bars[side]:
            top.via("met2", "met3", (x - 0.25, bar[1] - 0.04, x + 0.25, bar[3] + 0.04))

    # Sources: met2 lines along the gap, met1 jogs to the bars
    for y, line, jogs in ((SOURCE_A_Y, DEGEN_X[0], ((SINK_UPPER, "A", 11.0), (SINK_LOWER, "A", 12.3))),
                          (SOURCE_B_Y, DEGEN_X[1], ((SINK_UPPER, "B", 13.0), (SINK_LOWER, "B", 10.0)))):
        for row, side, x in jogs:
            bar = sources[(row, side)]
            top.rect("met1", (x - 0.13, min(bar[1], y - 0.16), x + 0.13, max(bar[3], y + 0.16)))
            top.via("met1", "met2", box(x, y, 0.26, 0.32))
        right = max(x for _, _, x in jogs)
        top.hwire("met2", line - 0.25, right + 0.13, y, 0.32)
        top.place(devices["degen"], line, y - 10.0)
        top.via("met1", "met2", box(line, y, 0.5, 0.32))

    # Degeneration dummies at both ends of the array, each head tied to vss by a strip on its outer side
    for x, y, side in ((DEGEN_DUMMY_X[0], SOURCE_A_Y, 1), (DEGEN_DUMMY_X[1], SOURCE_B_Y, -1)):
        dummy = top.place(devices["degen"], x, y - 10.0)
        bottom, upper = dummy.heads()
        inner = bottom[2] - 0.2 if side > 0 else bottom[0] + 0.2
        outer = x + side * 1.5
        top.rect("met1", (min(inner, outer), bottom[1], max(inner, outer), upper[3]))

    # Substrate taps in the gap and under the lower row, for latch-up
    # The gap tap carries no metal under the source jogs, where li alone joins its two halves.
    gap = (SINK_X[0] - 8.5, -46.8, SINK_X[1] + 8.5, -46.3)
    top.tap("p", gap, metal=False)
    for piece in ((gap[0], gap[1], 9.4, gap[3]), (13.6, gap[1], gap[2], gap[3])):
        top.rect("met1", piece)
        top.cuts("mcon", piece, 0.17, 0.19, 0.1)
    top.tap("p", (CASCODE_X[0] - 2.2, -57.75, CASCODE_X[3] + 2.2, -57.25))

    # Gap tap down to the row tap past the sinks' right end, the row tap to the vss spine on met3
    # The sources' met2 lines run over the gap tap's whole left half, so no via can land there.
    top.rect("met1", (gap[2], gap[1], 29.85, gap[3]))
    top.rect("met1", (CASCODE_X[3] + 2.2, -57.75, 29.85, -57.25))
    for y in (-46.55, -57.5):
        top.via("met1", "met2", box(29.6, y, 0.5, 0.5))
    top.vwire("met2", 29.6, -57.5, -46.55, 0.5)
    x, y = CASCODE_X[0] - 1.8, -57.5
    top.via("met1", "met3", box(x, y, 0.5, 0.5))
    top.hwire("met3", VSS_X - 0.25, x + 0.25, y, 0.5)
    top.via("met1", "met3", box(VSS_X, y, 0.5, 0.5))
    return ports


def draw_cascodes(top, devices):
    """NMOS cascodes, ABBA, sources facing the sinks."""
    ports = {}
    bars = {}
    sources = {}
    gates = []
    for x, side in zip(CASCODE_X, "ABBA"):
        device = top.place(devices["cascode"], x, CASCODE_Y, flip_y=True)
        terminal = top.mos(device, drain_at=0.3 if side == "A" else 0.7)
        bars.setdefault(side, []).append(terminal["drain"])
        sources.setdefault(side, []).append(terminal["source"])
        gates.append(terminal["gate"])
    top.rect("met1", span(gates))
    top.rect("met1", span(sources["B"]))
    for side in "AB":
        top.rect("met2", span(bars[side]))
    ports["cascode_n"] = span(gates)
    ports["pcascode_gate"] = span(bars["A"])
    ports["out"] = span(bars["B"])

    # fold_b lands on the joined B sources, fold_a spreads on met2 to the A ends
    bar = span(sources["B"])
    top.via("met1", "met3", (FOLD_B_X - 0.25, bar[1] - 0.03, FOLD_B_X + 0.25, bar[3] + 0.03))
    top.vwire("met3", FOLD_B_X, bar[1], CASCODE_IN_Y + 0.2, 0.5)
    top.via("met2", "met3", box(FOLD_A_X, FOLD_A_Y, 0.5, 0.4))
    top.vwire("met3", FOLD_A_X, FOLD_A_Y - 0.2, CASCODE_IN_Y + 0.2, 0.5)
    ends = [CASCODE_X[0], CASCODE_X[3]]
    top.hwire("met2", ends[0] - 0.25, ends[1] + 0.25, FOLD_A_Y, 0.4)
    for x, source in zip(ends, sources["A"]):
        top.vwire("met2", x, source[1], FOLD_A_Y, 0.5)
        top.via("met1", "met2", (x - 0.25, source[1] - 0.03, x + 0.25, source[3] + 0.03))
    return ports


def draw_loads(top, devices):
    """PMOS cascodes ABBA and loads, with the self-bias resistor beside them."""
    ports = {}
    bars = {}
    sources = {}
    gates = []
    row = []
    for x, side in zip(PCASCODE_X, "ABBA"):
        device = top.place(devices["pcascode"], x, PCASCODE_Y)
        row.append(device)
        terminal = top.mos(device, drain_at=0.3 if side == "A" else 0.7)
        bars.setdefault(side, []).append(terminal["drain"])
        sources.setdefault(side, []).append(terminal["source"])
        gates.append(terminal["gate"])
    gate = span(gates)
    top.rect("met1", gate)
    top.merge("psdm", row)
    for side in "AB":
        top.rect("met2", span(bars[side]))
    load_gate_bar = span(bars["A"])

    # Gate from the A cascode's drain, output from the B one
    y = (gate[1] + gate[3]) / 2
    top.via("met1", "met3", box(PCASCODE_GATE_X, y, 0.5, 0.38))
    top.vwire("met3", PCASCODE_GATE_X, y - 0.19, -61.1, 0.5)
    top.via("met2", "met3", (PCASCODE_GATE_X - 0.25, -61.3, PCASCODE_GATE_X + 0.25, -60.9))
    top.vwire("met3", OUT_X, span(bars["B"])[1], -63.9, 0.5)
    for y in (-63.9, (span(bars["B"])[1] + span(bars["B"])[3]) / 2):
        top.via("met2", "met3", box(OUT_X, y, 0.5, 0.4))
    top.via("met2", "met3", box(OUT_X, OUT_Y, 0.5, 0.4))
    ports["out"] = (OUT_X - 0.25, OUT_Y - 0.2, OUT_X + 0.25, OUT_Y + 0.2)

    # Loads, their drains up to the cascode sources on two met2 lines
    load_gates = []
    loads = []
    for x, line in zip(LOAD_X, (LOAD_A_Y, LOAD_B_Y)):
        device = top.place(devices["load"], x, LOAD_Y)
        loads.append(device)
        terminal = top.mos(device)
        load_gates.append(terminal["gate"])
        drain = terminal["drain"]
        cx = (drain[0] + drain[2]) / 2
        for y in (line, (drain[1] + drain[3]) / 2):
            top.via("met2", "met3", box(cx, y, 0.5, 0.4))
        top.vwire("met3", cx, drain[1], line + 0.2, 0.5)
        top.hwire("met2", min(cx, 7.5) - 0.25, cx + 0.25, line, 0.32)
    for side, line in (("A", LOAD_A_Y), ("B", LOAD_B_Y)):
        for source in sources[side]:
            x = (source[0] + source[2]) / 2
            top.rect("met1", (x - 0.13, line - 0.16, x + 0.13, source[3]))
            top.via("met1", "met2", box(x, line, 0.26, 0.32))
    top.hwire("met2", PCASCODE_X[0] - 0.9, PCASCODE_X[3] - 0.4, LOAD_A_Y, 0.32)
    top.hwire("met2", PCASCODE_X[1] - 0.9, LOAD_X[1] + 1.4, LOAD_B_Y, 0.32)
    top.merge("psdm", loads)
    load_gate = span(load_gates)
    top.rect("met1", load_gate)
    y = (load_gate[1] + load_gate[3]) / 2
    top.via("met1", "met3", (LOAD_GATE_X - 0.25, y - 0.17, LOAD_GATE_X + 0.25, y + 0.21))
    y_bar = (load_gate_bar[1] + load_gate_bar[3]) / 2
    top.via("met2", "met3", box(LOAD_GATE_X, y_bar, 0.5, 0.4))
    top.vwire("met3", LOAD_GATE_X, y - 0.17, y_bar + 0.2, 0.5)

    # Self-bias resistor in two segments, joined at the bottom
    segments = [top.place(devices["selfbias"], x, -73.35) for x in SELFBIAS_X]
    heads = [segment.heads() for segment in segments]
    top.rect("met1", span([heads[0][0], heads[1][0]]))
    top.hwire("met2", 20.0, SELFBIAS_X[0] + 0.25, -61.1, 0.4)
    top.via("met1", "met2", (SELFBIAS_X[0] - 0.13, -61.3, SELFBIAS_X[0] + 0.13, -60.9))
    top.hwire("met1", SELFBIAS_X[1] - 0.125, LOAD_GATE_RISE_X, -61.1, 0.4)
    top.via("met1", "met3", (LOAD_GATE_RISE_X - 0.25, -61.33, LOAD_GATE_RISE_X + 0.25, -60.87))
    top.vwire("met3", LOAD_GATE_RISE_X, y_bar, -61.1, 0.5)
    top.via("met2", "met3", box(LOAD_GATE_RISE_X, y_bar, 0.5, 0.4))
    top.hwire("met2", load_gate_bar[2], LOAD_GATE_RISE_X, y_bar, 0.32)
    return ports


def draw_bias(top, devices):
    """Tail source, bias mirror and the references, at the far end from the pair."""
    ports = {}

    # Tail halves, sources up to the strap shared with the loads
    bars, gates = [], []
    for x in TAIL_HALVES_X:
        device = top.place(devices["tail"], x, TAIL_Y, flip_y=True)
        terminal = top.mos(device)
        bars.append(terminal["drain"])
        gates.append(terminal["gate"])
    bar = span(bars)
    top.rect("met2", bar)
    top.via("met2", "met3", (TAIL_X - 0.25, bar[1] - 0.04, TAIL_X + 0.25, bar[3] + 0.04))
    top.vwire("met3", TAIL_X, bar[1], CASCODE_IN_BAR, 0.5)
    strap = (WELL[0], TAIL_Y + 3.88, WELL[2], LOAD_Y - 3.38)
    top.rect("met1", strap)
    middle = (strap[1] + strap[3]) / 2
    top.tap("n", (WELL[0] + 0.5, middle - 0.25, WELL[2] - 0.5, middle + 0.25))

    # Diode and mirrors, gates on one strap with the tail's
    terminals = {}
    for key, x in (("diode", DIODE_X), ("mirror_n", MIRROR_N_X), ("mirror_c", MIRROR_C_X)):
        device = top.place(devices[key], x, BIAS_Y)
        terminals[key] = top.mos(device)
        gates.append(terminals[key]["gate"])
    ib = span(gates)
    top.rect("met1", ib)
    y_ib = (ib[1] + ib[3]) / 2
    drain = terminals["diode"]["drain"]
    x = drain[0] + 0.13
    top.vwire("met2", x, drain[1], y_ib + 0.16, 0.26)
    top.via("met1", "met2", box(x, y_ib, 0.26, 0.32))
    top.via("met1", "met2", (WELL[0] + 1.0, y_ib - 0.16, WELL[0] + 1.5, y_ib + 0.16))
    ports["ib"] = (-20.0, y_ib - 0.2, WELL[0] + 1.5, y_ib + 0.2)
    top.rect("met2", ports["ib"])

    # n-well ring at vdd, its bottom side the strap of the mirror sources
    top.ring("n", WELL[0:1] + (WELL[3],) + WELL[2:3] + (WELL[1],), 0.5)
    for terminal in terminals.values():
        source = terminal["source"]
        top.rect("met1", (source[0], WELL[3] + 0.25, source[2], source[3]))
    top.rect("nwell", (WELL[0] - 0.18, WELL[3] - 0.18, WELL[2] + 0.18, WELL[1] + 0.18))
    ports["vdd"] = (WELL[0], WELL[3], WELL[0] + 0.5, WELL[1])

    # References: sinks of a quarter current, replica sink, cascode and its bias diode
    references = {}
    for key, device, x, drain_at in (("replica_sink", "sink_ref", REPLICA_SINK_X, 0.3),
                                     ("sink_ref", "sink_ref", SINK_REF_X, 0.3),
                                     ("ref_cascode_1", "cascode", REF_CASCODE_X[0], 0.5),
                                     ("ref_cascode_2", "cascode", REF_CASCODE_X[1], 0.5)):
        references[key] = top.mos(top.place(devices[device], x, REFERENCE_Y), drain_at=drain_at)
    diode = top.place(devices["cascode_bias"], CASCODE_BIAS_X, REFERENCE_Y + 3.08)
    references["cascode_bias"] = top.mos(diode)
    top.rect("met1", diode.map((0.5, 0.2, 1.26, 0.655)))
    bias_n = span([references["replica_sink"]["gate"], references["sink_ref"]["gate"]])
    cascode_n = span([references[k]["gate"] for k in ("ref_cascode_1", "ref_cascode_2", "cascode_bias")])
    top.rect("met1", bias_n)
    top.rect("met1", cascode_n)
    top.rect("met2", span([references["ref_cascode_1"]["drain"], references["ref_cascode_2"]["drain"]]))
    top.rect("met1", span([references["ref_cascode_1"]["source"], references["ref_cascode_2"]["source"]]))

    # Mirror drains down to the reference gates
    y_n = (bias_n[1] + bias_n[3]) / 2
    y_ref = (references["ref_cascode_1"]["drain"][1] + references["ref_cascode_1"]["drain"][3]) / 2
    drain = terminals["mirror_n"]["drain"]
    top.vwire("met2", MIRROR_N_X, drain[1], y_ref - 0.16, 0.5)
    top.via("met1", "met2", box(MIRROR_N_X, y_n, 0.5, 0.26))
    top.hwire("met2", MIRROR_N_X - 0.25, REF_CASCODE_X[0], y_ref, 0.32)
    drain = terminals["mirror_c"]["drain"]
    x = (drain[0] + drain[2]) / 2
    top.vwire("met2", x, drain[1], y_n - 0.13, 0.5)
    top.via("met1", "met2", box(x, y_n, 0.5, 0.26))
    top.tap("p", (REPLICA_SINK_X - 4.5, -108.9, CASCODE_BIAS_X + 1.4, -108.4))
    top.hwire("met1", VSS_X, REPLICA_SINK_X - 4.0, -108.65, 0.5)

    # Reference drain: sink_ref's drain to the cascode's joined sources
    drain = references["sink_ref"]["drain"]
    y = (drain[1] + drain[3]) / 2
    source = references["ref_cascode_1"]["source"]
    top.hwire("met2", drain[0], 14.8 + 0.25, y, 0.32)
    top.vwire("met2", 14.8, source[1], y, 0.5)
    top.via("met1", "met2", (14.8 - 0.25, source[1] - 0.03, 14.8 + 0.25, source[3] + 0.03))

    # Resistor strings, each folded so that both its ends are at the top
    strings = (("replica", 4, REPLICA_SINK_X - 4.0, references["replica_sink"]["source"]),
               ("ref", 4, SINK_REF_X - 4.2, references["sink_ref"]["source"]),
               ("cbias", 8, None, references["cascode_bias"]["source"]))
    tops = {}
    bank = []
    for name, count, start, source in strings:
        if start is not None:
            x = start
        units = [top.place(devices["degen"], x + k * RESISTOR_PITCH, RESISTOR_Y) for k in range(count)]
        x += count * RESISTOR_PITCH

        # Abutted units: fill the implant gaps across each run
        bank = bank + units if name == "cbias" else units
        if name != "ref":
            for layer in ("psdm", "npc"):
                top.merge(layer, bank)

        # cbias runs right to left, from its diode at the right end
        if name == "cbias":
            units.reverse()
        for k in range(count - 1):
            end = 0 if k % 2 == 0 else 1
            top.rect("met1", span([units[k].heads()[end], units[k + 1].heads()[end]]))

        # First unit's top head up to the sink's source bar
        head = units[0].heads()[1]
        cx = (head[0] + head[2]) / 2
        sx = min(max(cx, source[0] + 0.3), source[2] - 0.3)
        top.rect("met1", (cx - 0.3, head[3] - 0.3, cx + 0.3, -117.8))
        top.rect("met1", (min(cx, sx) - 0.3, -118.1, max(cx, sx) + 0.3, -117.8))
        top.rect("met1", (sx - 0.3, -118.1, sx + 0.3, source[3]))
        tops[name] = units[-1].heads()[1]
    for name in tops:
        last = tops[name]
        cx = (last[0] + last[2]) / 2
        top.via("met1", "met2", box(cx, VSS_Y, 0.5, 0.32))
    # Degeneration ends of the sinks
    top.hwire("met1", -20.0, DEGEN_DUMMY_X[0] + 0.4, -66.6, 0.5)
    ports["vss"] = (-20.0, VSS_Y - 0.2, max((t[0] + t[2]) / 2 for t in tops.values()) + 0.25, VSS_Y + 0.2)
    top.rect("met2", ports["vss"])

    # Drop resistor in two segments between the replica and the cascode gate
    segments = [top.place(devices["drop"], x, RESISTOR_Y + 0.25) for x in DROP_X]
    heads = [segment.heads() for segment in segments]
    top.rect("met1", span([heads[0][0], heads[1][0]]))
    for segment, net, y in ((heads[0][1], "replica", -120.0), (heads[1][1], "cascode_in", -118.9)):
        cx = (segment[0] + segment[2]) / 2
        top.via("met1", "met3", box(cx, y, 0.5, 0.4))
        top.hwire("met3", cx - 0.25, BUS[net] + 0.25, y, 0.4)
        top.via("met2", "met3", box(BUS[net], y, 0.5, 0.4))

    # Links to the bus on the right
    drain = references["replica_sink"]["drain"]
    y = (drain[1] + drain[3]) / 2
    x = (drain[0] + drain[2]) / 2
    top.via("met2", "met3", box(x, y, 0.5, 0.4))
    top.hwire("met3", x - 0.25, BUS["cascode_in"] + 0.25, y, 0.4)
    top.via("met2", "met3", box(BUS["cascode_in"], y, 0.5, 0.4))
    top.via("met2", "met3", box(MIRROR_N_X, BIAS_N_LINK_Y, 0.5, 0.4))
    top.hwire("met3", MIRROR_N_X - 0.25, BUS["bias_n"] + 0.25, BIAS_N_LINK_Y, 0.4)
    top.via("met2", "met3", box(BUS["bias_n"], BIAS_N_LINK_Y, 0.5, 0.4))
    top.hwire("met1", cascode_n[2], BUS["cascode_n"] + 0.25, y_n, 0.3)
    top.via("met1", "met2", box(BUS["cascode_n"], y_n, 0.5, 0.32))
    return ports


def draw_bus(top, ports):
    """Bias lines on the right, met2 columns reached by met1 and met3 links."""
    y_ci = -35.12
    for net, bottom in (("bias_n", BIAS_N_LINK_Y), ("cascode_n", -109.58), ("cascode_in", -118.9),
                        ("replica", -120.0)):
        top_y = {"bias_n": -37.8, "cascode_n": -66.275, "cascode_in": y_ci, "replica": CASCODE_IN_Y}[net]
        top.vwire("met2", BUS[net], bottom - 0.2, top_y + 0.2, 0.5)

    # Sink gates, both rows
    for strap in ports["bias_n"]:
        y = (strap[1] + strap[3]) / 2
        top.rect("met1", (strap[2] - 0.1, strap[1], BUS["bias_n"] + 0.25, strap[3]))
        top.via("met1", "met2", box(BUS["bias_n"], y, 0.5, 0.32))

    # NMOS cascode gates
    strap = ports["cascode_n"]
    y = (strap[1] + strap[3]) / 2
    top.rect("met1", (strap[2] - 0.1, strap[1], BUS["cascode_n"] + 0.25, strap[3]))
    top.via("met1", "met2", box(BUS["cascode_n"], y, 0.5, 0.32))

    # Pair cascode gates: met2 past the tail column, met3 across the bus
    strap = ports["cascode_in"]
    x = strap[2] - 0.3
    top.via("met1", "met2", box(x, y_ci, 0.26, 0.32))
    top.hwire("met2", x - 0.13, 30.25, y_ci, 0.32)
    top.via("met2", "met3", (30.0 - 0.25, y_ci - 0.2, 30.0 + 0.25, y_ci + 0.2))
    top.hwire("met3", 29.75, BUS["cascode_in"] + 0.25, y_ci, 0.4)
    top.via("met2", "met3", box(BUS["cascode_in"], y_ci, 0.5, 0.4))

    # Replica drain
    drain = ports["replica"]
    y = (drain[1] + drain[3]) / 2
    top.hwire("met2", drain[0], BUS["replica"] + 0.25, y, 0.32)


def build():
    devices = generate(DEVICES, "build/layout/ota_fc")
    top = Drawing("ota_fc")
    ports = draw_pair(top, devices)
    ports.update(draw_cascode_in(top, devices))
    top.rect("nwell", (-0.9, CASCODE_IN_Y - 4.1, PAIR_RIGHT + 0.9, PAIR_UPPER + 7.825))
    ports.update(draw_sinks(top, devices))
    ports.update(draw_cascodes(top, devices))
    ports.update(draw_loads(top, devices))
    ports.update(draw_bias(top, devices))
    draw_bus(top, ports)

    # vss spine at the left edge, tied to the substrate
    top.vwire("met1", VSS_X, VSS_Y - 0.2, -57.25, 0.5)
    top.via("met1", "met2", box(VSS_X, VSS_Y, 0.5, 0.32))
    top.tap("p", (VSS_X - 0.25, -110.0, VSS_X + 0.25, -75.0))
    return top, ports


def main():
    top, ports = build()
    for net, name, layer in (("inp", "vcmd", "met2"), ("inn", "in", "met3"), ("out", "out", "met2"),
                             ("ib", "ib", "met2"), ("vdd", "vdd", "met1"), ("vss", "vss", "met2")):
        top.label(net, layer, ports[name])
    top.label("vss", "met1", (-20.0, -66.85, -19.0, -66.35))
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_fc.gds"
    top.write(path)
    print(f"ota_fc: wrote {path}")


if __name__ == "__main__":
    main()
