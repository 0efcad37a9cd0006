"""Reset T-switch layout"""

import sys

from layout.devices import Drawing, box, generate, span
from layout.rows import (RAIL, TRACK_BOTTOM, TRACK_PITCH, Group, Row, iso_well, own_well, ring_stub,
                         substrate_rail, vdd_well)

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
    "p450": (PFET, {"w": 4.5, "l": 0.15, **MOS}),
    "nl300": (NFET_LVT, {"w": 3, "l": 0.15, **MOS}),
    "nl400": (NFET_LVT, {"w": 4, "l": 0.15, **MOS}),
    "pl200": (PFET_LVT, {"w": 2, "l": 0.35, **MOS}),
    "delay": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 24.275, "guard": 0}),
    "hold": ("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10}),
}

# One row, left to right: name, device, gate, source, drain; a source on a rail is "vss" or "vdd"
ROW_IN = [
    ("inner_p", "p450", "series_p", "in", "mid"),
]
ROW_ISO = [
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
IN_Y = TRACK_BOTTOM + len(TRACKS) * TRACK_PITCH + 0.5

# First delay resistor, placed so that its stubs and the capacitors' land between the row's stubs to the top tracks
DELAY_X = 23.6


def build(devices=None):
    devices = devices or generate(DEVICES, "build/layout/tswitch")
    top = Drawing("tswitch")
    groups = {kind: Group(kind, row) for kind, row in
              (("own", ROW_IN), ("iso", ROW_ISO), ("n", ROW_N), ("p", ROW_P))}
    row = Row(top, devices, list(groups.values()), TRACKS, in_y=IN_Y)
    ports = {}

    # Substrate rail under the NMOS at vss, an n-well ring at vdd round the logic PMOS
    ports["vss"] = substrate_rail(top, groups["n"])
    n_left = groups["n"].left
    ports["vdd"] = vdd_well(top, groups["p"])

    # Inner PMOS in an n-well of its own, ring tied to mid
    ring = own_well(top, groups["own"])
    ring_stub(row, "mid", ring[0] + 0.25, 0.99)

    # Inner NMOS in an isolated p-well: p-tap ring on mid, deep n-well with its n-well band at vdd
    taps, ring = iso_well(top, groups["iso"])
    ring_stub(row, "mid", taps[0] + 0.25, taps[3] - 0.41)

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

    # Delay resistors and capacitors above the channel of the logic, right of the in line's end
    spans = row.spans
    base = row.in_y + 2.0
    bottoms = []
    for index, phase in enumerate(("series", "hold")):
        units = [top.place(devices["delay"], DELAY_X + 2.2 * (4 * index + k), base + 13.8)
                 for k in range(4)]
        for k in range(3):
            end = 1 if k % 2 == 0 else 0
            top.rect("met1", span([units[k].heads()[end], units[k + 1].heads()[end]]))
        for unit, net in ((units[0], f"{phase}_on"), (units[-1], f"{phase}_rc")):
            head = unit.heads()[0]
            cx = (head[0] + head[2]) / 2
            top.via("met1", "met2", (cx - 0.13, head[1], cx + 0.13, head[1] + 0.32))
            top.vwire("met2", cx, row.track_y(net), head[1] + 0.32, 0.26)
            top.via("met2", "met3", (cx - 0.165, row.track_y(net) - 0.185, cx + 0.165, row.track_y(net) + 0.185))
            spans[net].append(cx)
        capacitor = top.place(devices["hold"], DELAY_X + 7.0 + 14.0 * index, base + 37.0)
        plate = capacitor.map(capacitor.device.top)
        cx = plate[0] + 2.5
        top.via("met2", "met4", (cx - 0.3, plate[1] - 2.2, cx + 0.3, plate[1] - 1.6))
        top.rect("met4", (cx - 0.3, plate[1] - 2.2, cx + 0.3, plate[1] + 0.5))
        net = f"{phase}_rc"
        top.vwire("met2", cx, row.track_y(net), plate[1] - 1.6, 0.3)
        top.via("met2", "met3", (cx - 0.165, row.track_y(net) - 0.185, cx + 0.165, row.track_y(net) + 0.185))
        spans[net].append(cx)
        bottoms.append(capacitor.map(capacitor.device.bottom_contact))

    # Capacitor bottoms down on met4 over the row and under the rails to vss
    floor = RAIL - 1.2
    for strip in bottoms:
        top.rect("met4", (strip[0], floor - 0.25, strip[2], strip[3]))
        top.via("met2", "met4", (strip[0], floor - 0.25, strip[2], floor + 0.25))
    top.hwire("met2", n_left + 1.0, bottoms[-1][2], floor, 0.5)
    top.via("met1", "met2", (n_left + 0.75, floor - 0.25, n_left + 1.25, floor + 0.25))
    top.rect("met1", (n_left + 0.75, floor - 0.25, n_left + 1.25, RAIL - 0.5))

    ports.update(row.draw_tracks())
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
