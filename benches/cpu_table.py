"""CPU of every bench run that signoff left under build/signoff, by configuration, bench and fault."""

import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)


class CpuError(Exception):
    pass


def run_cpu(text):
    """The last cpu_s a run printed; a run that printed none has no figure."""
    found = CPU_LINE.findall(text)
    if not found:
        return None
    return float(found[-1])


def place(parts):
    """(configuration, fault or '', bench, run) from a run folder's path below build/signoff."""
    if "spec" not in parts:
        raise CpuError(f"no spec folder in {'/'.join(parts)}")
    spec = len(parts) - 1 - parts[::-1].index("spec")
    if spec + 1 >= len(parts):
        raise CpuError(f"no bench below spec in {'/'.join(parts)}")
    fault = ""
    if "faults" in parts[:spec]:
        at = parts.index("faults")
        fault = parts[at + 1] if at + 1 < spec else ""
    return parts[0], fault, parts[spec + 1], "/".join(parts[spec + 2:]) or "-"


def collect(top):
    runs = []
    for log in sorted(p for name in LOGS for p in Path(top).rglob(name)):
        parts = list(log.relative_to(top).parent.parts)
        # drc, lvs and extraction logs are signoff's own, not bench runs
        if "spec" not in parts:
            continue
        config, fault, bench, run = place(parts)
        runs.append((config, fault, bench, run, run_cpu(log.read_text(errors="replace"))))
    return runs


def summary(runs):
    groups = defaultdict(list)
    for config, fault, bench, run, cpu in runs:
        groups[(config, fault, bench)].append((run, cpu))
    lines = [f"{'configuration':<10} {'fault':<24} {'bench':<12} {'runs':>4} {'cpu_s':>8} {'largest':>8}  missing"]
    total, missing = 0.0, 0
    for (config, fault, bench), items in sorted(groups.items()):
        known = [cpu for _, cpu in items if cpu is not None]
        lost = [run for run, cpu in items if cpu is None]
        total += sum(known)
        missing += len(lost)
        largest = f"{max(known):.0f}" if known else "-"
        lines.append(f"{config:<10} {fault or '-':<24} {bench:<12} {len(items):>4} {sum(known):>8.0f} {largest:>8}  "
                     f"{' '.join(lost) if lost else ''}")
    lines.append(f"bench CPU in all: {total:.0f} s over {len(runs)} runs, {missing} without a cpu_s line")
    return "\n".join(lines), total, missing


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not top.is_dir():
        sys.exit(f"cpu_table: {top} is missing")
    try:
        runs = collect(top)
    except CpuError as problem:
        sys.exit(f"cpu_table: {problem}")
    if not runs:
        sys.exit(f"cpu_table: no bench run under {top}")
    text, _, _ = summary(runs)
    print(text)


if __name__ == "__main__":
    main()
