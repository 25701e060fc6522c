import sys

import measure


LO_WINDOW = 70 / measure.LO_HZ   # 76.9 ns of whole LO periods


EDGE_TOLERANCE = 5e-9


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("E0", "E1"):
        raise measure.MeasureError("usage: settle_post.py E0|E1, the edge at which the LNA turns off")
    lna_edge = int(arguments[0][1])
    measure.fixed_frequencies()
    waves, time, vdd = measure.run_record("settle.dat")
    output = measure.baseband(waves)
    clock = measure.vector(waves, "v(clk)")

    # EDGES
    # E0 captures CAL_EN and E1 applies the start code. The clock must stay low from there on.
    enabled, edges = measure.calibration_edges(waves, time, vdd, 2)
    lna_off = measure.crossing(time, measure.vector(waves, "v(xrx.lna_en)"), vdd / 2, rising=False, after=enabled)
    if not 0 < lna_off - edges[lna_edge] < EDGE_TOLERANCE:
        raise measure.MeasureError(f"the LNA turned off at {lna_off:g} s, not at E{lna_edge} {edges[lna_edge]:g} s")
    try:
        late = measure.crossing(time, clock, vdd / 2, after=edges[1] + 1e-12)
    except measure.MeasureError:
        late = None
    if late is not None:
        raise measure.MeasureError(f"clock edge at {late:g} s during the pause")
    strobe = edges[1] + measure.CLOCK_PERIOD

    # SETTLED VALUE
    settled_stop = time[-1]
    settled_start = settled_stop - LO_WINDOW
    if settled_start < strobe + 2 * measure.CLOCK_PERIOD:
        raise measure.MeasureError("the pause is too short for a settled window")
    settled = measure.mean(time, output, settled_start, settled_stop)
    at_strobe = measure.value_at(time, output, strobe)

    measure.report({
        "lna_off_after_edge_ns": (lna_off - edges[lna_edge]) * 1e9,
        "settle_error_mv": abs(at_strobe - settled) * 1e3,
        "settle_error_signed_mv": (at_strobe - settled) * 1e3,
        "settled_mv": settled * 1e3,
        "lo_ripple_mv": measure.tone(time, output, measure.LO_HZ, settled_start, settled_stop) * 1e3,
    })


if __name__ == "__main__":
    measure.run(lambda: main(sys.argv[1:]))
