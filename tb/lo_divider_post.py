import cmath
import math
import sys

import numpy as np

import measure


PERIOD_TOLERANCE = 0.01   # share of an output period
PHASE_TOLERANCE_DEG = 2.0
SWING_TOLERANCE = 0.1     # share of the final differential peak
FREE_RUNNING_WINDOW = 100e-9
STEADY_WINDOW = 100e-9    # the range deck's quadrature window, at the end of its run


def schedule(waves, names):
    """Values that the deck writes as columns holding one number over the run."""
    values = []
    for name in names:
        column = measure.vector(waves, name)
        if np.ptp(column) != 0:
            raise measure.MeasureError(f"{name} is not one value over the run")
        values.append(float(column[0]))
    return values


def output_frequency(waves):
    """Half the LO2's frequency, which the deck writes in megahertz."""
    f_lo2, = schedule(waves, ("freq_lo2",))
    if not f_lo2 > 0:
        raise measure.MeasureError(f"LO2 of {f_lo2:g} MHz")
    return f_lo2 * 1e6 / 2


# QUADRATURE

def whole_periods(time, start, frequency):
    """The longest window from start to the end of the run that holds whole periods."""
    periods = math.floor((time[-1] - start) * frequency + 1e-6)
    if periods < 1:
        raise measure.MeasureError(f"no whole period of {frequency:g} Hz after {start:g} s")
    return start, min(start + periods / frequency, float(time[-1]))


def phasor(time, value, frequency, start, stop):
    """The complex amplitude of one frequency over a window of whole periods, so that a cosine of
    amplitude A and phase p reads A exp(jp)."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise measure.MeasureError(f"window of {periods:.4f} periods of {frequency:g} Hz is not whole")
    grid, samples = measure.window(time, value, start, stop)
    rotation = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(samples * rotation, grid) / (stop - start)


def quadrature(time, vi, vq, frequency, start, stop):
    """Q's lag behind I in degrees, in (-180, 180], and the two amplitudes."""
    zi = phasor(time, vi, frequency, start, stop)
    zq = phasor(time, vq, frequency, start, stop)
    if abs(zi) == 0 or abs(zq) == 0:
        raise measure.MeasureError("no output at the divided frequency")
    lag = -math.degrees(cmath.phase(zq / zi))
    if lag <= -180:
        lag += 360
    return lag, abs(zi), abs(zq)


def quadrature_error(lag_deg):
    """Q must lag I by a quarter period; Q leading I by 90 degrees is 180 degrees off."""
    return abs(lag_deg - 90)


def levels(time, positive, negative, start, stop):
    """High level and swing of the P output, single-ended, and the common mode of the pair."""
    inside = (time >= start) & (time <= stop)
    high = float(np.max(positive[inside]))
    swing = high - float(np.min(positive[inside]))
    common = measure.mean(time, (positive + negative) / 2, start, stop)
    return high, common, swing


def duty_pct(time, difference, start, stop):
    """The share of the window in which P is above N."""
    return 100 * measure.mean(time, (difference > 0).astype(float), start, stop)


def steady_figures(waves):
    time = measure.vector(waves, "time")
    frequency = output_frequency(waves)
    start, stop = whole_periods(time, time[0], frequency)
    vi = differential(waves, "i")
    vq = differential(waves, "q")
    lag, amplitude_i, amplitude_q = quadrature(time, vi, vq, frequency, start, stop)
    figures = {
        "quadrature_error_deg": quadrature_error(lag),
        "lag_deg": lag,
        "i_amplitude_v": amplitude_i,
        "q_amplitude_v": amplitude_q,
    }
    for side in ("i", "q"):
        high, common, swing = levels(time, measure.vector(waves, f"v({side}p)"),
                                     measure.vector(waves, f"v({side}n)"), start, stop)
        figures[f"{side}_high_v"] = high
        figures[f"{side}_cm_v"] = common
        figures[f"{side}_swing_v"] = swing
    figures["i_duty_pct"] = duty_pct(time, vi, start, stop)
    figures["q_duty_pct"] = duty_pct(time, vq, start, stop)
    figures["i_divider_ma"] = 1e3 * measure.mean(time, measure.vector(waves, "i_divider"), start, stop)
    for side in ("i", "q"):
        figures[f"isw_{side}_ua"] = 1e6 * measure.mean(time, measure.vector(waves, f"isw_{side}"), start, stop)
        figures[f"sw_{side}_v"] = measure.mean(time, measure.vector(waves, f"sw_{side}"), start, stop)
    return figures


# LOCK

def rising_crossings(time, value, after):
    """Every rising zero crossing after a time, linearly interpolated."""
    index = np.nonzero((value[:-1] <= 0) & (value[1:] > 0) & (time[1:] > after))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def lock_time(time, vi, vq, period, after):
    """The I rising crossing after which every output period lasts one period of the divided LO2,
    Q lags I by a quarter of it, and each period's differential peak lies near the final one."""
    edges = rising_crossings(time, vi, after)
    q_edges = rising_crossings(time, vq, after)
    if len(edges) < 20:
        raise measure.MeasureError(f"only {len(edges)} I periods after {after:g} s")
    final_peak = np.max(np.abs(vi[time > edges[-11]]))
    good = []
    for start, stop in zip(edges, edges[1:]):
        later = q_edges[q_edges > start]
        if len(later) == 0:
            good.append(False)
            continue
        lag_deg = (later[0] - start) / period * 360
        inside = (time >= start) & (time <= stop)
        peak = np.max(np.abs(vi[inside]))
        good.append(abs(stop - start - period) <= PERIOD_TOLERANCE * period
                    and abs(lag_deg - 90) <= PHASE_TOLERANCE_DEG
                    and abs(peak - final_peak) <= SWING_TOLERANCE * final_peak)
    if not good[-1]:
        raise measure.MeasureError("the outputs are not locked at the end of the run")
    bad = [index for index, flag in enumerate(good) if not flag]
    return edges[bad[-1] + 1] if bad else edges[0]


