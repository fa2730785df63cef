import numpy as np
import pytest

from benches import measure, reg_post, vco_post


def write_square(path, frequency, duration=60e-9, step=10e-12):
    t = np.arange(0.0, duration, step)
    v = np.where(np.sin(2 * np.pi * frequency * t) >= 0, 1.8, 0.0)
    np.savetxt(path, np.column_stack([t, v]))


def band_frequency(band, point):
    top = 1000e6 / (1 + 0.1 * band)
    return top * (0.7 + 0.075 * point)


@pytest.fixture
def vco_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for band in range(16):
        for point in vco_post.POINTS:
            write_square(tmp_path / f"tune_b{band}_k{point}.dat", band_frequency(band, point))
    (tmp_path / "mode.txt").write_text("mismatch 0\n")
    (tmp_path / "sample_bands.txt").write_text("bands " + " ".join(str(band) for band in range(16)) + "\n")
    return tmp_path


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_vco_post_reports_cover_and_overlap(vco_run, capsys):
    vco_post.main()
    found = figures(capsys.readouterr().out)
    assert found["cover_high_mhz"] == close(1000.0)
    assert found["cover_low_mhz"] == close(band_frequency(15, 0) / 1e6)
    # adjacent bands b and b+1: the overlap shrinks toward band 0
    lows = [band_frequency(b, 0) for b in range(16)]
    highs = [band_frequency(b, 4) for b in range(16)]
    expected = min(
        100 * (min(highs[b], highs[b + 1]) - max(lows[b], lows[b + 1])) / min(highs[b] - lows[b], highs[b + 1] - lows[b + 1])
        for b in range(15)
    )
    assert found["overlap_min_pct"] == pytest.approx(expected, abs=0.2)


def close(value):
    return pytest.approx(value, rel=5e-4)


def test_vco_post_fails_on_a_missing_point(vco_run):
    (vco_run / "tune_b7_k4.dat").unlink()
    with pytest.raises(measure.MeasureError):
        vco_post.main()


def test_vco_post_lists_the_deciding_pairs(vco_run, capsys):
    vco_post.main()
    out = capsys.readouterr().out
    # the least overlap is at 14-15 in this set, and the rule's line names it
    assert "pairs within a quarter of the least margin over 10%:" in out
    line = next(line for line in out.splitlines() if line.startswith("pairs within"))
    assert "14-15" in line.split(":")[1].split()


def test_vco_post_fails_when_the_sample_leaves_out_a_deciding_pair(vco_run):
    (vco_run / "sample_bands.txt").write_text("bands 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14\n")
    with pytest.raises(measure.MeasureError, match="14-15"):
        vco_post.main()


