"""Reductions from raw simulator vectors to the figures that the rows judge."""

import math

import numpy as np

from . import BOLTZMANN, T_REF_KELVIN


class MeasureError(ValueError):
    """A figure cannot be formed from the data given."""


def _finite(name, values, complex_ok=False, min_length=1):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric")
    array = np.atleast_1d(array)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a vector, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name}: {array.size} points, need at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains nan or inf")
    return array


def _same_length(**vectors):
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vectors differ in length: {lengths}")


def _rising(name, scale):
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")


# Noise figure

def noise_factor(inoise, source_ohms=50.0):
    """Noise factor against a 290 K source from ngspice's input-referred density.

    `inoise` is V/sqrt(Hz) referred to the source EMF with the source and load
    resistors noiseless, so the source's own 290 K noise is added here and the
    circuit's temperature does not enter.
    """
    density = _finite("inoise", inoise)
    if np.any(density < 0):
        raise MeasureError("inoise: negative density")
    if not source_ohms > 0:
        raise MeasureError(f"source resistance {source_ohms} is not positive")
    return 1.0 + density ** 2 / (4.0 * BOLTZMANN * T_REF_KELVIN * source_ohms)


def noise_figure_db(inoise, source_ohms=50.0):
    return 10.0 * np.log10(noise_factor(inoise, source_ohms))


# Stability

def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky mu (input side); above 1 means unconditionally stable."""
    s11 = _finite("S11", s11, complex_ok=True)
    s21 = _finite("S21", s21, complex_ok=True)
    s12 = _finite("S12", s12, complex_ok=True)
    s22 = _finite("S22", s22, complex_ok=True)
    _same_length(S11=s11, S21=s21, S12=s12, S22=s22)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu undefined: zero denominator")
    return (1.0 - np.abs(s11) ** 2) / denominator


def mu_min(sets):
    """Lowest mu over a mapping key -> (freq, s11, s21, s12, s22).

    Returns (mu, key, frequency). An empty mapping is an error.
    """
    best = None
    for key, (freq, s11, s21, s12, s22) in sets.items():
        freq = _finite(f"{key} frequency", freq)
        mu = mu_factor(s11, s21, s12, s22)
        _same_length(frequency=freq, mu=mu)
        index = int(np.argmin(mu))
        if best is None or mu[index] < best[0]:
            best = (float(mu[index]), key, float(freq[index]))
    if best is None:
        raise MeasureError("no S-parameter sets")
    return best


# Loop gain

def tian_loop_gain(a, b, c, d):
    """Loop gain T from the two runs of Tian's method, bench convention.

    Probes at the break between node drive and node feed:
    `vtian feed drive dc 0 ac {tv}` and `itian 0 feed dc 0 ac {ti}`.
    Run 1 (tv=1, ti=0) gives a = v(feed), b = i(vtian); run 2 (tv=0, ti=1)
    gives c = v(feed), d = i(vtian). T is the return ratio, positive at low
    frequency for negative feedback, so the phase margin is angle(T) + 180.

    Written with the admittances of the opened loop (y11 at drive, y22 at
    feed, y12 forward, y21 reverse), a = (y11 + y21) / Y, c = 1 / Y,
    d = (y11 + y12) / Y and ad - bc = y11 / Y, where Y is their sum. Hence
    T = (y12 + y21) / (y11 + y22), and 1 + T is zero at the closed-loop poles.
    """
    a = _finite("A", a, complex_ok=True)
    b = _finite("B", b, complex_ok=True)
    c = _finite("C", c, complex_ok=True)
    d = _finite("D", d, complex_ok=True)
    _same_length(A=a, B=b, C=c, D=d)
    cross = a * d - b * c
    denominator = 1.0 - a - d + 2.0 * cross
    if np.any(denominator == 0):
        raise MeasureError("loop gain undefined: zero denominator")
    return (a + d - 2.0 * cross) / denominator


def phase_margin(freq, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz).

    The crossing is the first frequency where |T| falls through 1, found by
    interpolation in log |T| against log f. |T| must start above 1 and
    cross inside the data.

    T is normally positive at the lowest frequency. It may instead start on
    the negative real axis when the opened loop has one unstable pole, as
    when a device held at a fixed base voltage runs away thermally. The
    closed loop is then stable only if the Nyquist plot of T circles -1
    once counter-clockwise, which is checked from the winding of 1 + T over
    the record and its mirror at negative frequencies; a regenerative loop
    circles it clockwise and is refused. Three or more unstable poles in the
    opened loop would also give one turn and cannot be told apart here.
    """
    freq = _finite("frequency", freq, min_length=2)
    gain = _finite("T", loop_gain, complex_ok=True, min_length=2)
    _same_length(frequency=freq, T=gain)
    _rising("frequency", freq)
    if np.any(freq <= 0):
        raise MeasureError("frequency: not positive")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("T: zero magnitude")
    if magnitude[0] <= 1.0:
        raise MeasureError(f"|T| starts at {magnitude[0]:.4g}, not above 1")
    start = 0.0
    if gain[0].real <= 0:
        _one_unstable_pole(gain)
        start = -np.pi
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1 in the data")
    k = int(below[0])

    # Interpolate between points k-1 and k
    log_f = np.log(freq[k - 1: k + 1])
    log_m = np.log(magnitude[k - 1: k + 1])
    fraction = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase = np.unwrap(np.angle(gain[: k + 1]))
    phase -= 2 * np.pi * np.round((phase[0] - start) / (2 * np.pi))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(np.degrees(phase_at) + 180.0), ugf


