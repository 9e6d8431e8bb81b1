import math

import numpy as np
import pytest

from fielna import BOLTZMANN
from fielna.measure import (MeasureError, gain_db, window_mean, mu_factor, mu_min, noise_factor, noise_figure_db,
                            phase_margin, settling_ns, tian_loop_gain, tone_amplitude, trim_dac_figures)


# Noise figure

def test_noise_figure_pure_number():
    # 3 dB: the circuit adds exactly the source's own 290 K noise
    density = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_figure_db([density])[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    # F = 4 needs three times the source noise power
    assert noise_factor([math.sqrt(3) * density])[0] == pytest.approx(4.0, rel=1e-12)
    # a 25 ohm source halves the reference noise
    assert noise_factor([density], source_ohms=25)[0] == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("bad", [[], [float("nan")], [-1e-9], ["x"], [float("inf")]])
def test_noise_figure_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        noise_figure_db(bad)


# mu

def test_mu_matched_attenuator():
    zero, half = np.zeros(3), np.full(3, 0.5)
    assert mu_factor(zero, half, half, zero) == pytest.approx(4.0)


def test_mu_known_device_and_port_swap():
    s11, s21, s12, s22 = 0.6, 3.0, 0.05, 0.2
    # delta = -0.03: mu = 0.64 / (0.218 + 0.15), port-swapped 0.96 / (0.606 + 0.15)
    assert mu_factor([s11], [s21], [s12], [s22])[0] == pytest.approx(0.64 / 0.368, rel=1e-12)
    assert mu_factor([s22], [s12], [s21], [s11])[0] == pytest.approx(0.96 / 0.756, rel=1e-12)


def test_mu_complex_known_value():
    # delta = -0.35j, S22 - delta conj(S11) = -0.125
    s11, s21, s12, s22 = 0.5j, 2.0, 0.1j, -0.3
    assert mu_factor([s11], [s21], [s12], [s22])[0] == pytest.approx(0.75 / 0.325, rel=1e-12)


def test_mu_min_picks_lowest_in_both_orders():
    freq = np.array([1e9, 2e9])
    good = (freq, np.array([0.0, 0.0]), np.array([0.5, 0.5]), np.array([0.5, 0.5]), np.array([0.0, 0.0]))
    poor = (freq, np.array([0.0, 0.6]), np.array([0.5, 3.0]), np.array([0.5, 0.05]), np.array([0.0, 0.2]))
    # poor falls to 0.64 / (0.218 + 0.15) at 2 GHz, good stays at 4
    for sets in ({(1, 0): good, (2, 5): poor}, {(2, 5): poor, (1, 0): good}):
        value, key, at = mu_min(sets)
        assert key == (2, 5)
        assert at == 2e9
        assert value == pytest.approx(0.64 / 0.368, rel=1e-12)


def test_mu_rejects_bad_input():
    with pytest.raises(MeasureError):
        mu_factor([0.1], [float("nan")], [0.1], [0.1])
    with pytest.raises(MeasureError):
        mu_factor([0.1, 0.2], [1.0], [0.1], [0.1])
    with pytest.raises(MeasureError):
        mu_min({})


# Loop gain

def _probe_runs(y11, y12, y21, y22):
    """A, B, C, D of the bench's probes for a network of port admittances (drive, feed)."""
    total = y11 + y12 + y21 + y22
    a = (y11 + y21) / total
    b = (y11 + y12) * a - y11
    c = 1 / total
    d = (y11 + y12) / total
    return a, b, c, d


def test_tian_unilateral_pure_number():
    # ideal inverting gain 50 behind 1 kohm, 4 kohm load on the feed side
    go, gl, gain = 1e-3, 0.25e-3, 50.0
    a, b, c, d = _probe_runs(go, gain * go, 0.0, gl)
    assert tian_loop_gain([a], [b], [c], [d])[0] == pytest.approx(gain * 4 / 5, rel=1e-12)


def test_tian_bilateral_keeps_closed_loop_poles():
    rng = np.random.default_rng(2)
    for _ in range(5):
        y11, y12, y21, y22 = rng.normal(size=4) + 1j * rng.normal(size=4)
        t = tian_loop_gain(*[[value] for value in _probe_runs(y11, y12, y21, y22)])[0]
        assert t == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)
        assert (1 + t) * (y11 + y22) == pytest.approx(y11 + y12 + y21 + y22, rel=1e-9)