def test_vco_post_checks_the_sample_list_at_tt_only(vco_run, monkeypatch, capsys):
    (vco_run / "sample_bands.txt").write_text("bands 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    vco_post.main()
    assert "overlap_min_pct" in figures(capsys.readouterr().out)


def test_vco_post_sample_reads_only_its_bands(vco_run, capsys):
    (vco_run / "mode.txt").write_text("mismatch 1\n")
    (vco_run / "sample_bands.txt").write_text("bands 0 1 2\n")
    for band in range(3, 16):
        for point in vco_post.POINTS:
            (vco_run / f"tune_b{band}_k{point}.dat").unlink()
    vco_post.main()
    found = figures(capsys.readouterr().out)
    assert set(found) == {"overlap_min_pct"}
    lows = [band_frequency(b, 0) for b in range(3)]
    highs = [band_frequency(b, 4) for b in range(3)]
    expected = min(
        100 * (min(highs[b], highs[b + 1]) - max(lows[b], lows[b + 1])) / min(highs[b] - lows[b], highs[b + 1] - lows[b + 1])
        for b in range(2)
    )
    assert found["overlap_min_pct"] == pytest.approx(expected, abs=0.2)


def test_vco_post_sample_fails_on_a_missing_end(vco_run):
    (vco_run / "mode.txt").write_text("mismatch 1\n")
    (vco_run / "tune_b3_k4.dat").unlink()
    with pytest.raises(measure.MeasureError):
        vco_post.main()


@pytest.mark.parametrize("text", ["mismatch\n", "mismatch 2\n", "sample 1\n", ""])
def test_vco_post_fails_on_a_garbled_mode(vco_run, text):
    (vco_run / "mode.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        vco_post.main()


@pytest.mark.parametrize("text", ["bands\n", "bands 0 1 x\n", "bands 1 0\n", "bands 0 16\n", "pairs 0 1\n"])
def test_read_sample_bands_fails_on_a_garbled_list(tmp_path, text):
    path = tmp_path / "sample_bands.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        vco_post.read_sample_bands(path)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_vco_deciding_takes_pairs_within_a_quarter_of_the_least(order):
    # margins over 10%: 40, 49 and 51; a quarter of 40 is 10
    values = {0: 50.0, 1: 59.0, 2: 61.0}
    overlaps = {pair: values[pair] for pair in order}
    assert sorted(measure.deciding(overlaps, 10.0)) == [0, 1]


def loop_gain(f, gain, pole1, pole2):
    s = 1j * f
    return gain / ((1 + s / pole1) * (1 + s / pole2))


LOAD_TEXT = """current_a 0.00152
stopped_a 0.000905
conductance_s 0.0041
switched_f 1.37e-12
vreg_v 0.889
frequency_hz 536e6
"""


@pytest.fixture
def reg_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    f = np.logspace(3, 10, 141)

    def write_complex(name, values):
        np.savetxt(tmp_path / name, np.column_stack([f, values.real, values.imag]))

    for band in range(16):
        for end in ("lo", "hi"):
            write_complex(f"lg_b{band}_{end}.dat", loop_gain(f, 1000.0, 1e5, 1e9))
            write_complex(f"lg_b{band}_{end}_run.dat", loop_gain(f, 1000.0, 1e5, 1e9))
            (tmp_path / f"load_b{band}_{end}.txt").write_text(LOAD_TEXT)
        write_complex(f"psr_b{band}.dat", 0.05 * np.ones_like(f) + 0j)
    write_complex("lg_b5_hi.dat", loop_gain(f, 1000.0, 1e5, 1e8))
    write_complex("lg_stop.dat", loop_gain(f, 1000.0, 1e5, 5e8))
    write_complex("psr_b9.dat", 0.2 * np.ones_like(f) + 0j)
    vctrl = np.linspace(0.6, 1.45, 86)
    np.savetxt(tmp_path / "dcw.dat", np.column_stack([vctrl, np.where(vctrl > 1.35, 0.05, 0.0)]))
    (tmp_path / "mode.txt").write_text("mismatch 0\n")
    (tmp_path / "sample_cases.txt").write_text("dc 11\nstop 1\nrunning\n")
    return tmp_path


def test_reg_post_takes_the_worst_case(reg_run, capsys):
    reg_post.main()
    out = capsys.readouterr().out
    found = figures(out)
    f = np.logspace(3, 10, 141)
    expected = measure.phase_margin(f, loop_gain(f, 1000.0, 1e5, 1e8))[0]
    assert found["pm_min_deg"] == pytest.approx(expected, abs=0.01)
    assert "worst case b5_hi\n" in out
    assert found["psr_1mhz_db"] == pytest.approx(20 * np.log10(5), abs=0.01)
    assert found["window_lo_v"] == pytest.approx(0.6)
    assert found["window_hi_v"] == pytest.approx(1.35, abs=0.011)


def test_reg_post_takes_a_running_case_when_it_is_worst(reg_run, capsys):
    f = np.logspace(3, 10, 141)
    values = loop_gain(f, 1000.0, 1e5, 6e7)
    np.savetxt(reg_run / "lg_b3_lo_run.dat", np.column_stack([f, values.real, values.imag]))
    reg_post.main()
    out = capsys.readouterr().out
    expected = measure.phase_margin(f, values)[0]
    assert expected < measure.phase_margin(f, loop_gain(f, 1000.0, 1e5, 1e8))[0] - 5
    assert figures(out)["pm_min_deg"] == pytest.approx(expected, abs=0.01)
    assert "worst case b3_lo_run\n" in out


def test_reg_post_reads_the_lowest_unity_gain(reg_run, capsys):
    # gain 300 over a pole at 100 kHz crosses near 30 MHz, the others near 100 MHz
    f = np.logspace(3, 10, 141)
    values = loop_gain(f, 300.0, 1e5, 1e10)
    np.savetxt(reg_run / "lg_b12_hi_run.dat", np.column_stack([f, values.real, values.imag]))
    reg_post.main()
    out = capsys.readouterr().out
    assert figures(out)["ugf_min_mhz"] == pytest.approx(30.0, rel=0.03)
    assert "lowest unity gain in case b12_hi_run" in out


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_picks_the_least_in_either_order(values):
    assert reg_post.worst(values) == ("a", 1.0)


def test_worst_fails_without_cases():
    with pytest.raises(measure.MeasureError):
        reg_post.worst({})


def test_load_equivalent_reads_every_figure(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text(LOAD_TEXT)
    load = reg_post.load_equivalent(path)
    assert load["current_a"] == pytest.approx(1.52e-3)
    assert load["conductance_s"] == pytest.approx(4.1e-3)
    assert load["switched_f"] == pytest.approx(1.37e-12)
    assert load["frequency_hz"] == pytest.approx(536e6)


@pytest.mark.parametrize(
    "text",
    [
        LOAD_TEXT.replace("switched_f 1.37e-12\n", ""),
        LOAD_TEXT.replace("0.0041", "four"),
        LOAD_TEXT.replace("0.0041", "nan"),
        LOAD_TEXT.replace("conductance_s 0.0041", "conductance_s 0"),
        LOAD_TEXT + "spare 1 2\n",
    ],
)
def test_load_equivalent_fails_on_bad_data(tmp_path, text):
    path = tmp_path / "load.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        reg_post.load_equivalent(path)


def test_reg_post_fails_on_a_garbled_file(reg_run):
    (reg_run / "lg_stop.dat").write_text("1 2 3\n4 five 6\n")
    with pytest.raises(measure.MeasureError):
        reg_post.main()


def test_reg_post_fails_on_a_missing_running_case(reg_run):
    (reg_run / "lg_b15_hi_run.dat").unlink()
    with pytest.raises(measure.MeasureError):
        reg_post.main()


def test_reg_post_fails_on_a_missing_load(reg_run):
    (reg_run / "load_b7_lo.txt").unlink()
    with pytest.raises(measure.MeasureError):
        reg_post.main()


def passing_with_b2_lo_beside_the_worst(folder):
    """b5_hi and b2_lo at 72.4 deg, every other case above 78 deg; the deck's sample holds b5_hi and stop."""
    f = np.logspace(3, 10, 141)
    values = loop_gain(f, 1000.0, 1e5, 3e8)
    for name in ("lg_b5_hi.dat", "lg_b2_lo.dat"):
        np.savetxt(folder / name, np.column_stack([f, values.real, values.imag]))


def test_reg_post_fails_when_the_sample_leaves_out_a_deciding_case(reg_run):
    passing_with_b2_lo_beside_the_worst(reg_run)
    with pytest.raises(measure.MeasureError, match="leaves out b2_lo"):
        reg_post.main()


def test_reg_post_checks_the_sample_list_at_tt_only(reg_run, monkeypatch, capsys):
    passing_with_b2_lo_beside_the_worst(reg_run)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    reg_post.main()
    assert figures(capsys.readouterr().out)["pm_min_deg"] == pytest.approx(72.42, abs=0.01)


def test_reg_post_passes_with_every_deciding_case_in_the_sample(reg_run, capsys):
    passing_with_b2_lo_beside_the_worst(reg_run)
    (reg_run / "sample_cases.txt").write_text("dc 4 11\nstop 0\nrunning\n")
    reg_post.main()
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("cases within"))
    assert sorted(line.split(":")[1].split()) == ["b2_lo", "b5_hi"]


def test_reg_post_sample_judges_its_own_cases(reg_run, capsys):
    (reg_run / "mode.txt").write_text("mismatch 1\n")
    (reg_run / "sample_cases.txt").write_text("dc 0 2\nstop 1\nrunning 7\n")
    for name in ("lg_b5_hi.dat", "psr_b0.dat", "dcw.dat", "load_b0_lo.txt"):
        (reg_run / name).unlink()
    f = np.logspace(3, 10, 141)
    values = loop_gain(f, 1000.0, 1e5, 7e7)
    np.savetxt(reg_run / "lg_b3_hi_run.dat", np.column_stack([f, values.real, values.imag]))
    reg_post.main()
    out = capsys.readouterr().out
    found = figures(out)
    assert set(found) == {"pm_min_deg"}
    assert found["pm_min_deg"] == pytest.approx(measure.phase_margin(f, values)[0], abs=0.01)
    assert "worst case b3_hi_run\n" in out


def test_reg_post_sample_fails_on_a_missing_case(reg_run):
    (reg_run / "mode.txt").write_text("mismatch 1\n")
    (reg_run / "lg_stop.dat").unlink()
    with pytest.raises(measure.MeasureError):
        reg_post.main()


def test_read_sample_cases_names_the_cases(tmp_path):
    path = tmp_path / "sample_cases.txt"
    path.write_text("dc 0 3 30\nstop 1\nrunning 31\n")
    assert reg_post.read_sample_cases(path) == ["b0_lo", "b1_hi", "b15_lo", "stop", "b15_hi_run"]


@pytest.mark.parametrize(
    "text",
    ["dc 0\nstop 1\n", "dc 0\nstop 2\nrunning\n", "dc x\nstop 1\nrunning\n", "dc 32\nstop 1\nrunning\n",
     "dc 0\ndc 1\nstop 1\nrunning\n", "bands 0\nstop 1\nrunning\n"],
)
def test_read_sample_cases_fails_on_a_garbled_list(tmp_path, text):
    path = tmp_path / "sample_cases.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        reg_post.read_sample_cases(path)


@pytest.mark.parametrize("text", ["mismatch\n", "mismatch 0.5\n", "samples 1\n"])
def test_reg_post_fails_on_a_garbled_mode(reg_run, text):
    (reg_run / "mode.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        reg_post.main()


@pytest.mark.parametrize("order", [("stop", "b0_lo", "b0_lo_run"), ("b0_lo_run", "b0_lo", "stop")])
def test_reg_deciding_takes_cases_within_a_quarter_of_the_least(order):
    # margins over 60 deg: 15.4, 17.1 and 24.0; a quarter of 15.4 is 3.85
    values = {"stop": 75.4, "b0_lo": 77.1, "b0_lo_run": 84.0}
    margins = {case: values[case] for case in order}
    assert sorted(measure.deciding(margins, 60.0)) == ["b0_lo", "stop"]


def test_reg_deciding_keeps_the_worst_when_it_fails():
    assert measure.deciding({"stop": 45.0, "b0_lo": 47.0, "b0_hi": 80.0}, 60.0) == ["stop", "b0_lo"]
