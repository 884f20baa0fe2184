#!/usr/bin/env python3
"""Merge the drawn tile's extracted fingers into one device each, for the whole-ADC decks.

Usage: merge_fingers.py EXTRACTED.spice OUT.spice

Magic writes every finger of a multi-finger transistor as a device of its own and keeps
the matching dummies, whose four terminals sit on one rail. That is 42 of the tile's 145
transistors, each evaluated at every Newton iteration of a run that is
almost all PSP evaluation (Run table, Whole ADC).

- Fingers that share gate, bulk, model, width and length and join the same two nets are
  written as one finger with m, the kit's multiplier, and the fingers' mean drain and
  source areas and perimeters, each on its own net. PSP103 multiplies currents and
  charges by m and its junctions are linear in area and perimeter, so the nominal device
  is the same; written as one device of the summed width with ng fingers instead, its
  gate and drain capacitances came out 4 and 11 % lower. The kit's mismatch sigma scales
  with 1/sqrt(m w l), so the merged device draws as the fingers' average.
- A device whose four terminals are one net carries no current and only loads that net
  with its own junctions; it is dropped, as the LVS match drops it.
- Every wire capacitor is kept; capacitors between the same two nets are summed.
- Resistors and other devices are written as they are.
"""

import collections
import re
import sys

GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter (and unit) after it."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def fmt(number):
    return f"{number:.6g}"


def parse_device(fields):
    """A four-terminal MOSFET as (name, d, g, s, b, model, params), or None for another device."""
    positional = [f for f in fields if "=" not in f]
    if len(positional) != 6 or not positional[5].startswith("sg13_"):
        return None
    name, d, g, s, b, model = positional
    params = {}
    for item in fields[6:]:
        key, _, text = item.partition("=")
        params[key.lower()] = text
    return name, d, g, s, b, model, params


def merge(lines):
    header, devices, caps, others, footer = [], [], [], [], []
    subckt = None
    for line in lines:
        fields = line.split()
        device = parse_device(fields) if fields and fields[0][0] in "Xx" else None
        if not fields or line.startswith("*"):
            (footer if subckt == "done" else header).append(line)
        elif fields[0].lower() == ".subckt":
            subckt = "open"
            header.append(line)
        elif fields[0].lower() == ".ends":
            subckt = "done"
            footer.append(line)
        elif subckt != "open":
            raise ValueError(f"line outside the subcircuit: {line.strip()}")
        elif device:
            devices.append(device)
        elif fields[0][0] in "Cc" and len(fields) == 4:
            caps.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] in "XxRr":
            others.append(line)
        else:
            raise ValueError(f"unread line: {line.strip()}")
    if subckt != "done":
        raise ValueError("no complete .subckt")

    groups = collections.OrderedDict()
    dropped = 0
    for name, d, g, s, b, model, params in devices:
        if d == g == s == b:
            dropped += 1
            continue
        if params.get("m", "1") != "1":
            raise ValueError(f"device {name} already has m={params['m']}")
        key = (frozenset((d, s)), g, b, model,
               tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY)))
        groups.setdefault(key, []).append((name, d, g, s, b, model, params))

    out = list(others)
    for members in groups.values():
        name, d, g, s, b, model, params = members[0]
        count = len(members)
        geometry = dict.fromkeys(GEOMETRY, 0.0)
        for _, md, _, _, _, _, mp in members:
            same = md == d
            geometry["ad"] += value(mp["ad" if same else "as"])
            geometry["as"] += value(mp["as" if same else "ad"])
            geometry["pd"] += value(mp["pd" if same else "ps"])
            geometry["ps"] += value(mp["ps" if same else "pd"])
        rest = [f"{k}={v}" for k, v in params.items() if k not in GEOMETRY]
        mean = {k: fmt(v / count) for k, v in geometry.items()}
        out.append(" ".join([name, d, g, s, b, model,
                             f"ad={mean['ad']} pd={mean['pd']} as={mean['as']} ps={mean['ps']}"]
                            + rest + ([f"m={count}"] if count > 1 else [])) + "\n")

    summed = collections.defaultdict(float)
    for a, b, c in caps:
        summed[tuple(sorted((a, b)))] += c
    for index, ((a, b), c) in enumerate(summed.items()):
        out.append(f"C{index} {a} {b} {fmt(c)}\n")

    note = (f"* Generated by layout/merge_fingers.py from Magic's extraction: {len(devices)} "
            f"devices, {dropped} shorted dummies dropped, {len(devices) - dropped - len(groups)} "
            f"fingers merged, {len(caps)} capacitors summed to {len(summed)}, "
            f"{fmt(sum(c for _, _, c in caps) * 1e15)} fF in all.\n")
    return [note] + header + out + footer


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    result = merge(lines)
    with open(argv[2], "w") as handle:
        handle.writelines(result)
    print(result[0].strip("* \n"))


if __name__ == "__main__":
    main(sys.argv)
