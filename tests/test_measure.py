# ---------------------------------------------------------------------------
# test_measure.py     centre frequency, Q, trim, spread, decay, THD
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pisplit.measure import DEAD_DECAY, code_spread, fit_trim, peak_and_q, step_decay, thd


def bandpass(freq, f0, q):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    return np.abs(s * w0 / q / (s * s + s * w0 / q + w0 * w0))


# 200 points a decade, placed so that no point falls on 100 kHz
SWEEP = 10.3e3 * 10 ** (np.arange(401) / 200)


# ---------------------------------------------------------------------------
# peak_and_q
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("q", [2, 4, 8])
def test_peak_and_q(q):
    resonance = peak_and_q(SWEEP, bandpass(SWEEP, 100e3, q))
    assert resonance.f0 == pytest.approx(100e3, rel=5e-3)
    assert resonance.q == pytest.approx(q, rel=5e-3)
    assert resonance.peak == pytest.approx(1, rel=5e-3)


def test_peak_and_q_gain():
    resonance = peak_and_q(SWEEP, 3.5 * bandpass(SWEEP, 100e3, 4))
    assert resonance.peak == pytest.approx(3.5, rel=5e-3)


@pytest.mark.parametrize("other_f0", [10e3, 1e6])
def test_peak_and_q_larger_peak(other_f0):
    freq = np.logspace(3, 7, 801)
    mag = np.maximum(bandpass(freq, 100e3, 4), 0.6 * bandpass(freq, other_f0, 4))
    resonance = peak_and_q(freq, mag)
    assert resonance.f0 == pytest.approx(100e3, rel=5e-3)
    assert resonance.q == pytest.approx(4, rel=5e-3)


def broken(freq_at=None, mag_at=None):
    freq = SWEEP.copy()
    mag = bandpass(freq, 100e3, 4)
    if freq_at:
        freq[freq_at[0]] = freq_at[1]
    if mag_at:
        mag[mag_at[0]] = mag_at[1]
    return freq, mag


@pytest.mark.parametrize("freq, mag, message", [
    (*broken(freq_at=(11, SWEEP[9])), "increasing"),
    (*broken(freq_at=(11, SWEEP[10])), "increasing"),
    (*broken(freq_at=(0, 0.0)), "positive"),
    (*broken(freq_at=(0, -1.0)), "positive"),
    (*broken(freq_at=(50, np.nan)), "NaN"),
    (*broken(mag_at=(50, np.nan)), "NaN"),
    (*broken(mag_at=(50, 0.0)), "positive"),
    (SWEEP[195:199], bandpass(SWEEP[195:199], 100e3, 4), "too few"),
    (SWEEP[:150], bandpass(SWEEP[:150], 100e3, 4), "end"),
    (SWEEP[250:], bandpass(SWEEP[250:], 100e3, 4), "end"),
    (SWEEP[190:300], bandpass(SWEEP[190:300], 100e3, 4), "below"),
    (SWEEP[100:205], bandpass(SWEEP[100:205], 100e3, 4), "above"),
    (SWEEP, bandpass(SWEEP[:-1], 100e3, 4), "length"),
])
def test_peak_and_q_rejects(freq, mag, message):
    with pytest.raises(ValueError, match=message):
        peak_and_q(freq, mag)


# ---------------------------------------------------------------------------
# fit_trim
# ---------------------------------------------------------------------------

# C = C0 + code*dC with f0 = K/C, so code 12 gives exactly 100 kHz
C0 = 3.6e-12
DC = 0.2e-12
K = 100e3 * 6e-12


def f0_at(code):
    return K / (C0 + code * DC)


def trim_both_ways(target):
    forward = fit_trim(3, f0_at(3), 25, f0_at(25), target_hz=target)
    backward = fit_trim(25, f0_at(25), 3, f0_at(3), target_hz=target)
    assert forward.code == backward.code and forward.clamped == backward.clamped
    assert forward.a == pytest.approx(backward.a, rel=1e-9)
    assert forward.b == pytest.approx(backward.b, rel=1e-9)
    return forward


def test_trim_exact():
    trim = trim_both_ways(100e3)
    assert trim.code == 12 and not trim.clamped
    assert trim.a == pytest.approx(C0 / K, rel=1e-9)
    assert trim.b == pytest.approx(DC / K, rel=1e-9)
    assert trim.f0 == pytest.approx(100e3, rel=1e-9)


