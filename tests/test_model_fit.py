import math

import numpy as np
import pytest

from model.fit import (FitError, Ladder, SlotTiming, band_density, fit_coupling, fit_input, fit_ladder, fit_law,
                       fit_stage, fit_startup, high_pass, input_impedance, ladder_responses, log_cosh, one_pole,
                       rectifier_holds, white_noise)

NS = 1e-9
MHZ = 1e6
FREQ = np.logspace(5, math.log10(3e9), 181)


# STAGES

@pytest.mark.parametrize("gain, pole", [(2.6, 300 * MHZ), (4.2, 650 * MHZ), (1.5, 40 * MHZ)])
def test_stage_recovered(gain, pole):
    fitted_gain, fitted_pole = fit_stage(FREQ, one_pole(FREQ, gain, pole))
    assert fitted_gain == pytest.approx(gain, rel=1e-4)
    assert fitted_pole == pytest.approx(pole, rel=1e-4)


def test_stage_swapped_input_and_output_refused():
    with pytest.raises(FitError):
        fit_stage(FREQ, 1 / one_pole(FREQ, 2.6, 300 * MHZ))


def test_stage_that_does_not_invert_refused():
    with pytest.raises(FitError):
        fit_stage(FREQ, -one_pole(FREQ, 2.6, 300 * MHZ))


@pytest.mark.parametrize("freq, ratio", [
    (FREQ[FREQ < 500 * MHZ], one_pole(FREQ[FREQ < 500 * MHZ], 2.6, 300 * MHZ)),
    (FREQ, one_pole(FREQ, 2.6, 300 * MHZ)[:-1]),
    (FREQ, np.where(FREQ > 50 * MHZ, np.nan, one_pole(FREQ, 2.6, 300 * MHZ))),
    (FREQ[::-1], one_pole(FREQ[::-1], 2.6, 300 * MHZ)),
])
def test_stage_bad_data_refused(freq, ratio):
    with pytest.raises(FitError):
        fit_stage(freq, ratio)


# COUPLINGS

def test_coupling_recovered():
    transmission, corner = fit_coupling(FREQ, high_pass(FREQ, 0.92, 0.9 * MHZ))
    assert transmission == pytest.approx(0.92, rel=1e-4)
    assert corner == pytest.approx(0.9 * MHZ, rel=1e-4)


def test_coupling_swapped_refused():
    with pytest.raises(FitError):
        fit_coupling(FREQ, 1 / high_pass(FREQ, 0.92, 0.9 * MHZ))


# INPUT NETWORK

def test_input_network_recovered():
    c_in, r_in, c_stage = 3.2e-12, 58e3, 0.34e-12
    pins = input_impedance(FREQ, c_in, r_in, c_stage)
    current = 1 / (1000 + pins)  # 1 V EMF behind 1 kohm
    stage = current * 2 / (1 / r_in + 2j * math.pi * FREQ * c_stage)
    fitted = fit_input(FREQ, current * pins, stage, current)
    assert fitted == pytest.approx((c_in, r_in, c_stage), rel=1e-3)


def test_input_network_swapped_voltages_refused():
    pins = input_impedance(FREQ, 3.2e-12, 58e3, 0.34e-12)
    current = 1 / (1000 + pins)
    stage = current * 2 / (1 / 58e3 + 2j * math.pi * FREQ * 0.34e-12)
    with pytest.raises(FitError):
        fit_input(FREQ, stage, current * pins, current)


# HOLD FILTER

def ladder_from_parts(source, c1, r2, c2, gain=0.87):
    return Ladder(gain, source * c1, r2 * c2, c2 / c1)


def test_ladder_recovered():
    ladder = ladder_from_parts(6e3, 1.5e-12, 30e3, 0.63e-12)
    fitted = fit_ladder(FREQ, *ladder_responses(FREQ, ladder))
    assert fitted == pytest.approx(ladder, rel=1e-3)


def test_ladder_poles_are_those_of_the_circuit():
    # Nodal analysis of source into C1, R2 into C2 at one frequency
    source, c1, r2, c2 = 6e3, 1.5e-12, 30e3, 0.63e-12
    s = 2j * math.pi * 20 * MHZ
    matrix = np.array([[1 / source + s * c1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2 + s * c2]])
    mid, det = np.linalg.solve(matrix, [1 / source, 0])
    model_mid, model_det = ladder_responses([20 * MHZ], ladder_from_parts(source, c1, r2, c2, gain=1.0))
    assert model_mid[0] == pytest.approx(mid, rel=1e-9)
    assert model_det[0] == pytest.approx(det, rel=1e-9)


def test_ladder_swapped_nodes_refused():
    mid, det = ladder_responses(FREQ, ladder_from_parts(6e3, 1.5e-12, 30e3, 0.63e-12))
    with pytest.raises(FitError):
        fit_ladder(FREQ, det, mid)


# START-UP

T = np.linspace(0, 100 * NS, 2001)


def startup_ratio(tau):
    return 1 - np.exp(-T / tau)


def test_startup_recovered():
    awake = np.full(T.size, 0.02)
    tau = fit_startup(T, awake * startup_ratio(3 * NS), awake, 0, 10 * NS, 95 * NS)
    assert tau == pytest.approx(3 * NS, rel=1e-3)


def test_startup_ignores_the_start_of_the_burst():
    # Both strips build up the burst alike, which the ratio removes
    awake = 0.02 * (1 - np.exp(-np.clip(T - 10 * NS, 0, None) / (2 * NS)))
    tau = fit_startup(T, awake * startup_ratio(4 * NS), awake, 0, 10 * NS, 95 * NS)
    assert tau == pytest.approx(4 * NS, rel=1e-2)


