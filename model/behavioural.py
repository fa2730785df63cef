"""Behavioural model bench: cold start, spread profile and monitor on the model loop at one corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, measure

F_REF = 50e6
PERIOD_REF = 1 / F_REF
FRONT = ROOT / "model" / "behavioural.spice"
RING_OSDI = ROOT / "build" / "model" / "ring_model.osdi"

# profile: 0.5% down over 800 divisions and back over 800, averaged over 32 cycles
SPREAD = 0.005
PROFILE_CYCLES = 1600
AVERAGE_CYCLES = 32
PRESCALE = 8
PUMP_CODES = range(10, 46)


class ModelError(loop.RunError):
    pass


# ngspice output

def measures(text, names):
    """Values of the named .meas results in an ngspice log; a missing or failed one fails."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(hits) != 1:
            raise ModelError(f"measure {name} is missing or repeated in the log")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise ModelError(f"measure {name} did not run ({hits[0]})") from None
        if not np.isfinite(found[name]):
            raise ModelError(f"measure {name} is not a number")
    return found


# phase detector and pump on their own

FRONT_LEADS = (("ref_lead", 1e-9), ("aligned", 0.0), ("div_lead", -1e-9), ("disabled", 1e-9))


def front_deck(i_up, i_down, reset_s, delay_s, vdd=1.8, coded=None):
    """One reference cycle for each case in FRONT_LEADS, vctrl held, charge per cycle measured.

    The last cycle repeats the reference lead with cp_en low. With coded (code,
    up_zero, up_step, down_zero, down_step) the coded front runs at that code instead.
    """
    ref, div, enable = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd)]
    for index, (_, lead) in enumerate(FRONT_LEADS):
        start = 10e-9 + index * PERIOD_REF
        for points, edge in ((ref, start), (div, start + lead)):
            points += [(edge, 0.0), (edge + 0.5e-9, vdd), (edge + 9e-9, vdd), (edge + 9.5e-9, 0.0)]
    last = 10e-9 + (len(FRONT_LEADS) - 1) * PERIOD_REF
    enable += [(last - 8e-9, vdd), (last - 7.5e-9, 0.0)]

    def pwl(points):
        return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)

    lines = [
        "* phase detector and pump, charge per cycle",
        f".param vdd={vdd}",
        f".include {FRONT}",
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pwl({pwl(ref)})",
        "rref ref_src ref_in 50",
        f"vdiv div_src 0 pwl({pwl(div)})",
        "rdiv div_src div 100",
        f"ven cp_en 0 pwl({pwl(enable)})",
        "vhold vctrl 0 1.05",
        *front_lines(i_up, i_down, reset_s, delay_s, vdd, coded),
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 2p {(10e-9 + len(FRONT_LEADS) * PERIOD_REF) * 1e9:.0f}n 0 2p",
    ]
    for index, (name, _) in enumerate(FRONT_LEADS):
        start = index * PERIOD_REF
        lines.append(f"meas tran q_{name} integ i(vhold) from={start * 1e9:.1f}n to={(start + PERIOD_REF) * 1e9:.1f}n")
    lines += [
        "meas tran ref_edge when v(ref_in)={vdd/2} rise=1",
        "meas tran up_rise when v(xfront.up_level)=0.5 rise=1",
        "meas tran up_fall when v(xfront.up_level)=0.5 fall=1",
        "meas tran dn_rise when v(xfront.dn_level)=0.5 rise=1",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def front_lines(i_up, i_down, reset_s, delay_s, vdd, coded):
    timing = f"reset_s={reset_s:g} delay_s={delay_s:g}"
    if coded is None:
        return [f"xfront vdd 0 ref_in div cp_en vctrl furrow_front i_up={i_up:g} i_down={i_down:g} {timing}"]
    code, up_zero, up_step, down_zero, down_step = coded
    lines = [f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)]
    lines.append(f"xfront vdd 0 ref_in div cp_en c0 c1 c2 c3 c4 c5 vctrl furrow_front_coded up_zero={up_zero:g}"
                 f" up_step={up_step:g} down_zero={down_zero:g} down_step={down_step:g} {timing}")
    return lines


