#!/usr/bin/env python3
# ============================================================================
# plate_couplings.py    extracted plate couplings of the comparator
# ============================================================================

import argparse
import collections
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Each row: the net seen by plate_a, then its mirror image seen by plate_b
ROWS = [
    ("top_a", "top_b"),
    ("top_b", "top_a"),
    ("strobe", "strobe"),
    ("common", "common"),
    ("vdd", "vdd"),
    ("vss", "vss"),
    ("plate_b", "plate_a"),
]

# Mirror partners among the other nets, for the rows that follow
PARTNERS = {
    "top_a": "top_b",
    "xtop_a_ctrl_b": "xtop_b_ctrl_b",
    "pre_n": "pre_p",
    "plate_b": "plate_a",
}
PARTNERS.update({b: a for a, b in list(PARTNERS.items())})


def value(word):
    word = word.lower().split("=")[-1]
    if word.endswith("meg"):
        return float(word[:-3]) * 1e6
    if word[-1] in SCALE:
        return float(word[:-1]) * SCALE[word[-1]]
    return float(word)


def read(path):
    """Capacitors summed by net pair, MOS devices as (drain, gate, source), and every net."""
    lines = []
    for line in open(path):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    caps = collections.Counter()
    devices = []
    nets = set()
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif kind == "c" and len(words) >= 4:
            a, b = words[1], words[2]
            nets.update((a, b))
            if a != b:
                caps[frozenset((a, b))] += value(words[3])
        elif kind in "xm" and len(words) >= 6 and "mos" in words[5].lower():
            drain, gate, source, bulk = words[1:5]
            nets.update((drain, gate, source, bulk))
            devices.append((drain, gate, source))
    return caps, devices, nets


def common_node(devices):
    """The input pair's common node: the one diffusion net shared by the
    devices gated by plate_a and those gated by plate_b. Magic may leave it
    a generated name (a well or a diffusion node), so it is found by the
    devices connected to it rather than by its name."""
    sides = []
    for plate in ("plate_a", "plate_b"):
        sides.append({net for drain, gate, source in devices if gate == plate for net in (drain, source)})
    shared = (sides[0] & sides[1]) - {"plate_a", "plate_b"}
    if len(shared) != 1:
        sys.exit(f"plate_couplings: no single common node of the input pair (found {sorted(shared)})")
    return shared.pop()


def main():
    parser = argparse.ArgumentParser(description="Plate couplings of an extracted comparator, as an RST table")
    parser.add_argument("netlist", help="capacitance-only extraction of the comparator")
    parser.add_argument("--all", action="store_true", help="also list every other net that couples to a plate")
    args = parser.parse_args()

    caps, devices, nets = read(args.netlist)
    common = common_node(devices)
    missing = [net for net in ("plate_a", "plate_b", "top_a", "top_b", "strobe", "vdd", "vss") if net not in nets]
    if missing:
        sys.exit(f"plate_couplings: {args.netlist} lacks {' '.join(missing)}")

    def coupling(a, b):
        return caps[frozenset((a, b))] * 1e18

    rows = [(a, b) if a != "common" else (common, common) for a, b in ROWS]
    if args.all:
        listed = set(rows)
        others = set()
        for key in caps:
            for plate in ("plate_a", "plate_b"):
                if plate in key:
                    net = next(iter(key - {plate}))
                    others.add(net if plate == "plate_a" else PARTNERS.get(net, net))
        rows += sorted((net, PARTNERS.get(net, net)) for net in others - {"plate_b"}
                       if (net, PARTNERS.get(net, net)) not in listed)

    # Table
    table = []
    for a, b in rows:
        label = a if a == b else f"{a} / {b}"
        first, second = coupling("plate_a", a), coupling("plate_b", b)
        table.append((label, f"{first:.2f}", f"{second:.2f}", f"{first - second:+.2f}"))
    header = ("Net (plate_a / plate_b)", "plate_a (aF)", "plate_b (aF)", "Difference (aF)")
    widths = [max(len(row[i]) for row in table + [header]) for i in range(4)]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(row[0].ljust(widths[0]) if i == 0 else row[i].rjust(widths[i]) for i in range(4)).rstrip()

    print(f"Extracted plate couplings of {args.netlist} (common node {common}):")
    print()
    print(rule)
    print(line(header))
    print(rule)
    for row in table:
        print(line(row))
    print(rule)


if __name__ == "__main__":
    main()
