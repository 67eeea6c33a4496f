"""Least-squares fit of one known frequency, for the block benches driven by a sine of that
frequency (damp.py, ugf.py)."""
import numpy as np


def whole_cycles(t, f, t_from):
    """A grid of 64 points a cycle over the whole cycles from t_from to the end of t, or None
    under 20 cycles."""
    n = int((t[-1] - t_from) * f)
    if n < 20:
        return None, n
    t1 = t[-1]
    return np.linspace(t1 - n / f, t1, n * 64, endpoint=False), n


def fundamental(t, x, f):
    """Amplitude and phase (deg, of a cosine) of x at f."""
    a = np.column_stack([np.ones_like(t), np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)])
    c = np.linalg.lstsq(a, x, rcond=None)[0]
    return np.hypot(c[1], c[2]), np.degrees(np.arctan2(-c[2], c[1]))