def _one_pole_two_pole(freq, t0=1000.0, p1=1e3, p2=1e6):
    s = 1j * freq
    return t0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_two_pole_known_answer():
    freq = np.logspace(0, 9, 901)
    t = _one_pole_two_pole(freq)
    margin, ugf = phase_margin(freq, t)
    # |T| = 1 where w^2 (1 + w^2/p2^2) = (t0 p1)^2
    w = math.sqrt((-1 + math.sqrt(1 + 4 * (1e6 / 1e6) ** 2 * 1)) / 2) * 1e6
    expected = 180 - math.degrees(math.atan(w / 1e3) + math.atan(w / 1e6))
    assert ugf == pytest.approx(w, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 50 < margin < 55


def test_phase_margin_errors():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never"):
        phase_margin(freq, 100.0 / (1 + 1j * freq / 1e6))
    with pytest.raises(MeasureError, match="starts"):
        phase_margin(freq, 0.5 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(freq, -100.0 / (1 + 1j * freq))
    with pytest.raises(MeasureError):
        phase_margin(freq[::-1], 100.0 / (1 + 1j * freq))
    with pytest.raises(MeasureError):
        phase_margin(freq, np.full(31, np.nan))


def _one_unstable_pole(freq, gain=1e4, pole=1.0, second=2e4):
    return gain / ((1j * freq / pole - 1) * (1 + 1j * freq / second))


def test_phase_margin_one_unstable_pole_known_answer():
    # T = K / ((s/p - 1)(1 + s/p2)): its closed loop is stable for K > 1 and p < p2,
    # and the margin is atan(wc/p) - atan(wc/p2) at |T(wc)| = 1.
    gain, pole, second = 1e4, 1.0, 2e4
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = (low * high) ** 0.5
        if abs(_one_unstable_pole(middle, gain, pole, second)) > 1:
            low = middle
        else:
            high = middle
    expected = np.degrees(np.arctan(low / pole) - np.arctan(low / second))
    freq = np.logspace(-3, 8, 2201)
    margin, ugf = phase_margin(freq, _one_unstable_pole(freq, gain, pole, second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70
    assert ugf == pytest.approx(low, rel=0.01)


def test_phase_margin_refuses_a_regenerative_loop():
    # same magnitude, but the loop gain itself is negative with stable poles: clockwise
    freq = np.logspace(-3, 8, 2201)
    regenerative = -1e4 / ((1 + 1j * freq) * (1 + 1j * freq / 2e4))
    with pytest.raises(MeasureError, match="circles -1 -1"):
        phase_margin(freq, regenerative)


def test_phase_margin_negative_start_needs_the_whole_turn():
    freq = np.logspace(-3, 3, 601)
    with pytest.raises(MeasureError, match="below 0.1"):
        phase_margin(freq, _one_unstable_pole(freq))
    with pytest.raises(MeasureError, match="neither positive nor negative"):
        phase_margin(np.logspace(0, 8, 801), _one_unstable_pole(np.logspace(0, 8, 801)))


# Settling

def _wake(tau=20e-9, final=22e-3, t_release=100e-9, end=1e-6, vcc=2.0, n=4001):
    time = np.linspace(0, end, n)
    pd = np.where(time < t_release, vcc, 0.0)
    current = np.where(time < t_release, 1e-7, final * (1 - np.exp(-(time - t_release) / tau)))
    return time, current, pd


def test_settling_first_order():
    time, current, pd = _wake(tau=20e-9)
    # 5 % band of a first-order rise: 3 tau
    assert settling_ns(time, current, pd, 2.0) == pytest.approx(3 * 20, rel=0.01)


def test_settling_overshoot_and_later_release():
    time = np.linspace(0, 2e-6, 20001)
    release = 300e-9
    t = np.clip(time - release, 0, None)
    current = 0.02 * (1 + 0.5 * np.exp(-t / 40e-9) * np.cos(2 * np.pi * t / 100e-9) - np.exp(-t / 5e-9))
    current[time < release] = 0.0
    pd = np.where(time < release, 1.9, 0.0)
    got = settling_ns(time, current, pd, 1.9)
    # envelope 0.5 exp(-t/40n) reaches 0.05 at 92 ns; the last excursion ends before that
    assert 60 < got < 92.2


def test_settling_absolute_band():
    time = np.linspace(0, 1e-6, 4001)
    pd = np.where(time < 100e-9, 2.0, 0.0)
    # settles to zero, where a relative band has no meaning
    offset = np.where(time < 100e-9, 0.1, 0.1 * np.exp(-(time - 100e-9) / 20e-9))
    assert settling_ns(time, offset, pd, 2.0, tolerance=1e-3) == pytest.approx(20 * np.log(100), rel=0.01)
    assert settling_ns(time, -offset, pd, 2.0, tolerance=1e-3) == pytest.approx(20 * np.log(100), rel=0.01)
    # the relative band of a value that ends near zero is refused
    with pytest.raises(MeasureError, match="zero|drifts"):
        settling_ns(time, offset, pd, 2.0)
    with pytest.raises(MeasureError, match="tolerance"):
        settling_ns(time, offset, pd, 2.0, tolerance=0.0)


def test_settling_errors():
    time, current, pd = _wake()
    with pytest.raises(MeasureError, match="never falls"):
        settling_ns(time, current, np.zeros_like(pd), 2.0)
    with pytest.raises(MeasureError, match="drifts"):
        settling_ns(*_wake(tau=400e-9), 2.0)
    ringing = current * (1 + 0.2 * np.sin(2 * np.pi * time / 7e-9))
    with pytest.raises(MeasureError, match="settle"):
        settling_ns(time, ringing, pd, 2.0)
    with pytest.raises(MeasureError, match="short"):
        settling_ns(*_wake(t_release=930e-9), 2.0)
    with pytest.raises(MeasureError):
        settling_ns(time, current[:-1], pd, 2.0)
    bad = current.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        settling_ns(time, bad, pd, 2.0)
    with pytest.raises(MeasureError, match="already"):
        settling_ns(time, np.full_like(time, 0.02), pd, 2.0)


# Trim DAC

def test_trim_dac_known_answer():
    units = np.arange(29, 45, dtype=float)
    figures = trim_dac_figures(units * 1e-4)
    assert figures["span_down_pct"] == pytest.approx(7.5 / 36.5 * 100, rel=1e-12)
    assert figures["span_up_pct"] == pytest.approx(7.5 / 36.5 * 100, rel=1e-12)
    assert figures["step_max_pct"] == pytest.approx(1 / 36.5 * 100, rel=1e-12)
    assert round(figures["span_down_pct"], 2) == 20.55
    assert round(figures["step_max_pct"], 2) == 2.74


def test_trim_dac_codes_7_and_8_swapped():
    units = np.arange(29, 45, dtype=float)
    units[7], units[8] = units[8], units[7]
    figures = trim_dac_figures(units)
    assert figures["span_down_pct"] == pytest.approx(7.5 / 36.5 * 100)
    assert figures["span_up_pct"] == pytest.approx(7.5 / 36.5 * 100)
    assert figures["step_max_pct"] == pytest.approx(2 / 36.5 * 100)


def test_trim_dac_unequal_spans():
    units = np.arange(29, 45, dtype=float)
    units[0] = 27.0
    units[15] = 45.0
    figures = trim_dac_figures(units)
    assert figures["span_down_pct"] == pytest.approx(9.5 / 36.5 * 100)
    assert figures["span_up_pct"] == pytest.approx(8.5 / 36.5 * 100)
    assert figures["step_max_pct"] == pytest.approx(3 / 36.5 * 100)


@pytest.mark.parametrize("bad", [
    np.arange(15.0), np.arange(17.0), np.full(16, 3.0), np.arange(16.0)[::-1],
    np.concatenate(([np.nan], np.arange(1.0, 16.0))), np.zeros(16)])
def test_trim_dac_errors(bad):
    with pytest.raises(MeasureError):
        trim_dac_figures(bad)


# Tone

def test_tone_amplitude_uneven_samples():
    f = 145e9
    rng = np.random.default_rng(4)
    steps = rng.uniform(0.2, 1.8, 4000) * (1 / f / 60)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    w = 2 * np.pi * f
    signal = 0.3 + 0.01 * np.sin(w * time + 0.7) + 0.004 * np.sin(2 * w * time) + 0.002 * np.cos(3 * w * time + 1)
    amplitude = tone_amplitude(time, signal, f, periods=20)
    assert amplitude == pytest.approx(0.01, rel=3e-3)


def test_gain_db_known_answer():
    # 10 mV EMF into a matched load gives 5 mV at unity gain
    assert gain_db(5e-3, 10e-3) == pytest.approx(0.0, abs=1e-12)
    assert gain_db(50e-3, 10e-3) == pytest.approx(20.0)
    assert gain_db(0.5e-3, 10e-3) == pytest.approx(-20.0)


def test_tone_errors():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(2 * np.pi * 145e9 * time), 145e9, periods=200)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(2 * np.pi * 145e9 * time), 145e9, periods=2.5)
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], time, 145e9, periods=2)
    with pytest.raises(MeasureError):
        gain_db(0.0, 1.0)


def test_window_mean_uneven_samples():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * time + 1.0
    assert window_mean(time, values, 0.5, 3.5) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        window_mean(time, values, 5.0, 11.0)
    with pytest.raises(MeasureError):
        window_mean(time, values, 3.0, 3.0)
