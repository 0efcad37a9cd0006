"""Integrator core layout"""

import sys

import gdstk

from layout import ota_fc, range_switch, tswitch
from layout.devices import Drawing, box, generate

# C_F and the four C_X units are one generated device
CAPACITORS = {
    "unit": ("sky130_fd_pr__cap_mim_m3_1", {"w": 9.85, "l": 9.85, "ccov": 20}),
    "load_unit": ("sky130_fd_pr__cap_mim_m3_1", {"w": 19.21, "l": 19.21}),
}

# C_F under the in track, the C_X units on its diagonals, all in the same orientation
IN_Y = 9.0
FEEDBACK = (51.0, -10.75)
PITCH = (12.71, 11.25)

# Columns between the units and the range switch, left to right, and their metals
BUS_X = {"y": 70.9, "vint": 72.1, "vcmd": 73.3, "range": 74.5}
RANGE_X = 74.6
# The range switch ends on its deep n-well, which must clear the T-switch's n-well on mid by 4.5 um
SWITCH_GAP = 4.6

# Lines under the switch rows, and the column that takes vcmd from the OTA to the bus
UNDER_Y = {"vint": -16.0, "vcmd": -17.5, "range": -19.0}
VCMD_LINE_Y = -29.8
VCMD_DROP_X = 27.5
Y_LINE_Y = -28.325

# Load on vint under the T-switch, centred on its vint column
VINT_X = 38.0
LOAD_Y = (-35.0, -56.5)

# Substrate ring, outer edge (the right one follows the T-switch), and the pins' rows
RING = (-23.0, -143.5, None, 55.5)
RING_WIDTH = 1.0
VDD_PIN_Y = -80.0
VDD_LINE_Y = -72.0
RANGE_PIN_Y = -6.2
VINT_PIN_Y = -21.0
OTA_OUT_PIN_Y = -22.5


def shift(rect, offset):
    return (rect[0] + offset[0], rect[1] + offset[1], rect[2] + offset[0], rect[3] + offset[1])


