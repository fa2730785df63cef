import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import measure

ROOT = Path(__file__).resolve().parent.parent

VLO, VMID, VHI = 0.936, 1.08, 1.224
BANDS = {band: (760e6 - 25e6 * band, 820e6 - 30e6 * band, 900e6 - 32e6 * band) for band in range(16)}
DELAY = 120e-12
STOP = 40e-6

# vctrl up and down inside the bracket; band 3 until 12 us, band 9 until 26 us, band 3 again
RAMP = [(0.0, 1.00), (8e-6, 1.20), (20e-6, 0.96), (30e-6, 1.15), (40e-6, 1.05)]
BAND_CHANGES = [(0.0, 3), (12e-6, 9), (26e-6, 3)]

# ring stopped from 33 to 35 us
STOPPED = (33e-6, 35e-6)


def quadratic(band):
    """Coefficients of f = a + b (v - VMID) + c (v - VMID)^2 through the band's three points."""
    c, b, a = np.polyfit(np.array([VLO, VMID, VHI]) - VMID, BANDS[band], 2)
    return a, b, c


def pieces():
    """Intervals with one band, a straight vctrl and the ring running: (t0, t1, band, v0, rate)."""
    times = sorted({t for t, _ in RAMP} | {t for t, _ in BAND_CHANGES} | set(STOPPED) | {STOP})
    result = []
    for t0, t1 in zip(times[:-1], times[1:]):
        if STOPPED[0] <= t0 < STOPPED[1]:
            continue
        band = [b for t, b in BAND_CHANGES if t <= t0][-1]
        v0 = np.interp(t0, *zip(*RAMP))
        rate = (np.interp(t1, *zip(*RAMP)) - v0) / (t1 - t0)
        result.append((t0, t1, band, v0, rate))
    return result


def phase_at(times):
    """Exact integral of the band's quadratic over the straight pieces of vctrl, in cycles."""
    times = np.asarray(times, float)
    total = np.zeros_like(times)
    done = 0.0
    for t0, t1, band, v0, rate in pieces():
        a, b, c = quadratic(band)
        u = v0 - VMID

        def integral(span):
            return (a + b * u + c * u * u) * span + (b * rate + 2 * c * u * rate) * span ** 2 / 2 \
                + c * rate * rate * span ** 3 / 3

        inside = (times >= t0) & (times < t1)
        total[inside] = done + integral(times[inside] - t0)
        after = times >= t1
        total[after] = done + integral(t1 - t0)
        done += integral(t1 - t0)
    return total


def threshold_times(levels):
    grid = np.linspace(0.0, STOP, 400001)
    phase = phase_at(grid)
    keep = np.concatenate(([True], np.diff(phase) > 0))
    times = np.interp(levels, phase[keep], grid[keep])
    for _ in range(3):
        span = 1e-12
        slope = (phase_at(times + span) - phase_at(times - span)) / (2 * span)
        times = times - (phase_at(times) - levels) / slope
    return times


