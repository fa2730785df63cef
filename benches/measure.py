"""Measurements on ngspice results: edges, frequency, loop gain, supply rejection, follower window, band cover and lock."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# reading ngspice wrdata files

def load_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data


def load_raw(path, names, least_points=2):
    """Real vectors by name from an ngspice binary raw file (write, filetype=binary)."""
    vectors, _ = read_raw(path, least_points)
    found = {}
    for name in names:
        if name.lower() not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
        found[name] = vectors[name.lower()]
    return found


def read_raw(path, least_points=2):
    """Every real vector of an ngspice binary raw file, by its lower-case name, and each one's type."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:mark].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) >= 3:
                variables.append(parts[1].lower())
                kinds.append(parts[2].lower())
            continue
        in_variables = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Points"])
        width = int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point or variable count") from None
    if width != len(variables):
        raise MeasureError(f"{path}: {len(variables)} variables listed, {width} declared")
    body = blob[mark + len("Binary:\n"):]
    if len(body) < count * width * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {count * width * 8}")
    if count < least_points:
        raise MeasureError(f"{path}: {count} points, expected at least {least_points}")
    data = np.frombuffer(body[: count * width * 8], dtype="<f8").reshape(count, width)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: data[:, i] for i, name in enumerate(variables)}, dict(zip(variables, kinds))


def load_complex(path):
    """wrdata of one complex vector: scale, real, imaginary."""
    data = load_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def load_real(path):
    """wrdata of one real vector: scale, value."""
    data = load_columns(path, 2)
    return data[:, 0], data[:, 1]


# edges and frequency

def crossings(t, v, level, rising=True):
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[hits] / (v[hits] - v[hits + 1])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def tail(t, v, share):
    keep = t >= t[0] + (1 - share) * (t[-1] - t[0])
    return t[keep], v[keep]


def mid_level(v):
    return 0.5 * (np.min(v) + np.max(v))


def frequency(t, v, share=0.6, least_edges=6):
    """Mean frequency from the rising edges in the last share of a record, at its mid level."""
    t, v = tail(np.asarray(t, float), np.asarray(v, float), share)
    if np.max(v) - np.min(v) < 0.1:
        raise MeasureError("the waveform does not swing")
    edges = crossings(t, v, mid_level(v))
    if len(edges) < least_edges:
        raise MeasureError(f"only {len(edges)} rising edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# bands

def band_cover(bands, centre):
    """bands: (low, high) frequency of each band inside the bracket.

    Returns the ends of the continuous range that holds centre (or, if none does,
    the widest one) and the least overlap of adjacent bands as a share of the
    narrower band's span, in percent.
    """
    if len(bands) < 2:
        raise MeasureError("fewer than two bands")
    spans = sorted((min(pair), max(pair)) for pair in bands)
    ranges = []
    for low, high in spans:
        if ranges and low <= ranges[-1][1]:
            ranges[-1][1] = max(ranges[-1][1], high)
        else:
            ranges.append([low, high])
    holding = [r for r in ranges if r[0] <= centre <= r[1]]
    low, high = holding[0] if holding else max(ranges, key=lambda r: r[1] - r[0])

    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        low_a, high_a = sorted((low_a, high_a))
        low_b, high_b = sorted((low_b, high_b))
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError("a band has no tuning range")
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100.0 * shared / narrower)
    return low, high, min(overlaps)


# regulator

def phase_margin(f, loop_gain):
    """Least phase margin over the unity-gain crossings of a loop gain measured by injection."""
    f = np.asarray(f, float)
    loop_gain = np.asarray(loop_gain, complex)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain at {f[0]:g} Hz has phase {phase[0]:.0f} deg: the feedback is not negative")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    down = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(down) == 0:
        raise MeasureError("loop gain never falls through 1")
    margins = []
    for i in down:
        x0, x1 = np.log10(f[i]), np.log10(f[i + 1])
        y0, y1 = np.log10(magnitude[i]), np.log10(magnitude[i + 1])
        x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
        angle = phase[i] + (phase[i + 1] - phase[i]) * (x - x0) / (x1 - x0)
        margins.append(180.0 + angle)
    return min(margins), 10 ** x


def rejection_db(f, transfer, at):
    f = np.asarray(f, float)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    magnitude = np.interp(np.log10(at), np.log10(f), np.log10(np.abs(transfer)))
    return -20.0 * magnitude


