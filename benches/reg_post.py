"""Regulator bench: phase margin by Middlebrook injection, supply rejection and the follower's window."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure

BANDS = 16
ENDS = ("lo", "hi")
TOLERANCE_V = 0.010
CENTRE_V = 1.05
LOAD_FIELDS = ("current_a", "stopped_a", "conductance_s", "switched_f", "vreg_v", "frequency_hz")


def cases():
    """Loop-gain cases: the ring at its DC point, the stopped ring, and the running ring's equivalent."""
    dc_point = [f"b{band}_{end}" for band in range(BANDS) for end in ENDS]
    running = [f"b{band}_{end}_run" for band in range(BANDS) for end in ENDS]
    return dc_point + ["stop"] + running


def load_equivalent(path):
    """The running ring's equivalent as the bench wrote it, one 'name value' a line."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in LOAD_FIELDS:
            raise measure.MeasureError(f"{path}:{number}: not a load figure: {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}:{number}: not finite")
        found[fields[0]] = value
    missing = [name for name in LOAD_FIELDS if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: missing {', '.join(missing)}")
    for name in ("current_a", "conductance_s", "switched_f", "vreg_v", "frequency_hz"):
        if found[name] <= 0:
            raise measure.MeasureError(f"{path}: {name} is {found[name]:g}, the ring did not run")
    return found


def worst(values):
    """Case with the least value, and that value."""
    if not values:
        raise measure.MeasureError("no cases")
    case = min(values, key=values.get)
    return case, values[case]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {}
    unity = {}
    for case in cases():
        f, loop = measure.load_complex(folder / f"lg_{case}.dat")
        margins[case], unity[case] = measure.phase_margin(f, loop)
        print(f"case {case:11s}: margin {margins[case]:6.1f} deg at {unity[case] / 1e6:7.1f} MHz")

    print("running ring: band end, current mA, over stopped mA, conductance mS, switched pF, vreg V, MHz")
    for band in range(BANDS):
        for end in ENDS:
            load = load_equivalent(folder / f"load_b{band}_{end}.txt")
            print(
                f"  b{band:<2d} {end}: {load['current_a'] * 1e3:6.3f} {(load['current_a'] - load['stopped_a']) * 1e3:6.3f}"
                f" {load['conductance_s'] * 1e3:6.2f} {load['switched_f'] * 1e12:6.3f}"
                f" {load['vreg_v']:6.3f} {load['frequency_hz'] / 1e6:7.1f}"
            )

    rejection = []
    for band in range(BANDS):
        f, transfer = measure.load_complex(folder / f"psr_b{band}.dat")
        rejection.append(measure.rejection_db(f, transfer, 1e6))

    vctrl, error = measure.load_real(folder / "dcw.dat")
    low, high = measure.follower_window(vctrl, error, TOLERANCE_V, CENTRE_V)

    case, margin = worst(margins)
    slowest, ugf = worst(unity)
    print(f"worst case {case}")
    print(f"lowest unity gain in case {slowest}")
    print(f"pm_min_deg = {margin:.2f}")
    print(f"ugf_min_mhz = {ugf / 1e6:.2f}")
    print(f"psr_1mhz_db = {min(rejection):.2f}")
    print(f"window_lo_v = {low:.3f}")
    print(f"window_hi_v = {high:.3f}")


if __name__ == "__main__":
    main()
