import numpy as np

import measure


PERIOD_TOLERANCE = 0.01   # share of an output period
PHASE_TOLERANCE_DEG = 2.0
SWING_TOLERANCE = 0.1     # share of the final differential peak


def schedule(waves):
    """The LO2 frequency, the ramp's end and the LO2's arrival, from the record's columns."""
    values = []
    for name in ("freq_lo2", "ramp_ns", "lo_on_ns"):
        column = measure.vector(waves, name)
        if np.ptp(column) != 0:
            raise measure.MeasureError(f"{name} is not one value over the run")
        values.append(float(column[0]))
    return values[0] * 1e6, values[1] * 1e-9, values[2] * 1e-9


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


def differential(waves, side):
    return measure.vector(waves, f"v({side}p)") - measure.vector(waves, f"v({side}n)")


def main():
    figures = {}
    highest, lowest = -np.inf, np.inf

    # LO2 RUNNING THROUGH THE RAMP
    waves, time, vdd = measure.run_record("startup_lo.dat")
    f_lo2, ramp_end, _ = schedule(waves)
    period = 2 / f_lo2
    locked = lock_time(time, differential(waves, "i"), differential(waves, "q"), period, 0.0)
    figures["lock_after_ramp_ns"] = max(locked - ramp_end, 0.0) * 1e9
    for name in ("ip", "in", "qp", "qn"):
        highest = max(highest, np.max(measure.vector(waves, f"v({name})")))
        lowest = min(lowest, np.min(measure.vector(waves, f"v({name})")))

    # NO LO2, THEN THE LO2 ARRIVES
    # The self-oscillation is read over the last 100 ns before the LO2 arrives
    waves, time, vdd = measure.run_record("startup_nolo.dat")
    f_lo2, ramp_end, lo_on = schedule(waves)
    vi = differential(waves, "i")
    start = lo_on - 100e-9
    edges = rising_crossings(time, vi, start)
    edges = edges[edges < lo_on]
    if len(edges) >= 2:
        figures["free_running_mhz"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6
    else:
        figures["free_running_mhz"] = 0.0
    inside = (time > start) & (time < lo_on)
    ip = measure.vector(waves, "v(ip)")
    figures["free_running_swing_v"] = float(np.ptp(ip[inside]))
    locked = lock_time(time, vi, differential(waves, "q"), period, lo_on)
    figures["lock_after_lo_ns"] = (locked - lo_on) * 1e9
    for name in ("ip", "in", "qp", "qn"):
        highest = max(highest, np.max(measure.vector(waves, f"v({name})")))
        lowest = min(lowest, np.min(measure.vector(waves, f"v({name})")))

    figures["startup_high_v"] = highest
    figures["startup_low_v"] = lowest
    figures["startup_above_vdd_mv"] = max(highest - vdd, 0.0) * 1e3
    measure.report(figures)


if __name__ == "__main__":
    measure.run(main)
