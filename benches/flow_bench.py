"""Flow bench: furrow_logic through the stock ORFS flow on sky130hd, then its routed netlist in Icarus."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic_bench import BenchError, judge_exit, parse_figures  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "furrow_logic"
CURVES = ROOT / "tests/cases/band_curves_tt.csv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNER_LIBERTY = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VCD_SCOPE = "tb_furrow_logic/dut"

# Zero-delay cell functions, with 1 ps from clock to Q so that no register sees
# its neighbour's new value through the clock tree's buffers
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-DPORTS_ONLY"]

# Power records: label and N.frac, spread on at 8 and above
POWER_RECORDS = [("16p0", 16.0), ("7p96", 7.96)]
ROUTE_THREADS = 4
CLOCKS = ["clk_ref", "clk_div", "clk_mon"]
POWER_GROUPS = ["Sequential", "Combinational", "Clock"]
TIME_UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

REPORT_FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                  "antenna_nets", "cells", "cell_area_um2", "core_area_um2", "die_area_um2"]
REPORT_LINE = re.compile(r"^figure ([a-z0-9_]+) (\S+)$")
DRT_COUNT = re.compile(r"Number of violations = (\d+)\.")
STEP_CPU = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")


def parse_report(text):
    """The figures that flow/report.tcl printed, each once and finite."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = REPORT_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable report line: {line}")
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        # OpenSTA gives 1e30 for a slack where no path is constrained
        if not math.isfinite(number) or ("slack" in name and abs(number) >= 1e3):
            raise BenchError(f"{name} = {value}, so nothing was timed")
        found[name] = number
    missing = [name for name in REPORT_FIGURES if name not in found]
    if missing:
        raise BenchError("report lacks " + ", ".join(missing))
    return found


def constraint_warnings(text):
    """check_setup's warnings: a port without a delay, an unclocked register or a loop."""
    return [line.strip() for line in text.splitlines() if line.startswith("Warning: There")]


def count_drc(text):
    """Violations in detailed routing's DRC report, which lists each with its sources and box."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = |comment:)", line):
            raise BenchError(f"unreadable DRC report line: {line}")
    return count


def last_drt_count(text):
    """Violations that detailed routing counted after its last iteration."""
    counts = DRT_COUNT.findall(text)
    if not counts:
        raise BenchError("the detailed routing log counts no violations")
    return int(counts[-1])


def parse_power(text):
    """Total power and its sequential, combinational and clock parts in uW, from
    OpenROAD's report_power in JSON (watts)."""
    try:
        report = json.loads(text)
        values = {name.lower(): report[name]["total"] for name in ["Total", *POWER_GROUPS]}
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable power report: {error}") from None
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"power report {name} {value!r} is not a power")
    if values["total"] <= 0:
        raise BenchError(f"power report total {values['total']!r} is not a positive power")
    return {name: value * 1e6 for name, value in values.items()}


def record_periods(lines, scope, clocks):
    """Mean period in ns of each clock in a VCD, from its first to its last rising edge.
    lines is the VCD's lines, scope the module path (tb/dut)."""
    wanted = scope.split("/")
    path, ids, scale, header = [], {}, None, []
    lines = iter(lines)
    for line in lines:
        header.extend(line.split())
        if "$enddefinitions" in header:
            break
        if not header or header[-1] != "$end":
            continue
        keyword = header[0]
        if keyword == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*([munpf]?s)", "".join(header[1:-1]))
            if not match:
                raise BenchError(f"unreadable VCD timescale: {' '.join(header)}")
            scale = int(match.group(1)) * TIME_UNITS_NS[match.group(2)]
        elif keyword == "$scope":
            path.append(header[2])
        elif keyword == "$upscope":
            path.pop()
        elif keyword == "$var" and path == wanted and header[4] in clocks:
            ids.setdefault(header[3], []).append(header[4])
        header = []
    else:
        raise BenchError("the VCD has no $enddefinitions")
    if scale is None:
        raise BenchError("the VCD has no timescale")
    missing = [clock for clock in clocks if not any(clock in names for names in ids.values())]
    if missing:
        raise BenchError(f"the VCD has no {', '.join(missing)} in {scope}")

    time, level, rises = 0, {}, {key: [] for key in ids}
    for line in lines:
        line = line.strip()
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError:
                raise BenchError(f"unreadable VCD time: {line}") from None
        elif line[:1] in ("0", "1", "x", "z", "X", "Z") and line[1:] in ids:
            key = line[1:]
            if line[0] == "1" and level.get(key) == "0":
                rises[key].append(time)
            level[key] = line[0]
    periods = {}
    for key, names in ids.items():
        if len(rises[key]) < 3:
            raise BenchError(f"{names[0]} rises {len(rises[key])} times in the VCD")
        period = (rises[key][-1] - rises[key][0]) / (len(rises[key]) - 1) * scale
        for name in names:
            periods[name] = period
    return {clock: periods[clock] for clock in clocks}


