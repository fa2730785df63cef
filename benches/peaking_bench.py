"""Peaking bench: closed-loop peaking at the cases that decide it, N = 7.96 and 16, at one corner.

Usage: peaking_bench.py (run by signoff at a corner).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, linear_bench, loop
from model import linear

# the ends of the range: the lowest N with its slow band and band 0 at the top
TARGETS = (7.96, 16.0)


def bench(corner):
    bias, points = linear_bench.operating_points(corner, TARGETS)
    currents = blocks.pump(corner, sorted({point[1] for point in points.values()}))
    filter_values = blocks.loop_filter(corner)
    print(f"filter: R {filter_values['r_ohm'] / 1e3:.3f} kOhm, C1 {filter_values['c1_f'] * 1e12:.1f} pF, "
          f"C2 {filter_values['c2_f'] * 1e12:.2f} pF")
    responses, inputs = linear_bench.regulators(corner, bias, points)
    rows = linear_bench.loop_rows(points, currents, filter_values, responses, inputs)
    linear_bench.print_rows(rows)
    for name, row in zip(("low_n", "high_n"), sorted(rows, key=lambda row: row["n"])):
        print(f"peaking_{name}_db = {row['peaking_db']:.3f}")
    peaking, case = linear.worst(rows, "peaking_db", max)
    print(f"largest peaking at {case}")
    print(f"peaking_max_db = {peaking:.3f}")


def main():
    loop.run_bench("peaking", bench)


if __name__ == "__main__":
    main()
