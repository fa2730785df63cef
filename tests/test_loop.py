import math

import pytest

from model import loop


def test_pump_constant_sets_the_crossover():
    # 800 MHz at N = 16 with a gain of 1.5 f per volt across 0.16 of 1.8 V:
    # icp = wc N / (R Kvco) = 2 pi 0.8 MHz 16 / (6 kOhm 1.2 GHz/V) = 11.2 uA, code 22
    span = 1.5 * 800e6 * 0.16 * 1.8
    code = loop.pump_code(800e6 - span / 2, 800e6 + span / 2, 16.0)
    assert code == pytest.approx(22, abs=1)


def test_pump_code_scales_with_n_and_inversely_with_gain():
    low = loop.pump_code(600e6, 900e6, 8.0)
    high = loop.pump_code(600e6, 900e6, 16.0)
    assert high == pytest.approx(2 * low, abs=1)
    assert loop.pump_code(600e6, 1200e6, 16.0) == pytest.approx(high / 2, abs=1)


def test_pump_code_refuses_a_band_that_does_not_tune():
    with pytest.raises(loop.RunError):
        loop.pump_code(800e6, 790e6, 16.0)


def test_choose_band_picks_the_nearest_in_either_order():
    mids = [1100e6, 950e6, 820e6, 700e6]
    assert loop.choose_band(mids, 790e6) == 2
    assert loop.choose_band(mids[::-1], 790e6) == 1


def test_vctrl_for_inverts_the_tuning_curve():
    volts = [0.936, 1.08, 1.224]
    frequency = [700e6, 790e6 - 5e6, 900e6]
    v = loop.vctrl_for(volts, frequency, 790e6)
    assert 1.08 < v < 1.224
    with pytest.raises(loop.RunError):
        loop.vctrl_for(volts, frequency, 2e9)


def test_reference_steps_later_by_two_nanoseconds():
    text = loop.reference_pwl(1.8, 100e-9, step_at=50e-9, step=2e-9)
    pairs = text.split()
    times = [float(t[:-1]) for t in pairs[0::2]]
    volts = [float(v) for v in pairs[1::2]]
    rises = [times[i] for i in range(1, len(times)) if volts[i] == 1.8 and volts[i - 1] == 0.0]
    assert rises[:2] == pytest.approx([10.5, 30.5])
    assert rises[2] == pytest.approx(52.5)
    assert rises[3] - rises[2] == pytest.approx(20.0)


def test_ratio_of_decodes_both_ranges():
    assert loop.ratio_of([0, 0, 0, 0, 1, 1]) == 7
    assert loop.ratio_of([0, 1, 0, 1, 1, 1]) == 15
    assert loop.ratio_of([1, 0, 0, 0, 0, 1]) == 17


def test_count_errors_uses_the_pipeline_lag():
    commanded = [16, 15, 17, 15, 15, 17, 15, 16, 14, 15]
    measured = [16, 16] + commanded[:-2]
    assert loop.count_errors(commanded, measured, 2) == (0, 8)
    assert loop.count_errors(commanded, measured, 1)[0] > 0
    broken = list(measured)
    broken[5] += 1
    assert loop.count_errors(commanded, broken, 2) == (1, 8)
    with pytest.raises(loop.RunError):
        loop.count_errors(commanded[:5], measured[:5], 2)


def test_correction_errors_catch_a_swapped_sign_and_skip_small_errors():
    errors = [1e-9, -0.8e-9, 0.5e-9, -1.2e-9, 0.05e-9]
    right = [3e-15, -2e-15, 1e-15, -4e-15, -1e-15]
    assert loop.correction_errors(errors, right, 0.2e-9) == (0, 4)
    wrong = [-q for q in right]
    assert loop.correction_errors(errors, wrong, 0.2e-9) == (4, 4)
    with pytest.raises(loop.RunError):
        loop.correction_errors(errors[:2], right[:2], 0.2e-9)


def test_start_in_lock_moves_the_preset_toward_the_target():
    preset, first = loop.start_in_lock(780e6, 3e-9, 790e6, 1.05, 2e9)
    assert preset == pytest.approx(1.055)
    assert first == pytest.approx(3e-9 + 20e-9 - 0.25e-9)
    assert loop.start_in_lock(800e6, 3e-9, 790e6, 1.05, 2e9)[0] < 1.05
