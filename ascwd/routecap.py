"""Route capacitance of the drawn top"""

import argparse
import re
import sys
from pathlib import Path

# inter-block nets, then the nets from a pin to the leaves
NETS = ("en_i", "en_n", "rst", "rst_n", "bit_n0", "bit_n1", "bit_n2", "bit_n3", "nbias", "pbias", "pcas",
        "vn", "v1", "vbq", "vout", "vin", "vref", "ibias", "en", "wake", "b0", "b1", "b2", "b3")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class RouteError(Exception):
    pass


def capacitance(word):
    """A capacitance as Magic writes it, such as 3.42342f, in farads."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu])?f?", word.strip(), re.IGNORECASE)
    if not found:
        raise RouteError(f"'{word}' is not a capacitance")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def route_loads(text, nets=NETS):
    """Each net's capacitance to everything else, coupling included, from Magic's ext2spice output.

    The routes are loaded as if every neighbour were at AC ground, so a coupling capacitor counts in
    full on both of its nets."""
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*") or words[0].startswith("."):
            continue
        if not words[0].upper().startswith("C") or len(words) != 4:
            raise RouteError(f"line {number} is not a capacitor: {line.strip()}")
        value = capacitance(words[3])
        if value < 0:
            raise RouteError(f"line {number} has a negative capacitance: {line.strip()}")
        for node in set(words[1:3]):
            loads[node] = loads.get(node, 0.0) + value
    missing = [net for net in nets if net not in loads]
    if missing:
        raise RouteError(f"no route found for {', '.join(missing)}")
    return {net: loads[net] for net in nets}


def parameters(loads, source, prefix=""):
    lines = [f"* route capacitance of the drawn top, written by ascwd.routecap from {source}"]
    lines += [f".param c_{prefix}{net} = {value * 1e15:.3f}f" for net, value in loads.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="ext2spice netlist of the top's own routes")
    parser.add_argument("output", type=Path, help="SPICE file of .param c_NET lines to write")
    parser.add_argument("--nets", help="comma-separated nets to read, in place of the macro's")
    parser.add_argument("--prefix", default="", help="text between c_ and each net's name")
    arguments = parser.parse_args(argv)
    nets = tuple(arguments.nets.split(",")) if arguments.nets else NETS
    if not all(nets):
        sys.exit(f"routecap: empty net name in '{arguments.nets}'")

    # read the routes' capacitors
    print(f"reading {arguments.extracted}", flush=True)
    try:
        loads = route_loads(arguments.extracted.read_text(), nets)
    except (OSError, RouteError) as error:
        sys.exit(f"routecap: {error}")

    # write one parameter a net
    arguments.output.write_text(parameters(loads, arguments.extracted.name, arguments.prefix))
    for net, value in loads.items():
        print(f"{arguments.prefix}{net} = {value * 1e15:.2f} fF")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
