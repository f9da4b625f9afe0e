#!/usr/bin/env python3
"""Sum the drawn device area of each block from its SPICE netlist."""

import argparse
import re
import sys

KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def parse(paths):
    cells = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = cells.setdefault(words[1], {"defaults": defaults, "devices": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current["devices"].append(words)
    return cells


def value(text, params):
    text = text.strip("{}")
    return float(params.get(text, text))


def area_um2(cells, name, params=None):
    """Gate, resistor body and capacitor area of one instance of a cell."""
    cell = cells[name]
    scope = dict(cell["defaults"])
    scope.update(params or {})
    total = 0.0
    for words in cell["devices"]:
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        count = value(settings.get("m", "1"), scope)
        if model in cells:
            inner = {key: str(value(text, scope)) for key, text in settings.items()}
            total += count * area_um2(cells, model, inner)
        elif model.startswith(KIT_PREFIX):
            # The drawable resistors carry their width in the name (_5p73).
            fixed = re.search(r"_(\d+)p(\d+)$", model)
            width = value(settings.get("w", f"{fixed[1]}.{fixed[2]}" if fixed else "1"), scope)
            length = value(settings.get("l", "1"), scope)
            total += count * width * length
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cells", nargs="+", required=True)
    args = parser.parse_args()
    cells = parse(args.netlists)
    for name in args.cells:
        print(f"{name} = {area_um2(cells, name):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
