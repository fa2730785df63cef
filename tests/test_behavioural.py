import shutil
import subprocess

import numpy as np
import pytest

from model import behavioural

# phase detector and pump

def run_front(folder, i_up, i_down, reset_s, delay_s, coded=None):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (folder / "front.sp").write_text(behavioural.front_deck(i_up, i_down, reset_s, delay_s, coded=coded))
    result = subprocess.run(["ngspice", "-b", "front.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cpu = [line for line in result.stdout.splitlines() if "Total analysis time" in line]
    print(cpu[-1] if cpu else "no CPU time printed")
    return behavioural.front_figures(result.stdout)


@pytest.mark.parametrize("i_up, i_down, reset_s, delay_s", [(8e-6, 6e-6, 0.7e-9, 0.3e-9),
                                                            (5e-6, 11e-6, 1.1e-9, 0.6e-9)])
def test_front_charge_per_cycle(tmp_path, i_up, i_down, reset_s, delay_s):
    figures = run_front(tmp_path, i_up, i_down, reset_s, delay_s)
    print({name: f"{value * 1e15:.3f} fC" for name, value in figures.items() if name.startswith(("ref", "div", "al"))})

    # a 1 ns lead adds 1 ns to its own side; both sides run for the reset pulse
    assert figures["ref_lead"] == pytest.approx(i_up * (1e-9 + reset_s) - i_down * reset_s, abs=0.05e-15)
    assert figures["div_lead"] == pytest.approx(i_up * reset_s - i_down * (1e-9 + reset_s), abs=0.05e-15)
    assert figures["aligned"] == pytest.approx((i_up - i_down) * reset_s, abs=0.05e-15)
    assert figures["disabled"] == pytest.approx(0.0, abs=0.01e-15)
    assert figures["delay_s"] == pytest.approx(delay_s, abs=5e-12)
    assert figures["reset_s"] == pytest.approx(reset_s, abs=5e-12)


def test_coded_front_follows_its_code(tmp_path):
    # code 19: up 0.1 + 19 * 0.5 = 9.6 uA, down -0.2 + 19 * 0.45 = 8.35 uA
    figures = run_front(tmp_path, 0, 0, 0.7e-9, 0.3e-9, coded=(19, 0.1e-6, 0.5e-6, -0.2e-6, 0.45e-6))
    assert figures["ref_lead"] == pytest.approx(9.6e-6 * 1.7e-9 - 8.35e-6 * 0.7e-9, abs=0.05e-15)
    assert figures["div_lead"] == pytest.approx(9.6e-6 * 0.7e-9 - 8.35e-6 * 1.7e-9, abs=0.05e-15)
    assert figures["disabled"] == pytest.approx(0.0, abs=0.01e-15)


def test_front_log_with_a_failed_or_missing_measure_fails():
    good = "\n".join(f"{name} = 1.0e-15" for name in
                     ["q_ref_lead", "q_aligned", "q_div_lead", "q_disabled", "ref_edge", "up_rise", "up_fall", "dn_rise"])
    assert behavioural.front_figures(good)["aligned"] == 1e-15
    with pytest.raises(behavioural.ModelError):
        behavioural.front_figures(good.replace("q_aligned = 1.0e-15", "q_aligned = failed"))
    with pytest.raises(behavioural.ModelError):
        behavioural.front_figures(good.replace("dn_rise = 1.0e-15", ""))
    with pytest.raises(behavioural.ModelError):
        behavioural.front_figures(good + "\nup_fall = 2.0e-15")


# bench plans

def test_monitor_bounds_split_the_gap_between_spread_on_and_off():
    # 8 periods at 15.8: 25280 plain, 25216.8 with spread; the gap is 63.2, a third is 21.1
    assert behavioural.monitor_bounds(15.8, 8, spread=False) == (25259, 25301)
    assert behavioural.monitor_bounds(15.8, 8, spread=True) == (25196, 25237)
    low, high = behavioural.monitor_bounds(8.0, 2, spread=False)
    assert low <= 3200 <= high and not low <= 3192 <= high


def test_writes_take_effect_one_reference_edge_later():
    assert behavioural.write_time(0) == pytest.approx(30.25e-9)
    assert behavioural.edge_time(100) == pytest.approx(10.25e-9 + 2e-6)
    assert behavioural.release_time(5) == pytest.approx(100.25e-9)


def test_schedule_lists_each_write_in_order():
    first, second = behavioural.plans()
    # FREQ 7.96 and 15.8 four cycles after their releases, spread on, then a period
    # and 50 cycles later the bounds and the monitor's start
    assert first.schedule() == "1809_0_521667:3609_0_1035469:5405_1_1:7055_3_25196:7056_4_25237:7057_1_3"
    assert second.schedule().startswith("9_0_524288:1805_3_12758:1806_4_12778:1807_1_2:")
    assert second.schedule().endswith(":16307_1_1:17957_2_2:17958_3_3198:17959_4_3202:17960_1_3")
    for plan in (first, second):
        cycles = [cycle for cycle, _, _ in plan.writes]
        assert cycles == sorted(cycles) and len(set(cycles)) == len(cycles)
    with pytest.raises(behavioural.ModelError):
        first.write(100, "ctrl", 0)


def test_plans_cover_every_target_and_both_mismatches():
    first, second = behavioural.plans()
    assert [start["nfrac"] for start in first.starts] == [16.0, 7.96, 15.8]
    assert [start["nfrac"] for start in second.starts] == [8.0]
    cases = {(w["spread"], w["bounds_for_spread"], w["periods"]) for w in first.windows + second.windows}
    assert (True, True, 8) in cases and (False, True, 8) in cases and (True, False, 2) in cases
    # the window register is written before the first short window only
    assert [value for _, address, value in second.writes if address == 2] == [2]
    # spread is changed on its own, at least a period and a margin before its window starts
    for window in first.windows + second.windows:
        if window["spread"]:
            assert window["start"] - window["changed"] > 1600 + 20
        else:
            assert window["changed"] is None


def test_reset_pulses_before_each_later_release():
    first, _ = behavioural.plans()
    pwl = first.reset_pwl().split()
    times = [float(value.rstrip("n")) for value in pwl[0::2]]
    levels = pwl[1::2]
    assert times == sorted(times)
    assert levels[:4] == ["0", "0", "{vdd}", "{vdd}"]
    # the second release crosses mid-supply half a cycle before edge 1805
    assert (times[5] + times[6]) / 2 == pytest.approx(behavioural.release_time(1805) * 1e9, abs=1e-3)
    assert times[5] - times[4] == pytest.approx(100.0 - 0.5, abs=1e-3)


def test_pump_line_fits_each_side_and_refuses_a_falling_one():
    currents = {10: (5.1e-6, 4.9e-6), 20: (10.1e-6, 9.9e-6), 40: (20.1e-6, 19.9e-6)}
    up_zero, up_step, down_zero, down_step = behavioural.pump_line(currents)
    assert up_step == pytest.approx(0.5e-6) and up_zero == pytest.approx(0.1e-6, abs=1e-12)
    assert down_step == pytest.approx(0.5e-6) and down_zero == pytest.approx(-0.1e-6, abs=1e-12)
    with pytest.raises(behavioural.ModelError):
        behavioural.pump_line({10: (5e-6, 5e-6), 20: (4e-6, 10e-6)})
    with pytest.raises(behavioural.ModelError):
        behavioural.pump_line({10: (5e-6, 5e-6)})


# regulator sections

def test_regulator_sections_follow_a_step_with_the_fitted_pole(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    pole = 20e6
    lines = behavioural.regulator_lines({"dc_gain": 0.97, "poles_hz": [pole], "zeros_hz": []}, "in", "out", 1.0)
    tau = 1 / (2 * np.pi * pole)
    deck = ["* regulator sections", "vin in 0 pwl(0 1.0 10n 1.0 10.001n 1.1)", *lines, ".control",
            "set num_threads=1", "option method=trap", "tran 0.01n 200n 0 0.01n",
            f"meas tran at_tau find v(out) at={10e-9 + tau:.6g}", "meas tran final find v(out) at=199n",
            "meas tran first find v(out) at=5n", ".endc", ".end", ""]
    (tmp_path / "reg.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "reg.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = behavioural.measures(result.stdout, ["at_tau", "final", "first"])
    # unit DC gain, no start-up step, and 63% of the step one time constant after it
    assert found["first"] == pytest.approx(1.0, abs=1e-6)
    assert found["final"] == pytest.approx(1.1, abs=1e-4)
    assert found["at_tau"] == pytest.approx(1.0 + 0.1 * (1 - np.exp(-1)), abs=1e-3)


def test_regulator_sections_refuse_a_missing_or_negative_pole():
    for response in ({"poles_hz": [], "zeros_hz": []}, {"poles_hz": [-5e6], "zeros_hz": []},
                     {"poles_hz": [5e6], "zeros_hz": [1e6, 2e6]}, {"poles_hz": [float("nan")], "zeros_hz": []}):
        with pytest.raises(behavioural.ModelError):
            behavioural.regulator_lines(response, "in", "out", 1.0)


# lock time

def lock_trace(rises, falls, stop=100e-6, step=1e-9):
    t = np.arange(0.0, stop, step)
    level = np.zeros_like(t)
    for when, value in sorted([(rise, 1.8) for rise in rises] + [(fall, 0.0) for fall in falls]):
        level[t >= when] = value
    return t, level


def test_lock_time_from_each_release():
    # releases at 0.1, 36.1 and 72.1 us, lock 25.0, 21.5 and 27.25 us later, dropped at each next reset
    t, lock = lock_trace([25.1e-6, 57.6e-6, 99.35e-6], [36.0e-6, 72.0e-6])
    releases, ends = [0.1e-6, 36.1e-6, 72.1e-6], [35.9e-6, 71.9e-6, 99.9e-6]
    times = behavioural.lock_times(t, lock, releases, ends, 1.8)
    assert times == pytest.approx([25.0e-6, 21.5e-6, 27.25e-6], abs=2e-9)


def test_lock_time_fails_without_a_held_lock():
    releases, ends = [0.1e-6, 36.1e-6], [35.9e-6, 71.9e-6]
    t, lock = lock_trace([25.1e-6], [36.0e-6])
    with pytest.raises(behavioural.ModelError, match="no lock"):
        behavioural.lock_times(t, lock, releases, ends, 1.8)
    t, lock = lock_trace([25.1e-6, 50e-6], [36.0e-6, 60e-6])
    with pytest.raises(behavioural.ModelError, match="low at"):
        behavioural.lock_times(t, lock, releases, ends, 1.8)
    t, lock = lock_trace([25.1e-6, 50e-6], [36.0e-6], stop=70e-6)
    with pytest.raises(behavioural.ModelError, match="stopped"):
        behavioural.lock_times(t, lock, releases, ends, 1.8)
    with pytest.raises(behavioural.ModelError):
        behavioural.lock_times(t, lock[:-5], releases, ends, 1.8)


# spread profile

def profile_phase(edges, top, nfrac, offset=0.0, depth=0.005, sign=1.0):
    """Phase (cycles) of an oscillator that follows the triangle exactly, integrated finely."""
    fine = np.linspace(edges[0], edges[-1], 200001)
    ratio = nfrac * (1 + offset) - sign * (nfrac - behavioural.ideal_ratio(fine, top, nfrac)) * depth / 0.005
    frequency = ratio * behavioural.F_REF
    phase = np.concatenate(([0.0], np.cumsum(np.diff(fine) * (frequency[1:] + frequency[:-1]) / 2)))
    return np.interp(edges, fine, phase)


def test_ideal_triangle_falls_half_a_percent_and_returns():
    top = 1e-6
    period = 1600 * 20e-9
    assert behavioural.ideal_ratio(top, top, 15.8) == pytest.approx(15.8)
    assert behavioural.ideal_ratio(top + period / 2, top, 15.8) == pytest.approx(15.8 * 0.995)
    assert behavioural.ideal_ratio(top + period / 4, top, 15.8) == pytest.approx(15.8 * 0.9975)
    assert behavioural.ideal_ratio(top + period, top, 15.8) == pytest.approx(15.8)


@pytest.mark.parametrize("nfrac", [15.8, 8.0])
def test_profile_error_of_an_exact_and_an_offset_triangle(nfrac):
    top = 2e-6
    edges = behavioural.edge_time(np.arange(100, 100 + 2 * 1600 + 1))
    exact = behavioural.profile_error_pct(edges, profile_phase(edges, top, nfrac), top, nfrac)
    assert exact < 1e-4
    # a constant 0.03% offset reads as 0.03%
    offset = behavioural.profile_error_pct(edges, profile_phase(edges, top, nfrac, offset=3e-4), top, nfrac)
    assert offset == pytest.approx(0.03, abs=1e-4)


def test_profile_error_catches_depth_sign_and_alignment():
    top, nfrac = 2e-6, 15.8
    edges = behavioural.edge_time(np.arange(100, 100 + 1600 + 1))
    twice = behavioural.profile_error_pct(edges, profile_phase(edges, top, nfrac, depth=0.01), top, nfrac)
    assert twice == pytest.approx(0.5, abs=0.02)
    upward = behavioural.profile_error_pct(edges, profile_phase(edges, top, nfrac, sign=-1.0), top, nfrac)
    assert upward == pytest.approx(1.0, abs=0.03)
    half_late = behavioural.profile_error_pct(edges, profile_phase(edges, top + 16e-6, nfrac), top, nfrac)
    assert half_late == pytest.approx(0.5, abs=0.03)


def test_profile_error_takes_the_worst_span_wherever_it_lies():
    top, nfrac = 2e-6, 15.8
    edges = behavioural.edge_time(np.arange(100, 100 + 1600 + 1))
    phase = profile_phase(edges, top, nfrac)
    for where in (10, 1500):
        bumped = phase.copy()
        bumped[where + 1:] += 0.2          # 0.2 cycles over one span of 32 cycles
        error = behavioural.profile_error_pct(edges, bumped, top, nfrac)
        assert error == pytest.approx(100 * 0.2 / (32 * nfrac), rel=0.02)


def test_profile_error_refuses_a_short_or_stalled_record():
    top, nfrac = 2e-6, 15.8
    edges = behavioural.edge_time(np.arange(100, 120))
    with pytest.raises(behavioural.ModelError):
        behavioural.profile_error_pct(edges, profile_phase(edges, top, nfrac), top, nfrac)
    edges = behavioural.edge_time(np.arange(100, 200))
    phase = profile_phase(edges, top, nfrac)
    phase[50:] = phase[50]
    with pytest.raises(behavioural.ModelError):
        behavioural.profile_error_pct(edges, phase, top, nfrac)
    phase[60] = float("nan")
    with pytest.raises(behavioural.ModelError):
        behavioural.profile_error_pct(edges, phase, top, nfrac)


# monitor

def test_monitor_error_against_the_loop_mean():
    # 8 periods at N = 15.8: 25280 counts is exactly 790 MHz
    start, stop = 1e-6, 1e-6 + 12800 * 20e-9
    cycles = 790e6 * (stop - start)
    assert behavioural.monitor_error_pct(25280, 12800, 5.0, 5.0 + cycles, start, stop) == pytest.approx(0, abs=1e-9)
    # two counts low is 0.0079 %, and a factor of 8 in the prescale would read 87.5 %
    assert behavioural.monitor_error_pct(25278, 12800, 5.0, 5.0 + cycles, start, stop) == pytest.approx(
        100 * 2 / 25280, rel=1e-6)
    assert behavioural.monitor_error_pct(25280 / 8, 12800, 5.0, 5.0 + cycles, start, stop) == pytest.approx(87.5)
    with pytest.raises(behavioural.ModelError):
        behavioural.monitor_error_pct(0, 12800, 5.0, 5.0 + cycles, start, stop)
    with pytest.raises(behavioural.ModelError):
        behavioural.monitor_error_pct(25280, 12800, 5.0, 5.0, start, stop)


def window(spread, bounds, passed):
    return {"spread": spread, "bounds_for_spread": bounds, "pass": passed}


def test_monitor_flags_need_both_mismatches_flagged_and_matches_passed():
    good = [window(True, True, 1), window(False, True, 0), window(False, False, 1), window(True, False, 0)]
    assert behavioural.monitor_flags(good) == 1
    assert behavioural.monitor_flags(good[::-1]) == 1
    for index in range(4):
        flipped = [dict(w) for w in good]
        flipped[index]["pass"] = 1 - flipped[index]["pass"]
        assert behavioural.monitor_flags(flipped) == 0
    with pytest.raises(behavioural.ModelError):
        behavioural.monitor_flags([window(True, True, 1), window(False, True, 0)])
