import subprocess

import pytest

from benches import logic_bench


def test_figures_read():
    text = "case a: PASS\ncases = 28\nfailures = 3\n"
    assert logic_bench.parse_figures(text, ["failures", "cases"]) == {"failures": 3, "cases": 28}


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="missing cases"):
        logic_bench.parse_figures("failures = 0\n", ["failures", "cases"])


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_figures("failures = x\ncases = 4\n", ["failures", "cases"])
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_figures("failures = -1\ncases = 4\n", ["failures", "cases"])


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_figures("failures = 0\nfailures = 1\ncases = 4\n", ["failures", "cases"])


def test_failed_checks_are_a_result():
    logic_bench.judge_exit(0, {"failures": 0, "cases": 28})
    logic_bench.judge_exit(1, {"failures": 2, "cases": 28})
    logic_bench.judge_exit(1, {"reset_unknowns": 1})


def test_crash_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_exit(1, {"failures": 0, "cases": 28})
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_exit(2, {"failures": 3, "cases": 28})
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_exit(0, {"failures": 3, "cases": 28})


# Band curves the bench must refuse before it starts

BENCH = logic_bench.ROOT / "build" / "rtl" / "tb_furrow_logic.vvp"
CURVES = logic_bench.ROOT / logic_bench.CURVES


def run_bench(curves_path):
    if not BENCH.exists():
        pytest.fail(f"{BENCH} is missing; run make rtl first")
    return subprocess.run(["vvp", "-n", str(BENCH), f"+curves={curves_path}"],
                          capture_output=True, text=True)


def curve_lines():
    return CURVES.read_text().splitlines(keepends=True)


def refused(tmp_path, lines, message):
    path = tmp_path / "curves.csv"
    path.write_text("".join(lines))
    result = run_bench(path)
    assert result.returncode == 2, result.stdout
    assert message in result.stdout
    assert "cases = " not in result.stdout


def test_missing_curves_refused(tmp_path):
    result = run_bench(tmp_path / "none.csv")
    assert result.returncode == 2
    assert "cannot open" in result.stdout


def test_garbled_line_refused(tmp_path):
    lines = curve_lines()
    lines[10] = "3,2,1.08,fast\n"
    refused(tmp_path, lines, "unreadable line")


def test_five_point_curves_refused(tmp_path):
    lines = curve_lines()
    lines.insert(3, "0,1,1.008,900000000.0\n")
    refused(tmp_path, lines, "unreadable line")


def test_missing_point_refused(tmp_path):
    lines = curve_lines()
    del lines[20]
    refused(tmp_path, lines, "holds 47 points, not 48")


def test_repeated_point_refused(tmp_path):
    lines = curve_lines()
    lines[3] = lines[2]
    refused(tmp_path, lines, "twice")


def test_shifted_voltage_refused(tmp_path):
    lines = curve_lines()
    band, point, volts, hertz = lines[30].strip().split(",")
    lines[30] = f"{band},{point},{float(volts) + 0.01},{hertz}\n"
    refused(tmp_path, lines, "not at the voltages of band 0")