def _one_unstable_pole(gain):
    """Refuse a T that starts negative unless 1 + T winds once counter-clockwise."""
    if abs(np.angle(-gain[0])) > np.radians(10.0):
        raise MeasureError("T is neither positive nor negative real at the lowest frequency")
    if abs(gain[-1]) > 0.1:
        raise MeasureError("|T| must fall below 0.1 in the record to count the turns of T around -1")
    # With the negative frequencies mirrored, 1 + T turns twice as far over the whole
    # contour as over the record, so the full turns are its change of angle over pi.
    turns = (np.unwrap(np.angle(1.0 + gain))[-1] - np.angle(1.0 + gain[0])) / np.pi
    if round(turns) != 1 or abs(turns - round(turns)) > 0.1:
        raise MeasureError(
            f"T is negative at the lowest frequency and circles -1 {turns:+.2f} times "
            "(a regenerative loop, or positive feedback or a swapped sign)")


# Settling after power-down release

def crossing_time(time, signal, threshold, rising, start=None):
    """Interpolated time of the first crossing of a threshold (after `start`), or None."""
    above = signal >= threshold
    edges = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    if start is not None:
        edges &= time[1:] > start
    found = np.nonzero(edges)[0]
    if found.size == 0:
        return None
    i = int(found[0])
    return float(time[i] + (threshold - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i]))


