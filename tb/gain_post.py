import math

import measure


BASEBAND_HZ = 5e6
RF_HZ = 915e6
WINDOW = (100e-9, 300e-9)


def main():
    waves, time, _ = measure.run_record("gain.dat")
    baseband = measure.tone(time, measure.baseband(waves), BASEBAND_HZ, *WINDOW)
    available = measure.tone(time, measure.vector(waves, "v(rf_emf)"), RF_HZ, *WINDOW) / 2
    measure.report({"gain_db": 20 * math.log10(baseband / available),
                    "extracted_cells": len(measure.extracted_cells(measure.environment("SIGNOFF_DIR")))})


if __name__ == "__main__":
    measure.run(main)
