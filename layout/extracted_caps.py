#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

NETS = ["tankp", "tankn", "common"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class ExtractError(Exception):
    pass


def value(text):
    text = text.lower()
    scale = 1.0
    if text[-1] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise ExtractError(f"unparsed capacitance '{text}'") from None


def wiring(text):
    """Wiring capacitance between each pair of nets, from the extraction's Cw elements."""
    pairs = defaultdict(float)
    found = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) != 4:
            raise ExtractError(f"line {number}: a wiring capacitor needs two nets and a value: {line.strip()}")
        found = True
        first, second = sorted(fields[1:3])
        pairs[first, second] += value(fields[3])
    if not found:
        raise ExtractError("no wiring capacitors (Cw) in the netlist")
    return pairs


def totals(pairs, nets=NETS):
    result = {}
    for net in nets:
        touching = [(other, farad) for (first, second), farad in pairs.items() if net in (first, second)
                    for other in [second if first == net else first]]
        if not touching:
            raise ExtractError(f"net {net} has no wiring capacitance in the netlist")
        result[net] = (sum(farad for _, farad in touching), dict(touching))
    return result


def main():
    parser = argparse.ArgumentParser(description="Extracted wiring capacitance on the tank and common nets")
    parser.add_argument("netlist")
    arguments = parser.parse_args()
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise ExtractError(f"no such netlist: {path}")
        result = totals(wiring(path.read_text()))
    except ExtractError as error:
        print(f"extracted_caps: error: {error}", file=sys.stderr)
        return 2

    for net, (total, partners) in result.items():
        print(f"{net}_ff = {total * 1e15:.2f}")
        for other in sorted(partners, key=partners.get, reverse=True)[:4]:
            print(f"{net}_{other}_ff = {partners[other] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