def front_figures(text):
    """Charge into vctrl per case (coulombs), the delay from ref_in to up and the reset pulse."""
    names = [f"q_{name}" for name, _ in FRONT_LEADS] + ["ref_edge", "up_rise", "up_fall", "dn_rise"]
    found = measures(text, names)
    figures = {name: found[f"q_{name}"] for name, _ in FRONT_LEADS}
    figures["delay_s"] = found["up_rise"] - found["ref_edge"]
    figures["reset_s"] = found["up_fall"] - found["dn_rise"]
    return figures


# register writes and the plans

ADDRESS = {"freq": 0, "ctrl": 1, "window": 2, "low": 3, "high": 4}
CTRL_SPREAD = 1
CTRL_MONITOR = 2
RESET_NFRAC = 16.0
DEFAULT_WINDOW = 8

# The reference's first rising edge crosses mid-supply at 10.25 ns. Reset is
# asserted for five cycles and released half a cycle before an edge.
REFERENCE_FIRST = 10.25e-9
RESET_CYCLES = 5
FIRST_RELEASE = 5

# Each cold start has SLOT_CYCLES before the next reset, and its lock flag must
# rise and stay up inside them. FREQ is written four cycles after release, because
# the registers leave reset on the second clk_ref edge.
SLOT_CYCLES = 1800
FREQ_AFTER_RELEASE = 4

# A monitor start waits up to a profile period for the top, and the result needs
# the drain and a few cycles more.
WINDOW_TAIL_CYCLES = 100

# Spread changes at a top only once the request has crossed into clk_div, so a
# monitor start that shares its CTRL write can catch a top that spread misses.
# A change of spread is written on its own, a period and this margin ahead.
SPREAD_LEAD_CYCLES = PROFILE_CYCLES + 50


def freq_code(nfrac):
    return int(round(nfrac * 65536))


def edge_time(cycle):
    """Time of the reference's rising edge with this index (the first is 0)."""
    return REFERENCE_FIRST + cycle * PERIOD_REF


def write_time(cycle):
    """A write issued at edge cycle is taken by the registers on the next edge."""
    return edge_time(cycle + 1)


def release_time(cycle):
    """rst_a crosses mid-supply half a cycle before edge cycle."""
    return edge_time(cycle) - PERIOD_REF / 2


def monitor_bounds(nfrac, periods, spread):
    """Bounds around the count expected with or without spread, a third of the gap between the two either side.

    The monitor counts clk_mon (VCO/8) over whole profile periods, 200 N a period,
    and spread lowers the mean frequency by half its depth.
    """
    plain = PROFILE_CYCLES / PRESCALE * nfrac * periods
    spread_count = plain * (1 - SPREAD / 2)
    centre = spread_count if spread else plain
    half = (plain - spread_count) / 3
    return int(math.ceil(centre - half)), int(math.floor(centre + half))