def test_startup_swapped_strips_refused():
    awake = np.full(T.size, 0.02)
    with pytest.raises(FitError):
        fit_startup(T, awake, awake * startup_ratio(5 * NS), 0, 10 * NS, 95 * NS)


def test_startup_strip_that_never_wakes_refused():
    awake = np.full(T.size, 0.02)
    with pytest.raises(FitError):
        fit_startup(T, 0.5 * awake, awake, 0, 10 * NS, 95 * NS)


def test_startup_short_record_refused():
    awake = np.full(T.size, 0.02)
    with pytest.raises(FitError):
        fit_startup(T, awake, awake, 0, 10 * NS, 120 * NS)


# RECTIFIER

# Filter sections far slower than the ripple and far faster than a long burst give the mean of the law
AVERAGE = Ladder(1.0, 50 * NS, 50 * NS, 0.3)
LONG = SlotTiming(burst_start=0, burst_stop=2000 * NS, release_stop=2000 * NS, read=2000 * NS)


def test_log_cosh_limits():
    assert log_cosh(np.array([1e-3]))[0] == pytest.approx(0.5e-6, rel=1e-3)
    assert log_cosh(np.array([-40.0]))[0] == pytest.approx(40 - math.log(2), rel=1e-12)


def test_holds_small_signal_square_law():
    # law_gain v^2 / (2 law_scale) averages to law_gain A^2 / (4 law_scale)
    held = rectifier_holds([2e-3], 0.5, 0.1, AVERAGE, LONG, step=50e-12)
    assert held[0] == pytest.approx(0.5 * 2e-3 ** 2 / (4 * 0.1), rel=0.01)


def test_holds_large_signal_linear_law():
    # law_gain (|v| - law_scale ln 2) averages to law_gain (2 A / pi - law_scale ln 2)
    held = rectifier_holds([1.0], 0.5, 0.01, AVERAGE, LONG, step=50e-12)
    assert held[0] == pytest.approx(0.5 * (2 / math.pi - 0.01 * math.log(2)), rel=0.01)


def test_holds_follow_the_phase_of_the_ripple():
    # A short release samples the ripple at twice the tone, so a quarter period of the tone moves
    # the held value from above the mean to below it
    quick = Ladder(1.0, 1 * NS, 1 * NS, 0.3)
    sine = rectifier_holds([1.0], 1.0, 1e-3, quick, SlotTiming(phase=0.0))
    cosine = rectifier_holds([1.0], 1.0, 1e-3, quick, SlotTiming(phase=math.pi / 2))
    assert sine[0] != pytest.approx(cosine[0], rel=0.1)


AMPLITUDES = np.array([11, 22, 34, 56, 79, 112, 169, 225, 335]) * 1e-3
LADDER = Ladder(0.87, 7.8 * NS, 18.6 * NS, 0.35)


@pytest.mark.parametrize("gain, scale", [(0.46, 0.11), (0.3, 0.03)])
def test_law_recovered(gain, scale):
    rises = rectifier_holds(AMPLITUDES, gain, scale, LADDER)
    fitted_gain, fitted_scale = fit_law(AMPLITUDES, rises, LADDER)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_scale == pytest.approx(scale, rel=1e-3)


def test_law_swapped_columns_refused():
    rises = rectifier_holds(AMPLITUDES, 0.46, 0.11, LADDER)
    with pytest.raises(FitError):
        fit_law(rises, AMPLITUDES, LADDER)


@pytest.mark.parametrize("amplitudes, rises", [
    (AMPLITUDES, rectifier_holds(AMPLITUDES, 0.46, 0.11, LADDER)[:-1]),
    (AMPLITUDES[:2], rectifier_holds(AMPLITUDES[:2], 0.46, 0.11, LADDER)),
    (AMPLITUDES[::-1], rectifier_holds(AMPLITUDES[::-1], 0.46, 0.11, LADDER)),
    (AMPLITUDES, -rectifier_holds(AMPLITUDES, 0.46, 0.11, LADDER)),
])
def test_law_bad_data_refused(amplitudes, rises):
    with pytest.raises(FitError):
        fit_law(amplitudes, rises, LADDER)


# TRANSIENT NOISE

def test_white_noise_density():
    t, values = white_noise(5e-9, 0.25 * NS, 40e-6, seed=7)
    freq, density = band_density(t, values)
    assert freq[0] >= 26 * MHZ and freq[-1] <= 74 * MHZ
    assert math.sqrt(np.mean(density ** 2)) == pytest.approx(5e-9, rel=0.05)


def test_white_noise_is_seeded():
    assert np.array_equal(white_noise(5e-9, 1 * NS, 1e-6, seed=3)[1], white_noise(5e-9, 1 * NS, 1e-6, seed=3)[1])


def test_band_density_of_a_tone_sits_at_its_frequency():
    t = np.arange(0, 20e-6, 0.25 * NS)
    freq, density = band_density(t, 1e-3 * np.sin(2 * math.pi * 50 * MHZ * t))
    assert freq[np.argmax(density)] == pytest.approx(50 * MHZ, abs=1 * MHZ)


@pytest.mark.parametrize("t, values", [
    (np.arange(0, 20e-6, 10 * NS), np.zeros(2000)),
    (np.arange(0, 1e-6, 0.25 * NS), np.zeros(4000)),
    (np.arange(0, 20e-6, 0.25 * NS), np.zeros(10)),
])
def test_band_density_bad_record_refused(t, values):
    with pytest.raises(FitError):
        band_density(t, values)
