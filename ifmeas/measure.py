import math
from typing import NamedTuple

import numpy as np

from .files import MeasureError


# CHECKS

def _samples(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _trace(scale, values, scale_name, value_name):
    scale = _samples(scale, scale_name)
    values = _samples(values, value_name)
    if values.size != scale.size:
        raise MeasureError(f"{value_name} has {values.size} points, {scale_name} has {scale.size}")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{scale_name} is not in ascending order")
    return scale, values


def _check_span(scale, low, high, name):
    if not low < high:
        raise MeasureError(f"{name} window {low:g} to {high:g} is empty or reversed")
    if scale[0] > low or scale[-1] < high:
        raise MeasureError(f"{name} from {scale[0]:g} to {scale[-1]:g} does not span {low:g} to {high:g}")


# WINDOWS

def _cut(scale, values, low, high, log=False):
    position = np.log10 if log else np.asarray
    ends = np.interp(position([low, high]), position(scale), values)
    inside = (scale > low) & (scale < high)
    return (np.concatenate(([low], scale[inside], [high])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def _on_grid(t, run, name):
    if isinstance(run, tuple):
        time, values = _trace(run[0], run[1], f"{name} time", name)
        if time[0] > t[0] or time[-1] < t[-1]:
            raise MeasureError(f"{name} from {time[0]:g} to {time[-1]:g} s does not cover "
                               f"{t[0]:g} to {t[-1]:g} s")
        return np.interp(t, time, values)
    values = _samples(run, name)
    if values.size != t.size:
        raise MeasureError(f"{name} has {values.size} points, time has {t.size}")
    return values


# FREQUENCY DOMAIN

def band_min_db(freq, gain_db, f_low=26e6, f_high=74e6):
    freq, gain_db = _trace(freq, gain_db, "frequency", "gain")
    _check_span(freq, f_low, f_high, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    _, band = _cut(freq, gain_db, f_low, f_high, log=True)
    return float(band.min())


def noise_average(freq, density, f_low=26e6, f_high=74e6):
    freq, density = _trace(freq, density, "frequency", "noise density")
    _check_span(freq, f_low, f_high, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    band_freq, band_density = _cut(freq, density, f_low, f_high, log=True)
    return math.sqrt(_trapezoid(band_freq, band_density ** 2) / (f_high - f_low))


# TIME DOMAIN

def _band_exit(t, value, low, high):
    outside = np.flatnonzero((value < low) | (value > high))
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        return None

    # crossing of the band edge on the side of the last outside sample
    edge = high if value[last] > high[last] else low
    distance = value - edge
    fraction = distance[last] / (distance[last] - distance[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def settle_time(t, value, target, tolerance, t_start, t_end):
    t, value = _trace(t, value, "time", "value")
    _check_span(t, t_start, t_end, "time")
    if tolerance < 0:
        raise MeasureError("tolerance must not be negative")
    t, value = _cut(t, value, t_start, t_end)
    return _band_exit(t, value, np.full(t.size, target - tolerance), np.full(t.size, target + tolerance))


def envelope(t, sine_run, cosine_run, none_run):
    t = _samples(t, "time")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not in ascending order")
    sine = _on_grid(t, sine_run, "sine run")
    cosine = _on_grid(t, cosine_run, "cosine run")
    none = _on_grid(t, none_run, "run without the tone")
    return np.hypot(sine - none, cosine - none)


class Burst(NamedTuple):
    """The runs of one strip around a tone burst, each run a (time, values) pair."""
    sine: tuple
    cosine: tuple
    none: tuple
    cm: tuple  # output common mode in the sine run
    start: float  # s, when the burst starts


def startup_time(woken, awake, t_enable, gain_tol_db=1.0, cm_tol=20e-3, *, t_end):
    """Time from enable until the woken strip's envelope stays within gain_tol_db of the awake strip's,
    compared at equal time from the burst start, and its common mode within cm_tol of the awake one."""
    if not t_enable <= woken.start < t_end:
        raise MeasureError(f"burst at {woken.start:g} s lies outside {t_enable:g} to {t_end:g} s")
    if gain_tol_db < 0:
        raise MeasureError("gain tolerance must not be negative")
    time, _ = _trace(*woken.sine, "woken sine time", "woken sine run")
    _check_span(time, t_enable, t_end, "woken sine time")

    # envelopes from the burst start on
    t, _ = _cut(time, time, woken.start, t_end)
    shift = awake.start - woken.start
    woken_envelope = envelope(t, woken.sine, woken.cosine, woken.none)
    awake_envelope = envelope(t + shift, awake.sine, awake.cosine, awake.none)
    gain_settled = _band_exit(t, woken_envelope, awake_envelope * 10 ** (-gain_tol_db / 20),
                              awake_envelope * 10 ** (gain_tol_db / 20))

    awake_cm = window_mean(*awake.cm, awake.start, t_end + shift)
    cm_settled = settle_time(*woken.cm, awake_cm, cm_tol, t_enable, t_end)
    if gain_settled is None or cm_settled is None:
        return None
    return max(gain_settled, cm_settled) - t_enable


def window_mean(t, value, t0, t1):
    t, value = _trace(t, value, "time", "value")
    _check_span(t, t0, t1, "time")
    return _trapezoid(*_cut(t, value, t0, t1)) / (t1 - t0)


def rising_edges(t, value, threshold):
    t, value = _trace(t, value, "time", "enable")
    above = value > threshold
    starts = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - value[starts]) / (value[starts + 1] - value[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def slot_holds(t, enable, slots, hold, first, period, tolerance):
    """Hold times, each a fixed delay after its slot's measured enable edge.

    The deck places its pulses for slots that start at first + k period, so every enable edge in
    the data must lie within the tolerance of that grid, and none may be missing.
    """
    t = _samples(t, "time")
    enable = _samples(enable, "enable")
    if not period > 0 or not tolerance > 0:
        raise MeasureError("period and tolerance must be positive")
    if not slots or any(slot < 1 for slot in slots):
        raise MeasureError(f"slots are counted from 1, got {slots}")
    high = float(enable.max())
    if not high > float(enable.min()):
        raise MeasureError("enable never changes")
    edges = rising_edges(t, enable, (high + float(enable.min())) / 2)
    if edges.size == 0:
        raise MeasureError("enable never rises")
    expected = first + period * np.arange(edges.size)
    moved = np.flatnonzero(np.abs(edges - expected) > tolerance)
    if moved.size:
        index = moved[0]
        raise MeasureError(f"enable edge {index + 1} at {edges[index]:.6g} s, the pulses assume "
                           f"{expected[index]:.6g} s")
    if max(slots) > edges.size:
        raise MeasureError(f"slot {max(slots)} asked for, enable rises {edges.size} times")
    return [float(edges[slot - 1] + hold) for slot in slots]


def _held(t, det_minus_ref, hold_times, symbols):
    t, held_trace = _trace(t, det_minus_ref, "time", "detector")
    hold_times = _samples(hold_times, "hold times", minimum=1)
    symbols = list(symbols)
    if not symbols:
        raise MeasureError("no symbols")
    if len(hold_times) != 2 * len(symbols):
        raise MeasureError(f"{len(hold_times)} hold times for {len(symbols)} symbols, two per symbol are needed")
    if any(symbol not in (0, 1) for symbol in symbols):
        raise MeasureError(f"symbols must be 0 or 1, got {symbols}")
    if np.any(np.diff(hold_times) <= 0):
        raise MeasureError("hold times are not in ascending order")
    if hold_times[0] < t[0] or hold_times[-1] > t[-1]:
        raise MeasureError(f"hold times leave the data from {t[0]:g} to {t[-1]:g} s")

    return np.interp(hold_times, t, held_trace), symbols


def ppm_decode(t, det_minus_ref, hold_times, symbols):
    held, symbols = _held(t, det_minus_ref, hold_times, symbols)
    deltas = []
    for index, symbol in enumerate(symbols):
        first, second = held[2 * index], held[2 * index + 1]
        deltas.append(float(first - second if symbol == 0 else second - first))
    errors = sum(1 for delta in deltas if not delta > 0)
    return deltas, errors


def empty_level(t, det_minus_ref, hold_times, symbols):
    """Held value of the empty slot that lies furthest from zero, signed."""
    held, symbols = _held(t, det_minus_ref, hold_times, symbols)
    empty = [held[2 * index + 1 - symbol] for index, symbol in enumerate(symbols)]
    return float(max(empty, key=abs))


# CORNERS

def worst(values, sense):
    values = _samples(values, "values", minimum=1)
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")


def noise_shares(total, parts, depth=2):
    """Share of the integrated noise power of each instance at the given depth of the hierarchy.

    Device names look like n.xdut.xstage1.xmmain_np.nsg13_lv_nmos; depth 2 groups them by stage.
    The device powers must add up to the total, so a missing or foreign device is caught.
    """
    groups = {}
    for name, value in parts.items():
        path = name.split(".")
        if len(path) <= depth:
            raise MeasureError(f"device {name} lies above depth {depth}")
        groups[path[depth]] = groups.get(path[depth], 0.0) + value ** 2
    power = sum(groups.values())
    if not math.isclose(power, total ** 2, rel_tol=0.01):
        raise MeasureError(f"device noise adds to {math.sqrt(power):.4g}, total is {total:.4g}")
    return {group: value / power for group, value in groups.items()}
