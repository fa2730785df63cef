"""Logic bench: the closed-loop Icarus testbench and the reset test, with their figures."""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CURVES = "tests/cases/band_curves_tt.csv"

# Each run, the figures it must print once each, and the exit codes that mean it
# ran to its end (1 is a run whose own checks failed).
RUNS = [
    (["vvp", "-n", "build/rtl/tb_furrow_logic.vvp", f"+curves={CURVES}"], ["failures", "cases"]),
    (["vvp", "-n", "build/rtl/tb_furrow_reset.vvp"], ["reset_unknowns"]),
]
FIGURE = re.compile(r"^([a-z_]+) = (.*)$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """The integer figures that a run printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return found


def judge_exit(code, figures):
    """A run that stopped with an error, or that failed without saying so, is a crash."""
    failed = any(figures.get(name, 0) for name in ("failures", "reset_unknowns"))
    if code == 0 and not failed:
        return
    if code == 1 and failed:
        return
    raise BenchError(f"exit code {code} with figures {figures}")


def main():
    figures = {}
    for command, names in RUNS:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        try:
            found = parse_figures(result.stdout, names)
            judge_exit(result.returncode, found)
        except BenchError as error:
            print(f"error: {' '.join(command)}: {error}")
            return 2
        figures.update(found)

    # The runs' lines above already hold the figures; cpu_s is added here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
