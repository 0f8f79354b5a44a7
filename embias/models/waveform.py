import numpy as np


class WaveformError(Exception):
    pass


def crossing(time, value, level, start, stop, rising):
    """First time in [start, stop] at which value passes level in the given sense."""
    time, value = np.asarray(time), np.asarray(value)
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) < 2:
        raise WaveformError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    first = max(window[0] - 1, 0) if time[window[0]] > start else window[0]
    times, values = time[first:window[-1] + 1], value[first:window[-1] + 1] - level
    if rising:
        hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        hits = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    for index in hits:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        at = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if start <= at <= stop:
            return float(at)
    sense = "rising" if rising else "falling"
    raise WaveformError(f"no {sense} crossing of {level:.4g} between {start:.4g} s and {stop:.4g} s")


def delay_and_transition(time, stimulus, response, swing, start, stop, rising_in, rising_out,
                         lower=0.2, upper=0.8, middle=0.5):
    """Delay from the stimulus's middle to the response's, and the response's transition."""
    t_in = crossing(time, stimulus, middle * swing, start, stop, rising_in)
    t_out = crossing(time, response, middle * swing, start, stop, rising_out)
    t_low = crossing(time, response, lower * swing, start, stop, rising_out)
    t_high = crossing(time, response, upper * swing, start, stop, rising_out)
    return t_out - t_in, abs(t_high - t_low)


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    time, value = np.asarray(time), np.asarray(value)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} s to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def settled(time, value, target, swing, at, tolerance=0.01):
    """Whether value lies within tolerance times swing of target at time at."""
    return abs(float(np.interp(at, time, value)) - target) <= tolerance * swing
