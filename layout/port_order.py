"""Rewrite an extracted subcircuit's .subckt line with the schematic's port order."""

import argparse
import sys


def subckt_header(lines, cell):
    """Return the index range and ports of the cell's .subckt line and its continuations."""
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            end = start + 1
            while end < len(lines) and lines[end].startswith("+"):
                ports += lines[end][1:].split()
                end += 1
            return start, end, ports
    sys.exit(f"no .subckt {cell} found")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted", help="Magic's netlist")
    parser.add_argument("schematic", help="the schematic's netlist, whose order is taken")
    parser.add_argument("output")
    args = parser.parse_args()

    with open(args.extracted) as handle:
        lines = handle.read().splitlines()
    with open(args.schematic) as handle:
        _, _, wanted = subckt_header(handle.read().splitlines(), args.cell)
    start, end, ports = subckt_header(lines, args.cell)

    if sorted(ports) != sorted(wanted):
        sys.exit(f"{args.cell}: layout ports {' '.join(ports)} differ from schematic ports {' '.join(wanted)}")

    lines[start:end] = [f".subckt {args.cell} {' '.join(wanted)}"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
