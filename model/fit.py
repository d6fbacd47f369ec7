import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch


class FitError(ValueError):
    pass


# CHECKS

def _real(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def _response(freq, response, name, f_low, f_high):
    freq = _real(freq, "frequency")
    response = np.asarray(response, dtype=complex)
    if response.shape != freq.shape:
        raise FitError(f"{name} has {response.size} points, frequency has {freq.size}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{name} holds a zero or a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("frequency must be positive and ascending")
    if freq[0] > f_low or freq[-1] < f_high:
        raise FitError(f"frequency from {freq[0]:g} to {freq[-1]:g} Hz does not span {f_low:g} to {f_high:g} Hz")
    inside = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 points between {f_low:g} and {f_high:g} Hz")
    return freq[inside], response[inside]


def _log_fit(shape, start, lower, upper, name):
    """Least squares on the complex logarithm of shape/data, parameters as logarithms."""
    start = np.clip(start, lower * 1.001, upper / 1.001)

    def residual(log_parameters):
        error = np.log(shape(np.exp(log_parameters)))
        return np.concatenate([error.real, error.imag])

    try:
        result = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)))
    except ValueError as error:
        raise FitError(f"{name}: {error}") from None
    if not result.success:
        raise FitError(f"{name}: {result.message}")
    parameters = np.exp(result.x)
    at_bound = np.isclose(result.x, np.log(lower), atol=1e-3) | np.isclose(result.x, np.log(upper), atol=1e-3)
    if np.any(at_bound):
        raise FitError(f"{name}: a parameter ends at its bound, the data do not have this shape")
    return parameters


# LINEAR BLOCKS

def one_pole(freq, gain, pole):
    """Inverting stage."""
    return -gain / (1 + 1j * np.asarray(freq) / pole)


def high_pass(freq, transmission, corner):
    ratio = 1j * np.asarray(freq) / corner
    return transmission * ratio / (1 + ratio)


def fit_stage(freq, ratio, f_low=1e6, f_high=1e9):
    """Gain and pole of an inverting stage from output over input."""
    freq, ratio = _response(freq, ratio, "stage ratio", f_low, f_high)
    if not np.real(ratio[0]) < 0:
        raise FitError("stage ratio does not invert at the low end of the band")
    start = (abs(ratio[0]), math.sqrt(f_low * f_high))
    gain, pole = _log_fit(lambda p: one_pole(freq, *p) / ratio, start,
                          np.array([1e-3, f_low / 10]), np.array([1e3, f_high * 10]), "stage")
    if gain <= 1:
        raise FitError(f"stage gain {gain:.3g} is not above 1")
    return float(gain), float(pole)


def fit_coupling(freq, ratio, f_low=100e3, f_high=300e6):
    """In-band transmission and corner of a coupling high-pass from the next input over the output."""
    freq, ratio = _response(freq, ratio, "coupling ratio", f_low, f_high)
    start = (abs(ratio[-1]), math.sqrt(f_low * f_high))
    transmission, corner = _log_fit(lambda p: high_pass(freq, *p) / ratio, start,
                                    np.array([1e-3, f_low / 10]), np.array([10, f_high * 10]), "coupling")
    if transmission > 1.2:
        raise FitError(f"coupling transmission {transmission:.3g} is above 1")
    return float(transmission), float(corner)


def input_impedance(freq, c_in, r_in, c_stage):
    """Differential impedance of Cin in series with the first stage's input, each side alike."""
    omega = 2j * math.pi * np.asarray(freq)
    return 2 / (omega * c_in) + 2 / (1 / r_in + omega * c_stage)


def fit_input(freq, pins, stage_input, current, f_low=100e3, f_high=300e6):
    """Cin, and the first stage's input resistance and capacitance (each side), from the .ac of the
    differential voltage at the pins, at the first stage's input and the current into the pins."""
    freq_all = freq
    freq, pins_band = _response(freq_all, pins, "pin voltage", f_low, f_high)
    _, stage_band = _response(freq_all, stage_input, "stage input voltage", f_low, f_high)
    _, current_band = _response(freq_all, current, "input current", f_low, f_high)
    impedance = pins_band / current_band
    if np.any(impedance.real < 0) or np.any(impedance.imag > 0):
        raise FitError("input impedance is not that of a capacitor in series with a parallel RC")
    omega = 2 * math.pi * freq
    stage_share = stage_band / current_band
    start = (np.median(2 / (omega * np.abs(impedance - stage_share))),
             2 / np.real(1 / stage_share[0]), np.median(np.imag(2 / stage_share) / omega))
    lower = np.array([1e-15, 1e2, 1e-17])
    upper = np.array([1e-9, 1e9, 1e-10])
    c_in, r_in, c_stage = _log_fit(
        lambda p: np.concatenate([input_impedance(freq, *p) / impedance,
                                  (2 / (1 / p[1] + 1j * omega * p[2])) / stage_share]),
        np.abs(start), lower, upper, "input network")
    return float(c_in), float(r_in), float(c_stage)


