"""Noise bench: phase noise by source and integrated jitter at N = 15.8, spread off, at one corner.

Run by signoff as a command bench. ngspice has no periodic noise analysis and its devices
are silent in a transient, so every figure here is an estimate built from .noise at the
blocks' operating points and the ring's impulse sensitivity from charge kicks.
"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, loop, measure
from benches.loop import RunError
from model import linear
from model.noise import (BAND_HZ, F_OUT, F_REF, SOURCES, binned, dbc, divider_error, folded_error, jitter_s,
                         log_interp, on_grid, ring_phase_noise, sensitivity, sequence_psd, transfers)

NFRAC = 15.8

# .noise runs: 1 kHz to 100 MHz, ten points a decade
NOISE_SWEEP = "dec 10 1k 100meg"
# a buffer stage's noise reaches well past its own pole
PFD_SWEEP = "dec 10 1k 100g"
HOLD_OHM = 1.0

# charge kicks on the ring: 13 phases on r1 and on r2, each kick in its own slot of cycles
KICKS = 13
KICK_CHARGE_C = 3e-15
KICK_HALF_WIDTH_S = 5e-12
SLOT_CYCLES = 8
EMPTY_SLOTS = 3
WARM_S = 40e-9
STEPS_PER_CYCLE = 200
RING_NODES = ("r1", "r2", "r3", "r4", "ring")

# stages 2 to 5 are the same cell, so r2 stands for r2, r3, r4 and ring
NODE_WEIGHTS = {"r1": 1, "r2": 4}
NODE_DEVICES = {
    "r1": ("xvco.xn1.", "xvco.xne.", "xvco.xp1.", "xvco.xpe.", "xvco.xk1."),
    "r2": ("xvco.xs2.",),
}
RING_DEVICES = ("xvco.xn1.", "xvco.xne.", "xvco.xp1.", "xvco.xpe.", "xvco.xk1.", "xvco.xs")

# nets of each stage in the extracted vco, whose devices lose their schematic names
STAGE_NETS = {"r1": ("r1", "st", "xk1_"), "r2": ("r2", "xs2_")}
RING_NETS = ("r1", "r2", "r3", "r4", "out", "st", "xk1_", "xs2_", "xs3_", "xs4_", "xs5_")

# MASH sequence from the RTL
MASH_DIVISIONS = 131072
MASH_RUN = ROOT / "build" / "rtl" / "mash_sequence.vvp"

# bound that cp_mismatch_samples holds for |up - down| over their mean
MISMATCH_BOUND = 0.05

# phase detector stages by path, each with the devices that drive its output and the edge it makes
PFD_STAGES = {
    "ref": (("refb", ("xpfd.xrefap.", "xpfd.xrefan."), False), ("refck", ("xpfd.xrefbp.", "xpfd.xrefbn."), True),
            ("upb", ("xpfd.xupap.", "xpfd.xupan."), False), ("up", ("xpfd.xupbp.", "xpfd.xupbn."), True)),
    "div": (("divb", ("xpfd.xdivap.", "xpfd.xdivan."), False), ("divck", ("xpfd.xdivbp.", "xpfd.xdivbn."), True),
            ("dnb", ("xpfd.xdnap.", "xpfd.xdnan."), False), ("dn", ("xpfd.xdnbp.", "xpfd.xdnbn."), True)),
}
PFD_PROBES = ("refb", "refck", "divb", "divck", "qup", "qdn", "upb", "dnb")


# netlist probes

def subckt_span(lines, cell):
    """Indices of a subcircuit's .subckt line and of its .ends line."""
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell] or line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise RunError(f"the netlist has no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise RunError(f"the subcircuit {cell} has no .ends")
    return start, end


def probe_subckt(text, cell, nodes, name):
    """A copy of a subcircuit of the netlist under a new name, with inner nodes added to its ports."""
    lines = text.splitlines()
    start, end = subckt_span(lines, cell)
    header = start
    while header + 1 < end and lines[header + 1].startswith("+"):
        header += 1
    ports = " ".join(line.lstrip("+") for line in lines[start:header + 1]).split()[2:]
    body = lines[header + 1:end]
    used = {word for line in body if line.strip() and not line.startswith("*") for word in line.split()[1:]}
    for node in nodes:
        if node in ports:
            raise RunError(f"{node} is a port of {cell} already")
        if node not in used:
            raise RunError(f"{cell} has no node {node}")
    return "\n".join([f".subckt {name} {' '.join(ports + list(nodes))}", *body, ".ends", ""])


def device_groups(text):
    """Ring devices by stage, and all ring devices, as name prefixes inside the vco instance xvco.

    The schematic names them by instance. In the extracted vco every device is flat (X0, X1, ...), so a
    transistor belongs to a stage when its drain or source is on one of that stage's nets.
    """
    lines = text.splitlines()
    start, end = subckt_span(lines, "vco")
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line)
    if any(line.split()[0].lower() in ("xs2", "xn1") for line in body):
        return NODE_DEVICES, RING_DEVICES

    def on(words, nets):
        return any(w == n or (n.endswith("_") and w.startswith(n)) for w in words for n in nets)

    stages, ring = {node: [] for node in STAGE_NETS}, []
    for line in body:
        words = line.lower().split()
        if len(words) < 6 or "fet" not in words[5]:
            continue
        channel = (words[1], words[3])
        prefix = f"xvco.{words[0]}."
        if on(channel, RING_NETS):
            ring.append(prefix)
        for node, nets in STAGE_NETS.items():
            if on(channel, nets):
                stages[node].append(prefix)
    if not all(stages.values()):
        raise RunError("the extracted vco has no transistor on a ring stage's nets")
    return {node: tuple(found) for node, found in stages.items()}, tuple(ring)