class Plan:
    """One model run: its resets, register writes, cold starts and monitor windows, in reference cycles."""

    def __init__(self, name):
        self.name = name
        self.writes = []
        self.releases = []
        self.starts = []
        self.windows = []
        self.nfrac = RESET_NFRAC
        self.periods = DEFAULT_WINDOW
        self.spread = False
        self.stop_cycle = 0

    def write(self, cycle, register, value):
        if self.writes and cycle <= self.writes[-1][0]:
            raise ModelError(f"{self.name}: a write at cycle {cycle} does not follow the last one")
        self.writes.append((cycle, ADDRESS[register], int(value)))

    def cold_start(self, cycle, nfrac):
        """Reset released before edge cycle, then FREQ unless nfrac is the reset value. Returns the slot's end."""
        self.releases.append(cycle)
        self.nfrac = nfrac
        self.periods = DEFAULT_WINDOW
        self.spread = False
        if nfrac != RESET_NFRAC:
            self.write(cycle + FREQ_AFTER_RELEASE, "freq", freq_code(nfrac))
        end = cycle + SLOT_CYCLES
        self.starts.append({"nfrac": nfrac, "release": cycle, "end": end})
        self.stop_cycle = end
        return end

    def window(self, cycle, spread, periods, bounds_for_spread):
        """A change of spread if one is asked for, then the window length, bounds and a CTRL
        write that starts the monitor. Returns the cycle by which the result is in."""
        changed = None
        if spread != self.spread:
            changed = cycle
            self.write(cycle, "ctrl", CTRL_SPREAD if spread else 0)
            self.spread = spread
            cycle += SPREAD_LEAD_CYCLES
        if periods != self.periods:
            self.write(cycle, "window", periods)
            self.periods = periods
            cycle += 1
        low, high = monitor_bounds(self.nfrac, periods, bounds_for_spread)
        self.write(cycle, "low", low)
        self.write(cycle + 1, "high", high)
        start = cycle + 2
        self.write(start, "ctrl", (CTRL_SPREAD if spread else 0) | CTRL_MONITOR)
        end = start + PROFILE_CYCLES * (periods + 1) + WINDOW_TAIL_CYCLES
        self.windows.append({"nfrac": self.nfrac, "spread": spread, "periods": periods,
                             "bounds_for_spread": bounds_for_spread, "low": low, "high": high,
                             "changed": changed, "start": start, "end": end})
        self.stop_cycle = end
        return end

    def schedule(self):
        return ":".join(f"{cycle}_{address}_{value}" for cycle, address, value in self.writes)

    def reset_pwl(self):
        """rst_a: low from the start, high at each release, low again RESET_CYCLES before the next."""
        ramp = 0.5e-9
        points = [(0.0, 0.0)]
        for index, cycle in enumerate(self.releases):
            release = release_time(cycle) - ramp / 2
            if index:
                fall = release - RESET_CYCLES * PERIOD_REF
                points += [(fall, "vdd"), (fall + ramp, 0.0)]
            points += [(release, 0.0), (release + ramp, "vdd")]
        return " ".join(f"{t * 1e9:.3f}n {'{vdd}' if v == 'vdd' else 0}" for t, v in points)


# each run's regulator is fitted at the band and vctrl of this target
MAIN_NFRAC = {"run1": 15.8, "run2": 8.0}


def plans():
    """Run 1: cold starts at 16, 7.96 and 15.8, then a default window at 15.8 with spread on
    and bounds for spread on. Run 2: a cold start at 8.0, a default window with spread
    off and bounds for spread on, then a two-period window with spread on and bounds for
    spread off. Run 2 is the longer, so it holds only what the rows need.
    """
    first = Plan("run1")
    cycle = FIRST_RELEASE
    for nfrac in (16.0, 7.96, 15.8):
        cycle = first.cold_start(cycle, nfrac)
    first.window(cycle, spread=True, periods=DEFAULT_WINDOW, bounds_for_spread=True)

    second = Plan("run2")
    cycle = second.cold_start(FIRST_RELEASE, 8.0)
    cycle = second.window(cycle, spread=False, periods=DEFAULT_WINDOW, bounds_for_spread=True)
    second.window(cycle, spread=True, periods=2, bounds_for_spread=False)
    return [first, second]


# the model deck

LOGIC = "model_logic.vvp"
LOGIC_INPUTS = ["ref_in", "rst_a", "div", "mon"]
CONTROL_OUTPUTS = ["lock", "cal_fail", "wr_err", "mon_done", "mon_pass", "c5", "c4", "c3", "c2", "c1", "c0",
                   "cp_en", "preset", "ring_en", "f1", "f0", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0",
                   "x1", "x0", "spread_active", "top", "request"]
COUNT_BITS = 20
SAVED = ["v(phase)", "v(vctrl)", "v(rst_a)", "v(lock)", "v(cal_fail)", "v(wr_err)", "v(mon_done)", "v(mon_pass)",
         "v(spread_active)", "v(top)", "v(request)", "v(count)"]
OUTPUT_STEP = 1e-9
LONGEST_STEP = 2.5e-9


