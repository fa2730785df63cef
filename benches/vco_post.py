"""Tuning curves of the vco bench: cover and band overlap inside VLO to VHI."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure

BANDS = 16
POINTS = (0, 4)
CENTRE_HZ = 599e6
OVERLAP_LIMIT_PCT = 10.0


def fraction(point):
    return 0.52 + 0.04 * point


def read_sample_bands(path):
    """Bands that the deck measures in a mismatch sample, from its line 'bands B0 B1 ...'."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    if not fields or fields[0] != "bands":
        raise measure.MeasureError(f"{path}: not a band list: {path.read_text().strip()}")
    try:
        bands = [int(field) for field in fields[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: not a band number: {path.read_text().strip()}") from None
    if not bands or any(not 0 <= band < BANDS for band in bands) or bands != sorted(set(bands)):
        raise measure.MeasureError(f"{path}: bands must rise from 0 to {BANDS - 1} without repeats")
    return bands


def pair_overlaps(bands):
    """Overlap in percent of each measured pair of adjacent bands, by its lower band number."""
    overlaps = {}
    for band in sorted(bands):
        if band + 1 in bands:
            overlaps[band] = measure.band_cover([bands[band], bands[band + 1]], CENTRE_HZ)[2]
    if not overlaps:
        raise measure.MeasureError("no pair of adjacent bands")
    return overlaps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    mismatch = measure.read_mode(folder / "mode.txt")
    sample_bands = read_sample_bands(folder / "sample_bands.txt")
    run = sample_bands if mismatch else list(range(BANDS))

    table = []
    bands = {}
    for band in run:
        found = []
        for point in POINTS:
            t, v = measure.load_real(folder / f"tune_b{band}_k{point}.dat")
            found.append(measure.frequency(t, v))
            table.append((band, point, fraction(point) * vdd, found[-1]))
        bands[band] = (min(found), max(found))

    for band, (low, high) in bands.items():
        print(f"band {band:2d}: {low / 1e6:7.1f} to {high / 1e6:7.1f} MHz")
    overlaps = pair_overlaps(bands)
    for band, overlap in overlaps.items():
        print(f"bands {band:2d} and {band + 1:2d}: overlap {overlap:6.2f}%, {overlap - OVERLAP_LIMIT_PCT:6.2f} over the limit")

    # a sample judges overlap_min_pct alone, over the pairs it measured
    if mismatch:
        print(f"mismatch sample on bands {' '.join(str(band) for band in run)}")
        print(f"overlap_min_pct = {min(overlaps.values()):.2f}")
        return

    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "point", "vctrl_v", "frequency_hz"])
        writer.writerows(table)

    low, high, overlap = measure.band_cover([bands[band] for band in range(BANDS)], CENTRE_HZ)
    print(f"cover_low_mhz = {low / 1e6:.2f}")
    print(f"cover_high_mhz = {high / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")

    # Mismatch samples run at tt on the deck's own band list. While the row
    # passes, that list must hold both bands of every pair that decides it here.
    chosen = measure.deciding(overlaps, OVERLAP_LIMIT_PCT)
    print(f"pairs within a quarter of the least margin over {OVERLAP_LIMIT_PCT:g}%: "
          + " ".join(f"{band}-{band + 1}" for band in chosen))
    missing = [f"{band}-{band + 1}" for band in chosen if band not in sample_bands or band + 1 not in sample_bands]
    if os.environ.get("SIGNOFF_CORNER") == "tt" and overlap > OVERLAP_LIMIT_PCT and missing:
        raise measure.MeasureError(f"the deck's mismatch sample leaves out the pairs {' '.join(missing)}")


if __name__ == "__main__":
    main()