@pytest.mark.parametrize("ideal, code", [(12.3, 12), (12.7, 13), (11.7, 12), (11.3, 11)])
def test_trim_nearest(ideal, code):
    trim = trim_both_ways(f0_at(ideal))
    assert trim.code == code and not trim.clamped
    assert trim.f0 == pytest.approx(f0_at(code), rel=1e-9)


@pytest.mark.parametrize("ideal, code", [(12.5, 13), (11.5, 12), (0.5, 1)])
def test_trim_tie_goes_up(ideal, code):
    assert trim_both_ways(f0_at(ideal)).code == code


@pytest.mark.parametrize("target, code, clamped", [
    (300e3, 0, True),
    (f0_at(-0.4), 0, False),
    (50e3, 31, True),
    (f0_at(31.4), 31, False),
])
def test_trim_clamp(target, code, clamped):
    trim = trim_both_ways(target)
    assert (trim.code, trim.clamped) == (code, clamped)
    assert trim.f0 == pytest.approx(f0_at(code), rel=1e-9)


def test_trim_code_count():
    trim = fit_trim(3, f0_at(3), 25, f0_at(25), target_hz=f0_at(20), codes=16)
    assert (trim.code, trim.clamped) == (15, True)


@pytest.mark.parametrize("arguments, message", [
    ((5, 100e3, 5, 90e3), "one code"),
    ((3, 0.0, 25, 90e3), "f0_a"),
    ((3, 110e3, 25, -90e3), "f0_b"),
    ((3, math.nan, 25, 90e3), "f0_a"),
    ((3, 110e3, 25, math.inf), "f0_b"),
    ((3, 100e3, 25, 100e3), "does not move"),
])
def test_trim_rejects(arguments, message):
    with pytest.raises(ValueError, match=message):
        fit_trim(*arguments)


# ---------------------------------------------------------------------------
# code_spread
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, spread", [
    ({0: 3.8, 12: 4.0, 31: 4.1}, 5.0),
    ({0: 4.1, 12: 4.0, 31: 3.8}, 5.0),
    ({0: 4.2, 12: 4.0, 31: 3.9}, 5.0),
    ({0: 3.9, 12: 4.0, 31: 4.2}, 5.0),
    ({0: 4.0, 12: 4.0}, 0.0),
])
def test_code_spread(values, spread):
    assert code_spread(values, 12) == pytest.approx(spread, abs=1e-9)


def test_code_spread_reference():
    assert code_spread({0: 2.0, 12: 4.0}, 0) == pytest.approx(100.0)


@pytest.mark.parametrize("values, message", [
    ({0: 4.0, 31: 4.1}, "reference"),
    ({12: 4.0}, "two codes"),
    ({0: math.nan, 12: 4.0}, "code 0"),
    ({0: 4.0, 12: 4.0, 31: -1.0}, "code 31"),
    ({0: 4.0, 12: 0.0}, "code 12"),
])
def test_code_spread_rejects(values, message):
    with pytest.raises(ValueError, match=message):
        code_spread(values, 12)


# ---------------------------------------------------------------------------
# step_decay
# ---------------------------------------------------------------------------

STEP_AT = 20e-6
RATE = 2 * math.pi * 100e3 / 8          # Q of 4 at 100 kHz
TIME = np.arange(0, 120e-6 + 1e-12, 50e-9)


def ringing(rate=RATE, size=80e-9, final=1.5e-6, start=STEP_AT):
    """Step response whose peaks fall on every 10 us after the step."""
    after = np.clip(TIME - start, 0, None)
    swing = size * np.exp(-rate * after) * np.cos(2 * math.pi * 100e3 * after)
    return np.where(TIME >= start, final + swing, final - size)


def test_decay_known():
    result = step_decay(TIME, ringing(), STEP_AT, 80e-9)
    assert not result.dead
    assert result.decay == pytest.approx(math.exp(-RATE * 60e-6), rel=0.02)
    assert result.early == pytest.approx(80e-9 * math.exp(-RATE * 10e-6), rel=0.01)
    assert result.final == pytest.approx(1.5e-6, abs=1e-10)


def test_decay_sign_and_offset():
    flipped = step_decay(TIME, 3e-6 - ringing(), STEP_AT, 80e-9)
    assert flipped.decay == pytest.approx(math.exp(-RATE * 60e-6), rel=0.02)
    assert flipped.final == pytest.approx(1.5e-6, abs=1e-10)


def test_decay_growing():
    result = step_decay(TIME, ringing(rate=-RATE / 4, size=20e-9), STEP_AT, 80e-9)
    assert result.decay == pytest.approx(math.exp(RATE / 4 * 60e-6), rel=0.05)
    assert result.decay > 1


