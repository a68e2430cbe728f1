"""The modulator's difference equations with ideal parts."""

import numpy as np


def modulate(inputs, c1=0.5, c2=0.5, threshold=0.5):
    """Codes of the unity-STF loop for inputs in units of full scale."""
    a1, a2 = 2 / c1, 1 / (c1 * c2)
    x1 = x2 = 0.0
    codes = np.empty(len(inputs), dtype=int)
    for n, u in enumerate(inputs):
        y = u + a1 * x1 + a2 * x2
        v = 1 if y > threshold else -1 if y < -threshold else 0
        x1, x2 = x1 + c1 * (u - v), x2 + c2 * x1
        codes[n] = v
    return codes


def sine(amplitude, cycles, length, skip=0, phase=0.0):
    n = np.arange(skip + length) - skip
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)