def write_probes(corner):
    text = Path(corner.netlist).read_text(errors="replace")
    probes = probe_subckt(text, "vco", RING_NODES[:4], "vco_probe") + probe_subckt(text, "pfd", PFD_PROBES, "pfd_probe")
    path = corner.folder / "probes.spice"
    path.write_text(probes)
    return path


# .noise output

def contributions(vectors, exclude=("rhold",)):
    """Output noise of each device from a noise1 plot, split into white and flicker parts.

    A device's own vector is one that no other vector extends; its parts end in a
    noise source's name and its flicker part in 1overf. Devices whose name holds one of
    the excluded words are left out.
    """
    names = [n for n in vectors if n.startswith(("onoise.", "onoise_")) and n != "onoise_spectrum"]
    if not names:
        raise RunError("the noise plot holds no device contributions")
    known = set(names)
    parts = {n for n in names if any(n[:i] in known for i, c in enumerate(n) if c in "._" and i > 7)}
    found = {}
    for device in sorted(set(names) - parts):
        key = device[len("onoise."):]
        if any(word in key for word in exclude):
            continue
        total = np.asarray(vectors[device], float)
        flicker = sum((np.asarray(vectors[n], float) for n in parts
                       if n.startswith(device) and n[len(device) + 1:] == "1overf"), np.zeros_like(total))
        if not (np.all(np.isfinite(total)) and np.all(total >= 0)):
            raise RunError(f"{key}: its noise is not a density")
        found[key] = (np.maximum(total - flicker, 0.0), flicker)
    return found


def select(found, prefixes, without=()):
    return {k: v for k, v in found.items() if any(p in k for p in prefixes) and not any(w in k for w in without)}


def summed(found):
    if not found:
        raise RunError("no device of the group is in the noise plot")
    return sum(white + flicker for white, flicker in found.values())


def load_noise(path):
    vectors, _ = measure.read_raw(path, least_points=2)
    if "frequency" not in vectors:
        raise RunError(f"{path}: no frequency vector")
    return np.asarray(vectors["frequency"], float), contributions(vectors)


def noise_lines(output, source, raw, sweep=NOISE_SWEEP):
    return [f"noise {output} {source} {sweep} 1", "setplot noise1", f"write {raw} all", "destroy all"]


# ring: charge kicks

