import math
import os
import re
import sys

import numpy as np


LO_HZ = 910e6   # the fixture's LO, which benches other than gain and two_tone assume
CLOCK_PERIOD = 40e-9


class MeasureError(Exception):
    pass


# TABLES
# ngspice writes them with wrdata, wr_singlescale and wr_vecnames set, and the model benches write
# their records the same way: one header line of names, then one row of numbers a point.

def load_table(path, first=None):
    """Every column of a table by its name in lower case; `first`, if given, must head the first."""
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: header has fewer than two names")
        if first is not None and header[0].lower() != first:
            raise MeasureError(f"{path}: header starts with {header[0]}, not {first}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def load(path):
    """A waveform file: a table whose first column is time, in order."""
    waves = load_table(path, "time")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return waves


def environment(name):
    if not os.environ.get(name):
        raise MeasureError(f"{name} is not set")
    return os.environ[name]


def run_record(file_name):
    """The waveform file that the deck wrote in its run folder, its time and the corner's supply."""
    waves = load(os.path.join(environment("SIGNOFF_DIR"), file_name))
    return waves, vector(waves, "time"), float(environment("SIGNOFF_VDD"))


def extracted_cells(folder):
    """The cells that a run simulated from their extracted layout, read from its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"no cell list {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise MeasureError(f"{path} does not start as a cell list")
    names = []
    for line in lines:
        match = re.match(r"^\*\s+(\S+), extracted by Magic\s*$", line)
        if match:
            names.append(match.group(1))
    return names


def run_frequencies(waves, names=("freq_rf", "freq_lo")):
    """Frequencies in hertz from columns of a record that hold one value in megahertz each."""
    found = []
    for name in names:
        values = vector(waves, name)
        if np.ptp(values) != 0 or not values[0] > 0:
            raise MeasureError(f"{name} is not one positive frequency over the run")
        found.append(float(values[0]) * 1e6)
    return found


def fixed_frequencies():
    """A bench that reads its tones at the fixture's 915 and 910 MHz refuses a run that moved them."""
    moved = [name for name in ("f_rf", "f_lo", "f_rf_2") if f"SIGNOFF_{name.upper()}" in os.environ]
    if moved:
        raise MeasureError(f"this bench is read at 915 MHz against a 910 MHz LO, and the run sets "
                           f"{', '.join(moved)}")


def baseband(waves):
    """The differential output at BBOUT."""
    return vector(waves, "v(bbout_p)") - vector(waves, "v(bbout_n)")


def calibration_edges(waves, time, vdd, count):
    """The CAL_EN crossing and the first count rising clock edges after it; E0 captures CAL_EN."""
    enabled = crossing(time, vector(waves, "v(cal_en)"), vdd / 2)
    return enabled, rising_edges(time, vector(waves, "v(clk)"), vdd / 2, enabled, count)


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} among {sorted(waves)[:8]}")
    return waves[key]


# TIME-DOMAIN MEASURES

def crossing(time, value, level, rising=True, after=0.0):
    above = value > level
    for index in range(1, len(time)):
        if time[index] <= after or above[index - 1] == above[index] or above[index] != rising:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = value[index - 1], value[index]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when > after:
            return when
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")


