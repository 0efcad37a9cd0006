"""Junction probes on a net"""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


def read_subcircuits(text):
    """Return {name: (ports, [(instance, nodes, cell)])} of every .subckt in a SPICE text."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    subcircuits = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise ValueError(f"instance without a cell: {line!r}")
            current[1].append((words[0], positional[:-1], positional[-1]))
    return subcircuits


def devices_on(subcircuits, cell, net, prefix):
    """Return [(path, polarity, terminals)] of every MOSFET with its drain or source on net.

    terminals lists "d" and/or "s"; path is the instance path from the top.
    """
    if cell not in subcircuits:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for instance, nodes, child in subcircuits[cell][1]:
        path = f"{prefix}.{instance}"
        kind = MOSFET.match(child)
        if kind:
            if len(nodes) != 4:
                raise ValueError(f"{path}: {len(nodes)} terminals, expected d g s b")
            terminals = [name for name, node in zip("ds", (nodes[0], nodes[2])) if node == net]
            if terminals:
                found.append((path, kind.group(1), terminals, child))
        elif child in subcircuits and net in nodes:
            ports = subcircuits[child][0]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {child}")
            for port, node in zip(ports, nodes):
                if node == net:
                    found += devices_on(subcircuits, child, port, path)
    return found


def probe_script(devices, suffix=""):
    """Return an ngspice script that sets junction_n and junction_p (with suffix), the current into the net.

    BSIM4 reports ibd and ibs from bulk into the terminal for an NMOS and the
    other way for a PMOS, so the PMOS sum changes sign.
    """
    if not devices:
        raise ValueError("no MOSFET has its drain or source on the net")
    sums = {"n": [], "p": []}
    lines = ["*ng_script"]
    for path, polarity, terminals, model in devices:
        device = f"@m.{path}.m{model}"
        sums[polarity] += [f"{device}[ib{terminal}]" for terminal in terminals]
    lines.append(f"let junction_n{suffix} = " + (" + ".join(sums["n"]) or "0"))
    lines.append(f"let junction_p{suffix} = " + ("-(" + " + ".join(sums["p"]) + ")" if sums["p"] else "0"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write ngspice probes of the junction currents into a net")
    parser.add_argument("netlist", type=Path, help="cells of the run")
    parser.add_argument("--cell", required=True, help="subcircuit that holds the net")
    parser.add_argument("--net", required=True, help="net inside that subcircuit")
    parser.add_argument("--prefix", required=True, help="instance path of the subcircuit in the deck")
    parser.add_argument("--out", type=Path, required=True, help="script to write")
    parser.add_argument("--suffix", default="", help="ending of the vector names")
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(args.netlist.read_text())
        devices = devices_on(subcircuits, args.cell.lower(), args.net.lower(), args.prefix.lower())
        script = probe_script(devices, args.suffix)
    except (OSError, ValueError) as error:
        print(f"error: junctions: {error}", file=sys.stderr)
        return 1
    for path, polarity, terminals, _ in devices:
        print(f"{path}: {polarity}+ junction on {args.net} at {' and '.join(terminals)}", flush=True)
    args.out.write_text(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
