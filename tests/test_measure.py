import math

import numpy as np
import pytest

from ifmeas import (Burst, MeasureError, band_min_db, empty_level, envelope, noise_average, ppm_decode, rising_edges,
                    settle_time, slot_holds, startup_time, window_mean, worst)

NS = 1e-9
MHZ = 1e6
TONE = 50 * MHZ


def grid(stop, step):
    return np.linspace(0, stop, round(stop / step) + 1)


# BAND MINIMUM

def decade_grid(start=1 * MHZ, stop=1000 * MHZ, points=10):
    return np.logspace(math.log10(start), math.log10(stop), 1 + points * round(math.log10(stop / start)))


def test_band_min_at_upper_edge():
    freq = decade_grid()
    gain = 60 - 10 * np.log10(freq / MHZ)
    assert band_min_db(freq, gain) == pytest.approx(60 - 10 * math.log10(74), abs=1e-9)


def test_band_min_at_lower_edge():
    freq = decade_grid()
    gain = 30 + 10 * np.log10(freq / MHZ)
    assert band_min_db(freq, gain) == pytest.approx(30 + 10 * math.log10(26), abs=1e-9)


def test_band_min_in_band_dip_and_out_of_band_ignored():
    freq = np.array([1, 20, 40, 50, 60, 80, 200]) * MHZ
    gain = np.array([0, 40, 40, 37, 40, 40, 0], dtype=float)
    assert band_min_db(freq, gain) == pytest.approx(37)


def test_band_min_custom_band():
    freq = decade_grid()
    gain = 60 - 10 * np.log10(freq / MHZ)
    assert band_min_db(freq, gain, 10 * MHZ, 20 * MHZ) == pytest.approx(60 - 10 * math.log10(20))


@pytest.mark.parametrize("freq, gain", [
    (np.array([30, 50, 100]) * MHZ, [1, 2, 3]),
    (np.array([1, 50, 70]) * MHZ, [1, 2, 3]),
    (np.array([100, 50, 1]) * MHZ, [1, 2, 3]),
    (np.array([1, 50, 100]) * MHZ, [1, 2]),
    (np.array([1, 50, 100]) * MHZ, [1, np.nan, 3]),
    (np.array([0, 50, 100]) * MHZ, [1, 2, 3]),
])
def test_band_min_bad_input_refused(freq, gain):
    with pytest.raises(MeasureError):
        band_min_db(freq, gain)


def test_band_min_reversed_band_refused():
    with pytest.raises(MeasureError):
        band_min_db(decade_grid(), np.zeros(31), 74 * MHZ, 26 * MHZ)


# NOISE AVERAGE

def test_noise_flat():
    freq = decade_grid()
    assert noise_average(freq, np.full(freq.size, 4e-9)) == pytest.approx(4e-9, rel=1e-12)


def test_noise_is_rms_not_mean():
    # 2 nV/rtHz up to 50 MHz and 6 nV/rtHz above: rms sqrt(20) nV, mean 4 nV
    freq = np.linspace(1 * MHZ, 200 * MHZ, 199001)
    density = np.where(freq < 50 * MHZ, 2e-9, 6e-9)
    assert noise_average(freq, density) == pytest.approx(math.sqrt(20) * 1e-9, rel=1e-3)


def test_noise_out_of_band_ignored_and_edges_interpolated():
    freq = np.array([1, 20, 30, 70, 80, 1000]) * MHZ
    density = np.array([1e-6, 5e-9, 5e-9, 5e-9, 5e-9, 1e-6])
    assert noise_average(freq, density) == pytest.approx(5e-9, rel=1e-12)


@pytest.mark.parametrize("freq, density", [
    (np.array([30, 50, 100]) * MHZ, [1, 2, 3]),
    (np.array([1, 50, 70]) * MHZ, [1, 2, 3]),
    (np.array([1, 50, 100]) * MHZ, [1, 2, 3, 4]),
    (np.array([1, 50, 100]) * MHZ, [1, np.inf, 3]),
])
def test_noise_bad_input_refused(freq, density):
    with pytest.raises(MeasureError):
        noise_average(freq, density)


# SETTLE TIME

def exponential(t, start, tau):
    return np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)


