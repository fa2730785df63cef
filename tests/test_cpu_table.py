import pytest

from benches import cpu_table
from benches.cpu_table import CpuError


def write(top, path, text):
    log = top / path
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_last_cpu_line_is_taken():
    assert cpu_table.run_cpu("bands: 12 s of CPU\ncpu_s = 10.5\nmore\ncpu_s = 31.0\n") == 31.0


def test_run_without_cpu_has_no_figure():
    assert cpu_table.run_cpu("cpu = 12\ncpu_s =\n") is None


def test_place_of_rows_and_faults():
    assert cpu_table.place(["furrow", "spec", "vco", "tt_sample_3"]) == ("furrow", "", "vco", "tt_sample_3")
    assert cpu_table.place(["vco", "faults", "rz_shorted", "spec", "reg", "ss_hot"]) == \
        ("vco", "rz_shorted", "reg", "ss_hot")


def test_place_without_bench_fails():
    with pytest.raises(CpuError):
        cpu_table.place(["furrow", "spec"])
    with pytest.raises(CpuError):
        cpu_table.place(["furrow", "drc"])


def test_summary_adds_runs_and_names_missing(tmp_path):
    write(tmp_path, "furrow/spec/vco/tt/run.log", "cpu_s = 100\n")
    write(tmp_path, "furrow/spec/vco/ss_hot/run.log", "cpu_s = 40\n")
    write(tmp_path, "furrow/spec/loop/tt/command.log", "loop bench failed\n")
    write(tmp_path, "vco/lvs/run.log", "cpu_s = 1000\n")
    text, total, missing = cpu_table.summary(cpu_table.collect(tmp_path))
    assert total == 140
    assert missing == 1
    assert "furrow     -                        vco             2      140      100" in text
    assert "tt" in text.splitlines()[1]