def deck(osdi, origin=0):
    ramp = " ".join(f"{t * 1e6:.3f}u {v:.4f}" for t, v in RAMP)
    bands = []
    previous = [0.0] * 4
    for bit in range(4):
        points = []
        for t, band in BAND_CHANGES:
            level = 1.8 * ((band >> bit) & 1)
            if t:
                points.append(f"{t * 1e9:.4f}n {previous[bit]}")
            points.append(f"{t * 1e9 + 0.001:.4f}n {level}" if t else f"0 {level}")
            previous[bit] = level
        bands.append(f"vb{bit} b{bit} 0 pwl({' '.join(points)})")
    enable = f"pwl(0 1.8 {STOPPED[0] * 1e6:.4f}u 1.8 {STOPPED[0] * 1e6 + 0.0001:.4f}u 0" \
             f" {STOPPED[1] * 1e6:.4f}u 0 {STOPPED[1] * 1e6 + 0.0001:.4f}u 1.8)"
    points = " ".join(f"flo_{b}={f[0]:.6g} fmid_{b}={f[1]:.6g} fhi_{b}={f[2]:.6g}" for b, f in BANDS.items())
    return "\n".join([
        "* ring model: bands, stop and clk_mon",
        f"vtune vtune 0 pwl({ramp})",
        *bands,
        f"ven ring_en 0 {enable}",
        # word 16: x = 0, p = 12
        "vp0 p0 0 0", "vp1 p1 0 0", "vp2 p2 0 1.8", "vp3 p3 0 1.8", "vx0 x0 0 0", "vx1 x1 0 0",
        f".model ring furrow_ring vlo={VLO} vmid={VMID} vhi={VHI} delay={DELAY:g} mon_delay={DELAY:g}",
        "+ " + points,
        "nring vtune b0 b1 b2 b3 ring_en p0 p1 p2 p3 x0 x1 div mon phase finish start ratio flag ring",
        f".ic v(phase)={origin} v(finish)={origin + 16} v(start)={origin - 16} v(ratio)=16 v(flag)=0",
        ".save v(div) v(mon) v(phase)",
        ".control",
        f"pre_osdi {osdi.name}",
        "set num_threads=1",
        "option method=trap",
        f"tran 1n {STOP * 1e6:.0f}u 0 100n",
        "set filetype=binary",
        "write run.raw v(div) v(mon) v(phase)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, origin=0):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    osdi = folder / "ring_model.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/ring_model.va"), "-o", str(osdi)], check=True, capture_output=True)
    (folder / "run.sp").write_text(deck(osdi, origin))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cpu = [line for line in result.stdout.splitlines() if "Total analysis time" in line]
    print(cpu[-1] if cpu else "no CPU time printed")
    return measure.load_raw(folder / "run.raw", ["time", "v(div)", "v(mon)", "v(phase)"])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ring"))


# a long run's phase, where the divider's registers must still hold exact counts
FAR = 700000


@pytest.fixture(scope="module")
def far_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ring_far"), FAR)


def test_mon_edges_lie_on_the_integral_of_each_band(run):
    edges = measure.crossings(run["time"], run["v(mon)"], 0.9)
    total = phase_at([STOP - DELAY])[0]
    levels = 2.0 + 8.0 * np.arange(0, int((total - 2.0) // 8) + 1)
    expected = threshold_times(levels)

    # the delay moves each edge by DELAY, so compare against the undelayed times plus DELAY
    count = min(len(edges), len(expected))
    errors = edges[:count] - (expected[:count] + DELAY)
    print(f"{len(edges)} clk_mon edges, {len(expected)} expected, worst error {np.max(np.abs(errors)) * 1e12:.2f} ps")
    assert len(edges) == len(expected)
    assert np.max(np.abs(errors)) < 5e-12


def test_mon_count_over_a_window_and_across_the_band_change(run):
    edges = measure.crossings(run["time"], run["v(mon)"], 0.9)
    for start, stop in ((2e-6, 11e-6), (11e-6, 15e-6), (14e-6, 25e-6)):
        counted = np.count_nonzero((edges >= start) & (edges < stop))
        cycles = phase_at([stop - DELAY])[0] - phase_at([start - DELAY])[0]
        assert abs(counted - cycles / 8) <= 1
    # band 9 is far slower than band 3 at the same vctrl, so the change shows in the count
    before = np.count_nonzero((edges >= 11e-6) & (edges < 12e-6))
    after = np.count_nonzero((edges >= 12e-6) & (edges < 13e-6))
    assert after < 0.8 * before


def test_stopped_ring_gives_no_edges_and_holds_its_phase(run):
    t = run["time"]
    for name in ("v(mon)", "v(div)"):
        edges = measure.crossings(t, run[name], 0.9)
        assert not np.any((edges > STOPPED[0] + 1e-9) & (edges < STOPPED[1]))
        assert np.any(edges > STOPPED[1])
    held = (t > STOPPED[0] + 1e-9) & (t < STOPPED[1])
    assert np.ptp(run["v(phase)"][held]) < 1e-6


def test_divider_edges_every_sixteen_cycles(run):
    edges = measure.crossings(run["time"], run["v(div)"], 0.9)
    total = phase_at([STOP - DELAY])[0]
    expected = threshold_times(16.0 * np.arange(1, int(total // 16) + 1)) + DELAY
    assert len(edges) == len(expected)
    assert len(edges) > 1000
    assert np.max(np.abs(edges - expected)) < 5e-12


def test_divider_edges_far_along_the_phase(far_run):
    edges = measure.crossings(far_run["time"], far_run["v(div)"], 0.9)
    total = phase_at([STOP - DELAY])[0]
    expected = threshold_times(16.0 * np.arange(1, int(total // 16) + 1)) + DELAY
    assert len(edges) == len(expected)
    assert np.max(np.abs(edges - expected)) < 5e-12
    phase = np.interp(edges, far_run["time"], far_run["v(phase)"]) - FAR
    assert np.all(np.diff(np.round(phase)) == 16)


def test_reference_integral_of_a_constant_band():
    a, _, _ = quadratic(0)
    assert a == pytest.approx(BANDS[0][1])
    assert phase_at([1e-9])[0] == pytest.approx(1e-9 * np.polyval(quadratic(3)[::-1], 1.0 - VMID), rel=1e-3)


def test_divider_edges_cost_few_time_points(run):
    # With registers that settled over a load time constant this deck took 94 time
    # points a divider edge; loaded inside one time point it takes 67, most for clk_mon.
    edges = measure.crossings(run["time"], run["v(div)"], 0.9)
    assert len(run["time"]) / len(edges) < 80