def test_settle_exponential_from_below_and_above():
    t = grid(40 * NS, 0.05 * NS)
    expected = 10 * NS + 2 * NS * math.log(10)
    rise = exponential(t, 10 * NS, 2 * NS)
    assert settle_time(t, rise, 1.0, 0.1, 0, 40 * NS) == pytest.approx(expected, abs=5e-12)
    assert settle_time(t, 2 - rise, 1.0, 0.1, 0, 40 * NS) == pytest.approx(expected, abs=5e-12)


def test_settle_counts_last_exit_not_first_entry():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    value = [0, 1.0, 0.5, 1.2, 1.0, 1.0]
    assert settle_time(t, value, 1.0, 0.1, 0, 5) == pytest.approx(3.5)


def test_settle_from_start_and_window_limits():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    value = [5, 1.0, 1.0, 1.0, 1.0, 5]
    assert settle_time(t, value, 1.0, 0.1, 1.5, 4) == 1.5
    assert settle_time(t, value, 1.0, 0.1, 0.5, 4) == pytest.approx(0.975)
    assert settle_time(t, value, 1.0, 0.1, 0, 4) == pytest.approx(1 - 0.1 / 4)
    assert settle_time(t, value, 1.0, 0.1, 0, 5) is None


def test_settle_not_reached():
    t = grid(40 * NS, 0.05 * NS)
    rise = exponential(t, 10 * NS, 2 * NS)
    assert settle_time(t, rise, 1.0, 0.1, 0, 14 * NS) is None
    assert settle_time(t, 0.5 * rise, 1.0, 0.1, 0, 40 * NS) is None


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [1, 1, 1], 1, 0.1, 0, 3),
    ([0, 1, 2], [1, 1, 1], 1, 0.1, -1, 2),
    ([0, 1, 2], [1, 1, 1], 1, 0.1, 2, 1),
    ([0, 1, 2], [1, 1], 1, 0.1, 0, 2),
    ([0, 1, 2], [1, 1, 1], 1, -0.1, 0, 2),
    ([0, 2, 1], [1, 1, 1], 1, 0.1, 0, 1),
])
def test_settle_bad_input_refused(args):
    with pytest.raises(MeasureError):
        settle_time(*args)


# ENVELOPE AND START-UP

def tone_runs(t, amplitude, phase_deg=0.0, t_on=0.0):
    """Sine, cosine and no-tone runs around a common transient that the no-tone run also carries."""
    common = 0.6 + 0.2 * np.exp(-t / (4 * NS)) * np.cos(2 * math.pi * 300 * MHZ * t)
    angle = 2 * math.pi * TONE * (t - t_on) + math.radians(phase_deg)
    tone = np.where(t >= t_on, amplitude, 0.0)
    return common + tone * np.sin(angle), common + tone * np.cos(angle), common


def cm_run(t, t_enable=0.0, tau=1 * NS, settled=0.6):
    return settled + 0.15 * np.exp(-np.maximum(t - t_enable, 0) / tau)


def test_envelope_same_grid():
    t = grid(100 * NS, 0.01 * NS)
    sine, cosine, none = tone_runs(t, 0.05, 30)
    np.testing.assert_allclose(envelope(t, sine, cosine, none), 0.05, rtol=1e-9)


def test_envelope_other_grids_interpolated():
    t = grid(100 * NS, 0.01 * NS)
    other = np.linspace(0, 100 * NS, 7001)
    sine, _, none = tone_runs(t, 0.05)
    _, cosine, other_none = tone_runs(other, 0.05)
    result = envelope(t, sine, (other, cosine), (other, other_none))
    np.testing.assert_allclose(result, 0.05, rtol=2e-3)


def test_envelope_bad_input_refused():
    t = grid(10 * NS, 0.1 * NS)
    sine, cosine, none = tone_runs(t, 0.05)
    with pytest.raises(MeasureError):
        envelope(t, sine, cosine[:-1], none)
    with pytest.raises(MeasureError):
        envelope(t, sine, (t[:50], cosine[:50]), none)


AWAKE_LEAD = 5 * NS


def switch_on(t, start):
    """Envelope of a tone switched on through a high-pass, 3.5 dB high at first and decaying in 3 ns."""
    return np.where(t >= start, 1 + 0.5 * np.exp(-np.maximum(t - start, 0) / (3 * NS)), 0.0)


