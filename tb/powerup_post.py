import measure


LO_WINDOW = 140 / measure.LO_HZ   # 153.8 ns of whole LO periods
DEVICE = "@m.xrx.{}.msky130_fd_pr__nfet_01v8[id]"

# name, vector, share of the final value or absolute band, whether the LNA's enable moves it
BLOCKS = [
    ("bias", DEVICE.format("xlna.xmb"), 0.01, None, False),
    ("lna_current", DEVICE.format("xlna.xm2"), 0.01, None, True),
    ("gm_reference", "@m.xrx.xmix.xpd.msky130_fd_pr__pfet_01v8_lvt[id]", 0.01, None, False),
    ("switched_current", "switched", 0.01, None, False),
    ("dac_reference", DEVICE.format("xdac.xref"), 0.01, None, False),
    ("cmfb", "bbout_cm", None, 1e-3, True),
]
LO_AVERAGE = 8 / measure.LO_HZ


def main():
    waves, time, vdd = measure.run_record("powerup.dat")
    output = measure.baseband(waves)
    waves["bbout_cm"] = (measure.vector(waves, "v(bbout_p)") + measure.vector(waves, "v(bbout_n)")) / 2
    waves["switched"] = sum(abs(measure.vector(waves, f"@r.xrx.xmix.xrx{side}.rbody[i]")) for side in ("p", "n"))

    # SUPPLY AND CALIBRATION
    supply_up = measure.crossing(time, measure.vector(waves, "v(vdd)"), 0.99 * vdd)
    enabled, edges = measure.calibration_edges(waves, time, vdd, 9)
    finished = measure.crossing(time, measure.vector(waves, "v(done)"), vdd / 2, after=enabled)
    if not 0 < finished - edges[8] < 5e-9:
        raise measure.MeasureError(f"done at {finished:g} s, not at the eighth edge {edges[8]:g} s")
    lna_off = (edges[0], finished + 60e-9)

    # START-UP
    # Each block's final value is its mean over the last window; settled means within the band
    # from then on. Every figure carries some of the LO, so each is averaged over eight LO periods
    # first. The LNA is off while it calibrates, so figures that follow it skip that time.
    stop = time[-1]
    start = stop - LO_WINDOW
    figures = {"supply_us": supply_up * 1e6}
    for name, vector, share, band, follows_lna in BLOCKS:
        value = measure.moving_average(time, measure.vector(waves, vector), LO_AVERAGE)
        final = measure.mean(time, value, start, stop)
        width = abs(final) * share if share else band
        skip = (lna_off,) if follows_lna else ()
        figures[f"{name}_us"] = measure.settling_time(time, value, final, width, 0.0, skip) * 1e6
        figures[f"{name}_final"] = final

    # CALIBRATION RIGHT AFTER POWER-UP
    # Its residual is read at the end of the run, once every block has settled.
    code = measure.final_code(waves, time, stop, vdd)
    figures.update({
        "cal_request_us": enabled * 1e6,
        "cal_time_ns": (finished - enabled) * 1e9,
        "code_final": code,
        "residual_mv": abs(measure.mean(time, output, start, stop)) * 1e3,
        "residual_after_done_mv": abs(measure.mean(time, output, finished + 60e-9, finished + 60e-9 + LO_WINDOW)) * 1e3,
    })
    figures["settled_us"] = max(figures[f"{name}_us"] for name, *_ in BLOCKS)
    measure.report(figures)


if __name__ == "__main__":
    measure.run(main)
