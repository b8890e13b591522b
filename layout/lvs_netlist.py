#!/usr/bin/env python3
# Schematic netlist for the kit's KLayout LVS deck

import argparse
import re
import sys

PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "rhigh": "R", "rsil": "R", "cap_cmim": "C"}
TERMINALS = {"M": 4, "R": 3, "C": 2}


def convert(text, cell):
    """Return the cell's subcircuit with each kit device written as the element the deck reads."""
    lines, inside, found = [], False, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                lines.append(line)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            lines.append(line)
            inside = False
            continue
        if not keyword.startswith("x"):
            raise ValueError(f"line {number}: '{words[0]}' is not a kit device instance")
        nodes = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if not nodes:
            raise ValueError(f"line {number}: instance {words[0]} has no model")
        model = nodes[-1]
        if model not in PREFIX:
            raise ValueError(f"line {number}: {words[0]} uses {model}, which the deck does not read")
        element = PREFIX[model]
        if len(nodes) - 1 != TERMINALS[element]:
            raise ValueError(f"line {number}: {words[0]} has {len(nodes) - 1} nodes, {model} takes {TERMINALS[element]}")
        lines.append(" ".join([element + words[0], *nodes[:-1], model, *params]))
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="lna")
    args = parser.parse_args()
    try:
        with open(args.schematic) as handle:
            text = handle.read()
        netlist = convert(text, args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"lvs_netlist.py: {args.schematic}: {error}")
    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell} for the kit's KLayout LVS deck, written from {args.schematic}\n")
        handle.write(netlist)
    print(f"lvs_netlist.py: wrote {args.output} from {args.schematic}")


if __name__ == "__main__":
    main()