def burst(t, start, amplitude, phase_deg=0.0, common=0.6, cm=0.6):
    """Runs of a strip whose tone starts at start with the given envelope, an array on t."""
    angle = 2 * math.pi * TONE * (t - start) + math.radians(phase_deg)
    common = np.broadcast_to(common, t.shape)
    return Burst(sine=(t, common + amplitude * np.sin(angle)), cosine=(t, common + amplitude * np.cos(angle)),
                 none=(t, common), cm=(t, np.broadcast_to(cm, t.shape)), start=start)


def awake_burst(phase_deg=0.0, cm=0.6, stop=100 * NS):
    t = grid(stop, 0.013 * NS)
    return burst(t, AWAKE_LEAD, 0.05 * switch_on(t, AWAKE_LEAD), phase_deg, cm=cm)


WOKEN_TIME = grid(80 * NS, 0.01 * NS)


def woken_burst(t_on, growth=1.0, phase_deg=0.0, t_enable=0.0, cm_tau=1 * NS):
    t = WOKEN_TIME
    common = 0.6 + 0.2 * np.exp(-t / (4 * NS)) * np.cos(2 * math.pi * 300 * MHZ * t)
    return burst(t, t_on, 0.05 * growth * switch_on(t, t_on), phase_deg, common, cm_run(t, t_enable, cm_tau))


@pytest.mark.parametrize("phase_deg", [0, 37, 90, 180, 271])
def test_startup_tone_switched_on_at_13ns(phase_deg):
    # read against a constant gain, the switch-on overshoot would give 17.2 ns
    woken = woken_burst(13 * NS, phase_deg=phase_deg)
    startup = startup_time(woken, awake_burst(phase_deg), 0.0, t_end=60 * NS)
    assert startup == pytest.approx(13 * NS, abs=0.02 * NS)


def test_startup_exponential_2ns_from_10ns():
    growth = 1 - np.exp(-np.maximum(WOKEN_TIME - 10 * NS, 0) / (2 * NS))
    startup = startup_time(woken_burst(10 * NS, growth), awake_burst(), 0.0, t_end=60 * NS)
    expected = 10 * NS + 2 * NS * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert expected == pytest.approx(14.44 * NS, abs=0.01 * NS)
    assert startup == pytest.approx(expected, abs=0.02 * NS)


def test_startup_time_before_the_tone_never_counts():
    woken = woken_burst(30 * NS)
    assert startup_time(woken, awake_burst(), 0.0, t_end=80 * NS) == pytest.approx(30 * NS, abs=0.02 * NS)


def test_startup_from_enable():
    woken = woken_burst(18 * NS, t_enable=5 * NS)
    startup = startup_time(woken, awake_burst(), 5 * NS, t_end=80 * NS)
    assert startup == pytest.approx(13 * NS, abs=0.02 * NS)


def test_startup_common_mode_later_than_gain():
    woken = woken_burst(13 * NS, cm_tau=8 * NS)
    startup = startup_time(woken, awake_burst(), 0.0, t_end=80 * NS)
    assert startup == pytest.approx(8 * NS * math.log(0.15 / 0.02), abs=0.02 * NS)


def test_startup_common_mode_against_the_awake_strip():
    # the woken common mode falls to 0.6 V, so against 0.615 V it is within 20 mV from 35 mV of excess on
    woken = woken_burst(13 * NS, cm_tau=10 * NS)
    startup = startup_time(woken, awake_burst(cm=0.615), 0.0, t_end=80 * NS)
    assert startup == pytest.approx(10 * NS * math.log(0.15 / 0.035), abs=0.02 * NS)
    assert startup_time(woken, awake_burst(cm=0.63), 0.0, t_end=80 * NS) is None


def test_startup_gain_tolerance_is_amplitude_db():
    # 1.1 is within 1 dB (0.83 dB), 1.2 is not (1.58 dB, only 0.79 dB if read as power)
    assert startup_time(woken_burst(13 * NS, growth=1.1), awake_burst(), 0.0, t_end=80 * NS) is not None
    assert startup_time(woken_burst(13 * NS, growth=1.2), awake_burst(), 0.0, t_end=80 * NS) is None
    assert startup_time(woken_burst(13 * NS, growth=0.8), awake_burst(), 0.0, t_end=80 * NS) is None


def test_startup_settling_late_in_the_window_missed():
    late = woken_burst(13 * NS, growth=np.where(WOKEN_TIME < 70 * NS, 1.0, 1.3))
    assert startup_time(late, awake_burst(), 0.0, t_end=80 * NS) is None
    assert startup_time(late, awake_burst(), 0.0, t_end=69 * NS) == pytest.approx(13 * NS, abs=0.02 * NS)