def test_decay_windows_follow_the_step():
    y = ringing()
    spike = (TIME > 24e-6) & (TIME < 26e-6)
    y[spike] += 1e-6
    assert step_decay(TIME, y, STEP_AT, 80e-9).decay == pytest.approx(
        math.exp(-RATE * 60e-6), rel=0.02)
    assert step_decay(TIME, y, 10e-6, 80e-9).early > 0.9e-6


def test_decay_swapped_windows():
    result = step_decay(TIME, ringing(), STEP_AT, 1e-10,
                        early=(70e-6, 100e-6), late=(10e-6, 40e-6))
    assert result.decay == pytest.approx(math.exp(RATE * 60e-6), rel=0.02)


def test_decay_dead_path():
    flat = np.full_like(TIME, 1.5e-6) + 1e-15 * np.sin(TIME * 1e7)
    result = step_decay(TIME, flat, STEP_AT, 80e-9)
    assert result.dead
    assert result.decay == DEAD_DECAY
    assert result.decay > 0.9


def test_decay_weak_path():
    result = step_decay(TIME, ringing(size=5e-9), STEP_AT, 80e-9)
    assert result.dead and result.decay == DEAD_DECAY
    result = step_decay(TIME, ringing(size=20e-9), STEP_AT, 80e-9)
    assert not result.dead


def test_decay_rejects():
    y = ringing()
    with pytest.raises(ValueError, match="window"):
        step_decay(TIME[TIME < 100e-6], y[TIME < 100e-6], STEP_AT, 80e-9)
    with pytest.raises(ValueError, match="NaN"):
        step_decay(TIME, np.where(TIME > 50e-6, np.nan, y), STEP_AT, 80e-9)
    with pytest.raises(ValueError, match="increasing"):
        step_decay(TIME[::-1], y, STEP_AT, 80e-9)
    with pytest.raises(ValueError, match="length"):
        step_decay(TIME, y[:-1], STEP_AT, 80e-9)
    with pytest.raises(ValueError, match="expected"):
        step_decay(TIME, y, STEP_AT, 0.0)


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------

F0 = 100e3


def waveform(periods=10.3, third=0.01, fifth=0.005, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, 5000) / (200 * F0)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < periods / F0]
    phase = 2 * math.pi * F0 * t
    y = (0.3 + np.sin(phase + 0.4) + third * np.sin(3 * phase - 1.0)
         + fifth * np.sin(5 * phase + 2.0))
    return t, y


def test_thd_known():
    t, y = waveform()
    assert np.ptp(np.diff(t)) > 0.5 / (200 * F0)
    assert thd(t, y, F0) == pytest.approx(math.sqrt(1.25), abs=0.01)
    assert thd(t, y, F0, periods=3) == pytest.approx(math.sqrt(1.25), abs=0.01)


def test_thd_last_periods():
    t, y = waveform()
    start = t < 2 / F0
    y[start] += 0.2 * np.sin(2 * math.pi * 2 * F0 * t[start])
    assert thd(t, y, F0, periods=8) == pytest.approx(math.sqrt(1.25), abs=0.01)
    assert thd(t, y, F0) > 2


def test_thd_harmonic_count():
    t, y = waveform()
    assert thd(t, y, F0, harmonics=4) == pytest.approx(1.0, abs=0.01)


def test_thd_pure_sine():
    t, y = waveform(third=0, fifth=0)
    assert thd(t, y, F0) < 0.01


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_thd_wrong_f0(scale):
    t, y = waveform()
    assert abs(thd(t, y, scale * F0) - math.sqrt(1.25)) > 1


def test_thd_rejects():
    t, y = waveform()
    with pytest.raises(ValueError, match="two periods"):
        thd(*waveform(periods=1.9), F0)
    with pytest.raises(ValueError, match="periods must"):
        thd(t, y, F0, periods=11)
    with pytest.raises(ValueError, match="NaN"):
        thd(t, np.where(np.arange(t.size) == 300, np.nan, y), F0)
    with pytest.raises(ValueError, match="increasing"):
        thd(t[::-1], y, F0)
    with pytest.raises(ValueError, match="increasing"):
        thd(np.concatenate([t[:100], t[99:]]), np.concatenate([y[:100], y[99:]]), F0)
    with pytest.raises(ValueError, match="no fundamental"):
        thd(t, np.full_like(t, 0.3), F0)
    with pytest.raises(ValueError, match="no fundamental"):
        thd(t, np.zeros_like(t), F0)