def free_running(time, vi, positive, start, stop):
    """Frequency and single-ended swing while no LO2 drives the divider. A divider at rest has no
    two crossings in the window and reads 0 MHz."""
    edges = rising_crossings(time, vi, start)
    edges = edges[edges < stop]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else 0.0
    inside = (time > start) & (time < stop)
    return frequency / 1e6, float(np.ptp(positive[inside]))


def differential(waves, side):
    return measure.vector(waves, f"v({side}p)") - measure.vector(waves, f"v({side}n)")


def above_supply(waves):
    """The highest excursion of any output above the supply as it ramps, and the lowest level."""
    supply = measure.vector(waves, "v(vdd)")
    outputs = [measure.vector(waves, f"v({name})") for name in ("ip", "in", "qp", "qn")]
    return max(float(np.max(output - supply)) for output in outputs), min(float(np.min(output)) for output in outputs)


# RUNS

def bench():
    waves = measure.run_record("steady.dat")[0]
    figures = steady_figures(waves)
    startup_runs, = schedule(waves, ("startup_runs",))
    if startup_runs == 0:
        measure.report(figures)
        return
    if startup_runs != 1:
        raise measure.MeasureError(f"startup_runs is {startup_runs:g}, neither 0 nor 1")

    # LO2 RUNNING THROUGH THE RAMP
    waves, time, _ = measure.run_record("startup_lo.dat")
    f_lo2, ramp_ns, _ = schedule(waves, ("freq_lo2", "ramp_ns", "lo_on_ns"))
    period = 2 / (f_lo2 * 1e6)
    locked = lock_time(time, differential(waves, "i"), differential(waves, "q"), period, 0.0)
    figures["lock_after_ramp_ns"] = max(locked * 1e9 - ramp_ns, 0.0)
    above_ramp, low_ramp = above_supply(waves)

    # NO LO2, THEN THE LO2 ARRIVES
    waves, time, _ = measure.run_record("startup_nolo.dat")
    f_lo2, _, lo_on_ns = schedule(waves, ("freq_lo2", "ramp_ns", "lo_on_ns"))
    period = 2 / (f_lo2 * 1e6)
    lo_on = lo_on_ns * 1e-9
    vi = differential(waves, "i")
    figures["free_running_mhz"], figures["free_running_swing_v"] = free_running(
        time, vi, measure.vector(waves, "v(ip)"), lo_on - FREE_RUNNING_WINDOW, lo_on)
    locked = lock_time(time, vi, differential(waves, "q"), period, lo_on)
    figures["lock_after_lo_ns"] = (locked - lo_on) * 1e9
    above_late, low_late = above_supply(waves)

    # Clipped at zero because the row bounds an excursion; below the supply there is none
    figures["startup_above_vdd_mv"] = max(above_ramp, above_late, 0.0) * 1e3
    figures["startup_low_v"] = min(low_ramp, low_late)
    measure.report(figures)


def input_range():
    """One point of the input range: the divider runs free from the power-up until the LO2
    arrives, and a point that is not locked at the end of the run is printed as such."""
    waves, time, _ = measure.run_record("range.dat")
    f_lo2, lo2_peak, lo_on_ns = schedule(waves, ("freq_lo2", "lo2_peak_v", "lo_on_ns"))
    frequency = f_lo2 * 1e6 / 2
    lo_on = lo_on_ns * 1e-9
    vi, vq = differential(waves, "i"), differential(waves, "q")
    positive = measure.vector(waves, "v(ip)")
    figures = {"lo2_mhz": f_lo2, "lo2_peak_v": lo2_peak}
    figures["free_running_mhz"], figures["free_running_swing_v"] = free_running(
        time, vi, positive, lo_on - FREE_RUNNING_WINDOW, lo_on)

    # Output frequency and swing over the last window, locked or not
    stop = time[-1]
    start = stop - STEADY_WINDOW
    edges = rising_crossings(time, vi, start)
    if len(edges) < 2:
        raise measure.MeasureError(f"fewer than two I periods in the last {STEADY_WINDOW * 1e9:g} ns")
    figures["output_mhz"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6
    figures["swing_v"] = float(np.ptp(positive[time >= start]))

    try:
        locked = lock_time(time, vi, vq, 1 / frequency, lo_on)
    except measure.MeasureError:
        locked = None
    figures["locked"] = 0.0 if locked is None else 1.0
    if locked is not None:
        figures["lock_after_lo_ns"] = (locked - lo_on) * 1e9
        start, stop = whole_periods(time, stop - STEADY_WINDOW, frequency)
        lag, amplitude_i, amplitude_q = quadrature(time, vi, vq, frequency, start, stop)
        figures["quadrature_error_deg"] = quadrature_error(lag)
        figures["i_amplitude_v"] = amplitude_i
        figures["q_amplitude_v"] = amplitude_q
    measure.report(figures)


def main(arguments):
    if arguments == []:
        bench()
    elif arguments == ["range"]:
        input_range()
    else:
        raise measure.MeasureError("usage: lo_divider_post.py [range]")


if __name__ == "__main__":
    measure.run(lambda: main(sys.argv[1:]))
