"""Tuning curves of the vco bench: cover and band overlap inside VLO to VHI."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure

BANDS = 16
POINTS = (0, 2, 4)
CENTRE_HZ = 599e6


def fraction(point):
    return 0.52 + 0.04 * point


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = []
    bands = []
    for band in range(BANDS):
        found = []
        for point in POINTS:
            t, v = measure.load_real(folder / f"tune_b{band}_k{point}.dat")
            found.append(measure.frequency(t, v))
            table.append((band, point, fraction(point) * vdd, found[-1]))
        bands.append((min(found), max(found)))

    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "point", "vctrl_v", "frequency_hz"])
        writer.writerows(table)

    for band, (low, high) in enumerate(bands):
        print(f"band {band:2d}: {low / 1e6:7.1f} to {high / 1e6:7.1f} MHz")
    low, high, overlap = measure.band_cover(bands, CENTRE_HZ)
    print(f"cover_low_mhz = {low / 1e6:.2f}")
    print(f"cover_high_mhz = {high / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")


if __name__ == "__main__":
    main()
