"""Reset T-switch layout"""

import sys

from layout.devices import Drawing, box, generate, span

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MOS = {"nf": 1, "guard": 0, "topc": 1, "botc": 0}

DEVICES = {
    "n042": (NFET, {"w": 0.42, "l": 0.15, **MOS}),
    "n084": (NFET, {"w": 0.84, "l": 0.15, **MOS}),
    "n100": (NFET, {"w": 1, "l": 0.15, **MOS}),
    "p084": (PFET, {"w": 0.84, "l": 0.15, **MOS}),
    "p100": (PFET, {"w": 1, "l": 0.15, **MOS}),
    "p168": (PFET, {"w": 1.68, "l": 0.15, **MOS}),
    "p225": (PFET, {"w": 2.25, "l": 0.15, **MOS}),
    "p450": (PFET, {"w": 4.5, "l": 0.15, **MOS}),
    "nl150": (NFET_LVT, {"w": 1.5, "l": 0.15, **MOS}),
    "nl300": (NFET_LVT, {"w": 3, "l": 0.15, **MOS}),
    "nl400": (NFET_LVT, {"w": 4, "l": 0.15, **MOS}),
    "pl200": (PFET_LVT, {"w": 2, "l": 0.35, **MOS}),
    "delay": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 24.275, "guard": 0}),
    "hold": ("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10}),
}

# One row, left to right: name, device, gate, source, drain; a source on a rail is "vss" or "vdd"
ROW_IN = [
    ("dummy_p", "p225", "series_n", "in", "in"),
    ("inner_p", "p450", "series_p", "in", "mid"),
]
ROW_ISO = [
    ("dummy_n", "nl150", "series_p", "in", "in"),
    ("inner_n", "nl300", "series_n", "in", "mid"),
]
ROW_N = [
    ("outer_n", "nl400", "series_n", "mid", "vint"),
    ("hold_gn", "n100", "hold_n", "mid", "vcmd"),
    ("series_tn", "n084", "series_p", "vss", "series_n"),
    ("series_bn", "n084", "series_on", "vss", "series_p"),
    ("hold_tn", "n084", "hold_p", "vss", "hold_n"),
    ("hold_bn", "n084", "hold_on", "vss", "hold_p"),
    ("hold_d2n", "n042", "hold_x", "vss", "hold_late"),
    ("hold_d1n", "n042", "hold_rc", "vss", "hold_x"),
    ("series_d2n", "n042", "series_x", "vss", "series_late"),
    ("series_d1n", "n042", "series_rc", "vss", "series_x"),
    ("series_nb", "n042", "hold_late", "vss", "series_on"),
    ("series_na", "n042", "rst_b", "vss", "series_on"),
    ("hold_nb", "n042", "series_late", "vss", "hold_on"),
    ("hold_na", "n042", "rst", "vss", "hold_on"),
    ("rst_n", "n042", "rst", "vss", "rst_b"),
]
ROW_P = [
    ("rst_p", "p084", "rst", "vdd", "rst_b"),
    ("hold_pa", "p168", "rst", "vdd", "hold_stack"),
    ("hold_pb", "p168", "series_late", "hold_stack", "hold_on"),
    ("series_pa", "p168", "rst_b", "vdd", "series_stack"),
    ("series_pb", "p168", "hold_late", "series_stack", "series_on"),
    ("series_d1p", "p084", "series_rc", "vdd", "series_x"),
    ("series_d2p", "p084", "series_x", "vdd", "series_late"),
    ("hold_d1p", "p084", "hold_rc", "vdd", "hold_x"),
    ("hold_d2p", "p084", "hold_x", "vdd", "hold_late"),
    ("hold_bp", "p168", "hold_on", "vdd", "hold_p"),
    ("hold_tp", "p168", "hold_p", "vdd", "hold_n"),
    ("series_bp", "p168", "series_on", "vdd", "series_p"),
    ("series_tp", "p168", "series_p", "vdd", "series_n"),
    ("hold_gp", "p100", "hold_p", "mid", "vcmd"),
    ("outer_p", "pl200", "series_p", "mid", "vint"),
]

