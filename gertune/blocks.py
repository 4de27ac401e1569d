import math

import numpy as np

CODES = 32

# the transfer curve is fitted over the swing that the filter and the replica's vx use
FIT_SPAN_V = 0.4


class BlockError(Exception):
    pass


def code_points(sweep, values, codes=CODES):
    """Values at the whole codes of a sweep of the code line."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    found = []
    for code in range(codes):
        index = np.flatnonzero(np.abs(sweep - code) < 1e-6)
        if len(index) == 0:
            raise BlockError(f"the code sweep has no point at code {code}")
        found.append(values[..., index[0]])
    return np.array(found).T


def odd_fit(volts, current, span=FIT_SPAN_V):
    """gm and c3 of i = gm (v + c3 v^3 + ...), from the odd part of a transfer curve."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or len(volts) < 9:
        raise BlockError("the transfer curve needs at least 9 points of voltage and current")
    if not (np.isfinite(volts).all() and np.isfinite(current).all()):
        raise BlockError("the transfer curve holds NaN or infinity")
    inside = np.abs(volts) <= span + 1e-9
    if volts[inside].min() > -0.9 * span or volts[inside].max() < 0.9 * span:
        raise BlockError(f"the transfer curve does not reach {span:g} V either side of zero")
    v = volts[inside]
    odd = (current[inside] - np.interp(-v, volts, current)) / 2
    basis = np.vstack([v, v ** 3, v ** 5, v ** 7]).T
    coefficients = np.linalg.lstsq(basis, odd, rcond=None)[0]
    gm = coefficients[0]
    if gm <= 0:
        raise BlockError(f"the cell's current falls with its input (gm {gm:.4g} S)")
    return gm, coefficients[1] / gm


def excess_delay(freq, response):
    """Delay in s that the phase of a transconductance shows at freq."""
    if freq <= 0 or response == 0:
        raise BlockError("the phase needs a positive frequency and a response")
    phase = math.atan2(response.imag, response.real)
    if abs(phase) > math.pi / 2:
        raise BlockError(f"a phase of {math.degrees(phase):.1f} deg is no transconductance")
    return -phase / (2 * math.pi * freq)


def admittance(z11, z21, z12, z22):
    """Admittance matrix of the two integrator outputs from the two driven columns of impedance."""
    matrix = np.array([[z11, z12], [z21, z22]], dtype=complex)
    if abs(np.linalg.det(matrix)) == 0:
        raise BlockError("the impedance matrix is singular")
    return np.linalg.inv(matrix)


def integrator_loads(freq, columns):
    """c1, c2 (F) at the highest frequency and g1, g2 (S) at the lowest.

    columns holds z11, z21, z12, z22 at each frequency. Y12 is half of int1's
    feedback cell, and the real part of Y22 is int2's own conductance plus half
    of its damping cell; both cells carry the same current, so g2 is the
    difference of the two.
    """
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or (np.diff(freq) <= 0).any():
        raise BlockError("the admittances need two or more rising frequencies")
    low = admittance(*(column[0] for column in columns))
    high = admittance(*(column[-1] for column in columns))
    omega = 2 * math.pi * freq[-1]
    c1, c2 = high[0, 0].imag / omega, high[1, 1].imag / omega
    if c1 <= 0 or c2 <= 0:
        raise BlockError(f"capacitances of {c1:.4g} F and {c2:.4g} F are not a filter's")
    return c1, c2, low[0, 0].real, low[1, 1].real - low[0, 1].real


def capacitance(freq, impedance):
    """Capacitance in F of a node from its impedance at freq."""
    value = (1 / impedance).imag / (2 * math.pi * freq)
    if value <= 0:
        raise BlockError(f"a capacitance of {value:.4g} F")
    return value
