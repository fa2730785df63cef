import shutil
import subprocess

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


def test_schedule_lists_each_write_in_order():
    first, second = behavioural.plans()
    assert first.schedule().startswith("1800,0,521667:3600,0,1035469:")
    assert second.schedule().startswith("10,0,524288:")
    for plan in (first, second):
        cycles = [cycle for cycle, _, _ in plan.writes]
        assert cycles == sorted(cycles) and len(set(cycles)) == len(cycles)


def test_pump_line_fits_each_side_and_refuses_a_falling_one():
    currents = {10: (5.1e-6, 4.9e-6), 20: (10.1e-6, 9.9e-6), 40: (20.1e-6, 19.9e-6)}
    up_zero, up_step, down_zero, down_step = behavioural.pump_line(currents)
    assert up_step == pytest.approx(0.5e-6) and up_zero == pytest.approx(0.1e-6, abs=1e-12)
    assert down_step == pytest.approx(0.5e-6) and down_zero == pytest.approx(-0.1e-6, abs=1e-12)
    with pytest.raises(behavioural.ModelError):
        behavioural.pump_line({10: (5e-6, 5e-6), 20: (4e-6, 10e-6)})
    with pytest.raises(behavioural.ModelError):
        behavioural.pump_line({10: (5e-6, 5e-6)})


def test_regulator_model_has_unit_dc_gain_and_refuses_no_pole():
    line = behavioural.regulator_model({"dc_gain": 0.98, "poles_hz": [30e6], "zeros_hz": []})
    assert "num_coeff=[1]" in line and "den_coeff=[1 1]" in line
    with pytest.raises(behavioural.ModelError):
        behavioural.regulator_model({"dc_gain": 1.0, "poles_hz": [], "zeros_hz": []})
