"""Integrator core layout"""

import sys

import gdstk

from layout import ota_fc, tswitch
from layout.devices import Drawing, box, generate

CAPACITORS = {
    "feedback": ("sky130_fd_pr__cap_mim_m3_1", {"w": 9.85, "l": 9.85, "ccov": 20}),
    "load_unit": ("sky130_fd_pr__cap_mim_m3_1", {"w": 19.21, "l": 19.21}),
}

# Placement in the OTA's frame: C_F under the in track, the T-switch's in segment on it
IN_Y = 9.0
FEEDBACK = (33.5, 1.0)
SWITCH = (43.0, IN_Y - tswitch.IN_Y)
LOAD_X = (85.0, 108.0)
LOAD_Y = (-27.0, -48.5)
VINT_X = 96.5
VCMD_X = 41.5
VDD_X = 50.0

# Substrate ring, outer edge (the right one follows the T-switch), and the pins' rows
RING = (-23.0, -143.5, None, 55.5)
RING_WIDTH = 1.0
VDD_PIN_Y = -80.0
VINT_PIN_Y = -14.5
OTA_OUT_X = 134.0
OTA_OUT_PIN_Y = -16.0


def shift(rect, offset):
    return (rect[0] + offset[0], rect[1] + offset[1], rect[2] + offset[0], rect[3] + offset[1])


