import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


# helpers

def square(frequency, duration, step, phase=0.0, low=0.0, high=1.8):
    t = np.arange(0.0, duration, step)
    v = np.where(np.sin(2 * math.pi * frequency * t + phase) >= 0, high, low)
    return t, v


def mash11(fraction, cycles, bits=16):
    full = 1 << bits
    word = int(round(fraction * full))
    first = second = 0
    previous = 0
    out = []
    for _ in range(cycles):
        first += word
        carry1, first = divmod(first, full)
        second += first
        carry2, second = divmod(second, full)
        out.append(carry1 + carry2 - previous)
        previous = carry2
    return np.array(out)


def loop_edges(nfrac, f_ref=50e6, cycles=200, offset=0.0, vco_error=0.0, delay=0.3e-9):
    period_ref = 1 / f_ref
    period_vco = period_ref / nfrac * (1 + vco_error)
    ratios = int(nfrac) + mash11(nfrac - int(nfrac), cycles)
    counts = np.concatenate(([0], np.cumsum(ratios)))
    vco = np.arange(counts[-1] + 20) * period_vco + offset
    div = vco[counts] + delay
    ref = np.arange(cycles + 4) * period_ref + delay
    return ref, div, vco, cycles * period_ref


# reading

def test_load_rejects_missing_garbled_and_short(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_real(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(MeasureError):
        measure.load_real(bad)
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        measure.load_real(wrong)
    nan = tmp_path / "nan.dat"
    nan.write_text("1 2\n3 nan\n")
    with pytest.raises(MeasureError):
        measure.load_real(nan)
    good = tmp_path / "good.dat"
    good.write_text(" 1 2 3\n 4 5 6\n")
    f, h = measure.load_complex(good)
    assert f.tolist() == [1, 4] and h[1] == 5 + 6j


# edges and frequency

def test_frequency_of_a_known_square_wave():
    t, v = square(613e6, 60e-9, 2e-12)
    assert measure.frequency(t, v) == pytest.approx(613e6, rel=2e-4)


def test_frequency_uses_the_waveform_mid_level():
    t, v = square(400e6, 80e-9, 5e-12, low=0.0, high=1.0)
    assert measure.frequency(t, v) == pytest.approx(400e6, rel=2e-4)


def test_rising_and_falling_edges_differ():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5).tolist() == [0.5]
    assert measure.crossings(t, v, 0.5, rising=False).tolist() == [2.5]


def test_frequency_fails_on_a_flat_or_short_record():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.full_like(t, 0.9))
    t, v = square(100e6, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.frequency(t, v)


# bands

def test_band_cover_and_least_overlap_in_both_orders():
    bands = [(700, 900), (600, 750), (520, 610), (390, 540)]
    low, high, overlap = measure.band_cover(bands, 599)
    assert (low, high) == (390, 900)
    # pairs: 50/150, 10/90, 20/90
    assert overlap == pytest.approx(100 * 10 / 90)
    assert measure.band_cover(bands[::-1], 599)[2] == pytest.approx(100 * 10 / 90)


def test_band_cover_reports_a_gap():
    bands = [(700, 900), (620, 690), (390, 630)]
    low, high, overlap = measure.band_cover(bands, 599)
    assert (low, high) == (390, 690)
    assert overlap < 0


# regulator

def two_pole(f, gain, pole1, pole2):
    s = 1j * f
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(3, 10, 1400)
    gain, pole1, pole2 = 1000.0, 1e4, 3e7
    loop = two_pole(f, gain, pole1, pole2)
    crossing = f[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    margin, unity = measure.phase_margin(f, loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(crossing, rel=0.01)
    # a second pole at a third of the frequency must cost margin
    assert measure.phase_margin(f, two_pole(f, gain, pole1, pole2 / 3))[0] < margin - 15


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 300)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -two_pole(f, 1000.0, 1e4, 3e7))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, two_pole(f, 1000.0, 1e4, 3e7) * 1e-4)


def test_rejection_at_one_megahertz():
    f = np.logspace(3, 9, 61)
    transfer = 0.1 * (f / 1e6)
    assert measure.rejection_db(f, transfer, 1e6) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.rejection_db(f, transfer, 1e10)


def test_follower_window():
    vctrl = np.linspace(0.6, 1.45, 86)
    error = np.where(vctrl < 0.75, -0.05, 0.0) + np.where(vctrl > 1.32, 0.2 * (vctrl - 1.32) / 0.1, 0.0)
    low, high = measure.follower_window(vctrl, error, 0.01, 1.05)
    assert low == pytest.approx(0.75, abs=0.011)
    assert high == pytest.approx(1.32 + 0.005, abs=0.011)
    with pytest.raises(MeasureError):
        measure.follower_window(vctrl, error + 0.05, 0.01, 1.05)


# closed loop

def test_moduli_follow_the_modulator():
    ref, div, vco, end = loop_edges(15.8)
    ratios = measure.moduli(div, vco)
    assert ratios.min() >= 14 and ratios.max() <= 17
    assert ratios.mean() == pytest.approx(15.8, abs=0.02)


def test_a_locked_loop_is_locked_and_its_offset_has_the_right_sign():
    ref, div, vco, end = loop_edges(15.8, cycles=160, offset=60e-12)
    figures = measure.lock_figures(ref, div, measure.moduli(div, vco), 15.8, end)
    assert figures["frequency_error_pct"] < 1e-3
    assert figures["phase_moved_ps"] < 1.0
    ref, div, vco, _ = loop_edges(15.8, cycles=160, offset=260e-12)
    lagging = measure.lock_figures(ref, div, measure.moduli(div, vco), 15.8, end)
    assert lagging["phase_error_ps"] - figures["phase_error_ps"] == pytest.approx(200, abs=2)
    assert measure.locked(figures) == (1 if abs(figures["phase_error_ps"]) <= 150 else 0)


def test_a_frequency_error_or_a_drift_is_not_lock():
    ref, div, vco, end = loop_edges(15.8, cycles=160, vco_error=2e-4)
    figures = measure.lock_figures(ref, div, measure.moduli(div, vco), 15.8, end)
    assert figures["frequency_error_pct"] == pytest.approx(0.02, rel=0.05)
    assert measure.locked(figures) == 0
    ref, div, vco, _ = loop_edges(15.8, cycles=160, vco_error=3e-5)
    slow = measure.lock_figures(ref, div, measure.moduli(div, vco), 15.8, end)
    assert slow["phase_moved_ps"] > 20


def test_lock_figures_fail_on_a_short_record():
    ref, div, vco, end = loop_edges(15.8, cycles=30)
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, div, measure.moduli(div, vco), 15.8, end)


def test_lock_figures_refuse_counts_that_do_not_match_the_edges():
    ref, div, vco, end = loop_edges(15.8, cycles=160)
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, div, measure.moduli(div, vco)[:-1], 15.8, end)
