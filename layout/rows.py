"""Switch rows under a channel of tracks"""

from layout.devices import box

# Channel tracks above the row, and the rail under it
TRACK_BOTTOM, TRACK_PITCH, TRACK_WIDTH = 1.3, 0.7, 0.37
GAP = 0.45
RING_ROOM = 2.15
RAIL = -5.6

# Isolated p-well: p-tap ring, n-well hole, deep n-well and the n-well band over its edge
ISO_TAP_GAP, TAP_WIDTH, HOLE_MARGIN = 0.6, 0.5, 0.15
DNWELL_INSIDE, NWELL_OUTSIDE = 1.1, 0.45
NWELL_TO_DNWELL = 4.6

# Room before a group's first device, past the gap after the group before it
BETWEEN = {
    ("own", "iso"): 1.1 + 0.18 + NWELL_TO_DNWELL + DNWELL_INSIDE + HOLE_MARGIN + TAP_WIDTH + ISO_TAP_GAP - GAP,
    ("iso", "n"): ISO_TAP_GAP + TAP_WIDTH + HOLE_MARGIN + DNWELL_INSIDE + NWELL_OUTSIDE + 0.5 - GAP,
    ("n", "p"): RING_ROOM,
}


def lead(before, kind):
    if before is None:
        return RING_ROOM
    room = BETWEEN.get((before, kind), BETWEEN.get((kind, before)))
    if room is None:
        raise ValueError(f"no spacing known between a {before} group and a {kind} group")
    return room


def grow(rect, margin):
    return (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin)


class Group:
    """Devices that share a well: kind own (PMOS in an n-well of its own), iso (NMOS in an
    isolated p-well), n (substrate) or p (n-well at vdd). Nets in down leave the devices
    downwards, to the group's tap ring or to the deep n-well's ring; alias names the track
    that a net takes in this group."""

    def __init__(self, kind, devices, down=None, alias=None):
        self.kind = kind
        self.devices = devices
        self.down = down or {}
        self.alias = alias or {}
        self.placed = []
        self.falls = []
        self.rings = {}

    @property
    def left(self):
        return self.placed[0].bbox[0]

    @property
    def right(self):
        return self.placed[-1].bbox[2]


