"""Tap and well ties by connectivity"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Conductors from the taps up, each joined to the next by its cut
STACK = [((65, 44), "tap"), ((66, 44), "licon"), ((67, 20), "li"), ((67, 44), "mcon"),
         ((68, 20), "met1"), ((68, 44), "via1"), ((69, 20), "met2"), ((69, 44), "via2"),
         ((70, 20), "met3"), ((70, 44), "via3"), ((71, 20), "met4")]
LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
NWELL, DNWELL = (64, 20), (64, 18)

# Nets a tap may reach: the supplies, and the nets that bias a well on purpose
SUPPLIES = ("vdd", "vss")
WELL_NETS = ("xreset/mid", "xota/tail", "y", "vcmd")


def read_flat(gds):
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)
    return layout, top


def layer_index(layout, top, layer):
    """Layer index for connectivity; met3 leaves out the MIM's top plate, which via3 lands on."""
    if tuple(layer) != (70, 20):
        return layout.layer(*layer)
    index = layout.layer(1070, 0)
    if top.shapes(index).is_empty():
        top.shapes(index).insert(region(layout, top, (70, 20)) - region(layout, top, (89, 44)))
    return index


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def tap_nets(layout, top):
    """Each merged tap region with the labels of the net that it reaches through metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for layer, name in STACK:
        layers[name] = l2n.make_layer(layer_index(layout, top, layer), name)
    for (number, datatype), metal in LABELS.items():
        text = l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_label")
        l2n.connect(layers[metal], text)
    names = [name for _, name in STACK]
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[names[-1]])
    l2n.extract_netlist()

    # Give every net that holds a tap its labels
    circuit = l2n.netlist().top_circuit()
    owners = []
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, layers["tap"], True)
        if shapes.is_empty():
            continue
        labels = set(filter(None, (net.name or "").split(",")))
        owners.append((shapes.dup(), labels))
    result = []
    for polygon in region(layout, top, STACK[0][0]).merged().each():
        single = db.Region(polygon)
        labels = set()
        for shapes, names_of_net in owners:
            if not (shapes & single).is_empty():
                labels |= names_of_net
        result.append((polygon, labels))
    return result


def check(gds, log=print):
    """Failures of the tap rule, one line each; an empty list passes."""
    layout, top = read_flat(gds)
    unit = layout.dbu
    nwell = region(layout, top, NWELL).merged()
    deep = region(layout, top, DNWELL).merged()
    taps = tap_nets(layout, top)
    if not taps:
        raise ValueError(f"{gds} holds no tap")
    allowed = set(SUPPLIES) | set(WELL_NETS)
    failures = []

    # Check every tap region
    good = db.Region()
    for polygon, labels in taps:
        box = polygon.bbox()
        where = f"tap at ({box.center().x * unit:.2f}, {box.center().y * unit:.2f})"
        single = db.Region(polygon)
        in_substrate = (single & (nwell + deep)).is_empty()
        if not labels:
            failures.append(f"{where}: reaches no labelled net through metal")
        elif not labels & allowed:
            failures.append(f"{where}: reaches {', '.join(sorted(labels))}, which biases no well")
        elif in_substrate and "vss" not in labels:
            failures.append(f"{where}: substrate tap reaches {', '.join(sorted(labels))}, not vss")
        else:
            good += single
    log(f"taps: {len(taps)} tap regions, {len(taps) - len(failures)} tied through metal")

    # Check every n-well and every isolated p-well
    wells = [("n-well", polygon) for polygon in nwell.each()]
    wells += [("isolated p-well", polygon) for polygon in (deep - nwell).merged().each()]
    for kind, polygon in wells:
        if (db.Region(polygon) & good).is_empty():
            box = polygon.bbox()
            failures.append(f"{kind} at ({box.center().x * unit:.2f}, {box.center().y * unit:.2f}): "
                            "holds no tap tied through metal")
    log(f"taps: {len(wells)} wells checked")
    for line in failures:
        log(f"taps: FAIL {line}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args()
    failures = check(arguments.gds)
    print("taps: PASS" if not failures else f"taps: {len(failures)} failures")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
