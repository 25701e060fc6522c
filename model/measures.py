import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


SOURCE_OHMS = 50.0


def load_table(path, first=None):
    """A table, as tb/measure.py reads it, whose every value is a finite number."""
    table = measure.load_table(path, first)
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds a value that is not finite")
    return table


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"no column {name} among {sorted(table)[:8]}")
    return table[name.lower()]


def read_figures(log_path, names):
    """The last `name = number` line for each name in an ngspice log; a missing one is an error."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"no log {log_path}")
    found = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{log_path}: {match.group(1)} is {match.group(2)!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log_path}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{log_path}: {name} is not finite")
    return found


# TONES

def window(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def whole_periods(start, stop, frequency):
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window of {periods:.4f} periods of {frequency:g} Hz is not whole")


def tone(time, value, frequency, start, stop):
    """Peak amplitude of one frequency over a window of whole periods."""
    whole_periods(start, stop, frequency)
    grid, samples = window(time, value, start, stop)
    phase = 2 * math.pi * frequency * grid
    real = np.trapezoid(samples * np.cos(phase), grid)
    imaginary = np.trapezoid(samples * np.sin(phase), grid)
    return 2 * math.hypot(real, imaginary) / (stop - start)


def mean(time, value, start, stop):
    grid, samples = window(time, value, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def available_dbm(emf_peak):
    """Available power of a 50 ohm source of this EMF amplitude."""
    if emf_peak <= 0:
        raise MeasureError("no power in a zero amplitude")
    return 10 * math.log10((emf_peak / 2) ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def emf_from_dbm(power_dbm):
    return 2 * math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


# THIRD-ORDER TERM
# A memoryless cubic y = a1 x + a3 x^3 gives a fundamental gain a1 (1 + c A^2) at input amplitude A,
# with c = 3 a3 / (4 a1). Its input IP3 amplitude is sqrt(-1 / c) for a compressive term (c < 0).

def cubic_coefficient(amplitudes, gains):
    """c of gain = a1 (1 + c A^2), fitted over the levels; returns (a1, c)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(gains):
        raise MeasureError("a cubic fit needs two or more levels with one gain each")
    if np.any(amplitudes <= 0) or np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise MeasureError("levels and gains must be positive")
    if len(set(np.round(amplitudes, 15))) < 2:
        raise MeasureError("a cubic fit needs two distinct levels")
    slope, intercept = np.polyfit(amplitudes ** 2, gains, 1)
    if intercept <= 0:
        raise MeasureError("the fitted small-signal gain is not positive")
    return float(intercept), float(slope / intercept)


def ip3_amplitude(coefficient):
    if coefficient >= 0:
        raise MeasureError(f"the cubic term expands (c = {coefficient:g}), it has no input IP3")
    return math.sqrt(-1 / coefficient)


def cascade_coefficient(coefficients, gains):
    """c referred to the first input of a chain: stage k's c times the squared gain ahead of it."""
    if len(coefficients) != len(gains) + 1:
        raise MeasureError("a chain of n stages has n - 1 gains between them")
    total = 0.0
    ahead = 1.0
    for index, coefficient in enumerate(coefficients):
        total += coefficient * ahead ** 2
        if index < len(gains):
            ahead *= gains[index]
    return total


def intercept_dbm(input_dbm, fundamental_dbm, im3_dbm):
    """Input IP3 from one level: the input plus half the distance from the fundamental down to IM3."""
    return input_dbm + (fundamental_dbm - im3_dbm) / 2


# BASEBAND POLES
# 1 / H(jf) = b0 + sum b_k (jf)^k with real b_k, fitted by least squares over real and imaginary
# parts; the poles are the roots of that polynomial and b0 is the inverse of the DC gain.

