"""Closed loop at one corner: lock by the two-run form, and supply power in lock.

Usage: loop.py lock | power | full. Run by signoff as a command bench.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure

F_REF = 50e6
PERIOD_REF = 1 / F_REF
BANDS = 16
BRACKET = (0.52, 0.60, 0.68)
COUNT_CYCLES = 128
CROSSOVER_RAD = 2 * math.pi * 0.8e6
R_FILTER = 6e3
PUMP_LSB_PER_VOLT = 0.5e-6 / 1.8
PUMP_CODES = (10, 45)

LOCK_NFRAC = 15.8
LOCK_CORNERS = ("tt",)
SETTLE_S = 1.5e-6
STEP_S = 2e-9
AFTER_STEP_S = 4e-6

# transistor run: start-up, then ten reference cycles
WARM_S = 100e-9
CYCLES = 10
LEAST_ERROR_S = 0.2e-9
C1_F = 109e-12
C2_F = 6e-12

POWER_NFRAC = 16.0

SPEED_OPTIONS = "option method=trap bypass=1"


class RunError(Exception):
    pass


# trim and preset

def pump_constant():
    """K of the trim rule icp = K N / (count_hi - count_lo).

    The counts span 0.16 VDD of vctrl over 128 reference cycles and the pump's
    LSB scales with VDD, so VDD drops out of K.
    """
    span = BRACKET[2] - BRACKET[0]
    return CROSSOVER_RAD * span * COUNT_CYCLES / (R_FILTER * F_REF * PUMP_LSB_PER_VOLT)


def counts(frequency):
    return math.floor(frequency * COUNT_CYCLES / F_REF)


def pump_code(f_low, f_high, nfrac):
    spread = counts(f_high) - counts(f_low)
    if spread <= 0:
        raise RunError("the band does not tune upward with vctrl")
    code = round(pump_constant() * nfrac / spread)
    return min(max(code, PUMP_CODES[0]), PUMP_CODES[1])


def choose_band(mid_frequencies, target):
    """The band whose frequency at VMID is nearest the target, as the band search picks it."""
    return int(np.argmin(np.abs(np.asarray(mid_frequencies) - target)))


def quadratic(volts, frequencies):
    """f = fmid + slope (v - vmid) + bend (v - vmid)^2 through the band's three points."""
    bend, slope, fmid = np.polyfit(np.asarray(volts) - volts[1], frequencies, 2)
    return fmid, slope, bend


def vctrl_for(volts, frequencies, target):
    """vctrl that gives the target on the quadratic through the band's three points."""
    fmid, slope, bend = quadratic(volts, frequencies)
    roots = np.roots([bend, slope, fmid - target]) if abs(bend) > 1e-3 else np.array([(target - fmid) / slope])
    real = [volts[1] + r.real for r in roots if abs(r.imag) < 1e-9 and abs(r.real) <= volts[1] - volts[0] + 0.1]
    if not real:
        raise RunError(f"{target / 1e6:.1f} MHz lies outside the band")
    return min(real, key=lambda v: abs(v - volts[1]))


def reference_pwl(vdd, stop, step_at=None, step=0.0, first=10e-9, rise=0.5e-9):
    """Reference edges every 20 ns with 0.5 ns ramps, moved later by step after step_at."""
    points = [(0.0, 0.0)]
    edge = first
    while edge < stop:
        shift = step if step_at is not None and edge >= step_at else 0.0
        up = edge + shift
        down = up + PERIOD_REF / 2
        points += [(up, 0.0), (up + rise, vdd), (down, vdd), (down + rise, 0.0)]
        edge += PERIOD_REF
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)


# checks of the transistor run

def count_errors(commanded, measured, lag):
    """Divisions whose VCO-edge count differs from the ratio commanded lag divisions before."""
    pairs = list(zip(commanded[: len(commanded) - lag], measured[lag:]))
    if len(pairs) < 6:
        raise RunError("too few divisions to check the count")
    return sum(1 for want, got in pairs if want != got), len(pairs)