class Ladder(NamedTuple):
    """Two-section RC hold filter: source resistance into C1, then R2 into C2."""
    gain: float  # tail follower, from gate common mode to the filter's source
    tau_a: float  # s, source resistance times C1
    tau_b: float  # s, R2 times C2
    cap_ratio: float  # C2 over C1


def ladder_responses(freq, ladder):
    s = 2j * math.pi * np.asarray(freq)
    denominator = 1 + s * (ladder.tau_a * (1 + ladder.cap_ratio) + ladder.tau_b) + s * s * ladder.tau_a * ladder.tau_b
    return ladder.gain * (1 + s * ladder.tau_b) / denominator, ladder.gain / denominator


def fit_ladder(freq, mid, det, f_low=100e3, f_high=300e6):
    freq_all = freq
    freq, mid = _response(freq_all, mid, "filter middle node", f_low, f_high)
    _, det = _response(freq_all, det, "filter output", f_low, f_high)
    if abs(det[-1]) > abs(mid[-1]):
        raise FitError("the filter output leads its middle node at the top of the band")
    magnitude = np.abs(det)
    corner = freq[np.argmin(np.abs(magnitude - magnitude[0] / math.sqrt(2)))]
    start = (magnitude[0], 1 / (4 * math.pi * corner), 1 / (4 * math.pi * corner), 0.3)

    def shape(parameters):
        mid_model, det_model = ladder_responses(freq, Ladder(*parameters))
        return np.concatenate([mid_model / mid, det_model / det])

    parameters = _log_fit(shape, np.array(start), np.array([1e-3, 1e-12, 1e-12, 1e-3]),
                          np.array([10, 1e-5, 1e-5, 1e3]), "hold filter")
    return Ladder(*(float(value) for value in parameters))


# START-UP