def pump_line(currents):
    """Each side's current as a line in the code, (up_zero, up_step, down_zero, down_step), by least squares."""
    codes = sorted(currents)
    if len(codes) < 2:
        raise ModelError("the pump needs at least two codes to fit its line")
    up_step, up_zero = np.polyfit(codes, [currents[code][0] for code in codes], 1)
    down_step, down_zero = np.polyfit(codes, [currents[code][1] for code in codes], 1)
    if up_step <= 0 or down_step <= 0:
        raise ModelError("the pump's current does not rise with its code")
    return float(up_zero), float(up_step), float(down_zero), float(down_step)


def regulator_lines(response, source, output, start):
    """The regulator's fitted response from source to output at unit DC gain, as first-order sections on 1 pF.

    Each real pole is a section and each real zero sits on one of them. The band
    points are measured from vctrl through the regulator, so the tuning curve holds
    its DC gain already. An s_xfer block lost the oscillator up to a cycle whenever
    the pump switched, so it is not used.
    """
    poles = [float(p) for p in response.get("poles_hz", [])]
    zeros = [float(z) for z in response.get("zeros_hz", [])]
    if not poles or len(zeros) > len(poles) or not all(math.isfinite(x) and x > 0 for x in poles + zeros):
        raise ModelError(f"the regulator's fit ({poles} Hz poles, {zeros} Hz zeros) is not a real, proper one")
    lines, initial = [], []
    signal = f"v({source})"
    for index, pole in enumerate(poles):
        state = f"reg{index}"
        lines += [f"breg{index} 0 {state} i = {2 * math.pi * pole * 1e-12:.9g} * ({signal} - v({state}))",
                  f"creg{index} {state} 0 1p"]
        initial.append(f"v({state})={start:.6f}")
        if index < len(zeros):
            signal = f"(v({state}) + {pole / zeros[index]:.9g} * ({signal} - v({state})))"
        else:
            signal = f"v({state})"
    lines.append(f"bregout {output} 0 v = {signal}")
    lines.append(f".ic {' '.join(initial)}")
    return lines


def ring_parameters(ladder, frequencies):
    if len(frequencies) != 16:
        raise ModelError(f"the ring needs all 16 bands, not {len(frequencies)}")
    points = " ".join(f"flo_{band}={row['lo']:.9g} fmid_{band}={row['mid']:.9g} fhi_{band}={row['hi']:.9g}"
                      for band, row in sorted(frequencies.items()))
    return (f".model ring furrow_ring vlo={ladder['vlo']:.6g} vmid={ladder['vmid']:.6g} vhi={ladder['vhi']:.6g}"
            f" vdd={{vdd}} longest={LONGEST_STEP:g} mon_exact=0\n+ {points}")