def test_startup_bad_input_refused():
    woken = woken_burst(13 * NS)
    with pytest.raises(MeasureError):
        startup_time(woken, awake_burst(), 0.0, t_end=100 * NS)
    with pytest.raises(MeasureError):
        startup_time(woken, awake_burst(), 0.0, t_end=12 * NS)
    with pytest.raises(MeasureError):
        startup_time(woken, awake_burst(), 14 * NS, t_end=60 * NS)
    with pytest.raises(MeasureError):
        startup_time(woken, awake_burst(stop=40 * NS), 0.0, t_end=60 * NS)
    with pytest.raises(MeasureError):
        startup_time(woken._replace(cm=(woken.cm[0], woken.cm[1][:-1])), awake_burst(), 0.0, t_end=60 * NS)


# WINDOW MEAN

def test_window_mean_ramp_with_ends_between_samples():
    t = grid(200 * NS, 0.7 * NS)
    assert window_mean(t, t, 20 * NS, 95 * NS) == pytest.approx(57.5 * NS, rel=1e-12)
    assert window_mean(t, -t, 20 * NS, 95 * NS) == pytest.approx(-57.5 * NS, rel=1e-12)


def test_window_mean_slot_current():
    t = np.array([0, 100, 100.001, 1000, 1200]) * NS
    current = np.array([1.9e-3, 1.9e-3, 0, 0, 5e-3])
    expected = (1.9e-3 * 100 + 1.9e-3 / 2 * 0.001) / 1000
    assert window_mean(t, current, 0, 1000 * NS) == pytest.approx(expected, rel=1e-12)
    assert window_mean(t, current, 0, 1000 * NS) == pytest.approx(190e-6, rel=1e-4)


@pytest.mark.parametrize("t0, t1", [(95 * NS, 20 * NS), (20 * NS, 20 * NS), (-1 * NS, 95 * NS),
                                    (20 * NS, 300 * NS)])
def test_window_mean_bad_window_refused(t0, t1):
    t = grid(200 * NS, 0.7 * NS)
    with pytest.raises(MeasureError):
        window_mean(t, t, t0, t1)


def test_window_mean_garbled_refused():
    t = grid(200 * NS, 0.7 * NS)
    with pytest.raises(MeasureError):
        window_mean(t, t[:-1], 20 * NS, 95 * NS)


# PPM DECODE

SLOT = 1000 * NS
HOLDS = [SLOT * slot + 500 * NS for slot in range(4)]