def settling_ns(time, supply_current, v_pd, vcc, band=0.05, tail=0.05, tolerance=None, name="supply current"):
    """Time from PD release to a signal staying within `band` of its final value.

    Release is the first fall of v(pd) through vcc/2. The final value is the
    time-weighted mean over the last `tail` of the record. With `tolerance`
    the band is that absolute distance instead, for a signal that may settle
    near zero (a gain-control voltage).
    """
    time = _finite("time", time, min_length=3)
    current = _finite(name, supply_current, min_length=3)
    pd = _finite("v(pd)", v_pd, min_length=3)
    _same_length(time=time, current=current, pd=pd)
    _rising("time", time)
    if not vcc > 0:
        raise MeasureError(f"vcc {vcc} is not positive")

    t_release = crossing_time(time, pd, 0.5 * vcc, rising=False)
    if t_release is None:
        raise MeasureError("v(pd) never falls through vcc/2")

    span = tail * (time[-1] - time[0])
    t_tail = time[-1] - span
    if t_tail - span <= t_release:
        raise MeasureError("record too short: PD is released inside the last two averaging windows")
    final = window_mean(time, current, t_tail, time[-1])
    if tolerance is None:
        if final == 0:
            raise MeasureError(f"final {name} is zero")
        limit = band * abs(final)
    else:
        if not tolerance > 0:
            raise MeasureError(f"tolerance {tolerance} is not positive")
        limit = tolerance

    # A record that ends while the signal still drifts would pass against
    # its own last value, so the window before it must agree within a quarter band.
    before = window_mean(time, current, t_tail - span, t_tail)
    if abs(before - final) > 0.25 * limit:
        raise MeasureError(f"{name} still drifts at the end of the record")

    after = time >= t_release
    outside = np.nonzero(after & (np.abs(current - final) > limit))[0]
    if outside.size == 0:
        raise MeasureError(f"{name} already at its final value at PD release")
    j = int(outside[-1])
    if j == len(time) - 1 or time[j + 1] >= t_tail:
        raise MeasureError(f"{name} does not settle before the end of the record")

    # Interpolate the entry into the band
    error_j = abs(current[j] - final) - limit
    error_next = abs(current[j + 1] - final) - limit
    t_enter = time[j] + error_j / (error_j - error_next) * (time[j + 1] - time[j])
    return float((t_enter - t_release) * 1e9)


def window_mean(time, values, start, end):
    """Time-weighted mean of a sampled vector from start to end."""
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {end:.4g} lies outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(v, t) / (end - start))


# Trim DAC

def trim_dac_figures(currents):
    """Step and span of the stage current over codes 0 to 15, in % of mid-scale.

    Mid-scale is the mean of codes 7 and 8, since no code sits at the centre.
    """
    values = _finite("stage current", currents)
    if values.size != 16:
        raise MeasureError(f"stage current: {values.size} codes, need 16")
    mid = 0.5 * (values[7] + values[8])
    if not mid > 0:
        raise MeasureError("mid-scale current is not positive")
    if not values[15] > values[0]:
        raise MeasureError("stage current does not rise from code 0 to code 15")
    return {
        "step_max_pct": float(np.max(np.abs(np.diff(values))) / mid * 100.0),
        "span_down_pct": float((mid - values[0]) / mid * 100.0),
        "span_up_pct": float((values[15] - mid) / mid * 100.0),
    }


# Tone amplitude and gain

def tone_amplitude(time, signal, freq, periods):
    """Amplitude of the tone at `freq` over the last whole `periods` of a record.

    The record may be sampled unevenly. The window start is interpolated and
    the signal is projected onto sin and cos by the trapezoid rule, so an
    offset and harmonics drop out over whole periods.
    """
    time = _finite("time", time, min_length=3)
    value = _finite("signal", signal, min_length=3)
    _same_length(time=time, signal=value)
    _rising("time", time)
    if not freq > 0:
        raise MeasureError(f"frequency {freq} is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods {periods} is not a whole number of at least 1")

    span = periods / freq
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError("record shorter than the requested periods")
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    x = np.concatenate(([np.interp(start, time, value)], value[inside]))
    if t.size < 8 * periods:
        raise MeasureError("too few samples per period for the tone")
    phase = 2.0 * np.pi * freq * t
    in_phase = np.trapezoid(x * np.cos(phase), t) * 2.0 / span
    quadrature = np.trapezoid(x * np.sin(phase), t) * 2.0 / span
    return float(math.hypot(in_phase, quadrature))


def gain_db(output_amplitude, source_emf_amplitude):
    """Transducer gain into a matched load from the source EMF (50 ohm both sides)."""
    if not (output_amplitude > 0 and source_emf_amplitude > 0):
        raise MeasureError("amplitudes must be positive")
    return 20.0 * math.log10(2.0 * output_amplitude / source_emf_amplitude)