def correction_errors(phase_errors, charge_steps, least):
    """Cycles whose pump charge has the wrong sign for their phase error.

    A divider edge later than its reference edge (a positive error) must add charge.
    """
    judged = [(e, q) for e, q in zip(phase_errors, charge_steps) if abs(e) >= least]
    if len(judged) < 3:
        raise RunError("too few cycles with a phase error large enough to judge")
    return sum(1 for e, q in judged if np.sign(e) != np.sign(q)), len(judged)


def ratio_of(levels):
    """Divider ratio from sampled x1 x0 p3 p2 p1 p0 levels (0 or 1), M = 2^(2 + x) + p."""
    x1, x0, p3, p2, p1, p0 = levels
    return (4 << (2 * x1 + x0)) + 8 * p3 + 4 * p2 + 2 * p1 + p0


# ngspice

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise RunError(f"{missing} is not set: run this through signoff") from None

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        return "\n".join(lines + [f".include {ROOT}/{name}" for name in extra])


def run_deck(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {deck.name} (exit {result.returncode}): {' | '.join(bad[:3])}")
    print(f"{name}: {cpu:.0f} s of CPU")
    return cpu


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def link_logic(corner, name):
    """ngspice lowers the case of sim_args, so a deck names its .vvp through a link in its own folder."""
    built = ROOT / "build" / "rtl" / name
    if not built.is_file():
        raise RunError(f"{built} is missing: run make rtl")
    link = corner.folder / name
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return f"./{name}"


def tune_deck(corner, cases):
    """The vco with its bias and clock buffer, one transient a (band, vctrl) case.

    The buffer's outputs carry capacitors for the divider, prescaler and pad, which
    load the buffer and not the ring, so the frequency is that of the whole loop.
    """
    lines = [
        f"* tuning points at {corner.name}",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        "vctl vctrl 0 dc 1.0",
        "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias",
        "xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    for name in ("f0", "f1", "b0", "b1", "b2", "b3"):
        lines.append(f"vs{name} s{name} 0 dc 0")
        lines.append(f"xd{name} s{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "vsen sen 0 dc {vdd}",
        "xden sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "xvco vdd 0 vctrl vlo vmid vhi f0 f1 en b0 b1 b2 b3 ib_reg vreg vreg ring vco",
        "xclk vdd 0 vreg ring clk_out ck_div ck_mon clkbuf",
        "cout clk_out 0 1p",
        "cdiv ck_div 0 25f",
        "cmon ck_mon 0 10f",
        ".control",
        "set num_threads=1",
        SPEED_OPTIONS,
    ]
    for band, volts, label in cases:
        for bit, level in zip(("b0", "b1", "b2", "b3"), bits(band, 4)):
            lines.append(f"alter vs{bit} dc = {level * corner.vdd}")
        lines += [
            f"alter vctl dc = {volts:.4f}",
            "tran 20p 70n 0 20p",
            f"wrdata {label}.dat v(ck_div)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tune(corner, nfrac):
    """Band search and bracket counts, measured on the transistors at this corner."""
    target = nfrac * F_REF
    volts = [fraction * corner.vdd for fraction in BRACKET]
    run_deck(corner, "tune_mid", tune_deck(corner, [(band, volts[1], f"mid_b{band}") for band in range(BANDS)]))
    mids = [measure.frequency(*measure.load_real(corner.folder / f"mid_b{band}.dat")) for band in range(BANDS)]
    band = choose_band(mids, target)

    run_deck(corner, "tune_ends", tune_deck(corner, [(band, volts[0], "end_lo"), (band, volts[2], "end_hi")]))
    f_low = measure.frequency(*measure.load_real(corner.folder / "end_lo.dat"))
    f_high = measure.frequency(*measure.load_real(corner.folder / "end_hi.dat"))
    frequencies = [f_low, mids[band], f_high]
    preset = vctrl_for(volts, frequencies, target)
    code = pump_code(f_low, f_high, nfrac)
    print(f"band {band}: {f_low / 1e6:.1f}, {mids[band] / 1e6:.1f}, {f_high / 1e6:.1f} MHz at VLO, VMID, VHI")
    print(f"preset vctrl {preset:.4f} V, pump code {code}")
    return band, preset, code, quadratic(volts, frequencies), volts[1]


def control_sources(corner, band, code):
    levels = {f"c{i}": level for i, level in enumerate(bits(code, 6))}
    levels.update({f"b{i}": level for i, level in enumerate(bits(band, 4))})
    levels.update({"cp_en": 1, "preset": 0, "f0": 0, "f1": 0, "ring_en": 1})
    return [f"v{name} {name} 0 dc {level * corner.vdd}" for name, level in levels.items()]


def logic_lines(corner, nfrac, vvp, inputs, outputs):
    return [
        "vrst rst_a 0 pwl(0 0 40n 0 40.5n {vdd})",
        f"alogic_in [{inputs} rst_a] [clk_d rst_d] logic_in",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        f"alogic [clk_d rst_d] [{' '.join(o + '_d' for o in outputs)}] loop_logic",
        f'.model loop_logic d_cosim(simulation="ivlng" sim_args=["{link_logic(corner, vvp)}" "+nfrac={nfrac}"] delay=100p)',
        f"alogic_out [{' '.join(o + '_d' for o in outputs)}] [{' '.join(outputs)}] logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)",
    ]


def transistor_deck(corner, nfrac, band, preset, code, stop, save, first_edge=10e-9, pump_at=0.0):
    """The whole IP on transistors with the MASH and divider control in d_cosim.

    The pump is enabled at pump_at (never if None), so the phase detector's
    state at the operating point cannot kick vctrl before the divider runs.
    """
    sources = control_sources(corner, band, code)
    enable = "vcp_en cp_en 0 dc 0" if pump_at is None else (
        f"vcp_en cp_en 0 pwl(0 0 {pump_at * 1e9:.1f}n 0 {pump_at * 1e9 + 0.5:.1f}n {corner.vdd})")
    sources = [enable if line.startswith("vcp_en ") else line for line in sources]
    order = "c0 c1 c2 c3 c4 c5 cp_en preset f0 f1 ring_en b0 b1 b2 b3 p0 p1 p2 p3 x0 x1"
    lines = [
        f"* whole loop on transistors at {corner.name}, N = {nfrac}",
        corner.includes("cells/divider.spice", "cells/furrow.spice"),
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pwl({reference_pwl(corner.vdd, stop, first=first_edge)})",
        "rref ref_src ref_in 50",
        *logic_lines(corner, nfrac, "loop_logic.vvp", "div_out", ["x1", "x0", "p3", "p2", "p1", "p0"]),
        *sources,
        f"xf vdd 0 ref_in clk_out div_out mon_out {order} furrow",
        "cout clk_out 0 1p",
        "cmon mon_out 0 5f",
        f".ic v(xf.vctrl)={preset:.4f} v(xf.xlpf.c1_top)={preset:.4f} v(xf.vreg)={preset:.4f}",
        f".save {' '.join(save)}",
        ".control",
        "set num_threads=1",
        SPEED_OPTIONS,
        f"tran 25p {stop * 1e9:.1f}n 0 25p",
        f"wrdata run.dat {' '.join(save)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settling_deck(corner, nfrac, code, fit, vmid, preset, divider_delay, stop, first_edge=10e-9, pump=1):
    """Transistor bias, pfd, pump and filter; oscillator fitted at this corner; divider in the logic."""
    fmid, slope, bend = fit
    save = ["v(ref_in)", "v(div)", "v(clk_out)", "v(xf.vctrl)"]
    lines = [
        f"* settling run at {corner.name}, N = {nfrac}: fitted oscillator and divider",
        corner.includes("model/stand_ins.spice"),
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pwl({reference_pwl(corner.vdd, stop, SETTLE_S, STEP_S, first_edge)})",
        "rref ref_src ref_in 50",
        *logic_lines(corner, nfrac, "loop_model_logic.vvp", "ck_div", ["div_early"]),
        "adelay div_early_d div_late_d divider_delay",
        f".model divider_delay d_buffer(rise_delay={divider_delay * 1e12:.0f}p fall_delay={divider_delay * 1e12:.0f}p)",
        "adiv [div_late_d] [div] logic_out",
    ]
    names = " ".join(f"pc{i}" for i in range(6))
    lines += [f"vpc{i} pc{i} 0 dc {level * corner.vdd}" for i, level in enumerate(bits(code, 6))]
    lines += [
        f"vpen pen 0 dc {pump * corner.vdd}",
        "vppr ppr 0 dc 0",
        f"xf vdd 0 ref_in clk_out ck_div div {names} pen ppr furrow_settle"
        f" fmid={fmid:.6g} slope={slope:.6g} bend={bend:.6g} vmid={vmid:.4f}",
        "cout clk_out 0 1p",
        f".ic v(xf.vctrl)={preset:.4f} v(xf.xlpf.c1_top)={preset:.4f}",
        f".save {' '.join(save)}",
        ".control",
        "set num_threads=1",
        SPEED_OPTIONS,
        f"tran 25p {stop * 1e9:.1f}n 0 25p",
        f"wrdata settle.dat {' '.join(save)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edges_of(data, column, vdd):
    return measure.crossings(data[:, 2 * column], data[:, 2 * column + 1], vdd / 2)


def phase_and_frequency(data, vdd, after):
    """The VCO's frequency and the divider's mean phase within a reference period, after a time."""
    keep = data[:, 0] > after
    vco = measure.crossings(data[keep, 4], data[keep, 5], vdd / 2)
    div = measure.crossings(data[keep, 2], data[keep, 3], vdd / 2)
    if len(vco) < 20 or len(div) < 3:
        raise RunError("the oscillator or the divider did not run")
    found = (len(vco) - 1) / (vco[-1] - vco[0])
    angle = np.angle(np.mean(np.exp(2j * np.pi * div / PERIOD_REF)))
    return found, (angle / (2 * np.pi)) % 1.0 * PERIOD_REF


def start_in_lock(found, phase, target, preset, gain):
    """Preset corrected to the target frequency, and the first reference edge on the divider's phase.

    The reference source's edge reaches the phase detector's input a quarter of a
    nanosecond after it starts, at the middle of its 0.5 ns ramp.
    """
    return preset + (target - found) / gain, phase + PERIOD_REF - 0.25e-9


def transistor_run(corner, nfrac, band, preset, code, fit, vmid):
    """Ten reference cycles on transistors alone: the count of each division and the sign of each correction.

    A first run with the pump off finds the VCO's frequency at the preset and the
    divider's phase, so the judged run starts in lock but for the modulator's phase.
    """
    fmid, slope, bend = fit
    gain = slope + 2 * bend * (preset - vmid)
    pump_at = 60e-9
    save = ["v(ref_in)", "v(div_out)", "v(clk_out)"]
    run_deck(corner, "transistors_align", transistor_deck(corner, nfrac, band, preset, code, 160e-9, save, pump_at=None))
    found, phase = phase_and_frequency(measure.load_columns(corner.folder / "run.dat", 6), corner.vdd, pump_at)
    preset, first_edge = start_in_lock(found, phase, nfrac * F_REF, preset, gain)
    print(f"transistor VCO {found / 1e6:.2f} MHz: preset {preset:.4f} V, first reference edge {first_edge * 1e9:.2f} ns")

    stop = WARM_S + (CYCLES + 1) * PERIOD_REF
    save += ["v(xf.xlpf.c1_top)", "v(xf.vctrl)"]
    save += [f"v(xf.{name}_buf)" for name in ("x1", "x0", "p3", "p2", "p1", "p0")]
    run_deck(corner, "transistors", transistor_deck(corner, nfrac, band, preset, code, stop, save, first_edge, pump_at))
    data = measure.load_columns(corner.folder / "run.dat", 2 * len(save))
    ref, div, vco = (edges_of(data, i, corner.vdd) for i in range(3))
    t = data[:, 0]
    charge = C1_F * data[:, 7] + C2_F * data[:, 9]
    div = div[div > WARM_S - PERIOD_REF]
    if len(div) < CYCLES:
        raise RunError(f"only {len(div)} divider edges in the transistor run")

    # count: each division against the ratio the logic set
    settle = 4e-9
    commanded = []
    for edge in div[:-1]:
        levels = [int(np.interp(edge + settle, t, data[:, 2 * column + 1]) > corner.vdd / 2) for column in range(5, 11)]
        commanded.append(ratio_of(levels))
    measured = [int(count) for count in measure.moduli(div, vco)]
    wrong_counts, divisions = count_errors(commanded, measured, 2)
    distinct = len(set(commanded))

    # correction: the filter's charge over each cycle against that cycle's phase error
    partners = measure.pair_reference(div, ref)
    errors = div - partners
    half = PERIOD_REF / 2
    steps = [np.interp(p + half, t, charge) - np.interp(p - half, t, charge) for p in partners]
    wrong_signs, judged = correction_errors(errors, steps, LEAST_ERROR_S)

    delays = [edge - vco[np.searchsorted(vco, edge) - 1] for edge in div]
    print(f"transistor run divisions: commanded {commanded}")
    print(f"transistor run divisions: counted {measured}")
    print(f"transistors_count_errors = {wrong_counts}")
    print(f"transistors_divisions = {divisions}")
    print(f"transistors_ratio_values = {distinct}")
    print(f"transistors_sign_errors = {wrong_signs}")
    print(f"transistors_cycles_judged = {judged}")
    return wrong_counts == 0 and distinct >= 2 and wrong_signs == 0, float(np.median(delays))


def align(corner, nfrac, code, fit, vmid, preset, divider_delay):
    """A short run with the pump off: the model's own frequency and its divider's phase.

    The fitted oscillator's integration moves its frequency by about 0.1%, so the
    preset is corrected to the target, and the reference is placed on the divider's
    mean phase, so the loop starts locked but for the modulator's phase.
    """
    stop = 300e-9
    run_deck(corner, "align", settling_deck(corner, nfrac, code, fit, vmid, preset, divider_delay, stop, pump=0))
    found, phase = phase_and_frequency(measure.load_columns(corner.folder / "settle.dat", 8), corner.vdd, 100e-9)
    fmid, slope, bend = fit
    corrected, first_edge = start_in_lock(found, phase, nfrac * F_REF, preset, slope + 2 * bend * (preset - vmid))
    print(f"model oscillator {found / 1e6:.2f} MHz at {preset:.4f} V: preset {corrected:.4f} V, first reference edge {first_edge * 1e9:.2f} ns")
    return corrected, first_edge


def settling_run(corner, nfrac, code, fit, vmid, preset, divider_delay):
    preset, first_edge = align(corner, nfrac, code, fit, vmid, preset, divider_delay)
    stop = SETTLE_S + AFTER_STEP_S
    run_deck(corner, "settle", settling_deck(corner, nfrac, code, fit, vmid, preset, divider_delay, stop, first_edge))
    data = measure.load_columns(corner.folder / "settle.dat", 8)
    ref, div, vco = (edges_of(data, i, corner.vdd) for i in range(3))
    figures = measure.lock_figures(ref, div, vco, nfrac, stop)
    times, partners, error = measure.loop_phase_error(ref, div, vco, nfrac, 0.2e-6)
    np.savetxt(corner.folder / "phase_error.txt", np.column_stack([times, partners, error]),
               header="div_edge_s ref_edge_s phase_error_s")
    print(f"settle_frequency_error_pct = {figures['frequency_error_pct']:.5f}")
    print(f"settle_phase_error_ps = {figures['phase_error_ps']:.1f}")
    print(f"settle_phase_moved_ps = {figures['phase_moved_ps']:.1f}")
    return measure.locked(figures)


def lock(corner):
    if corner.name not in LOCK_CORNERS and not os.environ.get("LOOP_ALL_CORNERS"):
        raise RunError(f"not run at {corner.name}: CI runs the two-run lock at {', '.join(LOCK_CORNERS)} only for now "
                       "(set LOOP_ALL_CORNERS=1 to run it here)")
    band, preset, code, fit, vmid = tune(corner, LOCK_NFRAC)
    transistors_ok, divider_delay = transistor_run(corner, LOCK_NFRAC, band, preset, code, fit, vmid)
    print(f"divider delay {divider_delay * 1e12:.0f} ps")
    settled = settling_run(corner, LOCK_NFRAC, code, fit, vmid, preset, divider_delay)
    print(f"locked = {int(transistors_ok and settled)}")


def power(corner):
    band, preset, code, fit, vmid = tune(corner, POWER_NFRAC)
    average_from = WARM_S
    stop = WARM_S + CYCLES * PERIOD_REF
    save = ["v(div_out)", "i(vdd)"]
    run_deck(corner, "power", transistor_deck(corner, POWER_NFRAC, band, preset, code, stop, save))
    data = measure.load_columns(corner.folder / "run.dat", 4)
    t, current = data[:, 2], data[:, 3]
    window = t >= average_from
    if np.count_nonzero(window) < 100:
        raise RunError("too few points in the averaging window")
    mean = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    print(f"total_mw = {-mean * corner.vdd * 1e3:.3f}")


def full(corner):
    """The whole transistor loop through settle, step and 4 us more: a long make target, not in CI."""
    band, preset, code, fit, vmid = tune(corner, LOCK_NFRAC)
    stop_ns = os.environ.get("LOOP_STOP_NS")
    stop = float(stop_ns) * 1e-9 if stop_ns else SETTLE_S + AFTER_STEP_S
    save = ["v(ref_in)", "v(div_out)", "v(clk_out)", "v(xf.vctrl)"]
    text = transistor_deck(corner, LOCK_NFRAC, band, preset, code, stop, save)
    text = text.replace(f"pwl({reference_pwl(corner.vdd, stop)})", f"pwl({reference_pwl(corner.vdd, stop, SETTLE_S, STEP_S)})")
    cpu = run_deck(corner, "full", text)
    print(f"full_cpu_s = {cpu:.1f}")
    if stop_ns:
        print(f"timing run of {stop_ns} ns only: no lock verdict")
        return
    data = measure.load_columns(corner.folder / "run.dat", 8)
    ref, div, vco = (edges_of(data, i, corner.vdd) for i in range(3))
    figures = measure.lock_figures(ref, div, vco, LOCK_NFRAC, stop)
    print(f"full_frequency_error_pct = {figures['frequency_error_pct']:.5f}")
    print(f"full_phase_error_ps = {figures['phase_error_ps']:.1f}")
    print(f"full_phase_moved_ps = {figures['phase_moved_ps']:.1f}")
    print(f"full_locked = {measure.locked(figures)}")


def main():
    modes = {"lock": lock, "power": power, "full": full}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit("usage: loop.py lock|power|full")
    try:
        modes[sys.argv[1]](Corner())
    except (RunError, measure.MeasureError) as problem:
        sys.exit(f"loop bench failed: {problem}")


if __name__ == "__main__":
    main()