# Channel tracks above the row, bottom first
TRACKS = ["rst", "rst_b", "series_stack", "hold_stack", "series_x", "hold_x", "series_late",
          "hold_late", "hold_p", "hold_n", "series_p", "series_n", "mid", "vcmd", "vint",
          "series_on", "hold_on", "series_rc", "hold_rc"]
TRACK_BOTTOM, TRACK_PITCH, TRACK_WIDTH = 1.3, 0.7, 0.37
GAP = 0.45
RING_ROOM = 2.15
RAIL = -5.6

# Isolated p-well: p-tap ring, n-well hole, deep n-well and the n-well band over its edge
ISO_TAP_GAP, TAP_WIDTH, HOLE_MARGIN = 0.6, 0.5, 0.15
DNWELL_INSIDE, NWELL_OUTSIDE = 1.1, 0.45
NWELL_TO_DNWELL = 4.6

# Room before each group's first device, past the gap after the last group
LEAD = {
    "in": RING_ROOM,
    "iso": 1.1 + 0.18 + NWELL_TO_DNWELL + DNWELL_INSIDE + HOLE_MARGIN + TAP_WIDTH + ISO_TAP_GAP - GAP,
    "n": ISO_TAP_GAP + TAP_WIDTH + HOLE_MARGIN + DNWELL_INSIDE + NWELL_OUTSIDE + 0.5 - GAP,
    "p": RING_ROOM,
}
IN_Y = TRACK_BOTTOM + len(TRACKS) * TRACK_PITCH + 0.5


def grow(rect, margin):
    return (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin)


def track_y(net):
    return TRACK_BOTTOM + TRACKS.index(net) * TRACK_PITCH


def draw_row(top, devices, stubs):
    """Every device with its diffusion top on y = 0, gates out to the left, pads up to the tracks."""
    x = 0.0
    placed = {"in": [], "iso": [], "n": [], "p": []}
    for kind, row in (("in", ROW_IN), ("iso", ROW_ISO), ("n", ROW_N), ("p", ROW_P)):
        x += LEAD[kind]
        for name, key, gate, source, drain in row:
            device = devices[key]
            x += -device.bbox[0]
            unit = top.place(device, x, -device.diff[3])
            placed[kind].append(unit)
            x += device.bbox[2] + GAP
            strips = unit.strips()
            contact = unit.gates()[0]
            gy = (contact[1] + contact[3]) / 2

            # Gate: met1 out to the left, then up on met2
            gx = strips[0][0] - 0.4
            top.rect("met1", (gx - 0.13, contact[1], contact[2], contact[3]))
            top.via("met1", "met2", box(gx, gy, 0.26, 0.32))
            stubs.append((gate, gx, gy - 0.16))

            # Source and drain: pads at the strip middles, a rail source straight down on met1;
            # a dummy's two pads share one stub
            pads = ((strips[0], source), (strips[1], drain))
            if source == drain:
                ym = (strips[1][1] + strips[1][3]) / 2
                sx = (strips[1][0] + strips[1][2]) / 2
                top.via("met1", "met2", box(sx, ym, 0.26, 0.32))
                top.rect("met2", (strips[0][0] - 0.015, ym - 0.16, strips[1][2] + 0.015, ym + 0.16))
                pads = pads[:1]
            for strip, net in pads:
                sx = (strip[0] + strip[2]) / 2
                if net in ("vss", "vdd"):
                    top.rect("met1", (strip[0], RAIL, strip[2], strip[3]))
                    continue
                ym = (strip[1] + strip[3]) / 2
                top.via("met1", "met2", box(sx, ym, 0.26, 0.32))
                stubs.append((net, sx, ym - 0.16))
    return placed


