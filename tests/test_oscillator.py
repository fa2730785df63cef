import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loop, measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ["benches/loop_logic.v", "rtl/mash11.sv", "rtl/divider_control.sv"]

FIT = (790e6, 1.6e9, 3e8)
VMID = 1.08
DELAY = 150e-12
NFRAC = 15.8
STOP = 256e-6
FIRST_FINISH = 16
FIRST_RATIO = 16

# vctrl up and down across the band, about 6 mV a microsecond at its fastest
RAMP = [(0.0, 1.00), (32e-6, 1.20), (96e-6, 0.98), (160e-6, 1.15), (224e-6, 1.05), (256e-6, 1.10)]


# analytic reference

def frequency(fit, vmid, volts):
    fmid, slope, bend = fit
    offset = np.asarray(volts) - vmid
    return fmid + slope * offset + bend * offset * offset


def phase_at(times, ramp, fit, vmid):
    """Exact integral of the fitted frequency over a piecewise-linear vctrl, in cycles."""
    fmid, slope, bend = fit
    times = np.asarray(times, float)
    total = np.zeros_like(times)
    done = 0.0
    for (t0, v0), (t1, v1) in zip(ramp[:-1], ramp[1:]):
        rate = (v1 - v0) / (t1 - t0)
        a = v0 - vmid

        def integral(span):
            # f = fmid + slope (a + rate s) + bend (a + rate s)^2, integrated from 0 to span
            return (fmid + slope * a + bend * a * a) * span + (slope * rate + 2 * bend * a * rate) * span ** 2 / 2 \
                + bend * rate * rate * span ** 3 / 3

        inside = (times >= t0) & (times < t1)
        total[inside] = done + integral(times[inside] - t0)
        done += integral(t1 - t0)
    total[times >= ramp[-1][0]] = done
    return total


def vctrl_at(times, ramp):
    return np.interp(times, [t for t, _ in ramp], [v for _, v in ramp])


def edge_times(thresholds, ramp, fit, vmid, delay):
    """Times at which the phase, less delay times the frequency, reaches each threshold."""
    grid = np.linspace(0.0, ramp[-1][0], 200001)
    shifted = phase_at(grid, ramp, fit, vmid) - delay * frequency(fit, vmid, vctrl_at(grid, ramp))
    times = np.interp(thresholds, shifted, grid)
    for _ in range(4):
        f = frequency(fit, vmid, vctrl_at(times, ramp))
        miss = phase_at(times, ramp, fit, vmid) - delay * f - thresholds
        times = times - miss / f
    return times


def expected_thresholds(first_finish, first_ratio, words):
    """Phase of each divider edge, from the word present before the first edge and the word written after each.

    A word written after edge k sets the division from edge k + 2 to k + 3.
    """
    thresholds = [first_finish, first_finish + first_ratio]
    for word in words:
        thresholds.append(thresholds[-1] + word)
    return np.array(thresholds, float)


def edge_errors(measured, thresholds, ramp, fit, vmid, delay):
    count = min(len(measured), len(thresholds))
    if count < 100:
        raise measure.MeasureError(f"only {count} divider edges to judge")
    return measured[:count] - edge_times(thresholds[:count], ramp, fit, vmid, delay)


# the run

def build(folder):
    osdi = folder / "oscillator.osdi"
    logic = folder / "logic.vvp"
    subprocess.run(["openvaf", str(ROOT / "model/oscillator.va"), "-o", str(osdi)], check=True, capture_output=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(logic), *[str(ROOT / name) for name in RTL]], check=True)
    return osdi, logic