def kick_plan(period):
    """Slots of the kick run: (node, phase in the cycle) or None for an empty slot."""
    slots = []
    for i in range(KICKS):
        slots += [("r1", i / KICKS), ("r2", (i + 0.5) / KICKS)]
        if i % (KICKS // EMPTY_SLOTS + 1) == KICKS // (2 * EMPTY_SLOTS):
            slots.append(None)
    times = [WARM_S + (s * SLOT_CYCLES + 1 + (slot[1] if slot else 0.5)) * period for s, slot in enumerate(slots)]
    return slots, times


def kick_source(node, times):
    peak = KICK_CHARGE_C / KICK_HALF_WIDTH_S
    points = ["0 0"]
    for t in times:
        points += [f"{(t - KICK_HALF_WIDTH_S) * 1e9:.5f}n 0", f"{t * 1e9:.5f}n {peak:.6g}",
                   f"{(t + KICK_HALF_WIDTH_S) * 1e9:.5f}n 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})"


def ring_lines(corner, band, bias, probes, enable):
    levels = {"f0": 0, "f1": 0, **{f"b{i}": level for i, level in enumerate(loop.bits(band, 4))}}
    lines = [f".include {probes}", "vdd vdd 0 {vdd}", "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias", loop.PUMP_LOAD]
    for name, level in levels.items():
        lines.append(f"vs{name} s{name} 0 dc {level * corner.vdd}")
        lines.append(f"xd{name} s{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        enable,
        "xden sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "xvco vdd 0 vctrl vlo vmid vhi f0 f1 en b0 b1 b2 b3 ib_reg vreg vreg ring r1 r2 r3 r4 vco_probe",
        "xclk vdd 0 vreg ring clk_out ck_div ck_mon clkbuf",
        "cout clk_out 0 1p",
        "cdiv ck_div 0 25f",
        "cmon ck_mon 0 10f",
        *loop.initial_lines({n: v for n, v in bias.items() if n.startswith("xf.xbias.")}, ""),
    ]
    return lines


def kick_deck(corner, band, vctrl, bias, probes, period):
    slots, times = kick_plan(period)
    stop = times[-1] + (SLOT_CYCLES - 1) * period
    step = period / STEPS_PER_CYCLE
    save = ["v(ring)", "v(vreg)", *(f"v({n})" for n in RING_NODES[:4])]
    lines = [
        f"* ring impulse sensitivity at {corner.name}, band {band}, vctrl {vctrl:.4f} V",
        corner.includes(),
        f"vctl vctrl 0 dc {vctrl:.5f}",
        *ring_lines(corner, band, bias, probes, "vsen sen 0 pwl(0 0 1n 0 1.2n {vdd})"),
    ]
    for node in NODE_WEIGHTS:
        lines.append(kick_source(node, [t for t, slot in zip(times, slots) if slot and slot[0] == node]))
    lines.append(".options klu")
    lines += blocks.control("option method=trap", f"tran {step * 1e12:.4f}p {stop * 1e9:.3f}n 0 {step * 1e12:.4f}p",
                            "set filetype=binary", f"write kick.raw {' '.join(save)}")
    return "\n".join(lines), slots, times


def phase_shifts(crossings, kicks, before=5, skip=1.5, after=5):
    """Phase of each kick in its cycle and the time shift it leaves on the later edges.

    The edges around a kick are fitted by a quadratic in the edge count plus a step
    at the kick, so a slow drift of the ring's supply does not read as a shift. The
    cycle and a half after the kick is skipped. A later edge is a positive shift.
    """
    crossings = np.asarray(crossings, float)
    if len(crossings) < before + after + 2 or np.any(np.diff(crossings) <= 0):
        raise RunError("too few or unordered ring edges to read the kicks")
    period = float(np.median(np.diff(crossings)))
    phases, shifts = [], []
    for t in kicks:
        first_after = int(np.searchsorted(crossings, t))
        later = np.nonzero(crossings > t + skip * period)[0][:after]
        if first_after < before or len(later) < after:
            raise RunError(f"a kick at {t * 1e9:.2f} ns has too few edges around it")
        index = np.concatenate([np.arange(first_after - before, first_after), later])
        count = index - (first_after - 1)
        design = np.column_stack([np.ones(len(index)), count, count ** 2, index >= first_after])
        (offset, slope, _, step), *_ = np.linalg.lstsq(design, crossings[index], rcond=None)
        shifts.append(float(step))
        phases.append(float((t - crossings[first_after - 1]) / slope) % 1.0)
    return period, np.array(phases), np.array(shifts)


def states_on_grid(t, waves, start, period, grid):
    """Node voltages at each phase of one cycle that begins at start."""
    return [{name: float(np.interp(start + x * period, t, v)) for name, v in waves.items()} for x in grid]


def parse_capacitance(text, points):
    """Capacitance of r2 at each point of the cycle from the noise deck's echo lines, in farads."""
    found = {}
    for j, value in re.findall(r"^cnode (\d+) (\S+)\s*$", text, re.MULTILINE):
        try:
            found[int(j)] = float(value)
        except ValueError:
            raise RunError(f"capacitance {value} is not a number") from None
    if sorted(found) != list(range(points)) or not all(0 < c < 1e-11 for c in found.values()):
        raise RunError(f"the node capacitance was read at {len(found)} of {points} points or is out of range")
    return np.array([found[j] for j in range(points)])


def ring_noise_deck(corner, band, vctrl, bias, probes, states):
    """.noise into each held ring node at each phase of the cycle."""
    lines = [
        f"* ring device noise at {corner.name}, band {band}, at {len(states)} points of the cycle",
        corner.includes(),
        f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
        *ring_lines(corner, band, bias, probes, "vsen sen 0 dc {vdd}"),
    ]
    for node in (*RING_NODES, "vreg"):
        lines += [f"vh_{node} h_{node} 0 dc {states[0][node]:.5f}", f"rhold_{node} {node} h_{node} {HOLD_OHM}"]
    control = ["set sqrnoise", "set filetype=binary"]
    for j, state in enumerate(states):
        control += [f"alter vh_{node} dc = {state[node]:.5f}" for node in (*RING_NODES, "vreg")]
        for node in NODE_WEIGHTS:
            control += noise_lines(f"v({node},h_{node})", "vctl", f"ring_{node}_{j}.raw")

    # r2's capacitance at each point, from its admittance at 100 MHz
    control.append("alter vh_r2 acmag = 1")
    for j, state in enumerate(states):
        control += [f"alter vh_{node} dc = {state[node]:.5f}" for node in (*RING_NODES, "vreg")]
        control += ["ac lin 1 100meg 100meg", "let cnode = -imag(i(vh_r2)) / (2 * pi * 100e6)",
                    f'echo "cnode {j} $&cnode"', "destroy all"]
    lines += blocks.control(*control)
    return "\n".join(lines)


def ring(corner, band, vctrl, bias, probes):
    """The ring's free-running phase noise by kicks and device noise, on the .noise grid."""
    period = 1 / F_OUT
    text, slots, times = kick_deck(corner, band, vctrl, bias, probes, period)
    (corner.folder / "kick.raw").unlink(missing_ok=True)
    loop.run_deck(corner, "kick", text)
    vectors = measure.load_raw(corner.folder / "kick.raw", ["time", "v(ring)", "v(vreg)", *(f"v({n})" for n in RING_NODES[:4])])
    t = vectors["time"]
    level = 0.5 * float(np.mean(vectors["v(vreg)"][t > WARM_S]))
    edges = measure.crossings(t, vectors["v(ring)"], level)
    edges = edges[edges > WARM_S - 4 * period]
    period, phases, shifts = phase_shifts(edges, times)
    print(f"ring_mhz = {1e-6 / period:.1f}")

    empty = np.array([s for s, slot in zip(shifts, slots) if slot is None])
    print(f"kick floor: empty slots moved the edges by {' '.join(f'{s * 1e15:.1f}' for s in empty)} fs")
    grid = np.arange(KICKS) / KICKS
    h = {}
    for node in NODE_WEIGHTS:
        mine = [i for i, slot in enumerate(slots) if slot and slot[0] == node]
        h[node] = on_grid(phases[mine], sensitivity(shifts[mine], period, KICK_CHARGE_C), grid)

    # device noise at the grid's bias points of a clean cycle before the first kick
    waves = {n: vectors[f"v({n})"] for n in RING_NODES}
    waves["vreg"] = vectors["v(vreg)"]
    start = edges[np.searchsorted(edges, times[0]) - 2]
    states = states_on_grid(t, waves, start, period, grid)
    loop.run_deck(corner, "ring_noise", ring_noise_deck(corner, band, vctrl, bias, probes, states))

    # normalised ISF of r2, with q_max its mean capacitance over the cycle times its swing
    capacitance = parse_capacitance((corner.folder / "ring_noise.log").read_text(errors="replace"), len(grid))
    swing = float(np.ptp(waves["r2"][(t > start) & (t < start + period)]))
    gamma = h["r2"] * np.mean(capacitance) * swing
    print(f"node_r2_ff = {np.mean(capacitance) * 1e15:.1f}")
    print(f"node_r2_swing_v = {swing:.3f}")
    print(f"isf_rms = {np.sqrt(np.mean(gamma ** 2)):.3f}")
    print(f"isf_dc = {np.mean(gamma):.3f}")
    node_devices, _ = device_groups(Path(corner.netlist).read_text(errors="replace"))
    white_total = flicker_total = 0.0
    for node, weight in NODE_WEIGHTS.items():
        white, flicker = [], {}
        for j in range(len(grid)):
            f, found = load_noise(corner.folder / f"ring_{node}_{j}.raw")
            mine = select(found, node_devices[node])
            white.append(np.median(sum(w for w, _ in mine.values())))
            for device, (_, flick) in mine.items():
                flicker.setdefault(device, []).append(flick / HOLD_OHM ** 2)
        white = np.array(white) / HOLD_OHM ** 2
        flicker = {device: np.array(rows) for device, rows in flicker.items()}
        node_white, node_flicker = ring_phase_noise(h[node], white, flicker, f)
        white_total = white_total + weight * node_white
        flicker_total = flicker_total + weight * node_flicker
        np.savetxt(corner.folder / f"isf_{node}.txt", np.column_stack([grid, h[node], white]),
                   header="phase h_rad_per_c white_a2_per_hz")
    at = np.interp(6, np.log10(f), np.log10(white_total)), np.interp(6, np.log10(f), np.log10(flicker_total))
    print(f"ring_free_white_dbc_1mhz = {10 * at[0] - 10 * math.log10(2):.1f}")
    print(f"ring_free_flicker_dbc_1mhz = {10 * at[1] - 10 * math.log10(2):.1f}")
    print(f"ring_free_dbc_1mhz = {10 * math.log10((10 ** at[0] + 10 ** at[1]) / 2):.1f}")
    return f, white_total + flicker_total


# MASH sequence

def mash_ratios(nfrac, divisions=MASH_DIVISIONS, program=MASH_RUN):
    """Ratios that divider_control sets after reset, from the RTL in Icarus."""
    if not Path(program).is_file():
        raise RunError(f"{program} is missing: run make rtl")
    result = subprocess.run(["vvp", "-n", str(program), f"+nfrac_code={loop.nfrac_code(nfrac)}",
                             f"+divisions={divisions}"], capture_output=True, text=True)
    return parse_ratios(result.returncode, result.stdout, divisions)


def parse_ratios(returncode, text, divisions):
    lines = text.split()
    if returncode != 0 or len(lines) < 4 or lines[:3] != ["divisions", "=", str(divisions)] or lines[-1] != "end":
        raise RunError(f"the MASH run failed (exit {returncode}): {text.strip()[-200:]}")
    try:
        ratios = np.array([int(word) for word in lines[3:-1]])
    except ValueError:
        raise RunError("the MASH run printed a ratio that is not a whole number") from None
    if len(ratios) != divisions or np.any(ratios < 6) or np.any(ratios > 17):
        raise RunError(f"the MASH run gave {len(ratios)} ratios in {ratios.min()}..{ratios.max()}")
    return ratios


# circuits at the operating point

def pump_deck(corner, code, vctrl):
    lines = [
        f"* pump noise and currents at {corner.name}, code {code}, vctrl {vctrl:.4f} V",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias",
        "cwreg ib_reg 0 20f",
    ]
    levels = {"up": 1, "dn": 1, "en": 1, **{f"c{i}": level for i, level in enumerate(loop.bits(code, 6))}}
    for name, level in levels.items():
        lines.append(f"v{name}_source {name}_source 0 dc {level * corner.vdd}")
        lines.append(f"xb{name} {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xcp vdd 0 up dn en ib_cp c0 c1 c2 c3 c4 c5 vctrl cp",
        f"vhold hold 0 dc {vctrl:.5f} ac 1",
        f"rhold vctrl hold {HOLD_OHM}",
    ]
    control = ["set sqrnoise", "set filetype=binary", *noise_lines("v(vctrl,hold)", "vhold", "pump_noise.raw")]
    for side, on, off in (("up", "up", "dn"), ("down", "dn", "up")):
        control += [f"alter v{on}_source dc = {corner.vdd}", f"alter v{off}_source dc = 0", "op",
                    "let pump = i(vhold)", f'echo "pump {code} {side} $&pump"', "destroy all"]
    lines += blocks.control(*control)
    return "\n".join(lines)


def pump(corner, code, vctrl):
    """Noise of the pump with up and down both on, into vctrl held at the operating point,
    and the up and down currents there."""
    loop.run_deck(corner, "pump_noise", pump_deck(corner, code, vctrl))
    up, down = blocks.parse_pump((corner.folder / "pump_noise.log").read_text(errors="replace"), [code])[code]
    f, found = load_noise(corner.folder / "pump_noise.raw")
    return f, select(found, ("xcp.",)), select(found, ("xbias.",)), up, down


def regulator_deck(corner, band, vctrl):
    lines = [
        f"* regulator noise at {corner.name}, band {band}, vctrl {vctrl:.4f} V",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        f"vctl vctrl 0 dc {vctrl:.5f} ac 1",
        "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias",
        loop.PUMP_LOAD,
    ]
    levels = {"f0": 0, "f1": 0, "en": 1, **{f"b{i}": level for i, level in enumerate(loop.bits(band, 4))}}
    lines += [
        *loop.vco_lines({name: f"dc {level * corner.vdd}" for name, level in levels.items()}),
        *blocks.control("set sqrnoise", "set filetype=binary", *noise_lines("v(vreg)", "vctl", "regulator_noise.raw")),
    ]
    return "\n".join(lines)


def regulator_noise(corner, band, vctrl):
    """Noise at vreg from the regulator's own devices and from the bias, with the ring at its DC point."""
    loop.run_deck(corner, "regulator_noise", regulator_deck(corner, band, vctrl))
    f, found = load_noise(corner.folder / "regulator_noise.raw")
    _, ring_devices = device_groups(Path(corner.netlist).read_text(errors="replace"))
    return f, select(found, ("xvco.",), ring_devices), select(found, ("xbias.",))


def filter_deck(corner, vctrl):
    return "\n".join([
        f"* loop filter noise at {corner.name}, vctrl {vctrl:.4f} V",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias",
        loop.PUMP_LOAD,
        "xblow 0 0 0 vdd vdd presetlow sky130_fd_sc_hd__buf_2",
        "xlpf vdd 0 vctrl vmid presetlow lpf",
        loop.REGULATOR_LOAD,
        # the op needs a DC path at vctrl, so 1 TOhm holds it at the operating point
        f"vhold hold 0 dc {vctrl:.5f} ac 1",
        "rhold hold vctrl 1e12",
        *blocks.control("set sqrnoise", "set filetype=binary", *noise_lines("v(vctrl)", "vhold", "filter_noise.raw")),
    ])


def filter_noise(corner, vctrl):
    """Open-circuit noise at vctrl from the filter's resistor, the pump off."""
    loop.run_deck(corner, "filter_noise", filter_deck(corner, vctrl))
    f, found = load_noise(corner.folder / "filter_noise.raw")
    return f, select(found, ("xlpf.xr.",))


def pfd_lines(corner, probes, code):
    lines = [f".include {probes}", "vdd vdd 0 {vdd}", "xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias", "cwreg ib_reg 0 20f"]
    for name, level in (("en", 1), *((f"c{bit}", v) for bit, v in enumerate(loop.bits(code, 6)))):
        lines.append(f"v{name}i {name}i 0 dc {level * corner.vdd}")
        lines.append(f"xb{name} {name}i 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xpfd vdd 0 ref div up dn " + " ".join(PFD_PROBES) + " pfd_probe",
        "xcp vdd 0 up dn en ib_cp c0 c1 c2 c3 c4 c5 vctrl cp",
        "xblow 0 0 0 vdd vdd presetlow sky130_fd_sc_hd__buf_2",
        "xlpf vdd 0 vctrl vmid presetlow lpf",
        # vctrl has no DC path with the preset off, so 1 TOhm holds it for the operating points
        f"vfix fix 0 dc {loop.BRACKET[1] * corner.vdd:.4f}",
        "rhold_vctrl fix vctrl 1e12",
    ]
    return lines


def pfd_trip_deck(corner, probes, code):
    """Inputs and flop outputs held together on one node that follows a stage's output: at the
    operating point that node sits at the stage's trip point, for refb and then for upb."""
    lines = [f"* phase detector trip points at {corner.name}", corner.includes(), *pfd_lines(corner, probes, code),
             ".options klu",
             "vpick pick 0 dc 1",
             "bfollow follow 0 v = v(pick) * v(refb) + (1 - v(pick)) * v(upb)"]
    lines += [f"rhold_{n} follow {n} {HOLD_OHM}" for n in ("ref", "div", "qup", "qdn")]

    # ngspice's notes can land inside a line echoed right after an op, so both echo at the end
    lines += blocks.control("op", "let trip = v(follow)", "set trip_refb = $&trip", "destroy all",
                            "alter vpick dc = 0", "op", "let trip = v(follow)", "set trip_upb = $&trip",
                            'echo "trip refb $trip_refb"', 'echo "trip upb $trip_upb"')
    return "\n".join(lines)


def parse_trips(text, vdd):
    """Trip points of refb's and upb's stages from the trip deck's echo lines, in volts."""
    found = {}
    for name, value in re.findall(r"^trip (refb|upb) (\S+)\s*$", text, re.MULTILINE):
        if name in found:
            raise RunError(f"the trip point of {name} is reported twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"the trip point of {name}, {value}, is not a number") from None
    if sorted(found) != ["refb", "upb"] or not all(0.2 * vdd < v < 0.8 * vdd for v in found.values()):
        raise RunError(f"the phase detector's trip points read {found}")
    return found["refb"], found["upb"]


def pfd_noise_deck(corner, probes, code, trips):
    lines = [f"* phase detector noise at {corner.name}", corner.includes(), *pfd_lines(corner, probes, code),
             f"vin_ref h_in 0 dc {trips[0]:.5f} ac 1", f"vin_q h_q 0 dc {trips[1]:.5f}"]
    lines += [f"rhold_{n} h_in {n} {HOLD_OHM}" for n in ("ref", "div")]
    lines += [f"rhold_{n} h_q {n} {HOLD_OHM}" for n in ("qup", "qdn")]
    control = ["set sqrnoise", "set filetype=binary"]
    for stages in PFD_STAGES.values():
        for node, _, _ in stages:
            control += noise_lines(f"v({node})", "vin_ref", f"pfd_{node}.raw", PFD_SWEEP)
    lines += blocks.control(*control)
    return "\n".join(lines)


def pfd_edge_deck(corner, probes, code):
    """The phase detector driven by one aligned rising edge through 50 ohm, with the pump and filter as its load."""
    edges = "2n 0 2.5n {vdd}"
    vmid = loop.BRACKET[1] * corner.vdd
    save = ["v(ref)", *(f"v({n})" for stages in PFD_STAGES.values() for n, _, _ in stages)]
    lines = [f"* phase detector edges at {corner.name}", corner.includes(), *pfd_lines(corner, probes, code),
             f"vrefsrc refsrc 0 pwl(0 0 {edges})", f"vdivsrc divsrc 0 pwl(0 0 {edges})",
             "rref refsrc ref 50", "rdiv divsrc div 50",
             f".ic v(vctrl)={vmid:.4f} v(xlpf.c1_top)={vmid:.4f}", ".options klu"]
    lines += blocks.control("option method=trap", "tran 2p 10n 0 2p", "set filetype=binary",
                            f"write pfd_edges.raw {' '.join(save)}")
    return "\n".join(lines)


def slew_at(t, v, level, rising, after):
    """Slope of the first crossing of a level in one direction after a time, in V/s."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    sign = 1 if rising else -1
    index = np.nonzero((t[:-1] > after) & (sign * (v[:-1] - level) < 0) & (sign * (v[1:] - level) >= 0))[0]
    if len(index) == 0:
        raise RunError("a phase detector stage made no edge")
    i = index[0]
    return abs(v[i + 1] - v[i]) / (t[i + 1] - t[i])


def integrated(f, density):
    return float(np.trapezoid(density, f))


def pfd_jitter(corner, probes, code):
    """Edge jitter (s rms) of the reference and divider paths through the phase detector's buffers.

    Each stage's own devices give a noise voltage at its output with its input held
    at its trip point, and that over the stage's slew is its edge jitter. The flops'
    clock-to-output stages are not in it.
    """
    loop.run_deck(corner, "pfd_trip", pfd_trip_deck(corner, probes, code))
    trips = parse_trips((corner.folder / "pfd_trip.log").read_text(errors="replace"), corner.vdd)
    print(f"pfd trip points: refb {trips[0]:.4f} V, upb {trips[1]:.4f} V")
    loop.run_deck(corner, "pfd_noise", pfd_noise_deck(corner, probes, code, trips))
    raw = corner.folder / "pfd_edges.raw"
    raw.unlink(missing_ok=True)
    loop.run_deck(corner, "pfd_edges", pfd_edge_deck(corner, probes, code))
    names = [n for stages in PFD_STAGES.values() for n, _, _ in stages]
    vectors = measure.load_raw(raw, ["time", "v(ref)", *(f"v({n})" for n in names)])
    t = vectors["time"]
    edge = measure.crossings(t, vectors["v(ref)"], corner.vdd / 2)
    edge = edge[0]
    paths = {}
    for path, stages in PFD_STAGES.items():
        variance = 0.0
        for node, devices, rising in stages:
            f, found = load_noise(corner.folder / f"pfd_{node}.raw")
            volts2 = integrated(f, summed(select(found, devices)))
            slew = slew_at(t, vectors[f"v({node})"], corner.vdd / 2, rising, edge - 0.5e-9)
            variance += volts2 / slew ** 2
        paths[path] = math.sqrt(variance)
        print(f"pfd_{path}_edge_fs = {paths[path] * 1e15:.1f}")
    return paths


# loop and transfers

def operating_point(corner):
    """Band, code, vctrl and gain at N = 15.8, as the logic's search and trim find them
    from the counts they ask for."""
    bias = loop.settled_bias(corner, 16)
    volts = blocks.ladder(corner)
    ladder = {name[1:]: value for name, value in volts.items()}
    frequencies, choices = blocks.calibrate(corner, bias, ladder, [NFRAC])
    band, code, cal_fail = choices[NFRAC]
    if cal_fail:
        raise RunError(f"the calibration failed at N = {NFRAC}")
    for measured in sorted(frequencies):
        print(f"band {measured}: " + ", ".join(f"{point} {frequencies[measured][point] / 1e6:.1f} MHz"
                                               for point in blocks.POINTS if point in frequencies[measured]))
    vctrl, kvco = linear.operating_point(volts, frequencies[band], NFRAC)
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.0f}")
    return band, code, vctrl, kvco, loop.settled_bias(corner, code)


# table

def write_table(path, f, sources):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["offset_hz", *(f"{name}_dbc_hz" for name in sources)])
        for i, offset in enumerate(f):
            writer.writerow([f"{offset:.6g}", *(f"{dbc(sources[name][i]):.2f}" for name in sources)])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    rows = list(csv.reader(open(path)))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz":
        raise RunError(f"{path}: not a phase noise table")
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise RunError(f"{path}: a value is not a number") from None
    if values.shape[1] != len(names) + 1 or not np.all(np.isfinite(values)):
        raise RunError(f"{path}: rows of the wrong length or non-finite values")
    return values[:, 0], {name: values[:, i + 1] for i, name in enumerate(names)}


# the bench

def budget(corner):
    band, code, vctrl, kvco, bias = operating_point(corner)
    probes = write_probes(corner)
    filter_values = blocks.loop_filter(corner)
    response = blocks.regulator(corner, band, vctrl, bias, NFRAC * F_REF)
    reset = blocks.pfd(corner)["reset_s"]

    f_pump, pump_devices, pump_bias, up, down = pump(corner, code, vctrl)
    icp = 0.5 * (up + down)
    mismatch = (up - down) / icp
    model = linear.Loop(icp, filter_values["r_ohm"], filter_values["c1_f"], filter_values["c2_f"], kvco, NFRAC,
                        response, f_ref=F_REF)
    print(f"pump_up_ua = {up * 1e6:.3f}")
    print(f"pump_down_ua = {down * 1e6:.3f}")
    print(f"pump_mismatch_pct = {100 * mismatch:.2f}")
    print(f"reset_ns = {reset * 1e9:.3f}")
    print(f"loop_bandwidth_mhz = {model.bandwidth_hz() / 1e6:.3f}")
    print(f"loop_peaking_db = {model.peaking_db():.2f}")

    # MASH and its fold
    ratios = mash_ratios(NFRAC)
    lag = divider_error(ratios) / (ratios.mean() * F_REF)
    f_mash, mash_density = sequence_psd(2 * np.pi * F_REF * lag)
    offset, folded = folded_error(lag, MISMATCH_BOUND, reset)
    _, fold_density = sequence_psd(2 * np.pi * F_REF * folded)
    _, folded_nominal = folded_error(lag, abs(mismatch), reset)
    _, nominal_density = sequence_psd(2 * np.pi * F_REF * folded_nominal)
    print(f"mash_lag_min_ns = {lag.min() * 1e9:.3f}")
    print(f"mash_lag_max_ns = {lag.max() * 1e9:.3f}")
    print(f"fold_offset_ps = {offset * 1e12:.1f} at {100 * MISMATCH_BOUND:.0f}% mismatch")

    # on-time of each pump branch: the reset pulse and half the mean error
    duty = (reset + 0.5 * np.mean(np.abs(lag))) / loop.PERIOD_REF
    print(f"pump_duty = {duty:.4f}")

    f_reg, ota_devices, ota_bias = regulator_noise(corner, band, vctrl)
    f_filter, resistor = filter_noise(corner, vctrl)
    edges = pfd_jitter(corner, probes, code)
    f_ring, ring_free = ring(corner, band, vctrl, bias, probes)

    # everything on the MASH's grid inside the band
    grid = f_mash[(f_mash >= BAND_HZ[0] * 0.9) & (f_mash <= BAND_HZ[1] * 1.01)]
    if grid[0] > BAND_HZ[0] or grid[-1] < BAND_HZ[1] * 0.9999:
        raise RunError("the MASH spectrum does not cover the band")
    h = transfers(model, grid, kvco, response["dc_gain"])

    def white_flicker(found):
        return sum(w for w, _ in found.values()), sum(fl for _, fl in found.values())

    pump_white, pump_flicker = white_flicker(pump_devices)
    bias_pump_white, bias_pump_flicker = white_flicker(pump_bias)

    # switched noise: white scales with the on-time, slow noise with its square
    pump_amps = (duty * pump_white + duty ** 2 * pump_flicker) / HOLD_OHM ** 2
    bias_amps = (duty * bias_pump_white + duty ** 2 * bias_pump_flicker) / HOLD_OHM ** 2
    theta_pfd = 8 * np.pi ** 2 * F_REF * (edges["ref"] ** 2 + edges["div"] ** 2)

    density = {
        "ring": log_interp(f_ring, ring_free, grid) * np.abs(h["vco"]) ** 2,
        "mash": np.interp(grid, f_mash, mash_density) * np.abs(h["ref"]) ** 2,
        "fold": np.interp(grid, f_mash, fold_density) * np.abs(h["ref"]) ** 2,
        "ota": log_interp(f_reg, summed(ota_devices), grid) * np.abs(h["vreg"]) ** 2,
        "bias": (log_interp(f_reg, summed(ota_bias), grid) * np.abs(h["vreg"]) ** 2
                 + log_interp(f_pump, bias_amps, grid) * np.abs(h["pump"]) ** 2),
        "r": log_interp(f_filter, summed(resistor), grid) * np.abs(h["vctrl"]) ** 2,
        "pump": log_interp(f_pump, pump_amps, grid) * np.abs(h["pump"]) ** 2,
        "pfd": theta_pfd * np.abs(h["ref"]) ** 2,
    }
    nominal = np.interp(grid, f_mash, nominal_density) * np.abs(h["ref"]) ** 2

    total = sum(density.values())
    for name in SOURCES:
        at = np.interp(1e6, grid, density[name])
        print(f"density_{name}_dbc_1mhz = {dbc(at):.1f}")
        print(f"jitter_{name}_ps = {jitter_s(grid, density[name]) * 1e12:.2f}")
    print(f"jitter_fold_nominal_ps = {jitter_s(grid, nominal) * 1e12:.2f} at the pump's own {100 * abs(mismatch):.2f}%")
    print("estimate from .noise at the operating points and the ring's charge kicks; "
          "ngspice has no periodic noise analysis and its devices are silent in a transient")
    print(f"jitter_ps = {jitter_s(grid, total) * 1e12:.2f}")

    table = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 121)
    write_table(corner.folder / "phase_noise.csv", table,
                {name: binned(grid, density[name], table) for name in SOURCES})


def main():
    loop.run_bench("noise", budget)


if __name__ == "__main__":
    main()
