import math

import measure


WINDOW = (100e-9, 1100e-9)


def main():
    waves, time, _ = measure.run_record("two_tone.dat")
    tones = measure.run_frequencies(waves, ("freq_rf", "freq_rf_2"))
    lo_hz, = measure.run_frequencies(waves, ("freq_lo",))
    output = measure.baseband(waves)
    second = measure.vector(waves, "v(rf_tone_2)")
    first = measure.vector(waves, "v(rf_emf)") - second

    # Each tone's available power, and the output at its baseband and at the two IM3 products,
    # referred to the input through each tone's own conversion gain.
    available = [measure.tone(time, wave, frequency, *WINDOW) / 2 for wave, frequency in zip((first, second), tones)]
    fundamental = [measure.tone(time, output, frequency - lo_hz, *WINDOW) for frequency in tones]
    products = [measure.tone(time, output, abs(2 * tones[k] - tones[1 - k] - lo_hz), *WINDOW) for k in range(2)]
    input_dbm = measure.dbm(available[0])
    gain = min(fundamental[k] / available[k] for k in range(2))
    fundamental_dbm = min(measure.dbm(fundamental[k] / gain) for k in range(2))
    im3_dbm = max(measure.dbm(product / gain) for product in products)
    measure.report({
        "tone_dbm": input_dbm,
        "gain_db": 20 * math.log10(gain),
        "im3_dbc": im3_dbm - fundamental_dbm,
        "iip3_dbm": input_dbm + (fundamental_dbm - im3_dbm) / 2,
    })


if __name__ == "__main__":
    measure.run(main)
