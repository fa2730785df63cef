"""Regulator bench: phase margin by Middlebrook injection, supply rejection and the follower's window."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure

BANDS = 16
TOLERANCE_V = 0.010
CENTRE_V = 1.05


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cases = [f"b{band}_{end}" for band in range(BANDS) for end in ("lo", "hi")] + ["stop"]
    margins = {}
    unity = {}
    for case in cases:
        f, loop = measure.load_complex(folder / f"lg_{case}.dat")
        margins[case], unity[case] = measure.phase_margin(f, loop)
        print(f"case {case:7s}: margin {margins[case]:6.1f} deg at {unity[case] / 1e6:7.1f} MHz")

    rejection = []
    for band in range(BANDS):
        f, transfer = measure.load_complex(folder / f"psr_b{band}.dat")
        rejection.append(measure.rejection_db(f, transfer, 1e6))

    vctrl, error = measure.load_real(folder / "dcw.dat")
    low, high = measure.follower_window(vctrl, error, TOLERANCE_V, CENTRE_V)

    worst = min(margins, key=margins.get)
    print(f"worst case {worst}")
    print(f"pm_min_deg = {margins[worst]:.2f}")
    print(f"ugf_min_mhz = {min(unity.values()) / 1e6:.2f}")
    print(f"psr_1mhz_db = {min(rejection):.2f}")
    print(f"window_lo_v = {low:.3f}")
    print(f"window_hi_v = {high:.3f}")


if __name__ == "__main__":
    main()
