import math

import measure


LO_WINDOW = 140 / measure.LO_HZ   # 153.8 ns of whole LO periods
BASEBAND_HZ = 5e6
DEVICE = "@m.xrx.{}.msky130_fd_pr__nfet_01v8[id]"
BIAS_INPUTS = {"lna": "xlna.xmb", "mixer": "xmix.xna", "lo": "xlo.xdio", "bbamp": "xbb.xbias_diode",
               "dac": "xdac.xtrack.xbias_diode"}


def main():
    measure.fixed_frequencies()
    waves, time, vdd = measure.run_record("channel.dat")
    output = measure.baseband(waves)
    rf_pin = measure.vector(waves, "v(rfpin)")
    supply = -measure.vector(waves, "i(vdd)")
    gm_gate = measure.vector(waves, "v(xrx.xmix.rf)")
    lna_signal = measure.vector(waves, DEVICE.format("xlna.xm2"))
    tone_start = measure.value_at(time, measure.vector(waves, "v(sched_tone)"), time[0])

    # CALIBRATION
    # E0 captures CAL_EN, E2 is the first strobe, E7 the last and E8 gives done.
    enabled, edges = measure.calibration_edges(waves, time, vdd, 9)
    finished = measure.crossing(time, measure.vector(waves, "v(done)"), vdd / 2, after=enabled)
    if not 0 < finished - edges[8] < 5e-9:
        raise measure.MeasureError(f"done at {finished:g} s, not at the eighth edge {edges[8]:g} s")
    code = measure.final_code(waves, time, finished + 50e-9, vdd)

    # RESIDUAL WINDOW
    # LNA on, no tone, from 60 ns after done, over whole LO periods.
    residual_start = finished + 60e-9
    residual_stop = residual_start + LO_WINDOW
    if residual_stop > tone_start:
        raise measure.MeasureError("the residual window runs into the tone")
    residual = measure.mean(time, output, residual_start, residual_stop)
    lo_at_pin = measure.tone(time, rf_pin, measure.LO_HZ, residual_start, residual_stop)

    # LNA TOGGLES
    # The Gm gate at the first strobe against its value at the last, both with the LNA off, and at
    # the start of the residual window against its mean over the window, with the LNA on.
    gate_off = measure.mean(time, gm_gate, edges[7] - LO_WINDOW / 2, edges[7])
    gate_on = measure.mean(time, gm_gate, residual_start, residual_stop)
    gate_first_strobe = measure.mean(time, gm_gate, edges[2] - 5e-9, edges[2])
    gate_window_start = measure.mean(time, gm_gate, residual_start - 5e-9, residual_start)

    # TONE
    # Two whole periods of 5 MHz, ending with the run, at least 40 ns after the tone starts.
    tone_stop = time[-1]
    tone_begin = tone_stop - 2 / BASEBAND_HZ
    if tone_begin < tone_start + 40e-9:
        raise measure.MeasureError("the tone window starts before the tone settles")
    baseband = measure.tone(time, output, BASEBAND_HZ, tone_begin, tone_stop)
    available = measure.tone(time, measure.vector(waves, "v(rf_emf)"), 915e6, tone_begin, tone_stop) / 2
    power = vdd * measure.mean(time, supply, tone_begin, tone_stop)

    figures = {
        "cal_time_ns": (finished - enabled) * 1e9,
        "code_final": code,
        "code_margin": measure.code_margin(code),
        "residual_mv": abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
        "lo_leak_dbm": measure.dbm(lo_at_pin),
        "baseband_mv": baseband * 1e3,
        "gain_db": 20 * math.log10(baseband / available),
        "power_mw": power * 1e3,
        "i_lna_ma": measure.mean(time, lna_signal, tone_begin, tone_stop) * 1e3,
        "lna_off_first_strobe_ua": abs(measure.mean(time, lna_signal, edges[2] - 5e-9, edges[2])) * 1e6,
        "gate_first_strobe_mv": abs(gate_first_strobe - gate_off) * 1e3,
        "gate_window_start_mv": abs(gate_window_start - gate_on) * 1e3,
        "extracted_cells": len(measure.extracted_cells(measure.environment("SIGNOFF_DIR"))),
    }
    for block, device in BIAS_INPUTS.items():
        current = measure.vector(waves, DEVICE.format(device))
        figures[f"i_bias_{block}_ua"] = measure.mean(time, current, tone_begin, tone_stop) * 1e6
    # The DAC's reference current is not a bias copy: it is half the supply over the poly, so it
    # moves with the corner by design (about 40 uA at tt).
    reference = measure.vector(waves, DEVICE.format("xdac.xref"))
    figures["i_dac_reference_ua"] = measure.mean(time, reference, tone_begin, tone_stop) * 1e6
    measure.report(figures)


if __name__ == "__main__":
    measure.run(main)