class Row:
    """One row of devices, diffusion tops on y = 0, gates out to the left, pads up to the
    tracks; the in net goes on past the tracks to its own line."""

    def __init__(self, top, devices, groups, tracks, in_net="in", in_y=None):
        self.top = top
        self.tracks = tracks
        self.in_net = in_net
        self.in_y = in_y if in_y is not None else TRACK_BOTTOM + len(tracks) * TRACK_PITCH + 0.5
        self.spans = {}
        x = 0.0
        before = None
        for group in groups:
            x += lead(before, group.kind)
            before = group.kind
            for entry in group.devices:
                device = devices[entry[1]]
                x += -device.bbox[0]
                unit = top.place(device, x, -device.diff[3])
                group.placed.append(unit)
                x += device.bbox[2] + GAP
                self.terminals(group, unit, entry)

    def track_y(self, name):
        return TRACK_BOTTOM + self.tracks.index(name) * TRACK_PITCH

    def terminals(self, group, unit, entry):
        top = self.top
        _, _, gate, source, drain = entry
        strips = unit.strips()
        diff = unit.map(unit.device.diff)
        above = [r for r in unit.gates() if r[1] >= diff[3]]
        below = [r for r in unit.gates() if r[3] <= diff[1]]
        contact = above[0]
        gy = (contact[1] + contact[3]) / 2

        # Take the gate out to the left on met1 and up on met2
        # A two-finger device of short gate has one contact under the diffusion, which a met1
        # column at the left joins to the bar above.
        gx = strips[0][0] - 0.4
        top.rect("met1", (gx - 0.13, contact[1], max(r[2] for r in above), contact[3]))
        if below:
            low = below[0]
            top.rect("met1", (gx - 0.13, low[1], max(r[2] for r in below), low[3]))
            top.rect("met1", (gx - 0.13, low[1], gx + 0.13, contact[3]))
        top.via("met1", "met2", box(gx, gy, 0.26, 0.32))
        self.stub(group.alias.get(gate, gate), gx, gy - 0.16)

        # Pad every strip, sources on the even ones, a rail source straight down on met1
        blocked = max((r[2] for r in below), default=None)
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            sx = (strip[0] + strip[2]) / 2
            ym = (strip[1] + strip[3]) / 2
            if net in ("vss", "vdd"):
                if blocked is not None and strip[0] < blocked:
                    raise ValueError(f"{entry[0]}: a gate contact blocks the rail under strip {index}")
                top.rect("met1", (strip[0], RAIL, strip[2], strip[3]))
                continue
            top.via("met1", "met2", box(sx, ym, 0.26, 0.32))
            if net in group.down:
                group.falls.append((group.down[net], sx, ym + 0.16))
                continue
            self.stub(group.alias.get(net, net), sx, ym - 0.16)

    def stub(self, name, x, y):
        """met2 from (x, y) up to the named track, or to the in line."""
        top = self.top
        if name == self.in_net:
            top.vwire("met2", x, y, self.in_y + 0.2, 0.26)
            top.via("met2", "met3", box(x, self.in_y, 0.33, 0.4))
        else:
            ty = self.track_y(name)
            top.vwire("met2", x, y, ty, 0.26)
            top.via("met2", "met3", box(x, ty, 0.33, 0.37))
        self.spans.setdefault(name, []).append(x)

    def fall(self, group):
        """Pads of the nets that leave downwards, each to the bottom side of its ring."""
        for ring, x, y in group.falls:
            side = group.rings[ring]
            self.top.rect("met2", (x - 0.13, side[1], x + 0.13, y))
            self.top.via("met1", "met2", (x - 0.13, side[1], x + 0.13, side[3]))

    def draw_tracks(self):
        """Each track from its first stub to its last; returns their rectangles."""
        ports = {}
        for name, xs in self.spans.items():
            y = self.in_y if name == self.in_net else self.track_y(name)
            width = 0.4 if name == self.in_net else TRACK_WIDTH
            rect = (min(xs) - 0.165, y - width / 2, max(xs) + 0.165, y + width / 2)
            self.top.rect("met3", rect)
            ports[name] = rect
        return ports


def own_well(top, group):
    """n-well of the group's own with an n-tap ring round it; returns the ring's outer edge."""
    left, right = group.left - 1.1, group.right + 1.1
    ring = (left, RAIL - 0.5, right, 1.4)
    top.ring("n", ring, 0.5)
    top.merge("psdm", group.placed)
    top.rect("nwell", (left - 0.18, RAIL - 0.68, right + 0.18, 1.58))
    group.rings["ring"] = (left, RAIL - 0.5, right, RAIL)
    return ring


def ring_stub(row, name, x, y):
    """Stub from a tap ring at (x, y) up to a track."""
    row.top.via("met1", "met2", box(x, y + 0.16, 0.26, 0.32))
    row.stub(name, x, y)


def iso_well(top, group):
    """Isolated p-well: p-tap ring, deep n-well and the n-well band with its n-tap ring.
    Returns the p-tap ring and the n-tap ring, each by its outer edge."""
    placed = group.placed
    inner = (placed[0].bbox[0] - ISO_TAP_GAP, min(p.bbox[1] for p in placed) - ISO_TAP_GAP,
             placed[-1].bbox[2] + ISO_TAP_GAP, max(p.bbox[3] for p in placed) + ISO_TAP_GAP)
    taps = grow(inner, TAP_WIDTH)
    top.ring("p", taps, TAP_WIDTH)
    top.merge("nsdm", placed)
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
    group.rings["ring"] = (taps[0], taps[1], taps[2], taps[1] + TAP_WIDTH)
    group.rings["deep"] = (ring[0], ring[1], ring[2], ring[1] + TAP_WIDTH)
    return taps, ring


def substrate_rail(top, group):
    """p-tap strip at vss under the NMOS; returns it."""
    rail = (group.left, RAIL - 0.5, group.right, RAIL)
    top.tap("p", rail)
    top.merge("nsdm", group.placed)
    return rail


def vdd_well(top, group):
    """n-well ring at vdd round the PMOS; returns its bottom side."""
    own_well(top, group)
    return group.rings["ring"]