def model_deck(corner, plan, figures, regulator, logic):
    """The model loop for one plan: the logic in d_cosim, the behavioural front, the lpf
    cell, the force mux and regulator response, and the ring model."""
    ladder = figures["ladder"]
    up_zero, up_step, down_zero, down_step = figures["pump_line"]
    stop = edge_time(plan.stop_cycle)
    count_nodes = [f"n{bit}" for bit in range(COUNT_BITS - 1, -1, -1)]
    outputs = CONTROL_OUTPUTS + count_nodes
    count_sum = " + ".join(f"{1 << bit} * (v(n{bit}) > {{vdd / 2}})" for bit in range(COUNT_BITS))
    lines = [
        f"* model loop {plan.name} at {corner.name}",
        corner.includes("model/behavioural.spice"),
        "vdd vdd 0 {vdd}",
        f"vlo vlo 0 dc {ladder['vlo']:.6f}",
        f"vmid vmid 0 dc {ladder['vmid']:.6f}",
        f"vhi vhi 0 dc {ladder['vhi']:.6f}",

        "",
        "* reference and reset",
        "vref ref_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)",
        "rref ref_src ref_in 50",
        f"vrst rst_a 0 pwl({plan.reset_pwl()})",

        "",
        "* logic",
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{' '.join(n + '_d' for n in LOGIC_INPUTS)}] logic_in",
        ".model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f"alogic [{' '.join(n + '_d' for n in LOGIC_INPUTS)}] [{' '.join(n + '_d' for n in outputs)}] model_logic",
        f'.model model_logic d_cosim(simulation="ivlng" sim_args=["{logic}" "+schedule={plan.schedule()}"]'
        " delay=100p)",
        f"alogic_out [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f"
        " t_rise=100p t_fall=100p)",
        f"bcount count 0 v={count_sum}",

        "",
        "* phase detector, pump and filter",
        "xfront vdd 0 ref_in div cp_en c0 c1 c2 c3 c4 c5 vctrl furrow_front_coded"
        f" up_zero={up_zero:.6g} up_step={up_step:.6g} down_zero={down_zero:.6g} down_step={down_step:.6g}"
        f" reset_s={figures['pfd']['reset_s']:.6g} delay_s={figures['pfd']['delay_s']:.6g}",
        "xlpf vdd 0 vctrl vmid preset lpf",
        loop.REGULATOR_LOAD,

        "",
        "* force mux and regulator",
        "bforce force 0 v=v(f1) > {vdd / 2} ? (v(f0) > {vdd / 2} ? v(vhi) : v(vmid))"
        " : (v(f0) > {vdd / 2} ? v(vlo) : v(vctrl))",
        *regulator_lines(regulator, "force", "vtune", ladder["vmid"]),

        "",
        "* ring, divider and prescaler",
        ring_parameters(ladder, figures["bands"]),
        "nring vtune b0 b1 b2 b3 ring_en p0 p1 p2 p3 x0 x1 div mon phase finish start ratio flag ring",
        ".ic v(phase)=0 v(finish)=16 v(start)=-16 v(ratio)=16 v(flag)=0",
        f".ic v(vctrl)={ladder['vmid']:.4f} v(xlpf.c1_top)={ladder['vmid']:.4f}",
        f".save {' '.join(SAVED)}",

        "",
        ".control",
        "set num_threads=1",
        "option method=trap interp",
        f"tran {OUTPUT_STEP * 1e9:g}n {stop * 1e9:.3f}n 0 {LONGEST_STEP * 1e9:g}n",
        "set filetype=binary",
        f"write {plan.name}.raw {' '.join(SAVED)}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# figures from the traces

def rising(t, v, vdd):
    return measure.crossings(t, v, vdd / 2)


def falling(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, rising=False)


def lock_times(t, lock, releases, ends, vdd):
    """Time from each reset release to the first rise of the lock flag before its slot ends.

    The flag must still be high at the slot's end, so a lock that drops again is
    not counted.
    """
    t = np.asarray(t, float)
    lock = np.asarray(lock, float)
    if len(t) != len(lock) or len(t) < 2:
        raise ModelError("the lock trace is garbled")
    if len(releases) != len(ends) or not releases:
        raise ModelError("no cold start to time")
    rises = rising(t, lock, vdd)
    times = []
    for release, end in zip(releases, ends):
        if end > t[-1]:
            raise ModelError(f"the run stopped at {t[-1] * 1e6:.2f} us, before the slot ending at {end * 1e6:.2f} us")
        inside = rises[(rises > release) & (rises < end)]
        if len(inside) == 0:
            raise ModelError(f"no lock between {release * 1e6:.2f} and {end * 1e6:.2f} us")
        if np.interp(end, t, lock) < vdd / 2:
            raise ModelError(f"lock rose at {inside[0] * 1e6:.2f} us but was low at {end * 1e6:.2f} us")
        times.append(float(inside[0] - release))
    return times


def ideal_ratio(t, top, nfrac, spread=SPREAD, period=PROFILE_CYCLES * PERIOD_REF):
    """The specification's triangle: N.frac at each top, down by spread over half a period and back."""
    position = np.mod((np.asarray(t, float) - top) / period, 1.0)
    return nfrac * (1 - spread * (1 - np.abs(1 - 2 * position)))