def build():
    top = Drawing("integrator_core")
    ota, ota_ports = ota_fc.build()
    switch, switch_ports = tswitch.build()
    top.cell.add(gdstk.Reference(ota.cell, (0, 0)))
    top.cell.add(gdstk.Reference(switch.cell, SWITCH))
    switch_ports = {net: shift(rect, SWITCH) for net, rect in switch_ports.items()}
    capacitors = generate(CAPACITORS, "build/layout/integrator_core")

    # Ring just clear of the T-switch on the right
    left, bottom, _, upper = RING
    right = round(switch.cell.bounding_box()[1][0] + SWITCH[0] + 2.0, 1)
    ring = (left, bottom, right, upper)

    # in: the OTA's track on to the pin, C_F's top plate and the T-switch's inner gates
    # C_F's top plate is contacted over a fifth of its area, because the extraction counts
    # the met4 over the plate as coupling to the bottom plate, about 9 fF at full cover.
    top.hwire("met3", left, switch_ports["in"][2], IN_Y, 0.6)
    feedback = top.place(capacitors["feedback"], *FEEDBACK)
    plate = feedback.map(capacitors["feedback"].top)
    top.rect("met4", (plate[0] + 0.45, plate[3] - 0.5, plate[0] + 1.45, IN_Y + 0.3))
    top.via("met3", "met4", (plate[0] + 0.45, IN_Y - 0.3, plate[0] + 1.45, IN_Y + 0.3))
    top.pin("in", "met3", (left, IN_Y - 0.3, left + RING_WIDTH, IN_Y + 0.3))

    # vint: C_F's bottom plate, the T-switch, the load and the pin
    bottom_plate = feedback.map(capacitors["feedback"].bottom)
    vint = switch_ports["vint"]
    top.rect("met3", (bottom_plate[2] - 1.0, vint[1], VINT_X + 0.5, vint[3]))
    top.via("met3", "met4", (VINT_X - 0.5, vint[1], VINT_X + 0.5, vint[3]))
    top.vwire("met4", VINT_X, LOAD_Y[1], vint[3], 1.0)
    top.hwire("met4", VINT_X, right, VINT_PIN_Y, 0.6)
    top.pin("vint", "met4", (right - RING_WIDTH, VINT_PIN_Y - 0.3, right, VINT_PIN_Y + 0.3))

    # Load, four units with their top plates joined across the middle
    strips = []
    for column, x in enumerate(LOAD_X):
        for y in LOAD_Y:
            unit = top.place(capacitors["load_unit"], x, y, flip_x=column == 0)
            plate = unit.map(capacitors["load_unit"].top)
            top.rect("met4", (min(plate[2], VINT_X), plate[1] + 2.0, max(plate[0], VINT_X), plate[3] - 2.0))
            strips.append(unit.map(capacitors["load_unit"].bottom_contact))

    # Load bottoms to the ring on the right, the left column's under the load
    floor = LOAD_Y[1] - 11.5
    for strip in strips:
        y = (strip[1] + strip[3]) / 2
        if strip[0] < VINT_X:
            top.rect("met4", (strip[0], floor - 0.3, strip[2], strip[3]))
        else:
            top.hwire("met4", strip[0], right - RING_WIDTH / 2, y, 1.0)
            top.via("met1", "met4", (right - RING_WIDTH, y - 0.5, right, y + 0.5))
    top.hwire("met4", strips[0][0], right - RING_WIDTH / 2, floor, 0.6)
    top.via("met1", "met4", (right - RING_WIDTH, floor - 0.3, right, floor + 0.3))

    # vcmd: the T-switch's hold gate down to the OTA's track and out to the pin
    vcmd = switch_ports["vcmd"]
    y = (vcmd[1] + vcmd[3]) / 2
    top.rect("met3", (VCMD_X - 0.2, vcmd[1], vcmd[0] + 0.5, vcmd[3]))
    top.via("met2", "met3", box(VCMD_X, y, 0.4, 0.37))
    top.vwire("met2", VCMD_X, ota_fc.VCMD_TRACK, y, 0.4)
    top.hwire("met2", left, VCMD_X + 0.2, ota_fc.VCMD_TRACK, 0.5)
    top.pin("vcmd", "met2", (left, ota_fc.VCMD_TRACK - 0.25, left + RING_WIDTH, ota_fc.VCMD_TRACK + 0.25))

    # rst in from the right edge
    rst = switch_ports["rst"]
    top.rect("met3", (rst[0], rst[1], right, rst[3]))
    top.pin("rst", "met3", (right - RING_WIDTH, rst[1], right, rst[3]))

    # OTA output on met4 over the OTA and under the load, out beside vint
    out = ota_ports["out"]
    y = (out[1] + out[3]) / 2
    top.via("met3", "met4", out)
    top.hwire("met4", out[0], OTA_OUT_X + 0.25, y, 0.4)
    top.via("met3", "met4", box(OTA_OUT_X, y, 0.5, 0.4))
    top.vwire("met3", OTA_OUT_X, y - 0.2, OTA_OUT_PIN_Y + 0.2, 0.5)
    top.hwire("met3", OTA_OUT_X - 0.25, right, OTA_OUT_PIN_Y, 0.4)
    top.pin("ota_out", "met3", (right - RING_WIDTH, OTA_OUT_PIN_Y - 0.2, right, OTA_OUT_PIN_Y + 0.2))

    # Bias current out to the left edge
    rect = ota_ports["ib"]
    top.rect("met2", (left, rect[1], rect[2], rect[3]))
    top.pin("ib", "met2", (left, rect[1], left + RING_WIDTH, rect[3]))

    # vdd: the T-switch's rails to the OTA's n-well ring, and a pin at the left
    well = ota_fc.WELL
    floor = switch_ports["vdd_floor"]
    top.vwire("met2", VDD_X, -70.0, floor[3], 0.5)
    top.hwire("met2", VDD_X - 0.25, floor[0], (floor[1] + floor[3]) / 2, 0.5)
    top.via("met1", "met2", (VDD_X - 0.25, -70.25, VDD_X + 0.25, -69.75))
    top.hwire("met1", well[2] - 0.25, VDD_X + 0.25, -70.0, 0.5)
    top.via("met1", "met2", (well[0], VDD_PIN_Y - 0.25, well[0] + 0.5, VDD_PIN_Y + 0.25))
    top.hwire("met2", left, well[0] + 0.5, VDD_PIN_Y, 0.5)
    top.pin("vdd", "met2", (left, VDD_PIN_Y - 0.25, left + RING_WIDTH, VDD_PIN_Y + 0.25))

    # vss: the substrate ring, joined by the OTA's lines and the T-switch's floor line
    top.ring("p", ring, RING_WIDTH)
    top.hwire("met2", left, ota_fc.VSS_X, ota_fc.VSS_Y, 0.4)
    top.via("met1", "met2", (left, ota_fc.VSS_Y - 0.2, left + RING_WIDTH, ota_fc.VSS_Y + 0.2))
    top.hwire("met1", left + RING_WIDTH / 2, ota_fc.VSS_X, -66.6, 0.5)
    floor = switch_ports["vss"][1] - 1.2 + 0.5
    top.hwire("met2", switch_ports["vss"][2], right, floor, 0.5)
    top.via("met1", "met2", (right - RING_WIDTH, floor - 0.25, right, floor + 0.25))
    top.pin("vss", "met1", (left, bottom, right, bottom + RING_WIDTH))

    # Switch nets that the benches probe, and the pair's well
    for net in ("series_n", "hold_n", "mid"):
        top.label(LABELS[net], "met3", switch_ports[net])
    top.label("xota/tail", "met1", ota_ports["tail"])
    return top


# Label of each probed switch net in the top cell
LABELS = {"series_n": "xreset/series_n", "hold_n": "xreset/hold_n", "mid": "xreset/mid"}


def main():
    top = build()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator_core.gds"
    top.write(path)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"integrator_core: wrote {path}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