def build(devices=None):
    devices = devices or generate(DEVICES, "build/layout/tswitch")
    top = Drawing("tswitch")
    stubs = []
    placed = draw_row(top, devices, stubs)
    ports = {}

    # Substrate rail under the NMOS at vss, an n-well ring at vdd round the logic PMOS
    n_left, n_right = placed["n"][0].bbox[0], placed["n"][-1].bbox[2]
    top.tap("p", (n_left, RAIL - 0.5, n_right, RAIL))
    top.merge("nsdm", placed["n"])
    ports["vss"] = (n_left, RAIL - 0.5, n_right, RAIL)
    left, right = placed["p"][0].bbox[0] - 1.1, placed["p"][-1].bbox[2] + 1.1
    top.ring("n", (left, RAIL - 0.5, right, 1.4), 0.5)
    top.merge("psdm", placed["p"])
    top.rect("nwell", (left - 0.18, RAIL - 0.68, right + 0.18, 1.58))
    ports["vdd"] = (left, RAIL - 0.5, right, RAIL)

    # Inner PMOS in an n-well of its own, ring tied to mid
    left, right = placed["in"][0].bbox[0] - 1.1, placed["in"][-1].bbox[2] + 1.1
    top.ring("n", (left, RAIL - 0.5, right, 1.4), 0.5)
    top.merge("psdm", placed["in"])
    top.rect("nwell", (left - 0.18, RAIL - 0.68, right + 0.18, 1.58))
    top.via("met1", "met2", box(left + 0.25, 1.15, 0.26, 0.32))
    stubs.append(("mid", left + 0.25, 0.99))

    # Inner NMOS in an isolated p-well: p-tap ring on mid, deep n-well with its n-well band at vdd
    group = placed["iso"]
    inner = (group[0].bbox[0] - ISO_TAP_GAP, min(p.bbox[1] for p in group) - ISO_TAP_GAP,
             group[-1].bbox[2] + ISO_TAP_GAP, max(p.bbox[3] for p in group) + ISO_TAP_GAP)
    taps = grow(inner, TAP_WIDTH)
    top.ring("p", taps, TAP_WIDTH)
    top.merge("nsdm", group)
    top.via("met1", "met2", box(taps[0] + 0.25, taps[3] - 0.25, 0.26, 0.32))
    stubs.append(("mid", taps[0] + 0.25, taps[3] - 0.41))
    hole = grow(taps, HOLE_MARGIN)
    deep = grow(hole, DNWELL_INSIDE)
    band = grow(deep, NWELL_OUTSIDE)
    top.rect("dnwell", deep)
    top.rect("nwell", (band[0], band[1], band[2], hole[1]))
    top.rect("nwell", (band[0], hole[3], band[2], band[3]))
    top.rect("nwell", (band[0], hole[1], hole[0], hole[3]))
    top.rect("nwell", (hole[2], hole[1], band[2], hole[3]))
    middle = (DNWELL_INSIDE + NWELL_OUTSIDE - TAP_WIDTH) / 2
    ring = grow(hole, middle + TAP_WIDTH)
    top.ring("n", ring, TAP_WIDTH)

    # Deep n-well's ring to the logic PMOS rail, under the rails on met2
    floor = RAIL - 2.0
    x = ring[0] + 0.25
    top.rect("met1", (x - 0.25, floor - 0.25, x + 0.25, ring[1] + 0.5))
    top.via("met1", "met2", box(x, floor, 0.5, 0.5))
    x = ports["vdd"][0] + 0.5
    top.rect("met1", (x - 0.25, floor - 0.25, x + 0.25, RAIL - 0.5))
    top.via("met1", "met2", box(x, floor, 0.5, 0.5))
    ports["vdd_floor"] = (ring[0], floor - 0.25, ports["vdd"][0] + 0.75, floor + 0.25)
    top.rect("met2", ports["vdd_floor"])

    # Stubs up to the tracks; in goes on past them
    spans = {}
    for net, x, y in stubs:
        if net == "in":
            top.vwire("met2", x, y, IN_Y + 0.2, 0.26)
            top.via("met2", "met3", box(x, IN_Y, 0.33, 0.4))
            spans.setdefault(net, []).append(x)
            continue
        ty = track_y(net)
        top.vwire("met2", x, y, ty, 0.26)
        top.via("met2", "met3", box(x, ty, 0.33, 0.37))
        spans.setdefault(net, []).append(x)

    # Delay resistors and capacitors above the channel, past the row's right end
    right = max(x for xs in spans.values() for x in xs) + 1.0
    base = IN_Y + 2.0
    bottoms = []
    for index, phase in enumerate(("series", "hold")):
        units = [top.place(devices["delay"], right + 1.0 + 2.2 * (4 * index + k), base + 13.8)
                 for k in range(4)]
        for k in range(3):
            end = 1 if k % 2 == 0 else 0
            top.rect("met1", span([units[k].heads()[end], units[k + 1].heads()[end]]))
        for unit, net in ((units[0], f"{phase}_on"), (units[-1], f"{phase}_rc")):
            head = unit.heads()[0]
            cx = (head[0] + head[2]) / 2
            top.via("met1", "met2", (cx - 0.13, head[1], cx + 0.13, head[1] + 0.32))
            top.vwire("met2", cx, track_y(net), head[1] + 0.32, 0.26)
            top.via("met2", "met3", (cx - 0.165, track_y(net) - 0.185, cx + 0.165, track_y(net) + 0.185))
            spans[net].append(cx)
        capacitor = top.place(devices["hold"], right + 8.0 + 14.0 * index, base + 37.0)
        plate = capacitor.map(capacitor.device.top)
        cx = plate[0] + 2.5
        top.via("met2", "met4", (cx - 0.3, plate[1] - 2.2, cx + 0.3, plate[1] - 1.6))
        top.rect("met4", (cx - 0.3, plate[1] - 2.2, cx + 0.3, plate[1] + 0.5))
        net = f"{phase}_rc"
        top.vwire("met2", cx, track_y(net), plate[1] - 1.6, 0.3)
        top.via("met2", "met3", (cx - 0.165, track_y(net) - 0.185, cx + 0.165, track_y(net) + 0.185))
        spans[net].append(cx)
        bottoms.append(capacitor.map(capacitor.device.bottom_contact))
    # Capacitor bottoms down on met4 and under the rails to vss
    floor = RAIL - 1.2
    for strip in bottoms:
        top.rect("met4", (strip[0], floor - 0.25, strip[2], strip[3]))
        top.via("met2", "met4", (strip[0], floor - 0.25, strip[2], floor + 0.25))
    top.hwire("met2", n_left + 1.0, bottoms[-1][2], floor, 0.5)
    top.via("met1", "met2", (n_left + 0.75, floor - 0.25, n_left + 1.25, floor + 0.25))
    top.rect("met1", (n_left + 0.75, floor - 0.25, n_left + 1.25, RAIL - 0.5))

    for net, xs in spans.items():
        y = IN_Y if net == "in" else track_y(net)
        width = 0.4 if net == "in" else TRACK_WIDTH
        top.hwire("met3", min(xs) - 0.165, max(xs) + 0.165, y, width)
        ports[net] = (min(xs) - 0.165, y - width / 2, max(xs) + 0.165, y + width / 2)
    return top, ports


def main():
    top, ports = build()
    for net in ("in", "vint", "vcmd", "rst"):
        top.label(net, "met3", ports[net])
    top.label("vdd", "met1", ports["vdd"])
    top.label("vss", "met1", ports["vss"])
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tswitch.gds"
    top.write(path)
    print(f"tswitch: wrote {path}")


if __name__ == "__main__":
    main()