def period_warnings(text):
    """OpenSTA's STA-1452: a VCD clock whose period differs from its constraint's."""
    return [line.strip() for line in text.splitlines() if "STA-1452" in line]


def record_sections(text, labels):
    """The report's text for each power record, from its "record LABEL" line to the next."""
    starts = [(match.start(), match.group(1)) for match in re.finditer(r"^record (\S+)$", text, re.M)]
    found = [label for _, label in starts]
    if found != labels:
        raise BenchError(f"power records {found} in the report, expected {labels}")
    ends = [start for start, _ in starts[1:]] + [len(text)]
    return {label: text[start:end] for (start, label), end in zip(starts, ends)}


def activity_unannotated(text):
    """Pins that the VCD left without activity, from report_activity_annotation -report_unannotated."""
    match = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not match:
        raise BenchError("no activity annotation summary in the report")
    count = int(match.group(1))
    if count == 0:
        return []
    listing = re.search(r"^Unannotated pins:\n((?: \S+\n)+)", text, re.M)
    pins = listing.group(1).split() if listing else []
    if len(pins) != count:
        raise BenchError(f"{count} unannotated pins, but {len(pins)} listed")
    return pins


def step_cpu(text):
    """CPU seconds of one ORFS step from the time line at the end of its log."""
    matches = STEP_CPU.findall(text)
    if not matches:
        raise BenchError("no CPU time line")
    return sum(float(user) + float(system) for user, system in matches)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.progress = open(folder / "progress.log", "w", buffering=1)

    def say(self, text):
        print(text, flush=True)
        self.progress.write(text + "\n")

    def run(self, command, log, cwd=ROOT, env=None):
        """Runs a step with its output in the run folder; the return code goes back."""
        with open(self.folder / log, "w") as output:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
        return result.returncode

    def tail(self, log, lines=30):
        text = (self.folder / log).read_text(errors="replace").splitlines()
        for line in text[-lines:]:
            self.say(f"  | {line}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchError(f"${name} is not set to a folder")
    return Path(value)


def logic_sources():
    result = subprocess.run(["make", "-s", "--no-print-directory", "logic-rtl"], cwd=ROOT, capture_output=True,
                            text=True)
    sources = result.stdout.split()
    if result.returncode != 0 or not sources:
        raise BenchError("make logic-rtl gave no sources")
    return sources


def run_flow(bench, flow_home, work):
    """The stock flow up to its final report, from an empty work folder.

    Synthesis, placement and the clock tree run on one thread. Pin access and
    detailed routing take most of the flow's time and give the same layout on
    any number of threads, so they run on ROUTE_THREADS to keep the bench's wall
    time well inside its time-out on a loaded machine.
    """
    if work.exists():
        shutil.rmtree(work)
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
               f"FURROW_ROOT={ROOT}", f"LOGIC_RTL={' '.join(logic_sources())}"]
    bench.say("flow: " + " ".join(command[:4]) + " ...")
    stages = [(1, work / "results" / PLATFORM / DESIGN / "base" / "4_cts.odb", "flow.log"),
              (ROUTE_THREADS, work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log", "flow_route.log")]
    for threads, target, log in stages:
        if bench.run([*command, f"NUM_CORES={threads}", str(target)], log, env=env) != 0 or not target.is_file():
            bench.tail(log)
            raise BenchError(f"the flow stopped ({log})")

    # CPU of each step, from the time line of its log
    for log in sorted((work / "logs" / PLATFORM / DESIGN / "base").glob("[0-9]_*.log")):
        if log.name.endswith(".tmp.log"):
            continue
        try:
            bench.say(f"step {log.stem}: {step_cpu(log.read_text(errors='replace')):.1f} s CPU")
        except BenchError as error:
            bench.say(f"step {log.stem}: {error}")


def simulate_netlist(bench, pdk_root, netlist):
    """The logic bench's cases and the reset test on the routed netlist, and the switching record."""
    models = pdk_root / CELL_MODELS
    cells = [str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]
    sim = bench.folder / "sim"
    sim.mkdir(exist_ok=True)
    figures = {}
    for bench_file, names in (("tb_furrow_logic", ["failures", "cases"]), ("tb_furrow_reset", ["reset_unknowns"])):
        vvp = sim / f"{bench_file}.vvp"
        compile_command = ["iverilog", "-g2012", *GATE_DEFINES, "-o", str(vvp), f"benches/{bench_file}.sv",
                           str(netlist), *cells]
        if bench.run(compile_command, f"sim/{bench_file}_compile.log") != 0:
            bench.tail(f"sim/{bench_file}_compile.log")
            raise BenchError(f"{bench_file} does not compile against the netlist")
        code = bench.run(["vvp", "-n", str(vvp), f"+curves={CURVES}"], f"sim/{bench_file}.log")
        found = parse_figures((sim / f"{bench_file}.log").read_text(errors="replace"), names)
        judge_exit(code, found)
        figures.update(found)
        bench.say(f"{bench_file} on the routed netlist: " + ", ".join(f"{k} {v}" for k, v in found.items()))

    # 10 us in lock for each power figure, and each clock's period in the record
    records = []
    for label, n in POWER_RECORDS:
        vcd = sim / f"power_{label}.vcd"
        log = f"sim/power_{label}.log"
        code = bench.run(["vvp", "-n", str(sim / "tb_furrow_logic.vvp"), f"+curves={CURVES}", f"+power_vcd={vcd}",
                          f"+power_n={n}"], log)
        record = parse_figures((bench.folder / log).read_text(errors="replace"), ["failures"])
        if code != 0 or record["failures"] != 0 or not vcd.is_file():
            raise BenchError(f"the switching record at {n} did not hold lock ({log})")
        with open(vcd, errors="replace") as lines:
            periods = record_periods(lines, VCD_SCOPE, CLOCKS)
        bench.say(f"record {label}: N.frac {n}, periods " + ", ".join(f"{clock} {period:.3f} ns"
                                                                      for clock, period in periods.items()))
        records.append((label, vcd, periods))
    return figures, records


def report(bench, pdk_root, results, records):
    """Slack, antennas, cells, area and each record's power from flow/report.tcl in OpenROAD."""
    records_tcl = []
    for label, vcd, periods in records:
        clock_list = " ".join(f"{clock} {period:.4f}" for clock, period in periods.items())
        records_tcl.append(f"{label} {{{vcd}}} {{{bench.folder / f'power_{label}.json'}}} {{{clock_list}}}")
    env = dict(os.environ)
    env.update({f"FURROW_{corner.upper()}_LIB": str(pdk_root / LIBERTY.format(name))
                for corner, name in CORNER_LIBERTY.items()})
    env.update({"FURROW_RESULTS": str(results), "FURROW_SDC": str(ROOT / "flow/furrow_logic.sdc"),
                "FURROW_RECORDS": " ".join(records_tcl), "FURROW_VCD_SCOPE": VCD_SCOPE})
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(ROOT / "flow/report.tcl")]
    if bench.run(command, "report.log", env=env) != 0:
        bench.tail("report.log")
        raise BenchError("flow/report.tcl stopped (report.log)")
    text = (bench.folder / "report.log").read_text(errors="replace")
    warnings = constraint_warnings(text)
    if warnings:
        raise BenchError("check_setup: " + "; ".join(warnings))
    figures = parse_report(text)
    mismatched = period_warnings(text)
    if mismatched:
        raise BenchError(f"a record's clock period differs from its constraint: {mismatched[0]}")
    sections = record_sections(text, [label for label, _, _ in records])
    power = {}
    for label, _, _ in records:
        # An antenna diode's pin only loads its net, so it needs no activity of its own
        unannotated = [pin for pin in activity_unannotated(sections[label]) if not pin.endswith("/DIODE")]
        if unannotated:
            raise BenchError(f"record {label}: no activity from the VCD on {len(unannotated)} pins, "
                             f"first {unannotated[0]}")
        power_json = bench.folder / f"power_{label}.json"
        if not power_json.is_file():
            raise BenchError(f"no power report for record {label}")
        power[label] = parse_power(power_json.read_text())
    return figures, power


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    try:
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")
        work = folder / "orfs"
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        run_flow(bench, flow_home, work)
        drc = count_drc((reports / "5_route_drc.rpt").read_text())
        if drc != last_drt_count((logs / "5_2_route.log").read_text(errors="replace")):
            raise BenchError("the DRC report and the routing log disagree on the violations")
        flow_cpu = children_cpu()

        netlist_figures, records = simulate_netlist(bench, pdk_root, results / "6_final.v")
        simulation_cpu = children_cpu() - flow_cpu
        figures, power = report(bench, pdk_root, results, records)
    except (BenchError, OSError) as error:
        bench.say(f"error: {error}")
        return 1

    slack = {kind: min(figures[f"{kind}_slack_slow_ns"], figures[f"{kind}_slack_fast_ns"]) for kind in ("setup", "hold")}
    antenna = int(figures["antenna_nets"])
    bench.say("timing: committed SDC with its 5% derate, parasitics that the flow extracted from the routed layout, "
              f"{CORNER_LIBERTY['slow']} and {CORNER_LIBERTY['fast']}")
    bench.say("power: tt library, switching of the routed netlist over 10 us in lock (Icarus, zero-delay cells) "
              "at N.frac 16.0 with spread and at 7.96 without, each clock at its period in the record")
    lines = [
        ("setup_slack_ns", f"{slack['setup']:.3f}"),
        ("hold_slack_ns", f"{slack['hold']:.3f}"),
        ("setup_slack_slow_ns", f"{figures['setup_slack_slow_ns']:.3f}"),
        ("setup_slack_fast_ns", f"{figures['setup_slack_fast_ns']:.3f}"),
        ("hold_slack_slow_ns", f"{figures['hold_slack_slow_ns']:.3f}"),
        ("hold_slack_fast_ns", f"{figures['hold_slack_fast_ns']:.3f}"),
        ("drc_violations", f"{drc}"),
        ("antenna_violations", f"{antenna}"),
        ("violations", f"{drc + antenna}"),
        ("cells", f"{int(figures['cells'])}"),
        ("area_um2", f"{figures['cell_area_um2']:.0f}"),
        ("core_area_um2", f"{figures['core_area_um2']:.0f}"),
        ("die_area_um2", f"{figures['die_area_um2']:.0f}"),
        ("power_mw", f"{power['16p0']['total'] / 1000:.3f}"),
        ("power_uw", f"{power['16p0']['total']:.0f}"),
        ("power_sequential_uw", f"{power['16p0']['sequential']:.0f}"),
        ("power_clock_uw", f"{power['16p0']['clock']:.0f}"),
        ("power_combinational_uw", f"{power['16p0']['combinational']:.0f}"),
        ("power_7p96_uw", f"{power['7p96']['total']:.0f}"),
        ("power_7p96_sequential_uw", f"{power['7p96']['sequential']:.0f}"),
        ("power_7p96_clock_uw", f"{power['7p96']['clock']:.0f}"),
        ("power_7p96_combinational_uw", f"{power['7p96']['combinational']:.0f}"),
        ("netlist_cases", f"{netlist_figures['cases']}"),
        ("netlist_failures", f"{netlist_figures['failures']}"),
        ("netlist_reset_unknowns", f"{netlist_figures['reset_unknowns']}"),
    ]
    for name, value in lines:
        bench.say(f"{name} = {value}")
    bench.say(f"CPU: flow {flow_cpu:.1f} s, netlist simulations {simulation_cpu:.1f} s, report "
              f"{children_cpu() - flow_cpu - simulation_cpu:.1f} s")
    bench.say(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