def held_slots(levels):
    """Detector minus reference, held at one level per slot."""
    t = np.arange(0, 4 * SLOT, 10 * NS)
    return t, np.asarray(levels)[(t // SLOT).astype(int)]


def test_ppm_pulse_first_then_second():
    t, det = held_slots([5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    deltas, errors = ppm_decode(t, det, HOLDS, [0, 1])
    assert deltas == pytest.approx([4.4e-3, 4.0e-3])
    assert errors == 0


def test_ppm_pulse_second_then_first():
    t, det = held_slots([1.0e-3, 5.4e-3, 4.6e-3, 0.6e-3])
    deltas, errors = ppm_decode(t, det, HOLDS, [1, 0])
    assert deltas == pytest.approx([4.4e-3, 4.0e-3])
    assert errors == 0


def test_ppm_wrong_symbols_counted():
    t, det = held_slots([5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    deltas, errors = ppm_decode(t, det, HOLDS, [1, 0])
    assert deltas == pytest.approx([-4.4e-3, -4.0e-3])
    assert errors == 2
    deltas, errors = ppm_decode(t, det, HOLDS, [0, 0])
    assert deltas == pytest.approx([4.4e-3, -4.0e-3])
    assert errors == 1


def test_ppm_equal_slots_are_an_error():
    t, det = held_slots([2e-3, 2e-3, 0, 1e-3])
    assert ppm_decode(t, det, HOLDS, [0, 1]) == ([0.0, 1e-3], 1)


def test_empty_level_furthest_from_zero_in_both_orders():
    t, det = held_slots([5.4e-3, 1.0e-3, -2.5e-3, 4.6e-3])
    assert empty_level(t, det, HOLDS, [0, 1]) == pytest.approx(-2.5e-3)
    t, det = held_slots([-2.5e-3, 5.4e-3, 4.6e-3, 1.0e-3])
    assert empty_level(t, det, HOLDS, [1, 0]) == pytest.approx(-2.5e-3)


def test_empty_level_follows_the_symbols():
    t, det = held_slots([5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    assert empty_level(t, det, HOLDS, [0, 1]) == pytest.approx(1.0e-3)
    assert empty_level(t, det, HOLDS, [1, 0]) == pytest.approx(5.4e-3)


def test_empty_level_refuses_garbled_input():
    t, det = held_slots([5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    with pytest.raises(MeasureError):
        empty_level(t, det, HOLDS[:3], [0, 1])
    with pytest.raises(MeasureError):
        empty_level(t, det[:-1], HOLDS, [0, 1])


def test_ppm_hold_between_samples_interpolated():
    t = np.array([0, 1, 2, 3, 4]) * NS
    ramp = np.array([0, 1, 2, 3, 4]) * 1e-3
    deltas, errors = ppm_decode(t, ramp, [0.5 * NS, 3.25 * NS], [1])
    assert deltas == pytest.approx([2.75e-3])
    assert errors == 0


@pytest.mark.parametrize("holds, symbols", [
    (HOLDS, [0]),
    (HOLDS, [0, 1, 0]),
    (HOLDS[:3], [0, 1]),
    ([], []),
    (HOLDS, [0, 2]),
    ([HOLDS[1], HOLDS[0], HOLDS[2], HOLDS[3]], [0, 1]),
    (HOLDS[:3] + [4 * SLOT + 1 * NS], [0, 1]),
    ([-1 * NS] + HOLDS[1:], [0, 1]),
])
def test_ppm_bad_input_refused(holds, symbols):
    t, det = held_slots([5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    with pytest.raises(MeasureError):
        ppm_decode(t, det, holds, symbols)


# SLOT EDGES

def enable_trace(starts, stop=4000 * NS, step=0.05 * NS, high=1.2):
    t = np.arange(0, stop, step)
    enable = np.zeros(t.size)
    for start in starts:
        enable += high * np.clip((t - start) / (0.2 * NS), 0, 1) * np.clip((start + 100.2 * NS - t) / (0.2 * NS), 0, 1)
    return t, enable


def test_rising_edges_at_half_level():
    t, enable = enable_trace([65.23 * NS, 1065.23 * NS])
    assert rising_edges(t, enable, 0.6) == pytest.approx([65.33 * NS, 1065.33 * NS], abs=1e-14)


def test_slot_holds_follow_measured_edges():
    starts = [65.23 * NS + k * SLOT for k in range(4)]
    t, enable = enable_trace(starts)
    holds = slot_holds(t, enable, [2, 4], 990 * NS, 65.2 * NS, SLOT, 1 * NS)
    assert holds == pytest.approx([2055.33 * NS, 4055.33 * NS], abs=1e-14)


@pytest.mark.parametrize("late", [0, 3])
def test_slot_holds_moved_edge_refused(late):
    starts = [65.2 * NS + k * SLOT for k in range(4)]
    starts[late] += 10 * NS
    t, enable = enable_trace(starts)
    with pytest.raises(MeasureError, match="pulses assume"):
        slot_holds(t, enable, [1, 2], 990 * NS, 65.2 * NS, SLOT, 1 * NS)


@pytest.mark.parametrize("slots, flat", [([5], False), ([0, 1], False), ([], False), ([1, 2], True)])
def test_slot_holds_bad_input_refused(slots, flat):
    t, enable = enable_trace([65.2 * NS + k * SLOT for k in range(4)])
    if flat:
        enable = np.zeros(t.size)
    with pytest.raises(MeasureError):
        slot_holds(t, enable, slots, 990 * NS, 65.2 * NS, SLOT, 1 * NS)


# WORST CORNER

@pytest.mark.parametrize("values", [[38.2, 35.1, 40.3], [40.3, 35.1, 38.2]])
def test_worst_both_senses_both_orders(values):
    assert worst(values, "min") == 35.1
    assert worst(values, "max") == 40.3


def test_worst_single_value():
    assert worst([-3.1], "min") == -3.1


@pytest.mark.parametrize("values, sense", [([], "min"), ([1, np.nan], "max"), ([1, 2], "mean"),
                                           ([1, 2], "MIN")])
def test_worst_bad_input_refused(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)