def window(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def rising_edges(time, value, level, after, count):
    """The first count rising crossings after a time; fewer is an error."""
    edges = []
    while len(edges) < count:
        after = crossing(time, value, level, after=after)
        edges.append(after)
        after += 1e-12
    return edges


def check_periods(edges, period, tolerance=0.01):
    """Each interval between successive edges is one period, within a share of it."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges to time")
    for before, after in zip(edges, edges[1:]):
        if abs(after - before - period) > tolerance * period:
            raise MeasureError(f"edges at {before:g} and {after:g} s are not one {period:g} s period apart")


def moving_average(time, value, width):
    """The mean over the window of the given width that ends at each time point, over what there is
    of it at the start of the run."""
    if width <= 0:
        raise MeasureError("an averaging window must have a width")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    begin = np.maximum(time - width, time[0])
    span = time - begin
    averaged = np.array(value, dtype=float)
    inside = span > 0
    averaged[inside] = (integral[inside] - np.interp(begin[inside], time, integral)) / span[inside]
    return averaged


def settling_time(time, value, final, band, start, skip=()):
    """The last time after start that a value lies more than band from final, outside the skipped
    (start, stop) windows; start itself if it never does. A value still outside at the end of the
    run never settled, which is an error."""
    outside = np.abs(value - final) > band
    counted = time >= start
    for begin, end in skip:
        counted &= (time < begin) | (time > end)
    late = np.nonzero(outside & counted)[0]
    if len(late) == 0:
        return start
    if late[-1] == len(time) - 1:
        raise MeasureError(f"still {abs(value[-1] - final):.4g} from {final:.4g} at the end of the run")
    return float(time[late[-1] + 1])


def mean(time, value, start, stop):
    grid, samples = window(time, value, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def value_at(time, value, at):
    if not (time[0] <= at <= time[-1]):
        raise MeasureError(f"time {at:g} s lies outside the run")
    return float(np.interp(at, time, value))


def tone(time, value, frequency, start, stop):
    """Peak amplitude of one frequency, over a window that holds whole periods of it."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window of {periods:.4f} periods of {frequency:g} Hz is not whole")
    grid, samples = window(time, value, start, stop)
    phase = 2 * math.pi * frequency * grid
    real = np.trapezoid(samples * np.cos(phase), grid)
    imaginary = np.trapezoid(samples * np.sin(phase), grid)
    return 2 * math.hypot(real, imaginary) / (stop - start)


def whole_window(time, start, frequencies, tolerance=1e-3):
    """The longest window from start to the end of the run that holds whole periods of every
    frequency, in whole periods of the first. The end is rounded to the picosecond, so a window
    that ends with the run ends on its last point."""
    first = frequencies[0]
    for periods in range(math.floor((time[-1] - start) * first + 1e-9), 0, -1):
        length = periods / first
        if all(abs(length * other - round(length * other)) <= tolerance for other in frequencies[1:]):
            return start, round((start + length) * 1e12) / 1e12
    listed = ", ".join(f"{frequency / 1e6:g}" for frequency in frequencies)
    raise MeasureError(f"no window from {start:g} s to the end of the run at {time[-1]:g} s holds whole "
                       f"periods of {listed} MHz")


def dbm(peak_volts, resistance=50.0):
    if peak_volts <= 0:
        raise MeasureError("no power in a zero amplitude")
    return 10 * math.log10(peak_volts ** 2 / (2 * resistance) / 1e-3)


def code_margin(code, bits=6):
    top = 2 ** bits - 1
    if not 0 <= code <= top:
        raise MeasureError(f"code {code} outside 0 to {top}")
    return min(code, top - code)


def code_from_pins(levels, threshold):
    """Pins in order MSB first; a level between the rails is an error."""
    code = 0
    for level in levels:
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError(f"pin at {level:.3f} V is neither high nor low")
        code = 2 * code + (1 if level > threshold else 0)
    return code


def final_code(waves, time, at, vdd):
    """The code on the CODE pins at a time, MSB first."""
    return code_from_pins([value_at(time, vector(waves, f"v(code{bit})"), at) for bit in range(5, -1, -1)],
                          vdd / 2)


# COMPARATOR STAIRCASE

def decision_threshold(inputs, decisions):
    """The input where a rising staircase turns the decisions from low to high, once."""
    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(flips) != 1 or decisions[0] or not decisions[-1]:
        raise MeasureError(f"decisions over the staircase do not turn high once: {decisions}")
    index = flips[0]
    return (inputs[index - 1] + inputs[index]) / 2


def staircase_threshold(time, clock, level, decision, vdd, count, settle=15e-9):
    """The comparator's threshold from a rising input staircase, one level a strobe: the input at
    each rising clock edge and the decision settle seconds later, which must be a full swing."""
    inputs, decisions = [], []
    for edge in rising_edges(time, clock, vdd / 2, 0.0, count):
        inputs.append(value_at(time, level, edge))
        decided = value_at(time, decision, edge + settle)
        if abs(decided) < 0.5 * vdd:
            raise MeasureError(f"comparator output {decided:.3f} V at {edge + settle:g} s is not a decision")
        decisions.append(decided > 0)
    return decision_threshold(inputs, decisions)


def report(figures):
    for name, number in figures.items():
        if number is None or not math.isfinite(number):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {number:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