def build():
    top = Drawing("integrator_core")
    ota, ota_ports = ota_fc.build()
    switch, switch_ports = tswitch.build()
    selector, range_ports = range_switch.build()
    capacitors = generate(CAPACITORS, "build/layout/integrator_core")
    unit = capacitors["unit"]

    # Place the range switch left of the T-switch, both in lines on the in track
    row_y = IN_Y - tswitch.IN_Y
    range_at = (RANGE_X, row_y)
    (_, _), (range_right, _) = selector.cell.bounding_box()
    (switch_left, _), (switch_right, _) = switch.cell.bounding_box()
    switch_at = (round(RANGE_X + range_right + SWITCH_GAP - switch_left, 2), row_y)
    top.cell.add(gdstk.Reference(ota.cell, (0, 0)))
    top.cell.add(gdstk.Reference(selector.cell, range_at))
    top.cell.add(gdstk.Reference(switch.cell, switch_at))
    range_ports = {net: shift(rect, range_at) for net, rect in range_ports.items()}
    switch_ports = {net: shift(rect, switch_at) for net, rect in switch_ports.items()}

    # Put the ring just clear of the vcmd riser and the range column on the right
    riser_x = switch_at[0] + switch_right + 0.9
    range_column_x = riser_x + 1.1
    left, bottom, _, upper = RING
    right = round(range_column_x + 2.2, 1)
    ring = (left, bottom, right, upper)

    # Run in from the pin over the OTA's track to C_F's top plate and both switches' in lines
    # C_F's top plate is contacted over a fifth of its area, because the extraction counts
    # the met4 over the plate as coupling to the bottom plate, about 9 fF at full cover.
    top.hwire("met3", left, switch_ports["in"][2], IN_Y, 0.6)
    feedback = top.place(unit, *FEEDBACK)
    plate = feedback.map(unit.top)
    top.rect("met4", (plate[0] + 0.45, plate[3] - 0.5, plate[0] + 1.45, IN_Y + 0.3))
    top.via("met3", "met4", (plate[0] + 0.45, IN_Y - 0.3, plate[0] + 1.45, IN_Y + 0.3))
    top.pin("in", "met3", (left, IN_Y - 0.3, left + RING_WIDTH, IN_Y + 0.3))

    # Place C_X, a and b above C_F either side of its riser, c and d below
    cx, cy = FEEDBACK
    dx, dy = PITCH
    units = {name: top.place(unit, cx + sx * dx, cy + sy * dy)
             for name, sx, sy in (("a", -1, 1), ("b", 1, 1), ("c", -1, -1), ("d", 1, -1))}
    contacts = {name: placed.map(unit.top) for name, placed in units.items()}
    plates = {name: placed.map(unit.bottom) for name, placed in units.items()}

    # Take vint from C_F's bottom plate out between b and d to the bus
    bottom_plate = feedback.map(unit.bottom)
    top.hwire("met3", bottom_plate[2] - 0.5, BUS_X["vint"] + 0.3, cy, 0.6)
    top.via("met3", "met4", box(BUS_X["vint"], cy, 0.6, 0.6))

    # Join y on met4, the top-plate contacts down each column and under the array, out to the bus
    # Only b's join crosses vint, on met4 over met3.
    for upper_unit, lower_unit in (("a", "c"), ("b", "d")):
        contact = contacts[upper_unit]
        top.rect("met4", (contact[0], contacts[lower_unit][3], contact[2], contact[1]))
    for name in ("c", "d"):
        contact = contacts[name]
        top.rect("met4", (contact[0], Y_LINE_Y - 0.5, contact[2], contact[1]))
    top.hwire("met4", contacts["c"][0], BUS_X["y"] + 0.3, Y_LINE_Y, 1.0)
    y_track = range_ports["y"]
    y = (y_track[1] + y_track[3]) / 2
    top.vwire("met4", BUS_X["y"], Y_LINE_Y - 0.5, y + 0.2, 0.6)
    top.via("met3", "met4", box(BUS_X["y"], y, 0.6, 0.4))
    top.rect("met3", (BUS_X["y"], y_track[1], y_track[0] + 0.2, y_track[3]))

    # Join x, a to c and c to d plate to plate on met3, d to b on met2 under vint, b to the x track
    top.rect("met3", (plates["a"][0], plates["c"][3], plates["a"][0] + 2.0, plates["a"][1]))
    top.rect("met3", (plates["c"][2], cy - dy - 1.0, plates["d"][0], cy - dy + 1.0))
    jumper_x = units["b"].x + 4.7
    for name, y in (("d", plates["d"][3] - 0.5), ("b", plates["b"][1] + 0.5)):
        top.via("met2", "met3", box(jumper_x, y, 0.5, 0.6))
    top.vwire("met2", jumper_x, plates["d"][3] - 0.8, plates["b"][1] + 0.8, 0.5)
    x_track = range_ports["x"]
    top.rect("met3", (plates["b"][2] - 0.5, x_track[1], x_track[0] + 0.2, x_track[3]))

    # Raise the bus columns to the range switch's tracks, vint on met4, vcmd on met3, range on met2
    track = range_ports["vint"]
    y = (track[1] + track[3]) / 2
    top.vwire("met4", BUS_X["vint"], UNDER_Y["vint"] - 0.3, y + 0.2, 0.6)
    top.via("met3", "met4", box(BUS_X["vint"], y, 0.6, 0.37))
    top.rect("met3", (BUS_X["vint"], track[1], track[0] + 0.2, track[3]))
    track = range_ports["vcmd"]
    top.vwire("met3", BUS_X["vcmd"], VCMD_LINE_Y - 0.25, track[3], 0.5)
    top.rect("met3", (BUS_X["vcmd"], track[1], track[0] + 0.2, track[3]))
    track = range_ports["range"]
    y = (track[1] + track[3]) / 2
    top.vwire("met2", BUS_X["range"], UNDER_Y["range"], y, 0.33)
    top.via("met2", "met3", box(BUS_X["range"], y, 0.33, 0.37))
    top.via("met2", "met3", box(BUS_X["range"], UNDER_Y["range"], 0.33, 0.4))
    top.rect("met3", (BUS_X["range"] - 0.165, track[1], track[0] + 0.2, track[3]))

    # Carry vint under the rows to the T-switch's column, and down that column to the load
    vint_x = switch_at[0] + VINT_X
    top.hwire("met4", BUS_X["vint"] - 0.3, vint_x, UNDER_Y["vint"], 0.6)
    vint = switch_ports["vint"]
    top.via("met3", "met4", (vint_x - 0.5, vint[1], vint_x + 0.5, vint[3]))
    top.vwire("met4", vint_x, LOAD_Y[1], vint[3], 1.0)
    top.hwire("met4", vint_x, right, VINT_PIN_Y, 0.6)
    top.pin("vint", "met4", (right - RING_WIDTH, VINT_PIN_Y - 0.3, right, VINT_PIN_Y + 0.3))

    # Place the load, four units with their top plates joined across the middle
    strips = []
    for column, x in enumerate((vint_x - 11.5, vint_x + 11.5)):
        for y in LOAD_Y:
            load = top.place(capacitors["load_unit"], x, y, flip_x=column == 0)
            plate = load.map(capacitors["load_unit"].top)
            top.rect("met4", (min(plate[2], vint_x), plate[1] + 2.0, max(plate[0], vint_x), plate[3] - 2.0))
            strips.append(load.map(capacitors["load_unit"].bottom_contact))

    # Tie the load's bottoms to the ring on the right, the left column's under the load
    floor = LOAD_Y[1] - 11.5
    for strip in strips:
        y = (strip[1] + strip[3]) / 2
        if strip[0] < vint_x:
            top.rect("met4", (strip[0], floor - 0.3, strip[2], strip[3]))
        else:
            top.hwire("met4", strip[0], right - RING_WIDTH / 2, y, 1.0)
            top.via("met1", "met4", (right - RING_WIDTH, y - 0.5, right, y + 0.5))
    top.hwire("met4", strips[0][0], right - RING_WIDTH / 2, floor, 0.6)
    top.via("met1", "met4", (right - RING_WIDTH, floor - 0.3, right, floor + 0.3))

    # Bring vcmd from the pin over the OTA's track, down past the units and under them to the bus,
    # then under the rows to a met4 riser past the T-switch's right end onto its vcmd track
    top.hwire("met2", left, VCMD_DROP_X + 0.25, ota_fc.VCMD_TRACK, 0.5)
    top.vwire("met2", VCMD_DROP_X, VCMD_LINE_Y, ota_fc.VCMD_TRACK, 0.5)
    top.via("met2", "met3", box(VCMD_DROP_X, VCMD_LINE_Y, 0.5, 0.5))
    top.hwire("met3", VCMD_DROP_X - 0.25, BUS_X["vcmd"] + 0.25, VCMD_LINE_Y, 0.5)
    top.hwire("met3", BUS_X["vcmd"] - 0.25, riser_x + 0.3, UNDER_Y["vcmd"], 0.5)
    top.via("met3", "met4", box(riser_x, UNDER_Y["vcmd"], 0.6, 0.5))
    vcmd = switch_ports["vcmd"]
    y = (vcmd[1] + vcmd[3]) / 2
    top.vwire("met4", riser_x, UNDER_Y["vcmd"] - 0.25, y + 0.2, 0.6)
    top.rect("met3", (vcmd[2] - 0.2, vcmd[1], riser_x + 0.3, vcmd[3]))
    top.via("met3", "met4", box(riser_x, y, 0.6, 0.37))
    top.pin("vcmd", "met2", (left, ota_fc.VCMD_TRACK - 0.25, left + RING_WIDTH, ota_fc.VCMD_TRACK + 0.25))

    # Bring rst in from the right edge, and range beside it down a column to its line under the rows
    rst = switch_ports["rst"]
    top.rect("met3", (rst[0], rst[1], right, rst[3]))
    top.pin("rst", "met3", (right - RING_WIDTH, rst[1], right, rst[3]))
    top.hwire("met3", range_column_x - 0.2, right, RANGE_PIN_Y, 0.4)
    top.vwire("met3", range_column_x, UNDER_Y["range"] - 0.2, RANGE_PIN_Y + 0.2, 0.4)
    top.hwire("met3", BUS_X["range"] - 0.165, range_column_x + 0.2, UNDER_Y["range"], 0.4)
    top.pin("range", "met3", (right - RING_WIDTH, RANGE_PIN_Y - 0.2, right, RANGE_PIN_Y + 0.2))

    # Take the OTA output on met4 over the OTA and under the load, out beside vint
    out = ota_ports["out"]
    y = (out[1] + out[3]) / 2
    out_x = right - RING_WIDTH - 1.5
    top.via("met3", "met4", out)
    top.hwire("met4", out[0], out_x + 0.25, y, 0.4)
    top.via("met3", "met4", box(out_x, y, 0.5, 0.4))
    top.vwire("met3", out_x, y - 0.2, OTA_OUT_PIN_Y + 0.2, 0.5)
    top.hwire("met3", out_x - 0.25, right, OTA_OUT_PIN_Y, 0.4)
    top.pin("ota_out", "met3", (right - RING_WIDTH, OTA_OUT_PIN_Y - 0.2, right, OTA_OUT_PIN_Y + 0.2))

    # Take the bias current out to the left edge
    rect = ota_ports["ib"]
    top.rect("met2", (left, rect[1], rect[2], rect[3]))
    top.pin("ib", "met2", (left, rect[1], left + RING_WIDTH, rect[3]))

    # Feed vdd on a met1 line from the OTA's n-well ring, with met2 columns up to the
    # T-switch's floor and to the range switch's PMOS ring, and a pin at the left
    well = ota_fc.WELL
    floor = switch_ports["vdd_floor"]
    vdd_x = floor[0] + 0.25
    top.hwire("met1", well[2] - 0.25, vdd_x + 0.25, VDD_LINE_Y, 0.5)
    top.vwire("met2", vdd_x, VDD_LINE_Y - 0.25, floor[3], 0.5)
    top.via("met1", "met2", box(vdd_x, VDD_LINE_Y, 0.5, 0.5))
    side = range_ports["vdd"]
    x = side[0] + 0.25
    top.via("met1", "met2", (x - 0.25, side[1], x + 0.25, side[3]))
    top.vwire("met2", x, VDD_LINE_Y - 0.25, side[3], 0.5)
    top.via("met1", "met2", box(x, VDD_LINE_Y, 0.5, 0.5))
    top.via("met1", "met2", (well[0], VDD_PIN_Y - 0.25, well[0] + 0.5, VDD_PIN_Y + 0.25))
    top.hwire("met2", left, well[0] + 0.5, VDD_PIN_Y, 0.5)
    top.pin("vdd", "met2", (left, VDD_PIN_Y - 0.25, left + RING_WIDTH, VDD_PIN_Y + 0.25))

    # Draw the vss ring, joined by the OTA's lines and the switches' floor line
    top.ring("p", ring, RING_WIDTH)
    top.hwire("met2", left, ota_fc.VSS_X, ota_fc.VSS_Y, 0.4)
    top.via("met1", "met2", (left, ota_fc.VSS_Y - 0.2, left + RING_WIDTH, ota_fc.VSS_Y + 0.2))
    top.hwire("met1", left + RING_WIDTH / 2, ota_fc.VSS_X, -66.6, 0.5)
    floor = range_ports["vss_floor"]
    y = (floor[1] + floor[3]) / 2
    top.hwire("met2", floor[0], right, y, 0.5)
    top.via("met1", "met2", (right - RING_WIDTH, y - 0.25, right, y + 0.25))
    top.pin("vss", "met1", (left, bottom, right, bottom + RING_WIDTH))

    # Label the nets that the benches probe, and the pair's well
    for net in ("series_n", "hold_n", "mid"):
        top.label(f"xreset/{net}", "met3", switch_ports[net])
    for net in ("y", "x"):
        top.label(net, "met3", range_ports[net])
    top.label("xota/tail", "met1", ota_ports["tail"])
    return top


def main():
    top = build()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator_core.gds"
    top.write(path)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"integrator_core: wrote {path}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