def profile_error_pct(edges, phase, top, nfrac, average=AVERAGE_CYCLES, steps=64):
    """Largest deviation of the frequency averaged over `average` reference cycles from the
    ideal triangle averaged over the same span, as a share of the carrier.

    edges are reference edge times across the judged span and phase the oscillator's
    phase (cycles) at them, and each span starts at one edge. The ideal's mean is taken
    over `steps` points a span, which is exact to a few ppm of the depth at the corners.
    """
    edges = np.asarray(edges, float)
    phase = np.asarray(phase, float)
    if len(edges) != len(phase) or len(edges) <= average or not np.all(np.diff(edges) > 0):
        raise ModelError("too few or disordered reference edges to average the profile")
    if not (np.all(np.isfinite(phase)) and np.all(np.diff(phase) > 0)):
        raise ModelError("the oscillator's phase does not advance at every reference edge")
    first, last = edges[:-average], edges[average:]
    measured = (phase[average:] - phase[:-average]) / (last - first)
    fraction = (np.arange(steps) + 0.5) / steps
    spans = first[:, None] + (last - first)[:, None] * fraction[None, :]
    ideal = ideal_ratio(spans, top, nfrac).mean(axis=1) * F_REF
    return float(100 * np.max(np.abs(measured - ideal)) / (nfrac * F_REF))


def monitor_error_pct(count, cycles, phase_start, phase_end, start, end):
    """The monitor's mean frequency (count of VCO/8 edges over its window of reference
    cycles) against the oscillator's mean over the window's times, in percent."""
    if not (cycles > 0 and end > start and count > 0):
        raise ModelError(f"no monitor window to judge (count {count}, {cycles} cycles, {start} to {end} s)")
    monitored = count * PRESCALE * F_REF / cycles
    loop_mean = (phase_end - phase_start) / (end - start)
    if not loop_mean > 0:
        raise ModelError("the oscillator did not run through the monitor's window")
    return float(100 * abs(monitored - loop_mean) / loop_mean)


def monitor_flags(results):
    """1 when every window passed exactly where its spread matched its bounds, and both
    mismatches (spread off on bounds for spread on, and the converse) were run."""
    cases = {(result["spread"], result["bounds_for_spread"]) for result in results}
    if not {(False, True), (True, False)} <= cases:
        raise ModelError("the flag needs a window with spread off on bounds for spread on, and the converse")
    return int(all(bool(result["pass"]) == (result["spread"] == result["bounds_for_spread"]) for result in results))


# the bench

def measure_blocks(corner, targets):
    """Everything the model takes from the blocks at this corner, each from its own deck."""
    from benches import blocks
    from model import linear
    figures = {"ladder": blocks.ladder(corner)}
    volts = {name[1:]: value for name, value in figures["ladder"].items()}
    bias = loop.settled_bias(corner, 16)
    figures["bands"] = blocks.bands(corner, bias, volts=volts)
    table = blocks.counts(figures["bands"])
    for band in range(blocks.BANDS):
        f, c = figures["bands"][band], table[band]
        print(f"band {band}: {f['lo'] / 1e6:.1f} {f['mid'] / 1e6:.1f} {f['hi'] / 1e6:.1f} MHz, "
              f"counts {c['lo']} {c['mid']} {c['hi']}")
    figures["pump_line"] = pump_line(blocks.pump(corner, PUMP_CODES))
    print("pump: up {:.3f} + {:.4f} code uA, down {:.3f} + {:.4f} code uA".format(
        *(value * 1e6 for value in figures["pump_line"])))
    figures["pfd"] = blocks.pfd(corner)
    print(f"pfd: reset {figures['pfd']['reset_s'] * 1e9:.3f} ns, delay {figures['pfd']['delay_s'] * 1e9:.3f} ns")
    figures["regulators"] = {}
    for nfrac in targets:
        band, code, failed = blocks.choose(table, nfrac)
        if failed:
            raise ModelError(f"the logic's calibration fails at N = {nfrac} on the measured counts")
        vctrl, _ = linear.operating_point(figures["ladder"], figures["bands"][band], nfrac)
        response = blocks.regulator(corner, band, vctrl, bias)
        figures["regulators"][nfrac] = response
        print(f"N {nfrac:g}: band {band}, code {code}, vctrl {vctrl:.3f} V, regulator pole "
              f"{response['poles_hz'][0] / 1e6:.1f} MHz")
    return figures


