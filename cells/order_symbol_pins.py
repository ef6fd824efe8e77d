#!/usr/bin/env python3
"""Puts a symbol's pins in the order of its schematic's pins, which xschem uses as the port order."""

import re
import sys
from pathlib import Path

PIN = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\}.*\blab=([^\s}]+)")
BOX = re.compile(r"^B 5 .*\{name=([^\s}]+)")


def schematic_pins(schematic):
    return [match.group(1) for line in schematic.read_text().splitlines() if (match := PIN.match(line))]


def reorder(symbol_text, order):
    lines = symbol_text.splitlines()
    boxes = {match.group(1): line for line in lines if (match := BOX.match(line))}
    if sorted(boxes) != sorted(order):
        raise ValueError("symbol pins %s differ from schematic pins %s" % (sorted(boxes), sorted(order)))
    slots = [index for index, line in enumerate(lines) if BOX.match(line)]
    for index, name in zip(slots, order):
        lines[index] = boxes[name]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: order_symbol_pins.py CELL.sch ...")
    for name in sys.argv[1:]:
        schematic = Path(name)
        symbol = schematic.with_suffix(".sym")
        if not schematic.is_file() or not symbol.is_file():
            sys.exit("error: %s needs both %s and %s" % (name, schematic, symbol))
        try:
            symbol.write_text(reorder(symbol.read_text(), schematic_pins(schematic)))
        except ValueError as error:
            sys.exit("error: %s: %s" % (symbol, error))


if __name__ == "__main__":
    main()
