"""Wiring capacitance of the extracted vco by net, against the floorplan's estimates that the schematic carried."""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# floorplan estimates, to ground, before the vco was drawn
ESTIMATES_FF = {
    "r1": 15, "r2": 15, "r3": 15, "r4": 15, "out": 21, "vreg": 30, "ng": 6, "nd": 3,
    "low": 3, "high": 3, "vsel": 5, "b0": 10, "b1": 10, "b2": 10, "b3": 10,
}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def net_capacitance(path):
    """Sum of every extracted wiring capacitor on each net of the vco, coupling ones counted on both nets."""
    total = defaultdict(float)
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "vco"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            farads = value(words[3])
            for net in words[1:3]:
                total[net] += farads
    if not total:
        raise SystemExit(f"{path}: no wiring capacitor in subcircuit vco")
    return total


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "vco" / "netlists" / "vco.spice"
    total = net_capacitance(path)
    print("| net | extracted (fF) | estimate (fF) |")
    print("|---|---|---|")
    for net, estimate in ESTIMATES_FF.items():
        if net not in total:
            raise SystemExit(f"{path}: net {net} has no wiring capacitor")
        print(f"| {net} | {total[net] * 1e15:.1f} | {estimate} |")


if __name__ == "__main__":
    main()
