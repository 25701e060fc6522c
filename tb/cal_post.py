import measure


LO_WINDOW = 70 / measure.LO_HZ   # 76.9 ns of whole LO periods
SETTLED_BEFORE_EDGE = 3e-9


def main():
    measure.fixed_frequencies()
    waves, time, vdd = measure.run_record("cal.dat")
    output = measure.baseband(waves)
    rf_pin = measure.vector(waves, "v(rfpin)")

    # EDGES
    # E0 captures CAL_EN, E2 is the first strobe, E7 the last and E8 gives done.
    enabled, edges = measure.calibration_edges(waves, time, vdd, 9)
    last_strobe, done_edge = edges[7], edges[8]
    measure.check_periods(edges[:8], measure.CLOCK_PERIOD)
    if done_edge - last_strobe < LO_WINDOW + 40e-9:
        raise measure.MeasureError(f"no clock pause between {last_strobe:g} and {done_edge:g} s")
    finished = measure.crossing(time, measure.vector(waves, "v(done)"), vdd / 2, after=enabled)
    if not 0 < finished - done_edge < 5e-9:
        raise measure.MeasureError(f"done at {finished:g} s, not at the eighth edge {done_edge:g} s")

    # WINDOWS
    # Pretrim before CAL_EN, the final code with the LNA off in the pause, the residual after done.
    def settled_mean(edge):
        return measure.mean(time, output, edge - SETTLED_BEFORE_EDGE - LO_WINDOW, edge - SETTLED_BEFORE_EDGE)

    pretrim = settled_mean(enabled)
    final_lna_off = settled_mean(done_edge)
    ripple = measure.tone(time, output, measure.LO_HZ, done_edge - SETTLED_BEFORE_EDGE - LO_WINDOW,
                          done_edge - SETTLED_BEFORE_EDGE)
    residual_start = finished + 60e-9
    residual_stop = residual_start + 2 * LO_WINDOW
    residual = measure.mean(time, output, residual_start, residual_stop)
    lo_at_pin = measure.tone(time, rf_pin, measure.LO_HZ, residual_start, residual_stop)

    code = measure.final_code(waves, time, finished + 50e-9, vdd)

    # SWITCHED CURRENT
    # The two switch drains' currents through the series resistors of the mixer's drain filter
    switched = sum(abs(measure.vector(waves, f"@r.xrx.xmix.xrx{side}.rbody[i]")) for side in ("p", "n"))

    figures = {
        "residual_mv": abs(residual) * 1e3,
        "pretrim_mv": abs(pretrim) * 1e3,
        "pretrim_signed_mv": pretrim * 1e3,
        "code_final": code,
        "code_margin": measure.code_margin(code),
        "dc_lna_off_mv": final_lna_off * 1e3,
        "dc_lna_on_mv": residual * 1e3,
        "lo_ripple_mv": ripple * 1e3,
        "lo_pin_dbm": measure.dbm(lo_at_pin),
        "isw_ua": measure.mean(time, switched, residual_start, residual_stop) * 1e6,
        "extracted_cells": len(measure.extracted_cells(measure.environment("SIGNOFF_DIR"))),
    }

    # LNA SHIFT
    # The half step leaves at the same edge as the LNA comes back, so its share of the jump is
    # taken out with the step measured between the reset code and the final code, both with the
    # LNA on and the half step on the P side.
    if abs(code - 32) >= 2:
        step = (pretrim - residual) / (code - 32)
        figures["step_mv"] = step * 1e3
        figures["lna_shift_mv"] = (residual - final_lna_off + step / 2) * 1e3
    else:
        print(f"lna_shift_mv not measured: final code {code} is too close to the reset code")
    measure.report(figures)


if __name__ == "__main__":
    measure.run(main)
