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
PM_LIMIT_DEG = 60.0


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


def case_name(code, running=False):
    """Deck's case code, band * 2 + end, as a case name."""
    band, end = divmod(int(code), 2)
    if not 0 <= band < BANDS:
        raise measure.MeasureError(f"case code {code} is outside the bands")
    return f"b{band}_{ENDS[end]}" + ("_run" if running else "")


def read_sample_cases(path):
    """Cases that the deck runs in a mismatch sample, from its lines 'dc CODES', 'stop 0|1' and 'running CODES'."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in ("dc", "stop", "running") or fields[0] in found:
            raise measure.MeasureError(f"{path}: not a case list: {line.strip()}")
        try:
            found[fields[0]] = [int(field) for field in fields[1:]]
        except ValueError:
            raise measure.MeasureError(f"{path}: not a case code: {line.strip()}") from None
    if set(found) != {"dc", "stop", "running"} or found["stop"] not in ([0], [1]):
        raise measure.MeasureError(f"{path}: needs one line each for dc, stop (0 or 1) and running")
    chosen = [case_name(code) for code in found["dc"]]
    if found["stop"] == [1]:
        chosen.append("stop")
    chosen += [case_name(code, running=True) for code in found["running"]]
    return chosen


def worst(values):
    """Case with the least value, and that value."""
    if not values:
        raise measure.MeasureError("no cases")
    case = min(values, key=values.get)
    return case, values[case]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    mismatch = measure.read_mode(folder / "mode.txt")
    sample_cases = read_sample_cases(folder / "sample_cases.txt")
    run = sample_cases if mismatch else cases()
    margins = {}
    unity = {}
    for case in run:
        f, loop = measure.load_complex(folder / f"lg_{case}.dat")
        margins[case], unity[case] = measure.phase_margin(f, loop)
        print(f"case {case:11s}: margin {margins[case]:6.1f} deg at {unity[case] / 1e6:7.1f} MHz")
    case, margin = worst(margins)

    # a sample judges pm_min_deg alone, over the cases it ran
    if mismatch:
        print(f"mismatch sample on {len(run)} cases: {' '.join(run)}")
        print(f"worst case {case}")
        print(f"pm_min_deg = {margin:.2f}")
        return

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

    slowest, ugf = worst(unity)
    print(f"worst case {case}")
    print(f"lowest unity gain in case {slowest}")
    print(f"pm_min_deg = {margin:.2f}")
    print(f"ugf_min_mhz = {ugf / 1e6:.2f}")
    print(f"psr_1mhz_db = {min(rejection):.2f}")
    print(f"window_lo_v = {low:.3f}")
    print(f"window_hi_v = {high:.3f}")

    # Mismatch samples run at tt on the deck's own list. While the row passes,
    # that list must hold every case that decides it here; once the row fails,
    # the nominal run fails the sign-off by itself.
    chosen = measure.deciding(margins, PM_LIMIT_DEG)
    print(f"cases within a quarter of the least margin over {PM_LIMIT_DEG:g} deg: {' '.join(chosen)}")
    print(f"mismatch sample cases: {' '.join(sample_cases)}")
    missing = [name for name in chosen if name not in sample_cases]
    if os.environ.get("SIGNOFF_CORNER") == "tt" and margin > PM_LIMIT_DEG and missing:
        raise measure.MeasureError(f"the deck's mismatch sample leaves out {' '.join(missing)}")


if __name__ == "__main__":
    main()
