"""Rewrite Magic's extracted subcircuit for simulation: the schematic's port order, and merged fingers as one device."""

import argparse
import re
import sys

# The kit's Vth mismatch scales as 1/sqrt(l*w*mult), and ngspice's m leaves mult at 1, so a device of
# m=80 fingers would draw the mismatch of one finger. Folding m into w and nf draws it over the whole
# width, as the schematic's multi-finger devices do.
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SCALED = ("w", "ad", "as", "pd", "ps")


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


def fold_fingers(line):
    """w=5 ... M=80 on a transistor becomes w=400 nf=80 with areas and perimeters times 80."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or not any(MOS.match(word) for word in words):
        return line
    values = {}
    for index, word in enumerate(words):
        if "=" in word:
            name, value = word.split("=", 1)
            values[name.lower()] = (index, value)
    if "m" not in values:
        return line
    if "nf" in values:
        sys.exit(f"both nf and m on: {line}")
    index, count = values.pop("m")
    try:
        count = int(count)
    except ValueError:
        sys.exit(f"m is not a whole number on: {line}")
    if count < 1:
        sys.exit(f"m is below 1 on: {line}")
    for name in SCALED:
        if name not in values:
            sys.exit(f"no {name} on: {line}")
        position, value = values[name]
        words[position] = "%s=%.6g" % (name, float(value) * count)
    words[index] = f"nf={count}"
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted", help="Magic's netlist")
    parser.add_argument("schematic", help="the schematic's netlist, whose port order is taken")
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
    lines = [fold_fingers(line) for line in lines]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