def fit_poles(frequency, response, order, highest):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    chosen = frequency <= highest
    if np.count_nonzero(chosen) < order + 2:
        raise MeasureError(f"too few points below {highest:g} Hz for {order} poles")
    scaled = frequency[chosen] / highest        # keeps the powers of jf near one
    basis = np.array([(1j * scaled) ** k for k in range(order + 1)]).T
    target = 1 / response[chosen]
    # each point weighed by its own size, so the low frequencies count as much as the high
    weight = np.abs(target)
    matrix = np.vstack([(basis.real.T / weight).T, (basis.imag.T / weight).T])
    values = np.concatenate([target.real / weight, target.imag / weight])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if coefficients[0] == 0:
        raise MeasureError("the pole fit has no DC gain")
    roots = np.roots(list(coefficients[::-1]))
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise MeasureError(f"the {order}-pole fit gives poles that are not real and stable: {roots}")
    return sorted(float(-root.real * highest) for root in roots)


def fit_section(frequency, response, highest):
    """A second-order section w0^2 / (s^2 + s w0 / Q + w0^2) times the DC gain, fitted as the pole
    pair is. Returns f0 in Hz and Q; poles that are not stable fail."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    chosen = frequency <= highest
    if np.count_nonzero(chosen) < 4:
        raise MeasureError(f"too few points below {highest:g} Hz for a second-order section")
    scaled = frequency[chosen] / highest
    basis = np.array([(1j * scaled) ** k for k in range(3)]).T
    target = 1 / response[chosen]
    weight = np.abs(target)
    matrix = np.vstack([(basis.real.T / weight).T, (basis.imag.T / weight).T])
    values = np.concatenate([target.real / weight, target.imag / weight])
    b0, b1, b2 = np.linalg.lstsq(matrix, values, rcond=None)[0]
    if not (b0 > 0 and b1 > 0 and b2 > 0):
        raise MeasureError(f"the second-order fit is not stable: {b0:g} {b1:g} {b2:g}")
    return float(highest * math.sqrt(b0 / b2)), float(math.sqrt(b0 * b2) / b1)


def section_response(frequency, f0, q):
    """Magnitude of the second-order section, 1 at DC."""
    x = frequency / f0
    return 1 / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


def channel_response(frequency, parameters):
    """The model's baseband response at a frequency: the filter's two poles and the BB amp's section."""
    poles = [parameters[name] * 1e6 for name in ("filter_pole1_mhz", "filter_pole2_mhz")]
    return pole_response(frequency, poles) * section_response(frequency, parameters["bb_f0_mhz"] * 1e6,
                                                              parameters["bb_q"])


def pole_response(frequency, poles):
    """Magnitude of a chain of real poles, 1 at DC."""
    magnitude = 1.0
    for pole in poles:
        magnitude /= math.sqrt(1 + (frequency / pole) ** 2)
    return magnitude


# DAC
# BBOUT = offset - sum_k (2 b_k - 1) 2^k (1 + e_k) step / 2 -/+ half step / 2, with the step the
# average over the range, so sum_k 2^k e_k = 0.

def dac_parameters(outputs, half_output):
    """From BBOUT at codes 0, 1, 2, 4, 8, 16, 32, 63 (half step on the P side) and at code 32 with
    the half step on the N side: step, half step and segment errors, all in the outputs' unit."""
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        if code not in outputs:
            raise MeasureError(f"no output at code {code}")
    step = (outputs[0] - outputs[63]) / 63
    if step <= 0:
        raise MeasureError(f"BBOUT does not fall as the code rises (step {step:g})")
    errors = [(outputs[0] - outputs[2 ** k]) / (2 ** k * step) - 1 for k in range(6)]
    return step, half_output - outputs[32], errors


def dac_term(code, half, step, half_step, errors):
    """The DAC's part of BBOUT, to be subtracted from the offset."""
    units = sum((1 if (code >> k) & 1 else -1) * 2 ** k * (1 + errors[k]) for k in range(6))
    return units * step / 2 + (-half_step / 2 if half else half_step / 2)
