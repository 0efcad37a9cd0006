"""Range switch layout"""

import sys

from layout import tswitch
from layout.devices import Drawing, box, generate
from layout.rows import RAIL, Group, Row, iso_well, ring_stub, substrate_rail, vdd_well

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MOS = {"guard": 0, "topc": 1, "botc": 0}

# Widths per finger; below l = 0.26 the generator puts the two fingers' gate contacts on opposite sides
DEVICES = {
    "logic_n": (NFET, {"w": 0.42, "l": 0.15, "nf": 1, **MOS}),
    "logic_p": (PFET, {"w": 0.84, "l": 0.15, "nf": 1, **MOS}),
    "park_n": (NFET, {"w": 1, "l": 0.15, "nf": 1, **MOS}),
    "park_p": (PFET, {"w": 1, "l": 0.15, "nf": 1, **MOS}),
    "gate_yn": (NFET_LVT, {"w": 2, "l": 0.15, "nf": 1, **MOS}),
    "gate_xn": (NFET_LVT, {"w": 4, "l": 0.15, "nf": 2, **MOS}),
    "gate_xp": (PFET_LVT, {"w": 4, "l": 0.35, "nf": 2, **MOS}),
}

# Left to right: name, device, gate, source, drain; a two-finger device has its drain in the middle
ROW_P = [
    ("range_bp", "logic_p", "range", "vdd", "range_b"),
    ("range_tp", "logic_p", "range_b", "vdd", "range_t"),
    ("xxhold_p", "park_p", "range_t", "vcmd", "x"),
    ("xx_p", "gate_xp", "range_b", "x", "vint"),
]
ROW_N = [
    ("xx_n", "gate_xn", "range_t", "x", "vint"),
    ("xxhold_n", "park_n", "range_b", "vcmd", "x"),
    ("range_tn", "logic_n", "range_b", "vss", "range_t"),
    ("range_bn", "logic_n", "range", "vss", "range_b"),
]
ROW_ISO = [
    ("xyhold_n", "park_n", "range_b", "y", "vcmd"),
    ("xy_n", "gate_yn", "range_t", "y", "in"),
]

# Channel tracks, bottom first. The tracks that run on to the left, out of the row, lie highest.
TRACKS = ["range_b", "range_t", "range", "vcmd", "vint", "x", "y"]
LEFT_TRACKS = ("range", "vcmd", "vint", "x", "y")


def build(devices=None):
    devices = devices or generate(DEVICES, "build/layout/range_switch")
    top = Drawing("range_switch")
    groups = {"p": Group("p", ROW_P), "n": Group("n", ROW_N),
              "iso": Group("iso", ROW_ISO, down={"y": "ring", "vcmd": "deep"})}
    row = Row(top, devices, list(groups.values()), TRACKS, in_y=tswitch.IN_Y)
    ports = {}

    # Put the logic, the x gate and the x hold gate in the standard wells
    ports["vdd"] = vdd_well(top, groups["p"])
    ports["vss"] = substrate_rail(top, groups["n"])

    # Take vss down to a met2 floor under the rails, which the core joins to the T-switch's
    floor = RAIL - 1.2
    x = ports["vss"][2] - 0.25
    top.rect("met1", (x - 0.25, floor - 0.25, x + 0.25, RAIL - 0.5))
    top.via("met1", "met2", box(x, floor, 0.5, 0.5))
    ports["vss_floor"] = box(x, floor, 0.5, 0.5)

    # Isolate the y gate and the y hold gate in a p-well on y, over a deep n-well on vcmd
    # The deep n-well is on vcmd, not vdd, because in the 1 pF range the p-well is on in.
    taps, ring = iso_well(top, groups["iso"])
    ring_stub(row, "y", taps[0] + 0.25, taps[3] - 0.41)
    ring_stub(row, "vcmd", ring[0] + 0.25, ring[3] - 0.41)
    row.fall(groups["iso"])
    ports["iso"] = taps
    ports["deep"] = ring

    ports.update(row.draw_tracks())
    return top, ports


def main():
    top, ports = build()
    # Run the outgoing tracks to the cell's left edge, as the core does to its bus
    for net in LEFT_TRACKS:
        rect = ports[net]
        top.rect("met3", (0.0, rect[1], rect[2], rect[3]))
    for net in ("in",) + LEFT_TRACKS:
        top.label(net, "met3", ports[net])
    top.label("vdd", "met1", ports["vdd"])
    top.label("vss", "met1", ports["vss"])
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/range_switch.gds"
    top.write(path)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"range_switch: wrote {path}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
