import numpy as np
import pytest

from legook import envelope as env

F0 = 60e9


def carrier(amplitude_of_t, t):
    return amplitude_of_t * np.sin(2 * np.pi * F0 * t + 0.3)


def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0, 1)


def test_envelope_recovers_amplitude():
    t = np.arange(0, 2e-9, 0.3e-12)
    t_env, amp = env.envelope(t, carrier(0.8, t), F0)
    assert np.median(amp) == pytest.approx(0.8, rel=0.01)


def test_power_of_one_volt_peak_in_fifty_ohm_is_ten_dbm():
    assert env.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert env.power_dbm(0.5) == pytest.approx(10.0 - 6.0206, abs=1e-3)


def test_rise_and_fall_are_told_apart():
    t = np.arange(0, 3e-9, 0.25e-12)
    # fall of 100 ps (10 to 90 % = 80 ps) at 1 ns, rise of 50 ps (40 ps) at 2 ns
    amplitude = np.where(t < 1.5e-9, ramp(t, 1e-9, 100e-12, 1.0, 0.1), ramp(t, 2e-9, 50e-12, 0.1, 1.0))
    t_env, amp = env.envelope(t, carrier(amplitude, t), F0)
    fall = env.transition(t_env, amp, 0.1, 1.0, 0.9e-9, 1.5e-9, rising=False)
    rise = env.transition(t_env, amp, 0.1, 1.0, 1.9e-9, 2.5e-9, rising=True)
    assert fall * 1e12 == pytest.approx(80, abs=5)
    assert rise * 1e12 == pytest.approx(40, abs=5)


def test_transition_needs_on_above_off():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(env.MeasureError):
        env.transition(t, np.ones_like(t), 1.0, 0.5, 0, 1e-9, rising=True)


def test_bit_errors_count_wrong_bits_after_latency():
    bits = [1, 0, 0, 1, 0, 1, 1, 0]
    t = np.arange(0, 3.5e-9, 0.25e-12)
    latency = 120e-12
    amplitude = np.full_like(t, 0.05)
    for number, bit in enumerate(bits):
        start = 1e-9 + number * 250e-12 + latency
        amplitude[(t >= start) & (t < start + 250e-12)] = 1.0 if bit else 0.05
    amplitude[t < 1e-9 + latency] = 1.0
    t_env, amp = env.envelope(t, carrier(amplitude, t), F0)
    assert env.bit_errors(t_env, amp, bits, 1e-9, 250e-12, latency, 0.5) == 0
    flipped = list(bits)
    flipped[3] = 0
    flipped[6] = 0
    assert env.bit_errors(t_env, amp, flipped, 1e-9, 250e-12, latency, 0.5) == 2
    # sampled a bit late, every change of level is read one bit behind
    assert env.bit_errors(t_env, amp, bits, 1e-9, 250e-12, latency + 250e-12, 0.5) == 5


def test_garbled_signal_fails():
    t = np.linspace(0, 1e-9, 1000)
    v = np.sin(2 * np.pi * F0 * t)
    v[10] = np.nan
    with pytest.raises(env.MeasureError):
        env.envelope(t, v, F0)
    with pytest.raises(env.MeasureError):
        env.envelope(t[::-1], v, F0)
    with pytest.raises(env.MeasureError):
        env.envelope(t[:5], v[:5], F0)


def test_bit_past_record_end_fails():
    t = np.linspace(0, 1e-9, 400)
    with pytest.raises(env.MeasureError):
        env.bit_errors(t, np.ones_like(t), [1, 1, 1, 1, 1, 1], 0.5e-9, 250e-12, 0.0, 0.5)


def test_time_mean_of_unevenly_sampled_ramp():
    from legook.envelope import time_mean
    # y = t on 0 to 3, sampled densely near 0: over time 1.5, over samples far less
    t = np.array([0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 1.0, 3.0])
    assert time_mean(t, t) == pytest.approx(1.5)
    assert np.mean(t) < 0.6
    assert time_mean(t, -t) == pytest.approx(-1.5)


@pytest.mark.parametrize("t, y", [([0.0], [1.0]), ([1.0, 0.0], [1.0, 1.0]), ([0.0, 1.0, 2.0], [1.0, 2.0])])
def test_time_mean_of_too_short_or_garbled_record_fails(t, y):
    with pytest.raises(env.MeasureError):
        env.time_mean(t, y)