def follower_window(vctrl, error, tolerance, centre):
    """The range of vctrl around centre over which the follower's error stays within tolerance."""
    vctrl = np.asarray(vctrl, float)
    good = np.abs(np.asarray(error, float)) < tolerance
    i = int(np.argmin(np.abs(vctrl - centre)))
    if not good[i]:
        raise MeasureError(f"the follower's error is {error[i]:.3g} V at {vctrl[i]:.3g} V")
    low = i
    while low > 0 and good[low - 1]:
        low -= 1
    high = i
    while high < len(vctrl) - 1 and good[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]


# closed loop

def moduli(div_edges, vco_edges):
    """VCO edges counted in each division, from one divider edge to the next."""
    counts = np.searchsorted(vco_edges, div_edges)
    return np.diff(counts)


def pair_reference(div_edges, ref_edges):
    index = np.searchsorted(ref_edges, div_edges)
    index = np.clip(index, 1, len(ref_edges) - 1)
    earlier = ref_edges[index - 1]
    later = ref_edges[index]
    return np.where(div_edges - earlier < later - div_edges, earlier, later)


def loop_phase_error(ref_edges, div_edges, counts, nfrac, t_from):
    """Phase error at each divider edge after t_from, with the MASH's known phase removed.

    The raw error (divider edge less its reference edge) carries the modulator's
    quantisation phase, up to a few VCO periods. counts holds the VCO cycles of
    each division (one fewer than the divider edges), and their running sum less
    k N.frac, taken about its mean over the record, is removed in units of the
    ideal VCO period. What is left is the VCO's own phase error, as the phase
    detector sees it on average.
    Returns the divider edge times, their reference edges and the errors.
    """
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    counts = np.asarray(counts, float)
    if len(ref_edges) < 4 or len(div_edges) < 4:
        raise MeasureError("too few edges")
    if len(counts) != len(div_edges) - 1:
        raise MeasureError(f"{len(counts)} division counts for {len(div_edges)} divider edges")
    period_vco = np.median(np.diff(ref_edges)) / nfrac
    residue = np.concatenate(([0.0], np.cumsum(counts - nfrac)))
    keep = div_edges >= t_from
    if np.count_nonzero(keep) < 8:
        raise MeasureError("too few divider edges after the start of the record")
    times = div_edges[keep]
    partners = pair_reference(times, ref_edges)
    residue = residue[keep]
    return times, partners, times - partners - period_vco * (residue - residue.mean())


def lock_figures(ref_edges, div_edges, counts, nfrac, t_end, window=1e-6):
    """Divider frequency error, mean phase error and its movement, over the last two windows.

    The divider's mean period is the reference period plus the slope of the
    corrected phase error, so the modulator's sequence drops out of it too.
    """
    times, partners, error = loop_phase_error(ref_edges, div_edges, counts, nfrac, t_end - 2 * window)
    last = times > t_end - window
    before = ~last
    if np.count_nonzero(last) < 8 or np.count_nonzero(before) < 8:
        raise MeasureError("too few divider edges in a window")
    slope = np.polyfit(partners[last], error[last], 1)[0]
    mean_last = float(np.mean(error[last]))
    mean_before = float(np.mean(error[before]))
    return {
        "frequency_error_pct": 100.0 * abs(1.0 / (1.0 + slope) - 1.0),
        "phase_error_ps": mean_last * 1e12,
        "phase_moved_ps": abs(mean_last - mean_before) * 1e12,
    }


def locked(figures, frequency_pct=0.01, phase_ps=150.0, moved_ps=20.0):
    return int(
        figures["frequency_error_pct"] <= frequency_pct
        and abs(figures["phase_error_ps"]) <= phase_ps
        and figures["phase_moved_ps"] < moved_ps
    )


def read_mode(path):
    """True for a mismatch sample, from the deck's 'mismatch 0|1' line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != "mismatch" or fields[1] not in ("0", "1"):
        raise MeasureError(f"{path}: not a mismatch flag: {path.read_text().strip()}")
    return fields[1] == "1"


def deciding(margins, limit):
    """Cases whose margin over the limit lies within a quarter of the least margin.

    A mismatch sample must run every one of them, because mismatch can move
    any of them to the worst place.
    """
    if not margins:
        raise MeasureError("no cases")
    over = {case: value - limit for case, value in margins.items()}
    least = min(over.values())
    return [case for case, value in over.items() if value - least <= abs(least) / 4]
