"""Behavioural model bench: cold start, spread profile and monitor on the model loop at one corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

F_REF = 50e6
PERIOD_REF = 1 / F_REF
FRONT = ROOT / "model" / "behavioural.spice"

# profile: 0.5% down over 800 divisions and back over 800, averaged over 32 cycles
SPREAD = 0.005
PROFILE_CYCLES = 1600
AVERAGE_CYCLES = 32
PRESCALE = 8


class ModelError(Exception):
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


# register writes and the runs

ADDRESS = {"freq": 0, "ctrl": 1, "window": 2, "low": 3, "high": 4}
CTRL_SPREAD = 1
CTRL_MONITOR = 2
RESET_NFRAC = 16.0
DEFAULT_WINDOW = 8

# The reference's first rising edge crosses mid-supply at 10.25 ns, and reset is
# released at 100.25 ns.
REFERENCE_FIRST = 10.25e-9
RESET_RELEASE = 100.25e-9


def freq_code(nfrac):
    return int(round(nfrac * 65536))


def edge_time(cycle):
    """Time of the reference's rising edge with this index (the first is 0)."""
    return REFERENCE_FIRST + cycle * PERIOD_REF


def write_time(cycle):
    """A write issued at edge cycle is taken by the registers on the next edge."""
    return edge_time(cycle + 1)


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
    """One model run: its register writes, the cold starts it times, its spread and its monitor windows."""

    def __init__(self, name, nfrac_first=None):
        self.name = name
        self.writes = []
        self.starts = [] if nfrac_first else [("reset", RESET_NFRAC, None)]
        self.spreads = []
        self.windows = []
        self.stop_cycle = 0
        if nfrac_first:
            self.freq(10, nfrac_first)

    def write(self, cycle, register, value):
        self.writes.append((cycle, ADDRESS[register], int(value)))
        self.stop_cycle = max(self.stop_cycle, cycle + 200)

    def freq(self, cycle, nfrac):
        self.write(cycle, "freq", freq_code(nfrac))
        self.starts.append((f"FREQ {nfrac:g}", nfrac, cycle))
        self.nfrac = nfrac
        self.stop_cycle = max(self.stop_cycle, cycle + 1800)

    def spread(self, cycle, on, monitor=False):
        self.write(cycle, "ctrl", (CTRL_SPREAD if on else 0) | (CTRL_MONITOR if monitor else 0))

    def window(self, cycle, label, spread, periods, bounds_for, expect_pass):
        """A monitor start at cycle; the window begins at the next top and lasts periods profile periods."""
        self.spread(cycle, spread, monitor=True)
        self.windows.append({"label": label, "nfrac": self.nfrac, "spread": spread, "periods": periods,
                             "bounds_for": bounds_for, "expect_pass": expect_pass, "cycle": cycle})
        self.stop_cycle = max(self.stop_cycle, cycle + PROFILE_CYCLES * (periods + 1) + 150)

    def schedule(self):
        return ":".join(f"{cycle},{address},{value}" for cycle, address, value in self.writes)


def plans():
    """Run 1: cold start at 16, FREQ 7.96 and 15.8, then the two default windows at 15.8 with
    bounds for spread on. Run 2: FREQ 8.0, then two short windows with bounds for spread off.

    Each spread change is written at least one profile period before the monitor's
    start, because spread changes only at a top and the window starts at the next one.
    """
    first = Plan("run1")
    first.freq(1800, 7.96)
    first.freq(3600, 15.8)
    low, high = monitor_bounds(15.8, DEFAULT_WINDOW, spread=True)
    first.write(5400, "low", low)
    first.write(5402, "high", high)
    first.spread(5404, True)
    first.window(7100, "spread on", True, DEFAULT_WINDOW, "spread on", True)
    first.spread(21700, False)
    first.window(23400, "spread off", False, DEFAULT_WINDOW, "spread on", False)

    second = Plan("run2", nfrac_first=8.0)
    short = 2
    low, high = monitor_bounds(8.0, short, spread=False)
    second.write(1800, "window", short)
    second.write(1802, "low", low)
    second.write(1804, "high", high)
    second.spread(1806, True)
    second.window(3500, "spread on", True, short, "spread off", False)
    second.spread(8500, False)
    second.window(10200, "spread off", False, short, "spread off", True)
    return [first, second]


