import math

import numpy as np

from model import equations as eq


def golden(cost, low, high, steps=80):
    """Minimum of a one-dimensional cost on [low, high] by golden-section search."""
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(steps):
        if cost(left) < cost(right):
            high = right
        else:
            low = left
        left, right = high - ratio * (high - low), low + ratio * (high - low)
    return (low + high) / 2


def fit_preamp(amplitude, fundamental, v_t, x_ref):
    """Preamp limit, input scale and tone response from tone fundamentals and the replica's DC point.

    amplitude and fundamental are the tone's peak at the coupled nodes and at the preamp output, and
    x_ref is the replica preamp's output for the DC input v_t.
    """
    amplitude, fundamental = np.asarray(amplitude, dtype=float), np.asarray(fundamental, dtype=float)
    if len(amplitude) < 2 or len(amplitude) != len(fundamental):
        raise ValueError("the preamp fit needs at least two tone amplitudes")

    # for a given scale the tone's limit h X is linear, so only the scale is searched
    def shape(scale):
        probe = eq.Law(limit=1.0, scale=scale, tone_gain=1.0, width=1.0, follower_gain=1.0)
        return eq.tone_fundamental(amplitude, probe)

    def tone_limit(scale):
        unit = shape(scale)
        return float(np.dot(unit, fundamental) / np.dot(unit, unit))

    scale = golden(lambda s: float(np.sum((tone_limit(s) * shape(s) - fundamental) ** 2)), 0.01, 5.0)
    limit = x_ref / math.tanh(v_t / scale)
    return limit, scale, tone_limit(scale) / limit


def fit_soft_max(amplitude, rise, limit, scale, tone_gain):
    """Soft-maximum width and follower gain from the detector's mean rise at each tone amplitude."""
    amplitude, rise = np.asarray(amplitude, dtype=float), np.asarray(rise, dtype=float)
    if len(amplitude) < 2 or len(amplitude) != len(rise):
        raise ValueError("the soft-maximum fit needs at least two tone amplitudes")

    # for a given width the follower gain is linear, so only the width is searched
    def shape(width):
        return eq.tone_envelope(amplitude, eq.Law(limit, scale, tone_gain, width, 1.0))

    def gain(width):
        unit = shape(width)
        return float(np.dot(unit, rise) / np.dot(unit, unit))

    width = golden(lambda w: float(np.sum((gain(w) * shape(w) - rise) ** 2)), 0.002, 0.5)
    law = eq.Law(limit, scale, tone_gain, width, gain(width))
    error = float(np.max(np.abs(eq.tone_envelope(amplitude, law) - rise)))
    return law, error