def deck(osdi, fit, delay):
    ramp = " ".join(f"{t * 1e6:.3f}u {v:.4f}" for t, v in RAMP)
    return "\n".join([
        "* phase-domain oscillator under the MASH's ratio sequence",
        "vctrl vctrl 0 pwl(" + ramp + ")",
        "vrst rst_a 0 pwl(0 0 40n 0 40.5n 1.8)",
        "alogic_in [div rst_a] [div_d rst_d] logic_in",
        ".model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        "alogic [div_d rst_d] [x1_d x0_d p3_d p2_d p1_d p0_d] loop_logic",
        f'.model loop_logic d_cosim(simulation="ivlng" sim_args=["./logic.vvp" "+nfrac={NFRAC}"] delay=100p)',
        "alogic_out [x1_d x0_d p3_d p2_d p1_d p0_d] [x1 x0 p3 p2 p1 p0] logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)",
        loop.oscillator_model(fit, VMID, delay, 1.8),
        loop.OSCILLATOR_INSTANCE.format(vctrl="vctrl", div="div"),
        f".ic v(phase)=0 v(finish)={FIRST_FINISH} v(start)=0 v(ratio)={FIRST_RATIO} v(flag)=0",
        ".save v(div) v(x1) v(x0) v(p3) v(p2) v(p1) v(p0)",
        ".control",
        f"pre_osdi {osdi.name}",
        "set num_threads=1",
        "option method=trap",
        f"tran 1n {STOP * 1e6:.0f}u 0 100n",
        "set filetype=binary",
        "write run.raw v(div) v(x1) v(x0) v(p3) v(p2) v(p1) v(p0)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for tool in ("openvaf", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    folder = tmp_path_factory.mktemp("oscillator")
    osdi, _ = build(folder)
    (folder / "run.sp").write_text(deck(osdi, FIT, DELAY))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cpu = [line for line in result.stdout.splitlines() if "Total analysis time" in line]
    print(cpu[-1] if cpu else "no CPU time printed")
    names = ["time", "v(div)", "v(x1)", "v(x0)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"]
    return measure.load_raw(folder / "run.raw", names)


def words_around(vectors, edges):
    """The word present just before the first edge, then the word written after each edge."""
    t = vectors["time"]
    samples = np.concatenate(([edges[0] - 1e-9], edges + 2e-9))
    levels = [np.interp(samples, t, vectors[name]) > 0.9 for name in ("v(x1)", "v(x0)", "v(p3)", "v(p2)", "v(p1)", "v(p0)")]
    return [loop.ratio_of([int(bit) for bit in word]) for word in zip(*levels)]


def measured_edges(vectors):
    return measure.crossings(vectors["time"], vectors["v(div)"], 0.9)


def test_every_edge_lies_on_the_integral_of_the_fitted_frequency(run):
    edges = measured_edges(run)
    words = words_around(run, edges)
    assert {15, 16, 17} <= set(words[3:])
    assert len(edges) > 12000
    errors = edge_errors(edges, expected_thresholds(FIRST_FINISH, FIRST_RATIO, words), RAMP, FIT, VMID, DELAY)
    print(f"worst edge error {np.max(np.abs(errors)) * 1e12:.3f} ps over {len(errors)} edges")
    assert np.max(np.abs(errors)) < 2e-12


def test_reference_integral_matches_a_constant_frequency():
    ramp = [(0.0, VMID), (1e-6, VMID)]
    assert phase_at([0.5e-6], ramp, FIT, VMID)[0] == pytest.approx(395.0)
    times = edge_times(np.array([16.0, 32.0]), ramp, FIT, VMID, 0.0)
    assert times == pytest.approx([16 / 790e6, 32 / 790e6], rel=1e-12)


def test_reference_integral_of_a_ramp_is_the_mean_frequency():
    ramp = [(0.0, 1.0), (1e-6, 1.2)]
    fit = (800e6, 1e9, 0.0)
    assert phase_at([1e-6 - 1e-15], ramp, fit, 1.1)[0] == pytest.approx(800.0, rel=1e-6)
    assert phase_at([0.5e-6], ramp, fit, 1.1)[0] == pytest.approx(0.5e-6 * 750e6, rel=1e-9)


def test_reference_thresholds_follow_the_two_division_lag():
    assert list(expected_thresholds(16, 16, [16, 15, 17, 15])) == [16, 32, 48, 63, 80, 95]


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        edge_errors(np.arange(10) * 20e-9, np.arange(10) * 16.0, [(0.0, 1.0), (1e-6, 1.0)], FIT, VMID, 0.0)
