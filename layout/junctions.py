"""Drawn junctions on a net"""

import argparse
import sys

import klayout.db as db

from layout.taps import LABELS, layer_index, read_flat, region

# From the source and drain diffusion up through the metals
STACK = [((66, 44), "licon"), ((67, 20), "li"), ((67, 44), "mcon"), ((68, 20), "met1"),
         ((68, 44), "via1"), ((69, 20), "met2"), ((69, 44), "via2"), ((70, 20), "met3"),
         ((70, 44), "via3"), ((71, 20), "met4")]
DIFF, POLY, NSDM, PSDM = (65, 20), (66, 20), (93, 44), (94, 20)


def junctions(gds, net):
    """Drawn n+ and p+ source and drain area (um2) and perimeter (um) on the labelled net."""
    layout, top = read_flat(gds)
    unit = layout.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Split the diffusion at the gates, then by implant
    diffusion = region(layout, top, DIFF) - region(layout, top, POLY)
    kinds = {"n+": diffusion & region(layout, top, NSDM), "p+": diffusion & region(layout, top, PSDM)}
    layers = {}
    for number, (kind, shapes) in enumerate(kinds.items()):
        index = layout.layer(1000 + number, 0)
        top.shapes(index).insert(shapes)
        layers[kind] = l2n.make_layer(index, kind)
    for layer, name in STACK:
        layers[name] = l2n.make_layer(layer_index(layout, top, layer), name)
    for (number, datatype), metal in LABELS.items():
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_label"))
    for kind in kinds:
        l2n.connect(layers[kind])
        l2n.connect(layers[kind], layers["licon"])
    names = [name for _, name in STACK]
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[names[-1]])
    l2n.extract_netlist()

    # Sum the diffusion of every net that carries the label
    found = [n for n in l2n.netlist().top_circuit().each_net() if net in (n.name or "").split(",")]
    if not found:
        raise ValueError(f"no net labelled {net} in {gds}")
    result = {}
    for kind in kinds:
        shapes = db.Region()
        for item in found:
            shapes += l2n.shapes_of_net(item, layers[kind], True)
        shapes.merge()
        result[kind] = (shapes.area() * unit * unit, shapes.perimeter() * unit)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("net")
    arguments = parser.parse_args()
    for kind, (area, perimeter) in junctions(arguments.gds, arguments.net).items():
        print(f"{arguments.net}: {kind} area {area:.4f} um2, perimeter {perimeter:.3f} um")


if __name__ == "__main__":
    sys.exit(main())