def load_run(corner, plan):
    vectors = measure.load_raw(corner.folder / f"{plan.name}.raw", ["time", *SAVED])
    stop = edge_time(plan.stop_cycle)
    if vectors["time"][-1] < stop - 5 * OUTPUT_STEP:
        raise ModelError(f"{plan.name} stopped at {vectors['time'][-1] * 1e6:.3f} us of {stop * 1e6:.3f} us")
    return vectors


def window_results(plan, vectors, vdd):
    """Each monitor window of the plan: its times from the counter's request, count, pass and figures."""
    t = vectors["time"]
    starts = rising(t, vectors["v(request)"], vdd)
    stops = falling(t, vectors["v(request)"], vdd)
    dones = rising(t, vectors["v(mon_done)"], vdd)
    results = []
    for window in plan.windows:
        begin, end = write_time(window["start"]), edge_time(window["end"])
        opened = starts[(starts > begin) & (starts < end)]
        if len(opened) != 1:
            raise ModelError(f"{plan.name}: {len(opened)} monitor windows opened after the start at {begin * 1e6:.2f} us")
        closed = stops[stops > opened[0]]
        finished = dones[(dones > opened[0]) & (dones < end)]
        if len(closed) == 0 or len(finished) != 1 or closed[0] > finished[0]:
            raise ModelError(f"{plan.name}: the monitor window opened at {opened[0] * 1e6:.2f} us never finished")
        start, stop, done = opened[0], closed[0], finished[0]
        cycles = round((stop - start) / PERIOD_REF)
        if cycles != window["periods"] * PROFILE_CYCLES:
            raise ModelError(f"{plan.name}: the window lasted {cycles} reference cycles, "
                             f"not {window['periods']} periods")
        read = done + 5e-9
        count = float(np.interp(read, t, vectors["v(count)"]))
        if abs(count - round(count)) > 0.01:
            raise ModelError(f"{plan.name}: the count {count} read at {read * 1e6:.3f} us is not a whole number")
        inside = (t >= start) & (t <= stop)
        active = vectors["v(spread_active)"][inside] > vdd / 2
        if not np.all(active == window["spread"]):
            raise ModelError(f"{plan.name}: spread was not {'on' if window['spread'] else 'off'} "
                             "through the whole window")
        phase = np.interp([start, stop], t, vectors["v(phase)"])
        results.append({**window, "start_s": float(start), "stop_s": float(stop), "count": int(round(count)),
                        "pass": int(np.interp(read, t, vectors["v(mon_pass)"]) > vdd / 2),
                        "error_pct": monitor_error_pct(round(count), cycles, phase[0], phase[1], start, stop)})
    return results


def profile_figures(result, vectors, vdd):
    """profile_err_pct from the top where spread turned on to the end of the window after it,
    the triangle aligned to that top: over the first period and over the periods after it.

    Turned on at a whole N.frac, the modulator's first accumulator wraps from 0 to
    nearly 1 at the first step down, so the divider's phase steps by a VCO cycle
    once. The loop's answer to that step belongs to turning spread on, not to the
    profile, so the first period is printed apart.
    """
    if result["changed"] is None:
        raise ModelError("the spread window has no change of spread before it to start the profile from")
    t = vectors["time"]
    turned = rising(t, vectors["v(spread_active)"], vdd)
    turned = turned[(turned > write_time(result["changed"])) & (turned < result["start_s"])]
    if len(turned) != 1:
        raise ModelError(f"spread turned on {len(turned)} times before the window")
    tops = np.concatenate([rising(t, vectors["v(top)"], vdd), falling(t, vectors["v(top)"], vdd)])
    top = tops[np.argmin(np.abs(tops - turned[0]))]
    if abs(top - turned[0]) > 2 * PERIOD_REF:
        raise ModelError("spread did not turn on at a top of the triangle")
    first = int(math.ceil((top - REFERENCE_FIRST) / PERIOD_REF))
    last = int(math.floor((result["stop_s"] - REFERENCE_FIRST) / PERIOD_REF))
    if last - first < 2 * PROFILE_CYCLES:
        raise ModelError("less than a period of spread after the first")
    figures = []
    for begin, end in ((first, first + PROFILE_CYCLES), (first + PROFILE_CYCLES, last)):
        edges = edge_time(np.arange(begin, end + 1))
        figures.append(profile_error_pct(edges, np.interp(edges, t, vectors["v(phase)"]), top, result["nfrac"]))
    return figures