def fit_startup(t, woken, awake, t_enable, t_release, t_end, late=20e-9):
    """Time constant of 1 - exp(-(t - t_enable)/tau) fitted to the envelope of the woken strip over
    that of the strip held awake, from the precharge release to t_end."""
    t = _real(t, "time")
    woken = _real(woken, "woken envelope")
    awake = _real(awake, "awake envelope")
    if woken.size != t.size or awake.size != t.size:
        raise FitError("envelopes and time differ in length")
    if not t_enable < t_release < t_end - late or t[0] > t_release or t[-1] < t_end:
        raise FitError("time does not cover the release and the end of the window")
    window = (t >= t_release) & (t <= t_end)
    t, woken, awake = t[window], woken[window], awake[window]
    if not awake.max() > 0:
        raise FitError("the awake strip gives no envelope")

    # The first samples of each burst carry no envelope yet
    used = awake > 0.5 * np.median(awake)
    ratio = woken[used] / awake[used]
    since = t[used] - t_enable
    tail = ratio[t[used] >= t_end - late]
    if tail.size == 0 or abs(20 * math.log10(np.mean(tail))) > 1:
        raise FitError("the woken strip does not reach the gain of the awake strip")
    if np.mean(ratio[:max(1, ratio.size // 20)]) > 1.1:
        raise FitError("the woken strip starts above the awake strip")

    def residual(log_tau):
        return 1 - np.exp(-since / math.exp(log_tau[0])) - ratio

    result = least_squares(residual, [math.log(2e-9)], bounds=([math.log(1e-12)], [math.log(1e-6)]))
    if not result.success:
        raise FitError(f"start-up: {result.message}")
    return float(math.exp(result.x[0]))


# RECTIFIER

class SlotTiming(NamedTuple):
    """Times from enable, in s, as in the rectifier sweep."""
    burst_start: float = 20.5e-9
    burst_stop: float = 100.5e-9
    release_stop: float = 95.5e-9
    read: float = 140e-9
    tone: float = 50e6
    phase: float = 0.0  # rad, of the tone at the rectifier input against a sine from burst_start


def log_cosh(x):
    x = np.abs(x)
    return x + np.log1p(np.exp(-2 * x)) - math.log(2)


def rectifier_holds(amplitudes, law_gain, law_scale, ladder, timing=SlotTiming(), step=10e-12):
    """Held filter output after a tone burst at each peak amplitude at the rectifier input, for the
    law law_gain * law_scale * log_cosh(v / law_scale) into the hold filter, which conducts from the
    burst start to release_stop and holds after it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    middle = np.zeros_like(amplitudes)
    held = np.zeros_like(amplitudes)
    ratio_b = ladder.cap_ratio / ladder.tau_b

    def slope(time, middle, held):
        conducting = timing.burst_start <= time < timing.release_stop
        derivative_middle = -ratio_b * (middle - held)
        if conducting:
            signal = 0.0
            if time < timing.burst_stop:
                signal = np.sin(2 * math.pi * timing.tone * (time - timing.burst_start) + timing.phase)
            law = law_gain * law_scale * log_cosh(amplitudes * signal / law_scale)
            derivative_middle = derivative_middle + (law - middle) / ladder.tau_a
        return derivative_middle, (middle - held) / ladder.tau_b

    time = timing.burst_start
    while time < timing.read - step / 2:
        k1 = slope(time, middle, held)
        k2 = slope(time + step / 2, middle + step / 2 * k1[0], held + step / 2 * k1[1])
        k3 = slope(time + step / 2, middle + step / 2 * k2[0], held + step / 2 * k2[1])
        k4 = slope(time + step, middle + step * k3[0], held + step * k3[1])
        middle = middle + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        held = held + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        time += step
    return held


def fit_law(amplitudes, rises, ladder, timing=SlotTiming()):
    """law_gain and law_scale of the ln cosh law from the held rise at each peak amplitude (V)."""
    amplitudes = _real(amplitudes, "amplitudes", minimum=3)
    rises = _real(rises, "rises", minimum=3)
    if amplitudes.size != rises.size:
        raise FitError(f"{rises.size} rises for {amplitudes.size} amplitudes")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise FitError("amplitudes must be positive and ascending")
    if np.any(rises <= 0) or np.any(np.diff(rises) <= 0):
        raise FitError("the rise does not grow with the amplitude")
    if np.any(rises >= amplitudes):
        raise FitError("a rise exceeds its amplitude, which a follower rectifier cannot give")

    def holds(log_scale):
        return rectifier_holds(amplitudes, 1.0, math.exp(log_scale), ladder, timing)

    def residual(log_scale):
        shape = holds(log_scale[0])
        gain = math.exp(np.mean(np.log(rises / shape)))
        return np.log(gain * shape / rises)

    result = least_squares(residual, [math.log(amplitudes.mean() / 4)],
                           bounds=([math.log(1e-4)], [math.log(10.0)]), diff_step=1e-3)
    if not result.success:
        raise FitError(f"rectifier law: {result.message}")
    scale = math.exp(result.x[0])
    gain = math.exp(np.mean(np.log(rises / holds(result.x[0]))))
    return float(gain), float(scale)


# TRANSIENT NOISE

def white_noise(density, step, stop, seed):
    """Samples every step from 0 to stop of a noise whose one-sided density, linearly interpolated, is
    density (V/rtHz) well below 1/step."""
    if not density > 0 or not step > 0 or not stop > step:
        raise FitError("density, step and stop must be positive")
    count = int(round(stop / step)) + 1
    rng = np.random.default_rng(seed)
    return np.arange(count) * step, rng.standard_normal(count) * density / math.sqrt(2 * step)


def band_density(t, values, f_low=26e6, f_high=74e6, resolution=1e6):
    """Frequencies and one-sided density (V/rtHz) of a transient, resampled on a uniform grid."""
    t = _real(t, "time")
    values = _real(values, "values")
    if values.size != t.size or np.any(np.diff(t) <= 0):
        raise FitError("time must be ascending and as long as the values")
    step = np.min(np.diff(t))
    step = max(step, (t[-1] - t[0]) / 2e6)
    if 1 / (2 * step) < 2 * f_high:
        raise FitError(f"time step {step:g} s is too coarse for {f_high:g} Hz")
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, values)
    segment = int(round(1 / (resolution * step)))
    if grid.size < 4 * segment:
        raise FitError(f"record of {t[-1] - t[0]:g} s is too short for {resolution:g} Hz resolution")
    freq, power = welch(samples, fs=1 / step, nperseg=segment, detrend="constant")
    inside = (freq >= f_low) & (freq <= f_high)
    return freq[inside], np.sqrt(power[inside])
