import math

import measure


WINDOW_START = 100e-9


def main():
    waves, time, _ = measure.run_record("gain.dat")
    rf_hz, lo_hz = measure.run_frequencies(waves)
    baseband_hz = rf_hz - lo_hz
    window = measure.whole_window(time, WINDOW_START, (baseband_hz, rf_hz))
    baseband = measure.tone(time, measure.baseband(waves), baseband_hz, *window)
    available = measure.tone(time, measure.vector(waves, "v(rf_emf)"), rf_hz, *window) / 2
    measure.report({"gain_db": 20 * math.log10(baseband / available),
                    "extracted_cells": len(measure.extracted_cells(measure.environment("SIGNOFF_DIR")))})


if __name__ == "__main__":
    measure.run(main)