def judge(plan, vectors, vdd):
    """Lock times, monitor windows and spread profiles of one run, each printed as it is read."""
    t = vectors["time"]
    if np.any(vectors["v(cal_fail)"] > vdd / 2) or np.any(vectors["v(wr_err)"] > vdd / 2):
        raise ModelError(f"{plan.name}: cal_fail or wr_err rose")
    releases = [release_time(start["release"]) for start in plan.starts]
    ends = [edge_time(start["end"] - RESET_CYCLES - 1) for start in plan.starts]
    locks = lock_times(t, vectors["v(lock)"], releases, ends, vdd)
    for start, lock in zip(plan.starts, locks):
        print(f"{plan.name}: cold start at N = {start['nfrac']:g} locks {lock * 1e6:.3f} us after reset")
    monitors, profiles = [], []
    for result in window_results(plan, vectors, vdd):
        state = "on" if result["spread"] else "off"
        bounds = "on" if result["bounds_for_spread"] else "off"
        print(f"{plan.name}: window of {result['periods']} periods at N = {result['nfrac']:g}, spread {state}, "
              f"bounds for spread {bounds} ({result['low']} to {result['high']}): count {result['count']}, "
              f"pass {result['pass']}, monitor error {result['error_pct']:.4f} %")
        monitors.append(result)
        if result["spread"]:
            start, steady = profile_figures(result, vectors, vdd)
            print(f"{plan.name}: profile error at N = {result['nfrac']:g}, {steady:.4f} % after the first period "
                  f"of spread, {start:.4f} % over the first")
            profiles.append(steady)
    return locks, monitors, profiles


def model_bench(corner):
    """Measure the blocks, run both plans and print lock_us, profile_err_pct, monitor_err_pct
    and monitor_flags. A run that fails is reported and the other still runs, but the
    bench then fails and prints only the figures whose cases all ran."""
    if not RING_OSDI.is_file():
        raise ModelError(f"{RING_OSDI} is missing: run make osdi")
    runs = plans()
    figures = measure_blocks(corner, [MAIN_NFRAC[plan.name] for plan in runs])
    logic = loop.link_logic(corner, LOGIC)
    locks, monitors, profiles, failed = [], [], [], []
    for plan in runs:
        regulator = figures["regulators"][MAIN_NFRAC[plan.name]]
        try:
            cpu = loop.run_deck(corner, plan.name, model_deck(corner, plan, figures, regulator, logic))
            print(f"{plan.name}_cpu_s = {cpu:.0f}")
            found = judge(plan, load_run(corner, plan), corner.vdd)
        except (loop.RunError, measure.MeasureError) as problem:
            print(f"{plan.name} failed: {problem}")
            failed.append(plan.name)
            continue
        locks += found[0]
        monitors += found[1]
        profiles += found[2]
    if failed:
        raise ModelError(f"{', '.join(failed)} failed, so the bench's figures are incomplete")

    accuracy = [result["error_pct"] for result in monitors if result["periods"] == DEFAULT_WINDOW]
    if not profiles or {r["spread"] for r in monitors if r["periods"] == DEFAULT_WINDOW} != {True, False}:
        raise ModelError("the plans lack a spread window or a default window with spread on or off")
    print(f"lock_us = {max(locks) * 1e6:.3f}")
    print(f"profile_err_pct = {max(profiles):.4f}")
    print(f"monitor_err_pct = {max(accuracy):.4f}")
    print(f"monitor_flags = {monitor_flags(monitors)}")