# the model deck

LOGIC = "model_logic.vvp"
LOGIC_INPUTS = ["ref_in", "rst_a", "div", "mon"]
CONTROL_OUTPUTS = ["lock", "cal_fail", "wr_err", "mon_done", "mon_pass", "c5", "c4", "c3", "c2", "c1", "c0",
                   "cp_en", "preset", "ring_en", "f1", "f0", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0",
                   "x1", "x0", "spread_active", "top", "request"]
COUNT_BITS = 20
SAVED = ["v(phase)", "v(vctrl)", "v(lock)", "v(cal_fail)", "v(mon_done)", "v(mon_pass)", "v(spread_active)",
         "v(top)", "v(request)", "v(count)"]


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


def regulator_model(response):
    """s_xfer coefficients of the regulator's response with its DC gain taken out.

    The band points are measured from vctrl, through the regulator, so the tuning
    curve already holds its DC gain and only the dynamics are left here.
    """
    poles = [float(p) for p in response.get("poles_hz", [])]
    zeros = [float(z) for z in response.get("zeros_hz", [])]
    if not poles or any(not (p > 0 and math.isfinite(p)) for p in poles + zeros) or len(zeros) > len(poles):
        raise ModelError(f"the regulator's response cannot be modelled: {response}")
    scale = 2 * math.pi * poles[0]
    numerator = np.poly([-2 * math.pi * z / scale for z in zeros]) if zeros else np.array([1.0])
    denominator = np.poly([-2 * math.pi * p / scale for p in poles])
    numerator = numerator * denominator[-1] / numerator[-1]
    return (f".model regulator s_xfer(in_offset=0 gain=1 num_coeff=[{' '.join(f'{c:.9g}' for c in numerator)}]"
            f" den_coeff=[{' '.join(f'{c:.9g}' for c in denominator)}] denormalized_freq={scale:.9g})")


def ring_parameters(ladder, frequencies):
    points = " ".join(f"flo_{band}={row['lo']:.9g} fmid_{band}={row['mid']:.9g} fhi_{band}={row['hi']:.9g}"
                      for band, row in sorted(frequencies.items()))
    if len(frequencies) != 16:
        raise ModelError(f"the ring needs all 16 bands, not {len(frequencies)}")
    return (f".model ring furrow_ring vlo={ladder['vlo']:.6g} vmid={ladder['vmid']:.6g} vhi={ladder['vhi']:.6g}"
            f" vdd={{vdd}}\n+ {points}")


def model_deck(corner, plan, figures, logic):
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
        "vrst rst_a 0 pwl(0 0 100n 0 100.5n {vdd})",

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
        "cw_vctrl vctrl 0 20f",

        "",
        "* force mux and regulator",
        "bforce force 0 v=v(f1) > {vdd / 2} ? (v(f0) > {vdd / 2} ? v(vhi) : v(vmid))"
        " : (v(f0) > {vdd / 2} ? v(vlo) : v(vctrl))",
        "aregulator force vtune regulator",
        regulator_model(figures["regulator"]),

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
        f"tran 1n {stop * 1e9:.0f}n 0 2.5n",
        "set filetype=binary",
        f"write {plan.name}.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_bench(corner):
    """Not run yet: the model deck built by model_deck does not advance past t = 0 (see below)."""
    from model.loop import RunError
    raise RunError("the model loop deck stalls at t = 0 in ngspice (no time step accepted in 90 s of CPU), "
                   "so no case has run; lock_us, profile_err_pct, monitor_err_pct and monitor_flags are not measured")
