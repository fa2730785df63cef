"""Linear bench: bandwidth and peaking of the locked loop over N at one corner, after the logic's band search and trim.

Usage: linear_bench.py (run by signoff at a corner).
"""

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, loop
from benches.loop import RunError
from model import linear

GRID = sorted(set(np.round(np.arange(8.0, 16.0 + 1e-9, 0.25), 4)) | {7.96, 15.8, 16.0})
TABLE = "linear.csv"
COLUMNS = ["n", "band", "code", "vctrl_v", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "reg_gain",
           "reg_poles_hz", "reg_zeros_hz", "crossover_hz", "bw_hz", "peaking_db"]


def operating_points(corner, targets):
    """Ladder, settled bias, the bands' measured points and, at each N, the logic's band and code
    with vctrl and the ring's gain there."""
    volts = blocks.ladder(corner)
    print("ladder: " + ", ".join(f"{name} {value:.4f} V" for name, value in volts.items()))
    bias = loop.settled_bias(corner, 16)
    ladder_points = {name[1:]: value for name, value in volts.items()}
    frequencies, choices = blocks.calibrate(corner, bias, ladder_points, targets)
    table = blocks.counts(frequencies)
    for band in sorted(frequencies):
        print(f"band {band}: " + ", ".join(f"{point} {frequencies[band][point] / 1e6:.1f} MHz count {table[band][point]}"
                                           for point in blocks.POINTS if point in frequencies[band]))
    points = {}
    for nfrac in targets:
        band, code, failed = choices[nfrac]
        if failed:
            raise RunError(f"the logic's calibration fails at N = {nfrac}")
        points[nfrac] = (band, code) + linear.operating_point(volts, frequencies[band], nfrac)
    return bias, points


def regulators(corner, bias, points):
    """The regulator's response at the band of the highest N, and each band's input capacitance.

    The response hardly moves between bands: the poles of bands 1 to 9 at tt lie at 20 to
    26 MHz with no trend, which is the fit's own scatter (0.3 mV more vctrl moved band 0's
    from 17 to 25 MHz at ss_hot), and 20 to 26 MHz moves the bandwidth by 1%. So we step
    it once, where the ring runs fastest, and every band takes it. Its input on vctrl is
    read at every band.
    """
    in_use = sorted({point[0] for point in points.values()})
    medians = {}
    for band in in_use:
        inside = [(point[2], nfrac) for nfrac, point in points.items() if point[0] == band]
        medians[band] = float(np.median([v for v, _ in inside])), max(nfrac for _, nfrac in inside) * loop.F_REF
    top = points[max(points)][0]
    vctrl, frequency = medians[top]
    response = blocks.regulator(corner, top, vctrl, bias, frequency)
    print(f"regulator, band {top} at {vctrl:.3f} V: gain {response['dc_gain']:.3f}, "
          f"pole {response['poles_hz'][0] / 1e6:.1f} MHz")
    responses, inputs = {}, {}
    for band in in_use:
        responses[band] = response
        inputs[band] = loop.regulator_input(corner, band, medians[band][0])
    return responses, inputs


def loop_rows(points, currents, filter_values, responses, inputs):
    rows = []
    for nfrac, (band, code, vctrl, kvco) in points.items():
        up, down = currents[code]
        icp = (up + down) / 2
        # the regulator's input sits on vctrl beside C2
        model = linear.Loop(icp, filter_values["r_ohm"], filter_values["c1_f"], filter_values["c2_f"] + inputs[band],
                            kvco, nfrac, responses[band])
        rows.append({
            "n": nfrac, "band": band, "code": code, "vctrl_v": vctrl, "kvco_hz_per_v": kvco, "icp_a": icp,
            "r_ohm": model.r, "c1_f": model.c1, "c2_f": model.c2,
            "reg_gain": responses[band]["dc_gain"],
            "reg_poles_hz": " ".join(f"{p:.6g}" for p in responses[band]["poles_hz"]),
            "reg_zeros_hz": " ".join(f"{z:.6g}" for z in responses[band]["zeros_hz"]),
            "crossover_hz": model.crossover_hz(), "bw_hz": model.bandwidth_hz(), "peaking_db": model.peaking_db(),
        })
    return rows


def print_rows(rows):
    for row in rows:
        print(f"N {row['n']:6.2f}: band {row['band']:2d}, code {row['code']:2d}, vctrl {row['vctrl_v']:.3f} V, "
              f"KVCO {row['kvco_hz_per_v'] / 1e9:.3f} GHz/V, icp {row['icp_a'] * 1e6:.2f} uA, "
              f"crossover {row['crossover_hz'] / 1e6:.3f} MHz, bandwidth {row['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {row['peaking_db']:.2f} dB")


def bench(corner):
    bias, points = operating_points(corner, GRID)
    currents = blocks.pump(corner, sorted({point[1] for point in points.values()}))
    filter_values = blocks.loop_filter(corner)
    print(f"filter: R {filter_values['r_ohm'] / 1e3:.3f} kOhm, C1 {filter_values['c1_f'] * 1e12:.1f} pF, "
          f"C2 {filter_values['c2_f'] * 1e12:.2f} pF")
    responses, inputs = regulators(corner, bias, points)
    rows = loop_rows(points, currents, filter_values, responses, inputs)
    write_table(corner.folder / TABLE, rows)
    print_rows(rows)

    bw_min, bw_min_case = linear.worst(rows, "bw_hz", min)
    bw_max, bw_max_case = linear.worst(rows, "bw_hz", max)
    peaking, peaking_case = linear.worst(rows, "peaking_db", max)
    print(f"least bandwidth at {bw_min_case}")
    print(f"largest bandwidth at {bw_max_case}")
    print(f"largest peaking at {peaking_case}")
    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"peaking_max_db = {peaking:.3f}")


# table

def write_table(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_table(path):
    """Rows of a bench's table, each with its Loop rebuilt."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    rows = []
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames != COLUMNS:
            raise RunError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        for number, record in enumerate(reader, 2):
            try:
                row = {key: float(record[key]) for key in COLUMNS if not key.startswith("reg_") or key == "reg_gain"}
                regulator = {name: [float(x) for x in record[f"reg_{name}"].split()] for name in ("poles_hz", "zeros_hz")}
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: not a number") from None
            regulator["dc_gain"] = row["reg_gain"]
            row["band"], row["code"] = int(row["band"]), int(row["code"])
            row["loop"] = linear.Loop(row["icp_a"], row["r_ohm"], row["c1_f"], row["c2_f"], row["kvco_hz_per_v"],
                                      row["n"], regulator)
            rows.append(row)
    if not rows:
        raise RunError(f"{path}: no rows")
    return rows


def main():
    loop.run_bench("linear", bench)


if __name__ == "__main__":
    main()
