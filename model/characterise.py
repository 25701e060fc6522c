import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tb"))

import measure  # noqa: E402
import measures  # noqa: E402
from measures import MeasureError  # noqa: E402

LO_HZ = 910e6
DRAWN_CELLS = ("mixer_core", "dac_array")
SPICE_SECONDS = 600
MODEL_SECONDS = 120

# Channel tones, -60 dBm each, 2.5 to 20 MHz above the LO; the window holds whole periods of all.
CHANNEL_TONES_HZ = (912.5e6, 915e6, 920e6, 930e6)
CHANNEL_TONE_COLUMNS = ("tone_912", "tone_915", "tone_920", "tone_930")
CHANNEL_WINDOW = 400e-9
TONE_START = 60e-9
CHANNEL_STOP = 500e-9
MINUS_60_DBM_EMF = 632.5e-6

# Compression: the LNA by one tone at three EMF levels, the first the small-signal reference. The
# mixer and the BB amp by two equal tones 1 MHz apart, with IM3 read at 4 and 7 MHz. A single tone
# misses the beat at 1 MHz, which the mixer's bias loops follow, and the single-tone gain moved by
# less than its settling error at any level the cubic still holds.
LNA_LEVELS = (0.02, 0.15, 0.3)
MIXER_TONE = 0.012             # source amplitude a tone, about 10 mV at the Gm gate
MIXER_SETTLE = 150e-9
BASEBAND_TONE = 22e-6          # a tone at the mixer outputs, about 15 mV at the BB amp's input
BASEBAND_SETTLE = 200e-9
BASEBAND_HZ = 5e6
TWO_TONE_WINDOW = 1e-6         # whole periods of every product on the 1 MHz grid

COMPARATOR_STEPS = 21
COMPARATOR_FIRST = -1e-3
COMPARATOR_STEP = 0.1e-3


class SpiceError(Exception):
    pass


# DECKS
# Each deck includes the run's header and netlist first. The parents that the leaf cells sit in
# (mixer, offset DAC, the channel's top) and the board are copied in without their .include lines,
# so no listed cell is defined twice.

# ngspice lowercases a deck's text, d_cosim's path included, so the logic is copied into the run
# folder and named there without a directory.
LOGIC_IN_PARENTS = "$ROOT/build/sar.vvp"
LOGIC_IN_RUN = "sar.vvp"


def stage_logic(folder):
    built = os.path.join(ROOT, "build", "sar.vvp")
    if not os.path.isfile(built):
        raise MeasureError(f"no search logic build {built}; make builds it")
    shutil.copyfile(built, os.path.join(folder, LOGIC_IN_RUN))


def parent_text(relative):
    with open(os.path.join(ROOT, relative)) as handle:
        lines = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    text = "\n".join(lines).replace(LOGIC_IN_PARENTS, LOGIC_IN_RUN)
    if "$ROOT" in text:
        raise MeasureError(f"{relative} names $ROOT other than as {LOGIC_IN_PARENTS}")
    return text


def includes(parents):
    lines = [f".include {measure.environment('SIGNOFF_HEADER')}",
             f".include {measure.environment('SIGNOFF_NETLIST')}"]
    return "\n".join(lines + [parent_text(parent) for parent in parents])


def write_deck(name, text, folder):
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"deck {name} has markers left: {left}")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def template(name, parents, **fields):
    with open(os.path.join(HERE, "decks", name)) as handle:
        text = handle.read()
    text = text.replace("@INCLUDES@", includes(parents))
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", value)
    return text


SPICE_FAILURES = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|singular matrix|"
                            r"no such vector|no convergence|run simulation\(s\) aborted", re.IGNORECASE)


def run_spice(deck, folder):
    """ngspice in batch mode on one thread; a non-zero exit or an error line fails the run."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SPICE_SECONDS)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck} ran past {SPICE_SECONDS} s")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    with open(log, errors="replace") as handle:
        for line in handle:
            if SPICE_FAILURES.search(line):
                raise SpiceError(f"{log}: {line.strip()[:120]}")
    return log


# BLOCK BENCHES

def lna_bench(folder):
    levels = " ".join(f"{level:g}" for level in LNA_LEVELS)
    deck = write_deck("lna.sp", template("lna.sp", ["cells/mixer.sp", "tb/board.sp"], levels=levels), folder)
    log = run_spice(deck, folder)
    figures = measures.read_figures(log, ["lna_input_noise_nv", "lna_gain_ac_db"])

    gains = []
    for level in LNA_LEVELS:
        table = measures.load_table(os.path.join(folder, f"lna_level_{level:g}"), "time")
        time = measures.column(table, "time")
        stop = time[-1]
        start = stop - 20 / 915e6
        emf = measures.tone(time, measures.column(table, "v(src)"), 915e6, start, stop)
        gate = measures.tone(time, measures.column(table, "v(xmix.rf)"), 915e6, start, stop)
        gains.append(gate / emf)
    small_signal, coefficient = measures.cubic_coefficient(LNA_LEVELS, gains)
    return {
        "lna_gain_db": figures["lna_gain_ac_db"],
        "lna_gain_tran_db": 20 * math.log10(2 * gains[0]),
        "lna_input_noise_nv": figures["lna_input_noise_nv"],
        "lna_gate_per_emf": small_signal,
        "lna_cubic": coefficient,
    }


def two_tone_sources(name, node_from, node_to, amplitude, frequencies, start, current=False):
    """Two equal tones from start: series voltage sources in a chain, or parallel currents. Returns
    their lines and the alter commands that silence and restore them."""
    lines, silence, restore = [], [], []
    for index, frequency in enumerate(frequencies):
        source = f"{'i' if current else 'v'}{name}{index}"
        silence.append(f"alter @{source}[sin] = [ 0 0 {frequency:.9g} {start:.9g} ]")
        restore.append(f"alter @{source}[sin] = [ 0 {amplitude:.6g} {frequency:.9g} {start:.9g} ]")
        if current:
            lines.append(f"{source} {node_from} {node_to} dc 0 sin(0 {amplitude:.6g} {frequency:.9g} {start:.9g})")
        else:
            low = node_to if index == len(frequencies) - 1 else f"{name}_{index + 1}"
            high = node_from if index == 0 else f"{name}_{index}"
            lines.append(f"{source} {low} {high} dc 0 sin(0 {amplitude:.6g} {frequency:.9g} {start:.9g})")
    return "\n".join(lines), "\n".join(silence), "\n".join(restore)


def intermodulation(time, input_wave, output_wave, input_hz, output_hz, begin, end):
    """Gain and cubic c of gain = a1 (1 + c A^2) from two equal tones of amplitude A: the output's
    IM3 is 3/4 |a3| A^3 against a fundamental of a1 A, so |c| = IM3 / (fundamental A^2). The weaker
    fundamental and the stronger product are taken, and the cubic is taken as compressive."""
    amplitude = min(measures.tone(time, input_wave, frequency, begin, end) for frequency in input_hz)
    fundamental = min(measures.tone(time, output_wave, frequency, begin, end) for frequency in output_hz[:2])
    product = max(measures.tone(time, output_wave, frequency, begin, end) for frequency in output_hz[2:])
    return amplitude, fundamental / amplitude, -product / (fundamental * amplitude ** 2)


def mixer_bench(folder):
    tones, _, _ = two_tone_sources("tone", "lna_dc", "rf_src", MIXER_TONE, (915e6, 916e6), 0.0)
    stop = MIXER_SETTLE + TWO_TONE_WINDOW + 1e-9
    deck = write_deck("mixer.sp", template("mixer.sp", ["cells/mixer.sp"], tones=tones, stop=f"{stop:.9g}"), folder)
    run_spice(deck, folder)

    table = measures.load_table(os.path.join(folder, "mixer_levels.dat"), "time")
    gate, gain, coefficient = intermodulation(measures.column(table, "time"), measures.column(table, "v(xmix.rf)"),
                                              measures.column(table, "filter"), (915e6, 916e6),
                                              (5e6, 6e6, 4e6, 7e6), MIXER_SETTLE, MIXER_SETTLE + TWO_TONE_WINDOW)
    return {"mixer_gain_5mhz_db": 20 * math.log10(gain), "mixer_gate_tone_mv": gate * 1e3,
            "mixer_per_gate": gain, "mixer_cubic": coefficient}


def baseband_bench(folder, vdd):
    tones, silence, restore = two_tone_sources("tone", "mix_n", "mix_p", BASEBAND_TONE, (5e6, 6e6), 0.0,
                                               current=True)
    stop = BASEBAND_SETTLE + TWO_TONE_WINDOW
    deck = write_deck("baseband.sp", template("baseband.sp", ["cells/mixer.sp", "cells/offset_dac.sp"],
                                              tones=tones, tones_off=silence, tones_on=restore,
                                              stop=f"{stop:.9g}", vdd=f"{vdd:g}"), folder)
    log = run_spice(deck, folder)
    codes = (0, 1, 2, 4, 8, 16, 32, 63)
    names = [f"dac_{kind}_{code}" for kind in ("output", "current") for code in codes + ("half",)]
    names.append("offset_output")
    figures = measures.read_figures(log, names)

    # RESPONSE
    table = measures.load_table(os.path.join(folder, "baseband_ac.dat"), "frequency")
    frequency = measures.column(table, "frequency")
    filter_response = measures.column(table, "filter_re") + 1j * measures.column(table, "filter_im")
    output_response = measures.column(table, "output_re") + 1j * measures.column(table, "output_im")
    amplifier = output_response / filter_response
    filter_poles = measures.fit_poles(frequency, filter_response, 2, 300e6)
    amplifier_f0, amplifier_q = measures.fit_section(frequency, amplifier, 500e6)
    filter_loss_5mhz = np.interp(math.log10(5e6), np.log10(frequency), np.abs(filter_response)) / abs(filter_response[0])
    transimpedance = abs(output_response[0])

    # DAC AND OFFSET
    # BBOUT at the ends of the range lies where the BB amp compresses by about 1 %, so the DAC's
    # terms come from its currents through the small-signal transimpedance, which is what the
    # model applies. BBOUT must still fall as the code rises.
    if figures["dac_output_0"] <= figures["dac_output_63"]:
        raise MeasureError("BBOUT does not fall from code 0 to code 63")
    direction = math.copysign(1.0, figures["dac_current_0"] - figures["dac_current_63"])
    equivalent = {code: direction * transimpedance / 2 * figures[f"dac_current_{code}"] for code in codes}
    step, half_step, errors = measures.dac_parameters(equivalent, direction * transimpedance / 2
                                                      * figures["dac_current_half"])
    end_to_end_step = (figures["dac_output_0"] - figures["dac_output_63"]) / 63
    offset = figures["offset_output"] + measures.dac_term(32, 0, step, half_step, errors)

    # BB AMP COMPRESSION
    table = measures.load_table(os.path.join(folder, "baseband_levels.dat"), "time")
    filtered, gain_5mhz, coefficient = intermodulation(
        measures.column(table, "time"), measures.column(table, "filter"), measures.column(table, "output"),
        (5e6, 6e6), (5e6, 6e6, 4e6, 7e6), BASEBAND_SETTLE, BASEBAND_SETTLE + TWO_TONE_WINDOW)

    result = {
        "bb_gain_db": 20 * math.log10(abs(amplifier[0])),
        "bb_gain_5mhz_tran_db": 20 * math.log10(gain_5mhz),
        "filter_pole1_mhz": filter_poles[0] / 1e6,
        "filter_pole2_mhz": filter_poles[1] / 1e6,
        "bb_f0_mhz": amplifier_f0 / 1e6,
        "bb_q": amplifier_q,
        "filter_loss_5mhz_db": -20 * math.log10(filter_loss_5mhz),
        "transimpedance_kohm": transimpedance / 1e3,
        "dac_step_mv": step * 1e3,
        "dac_step_end_to_end_mv": end_to_end_step * 1e3,
        "dac_unit_ua": abs(figures["dac_current_63"] - figures["dac_current_0"]) / 126 * 1e6,
        "half_step_mv": half_step * 1e3,
        "offset_mv": offset * 1e3,
        "bb_input_tone_mv": filtered * 1e3,
        "bb_cubic": coefficient,
    }
    for k, error in enumerate(errors):
        result[f"dac_error_{k}"] = error
    return result


def comparator_bench(folder):
    # STAIRCASE
    # Strobes rise at 10 ns + k 40 ns; the input moves 20 ns before each.
    points_p, points_n = ["0 0"], ["0 0"]
    for step in range(COMPARATOR_STEPS):
        level = COMPARATOR_FIRST + step * COMPARATOR_STEP
        change = max(40e-9 * step - 10e-9, 0.0)
        if step:
            points_p.append(f"{change:.9g} {(level - COMPARATOR_STEP) / 2:.6g}")
            points_n.append(f"{change:.9g} {-(level - COMPARATOR_STEP) / 2:.6g}")
        points_p.append(f"{change + 100e-12:.9g} {level / 2:.6g}")
        points_n.append(f"{change + 100e-12:.9g} {-level / 2:.6g}")
    staircase = (f"vstep_p drive_p cm dc 0 ac 0 pwl({' '.join(points_p)})\n"
                 f"vstep_n drive_n cm dc 0 pwl({' '.join(points_n)})")
    stop = 10e-9 + 40e-9 * COMPARATOR_STEPS
    deck = write_deck("comparator.sp", template("comparator.sp", [], staircase=staircase, stop=f"{stop:.9g}"), folder)
    log = run_spice(deck, folder)
    figures = measures.read_figures(log, ["preamp_noise_v", "preamp_gain"])

    table = measures.load_table(os.path.join(folder, "comparator_staircase.dat"), "time")
    vdd = float(measure.environment("SIGNOFF_VDD"))
    threshold = measure.staircase_threshold(measures.column(table, "time"), measures.column(table, "v(clk)"),
                                            measures.column(table, "input"), measures.column(table, "decision"),
                                            vdd, COMPARATOR_STEPS)
    return {"cmp_offset_mv": -threshold * 1e3,
            "cmp_noise_mv": figures["preamp_noise_v"] / figures["preamp_gain"] * 1e3}


def calnoise_bench(folder):
    """The calibration-path noise bench as it stands, with the BB output density at 5 MHz added to
    its balanced part, before the switches are held."""
    with open(os.path.join(ROOT, "tb", "calnoise.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join(body)
    added = ("noise v(bbout_p, bbout_n) vrf lin 1 5e6 5e6 1\n"
             "let bbout_density_nv = onoise_spectrum*1e9\n"
             "echo \"bbout_density_nv = $&bbout_density_nv\"\n\n")
    if text.count("\n* HELD\n") != 1:
        raise MeasureError("tb/calnoise.sp does not have one HELD section")
    text = text.replace("\n* HELD\n", "\n" + added + "* HELD\n")
    deck = lines[0] + "\n" + includes(["cells/mixer.sp", "cells/offset_dac.sp", "tb/board.sp"]) + "\n" + text + "\n"
    path = write_deck("calnoise.sp", deck, folder)
    log = run_spice(path, folder)
    return measures.read_figures(log, ["bbout_noise_mv", "cal_noise_mv", "cal_noise_3sigma_mv", "latch_noise_mv",
                                       "bbout_density_nv"])


# CHANNEL ON TRANSISTORS

def channel_bench(folder, vdd):
    stage_logic(folder)
    deck = write_deck("channel.sp", template("channel.sp", ["cells/mixer.sp", "cells/offset_dac.sp",
                                                             "cells/rx_i.sp", "tb/board.sp"],
                                             tone_start=f"{TONE_START:.9g}", stop=f"{CHANNEL_STOP:.9g}"), folder)
    run_spice(deck, folder)
    waves = measure.load(os.path.join(folder, "channel_tones.dat"))
    time = measure.vector(waves, "time")
    output = measure.baseband(waves)

    # The window as the channel bench's gain: two periods of 5 MHz ending with the run, at least
    # 40 ns after the tones start.
    stop = time[-1]
    start = stop - CHANNEL_WINDOW
    if start < TONE_START + 40e-9:
        raise MeasureError("the tone window starts before the tones settle")
    gains = {}
    for column, rf in zip(CHANNEL_TONE_COLUMNS, CHANNEL_TONES_HZ):
        available = measures.tone(time, measure.vector(waves, column), rf, start, stop) / 2
        baseband = measures.tone(time, output, rf - LO_HZ, start, stop)
        gains[rf - LO_HZ] = 20 * math.log10(baseband / available)
    code = measure.final_code(waves, time, stop, vdd)
    if code != 32:
        raise MeasureError(f"the code is {code}, not the reset code 32")
    return {"gains": gains, "output_dc": measures.mean(time, output, start, stop)}


# NOISE FIGURE
# Double sideband: the I output takes the noise of both sidebands, and so does the source's share.
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0


def channel_noise_figure(input_noise):
    """From the input-referred density at the source EMF, in V/rtHz, against the source's own."""
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    return 10 * math.log10(1 + input_noise ** 2 / (2 * source))


# MODEL RUNS

def build_model(folder):
    target = os.path.join(folder, "tone_bench.vvp")
    sources = [os.path.join(HERE, "rx_i_model.sv"), os.path.join(HERE, "tone_bench.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", target] + sources,
                            capture_output=True, text=True, timeout=MODEL_SECONDS)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog: {result.stderr.strip()[:300]}")
    return target


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def run_model(vvp, folder, name, parameters, tones, stop_ns):
    output = os.path.join(folder, name)
    arguments = ["vvp", "-n", vvp] + plusargs(parameters)
    for index, (frequency, emf) in enumerate(tones):
        arguments += [f"+tone_{index}_hz={frequency:.9g}", f"+tone_{index}_emf={emf:.9g}"]
    arguments += [f"+stop_ns={stop_ns:g}", "+record_ns=0.25", f"+output={output}"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=MODEL_SECONDS, cwd=folder)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[:300]}")
    table = measures.load_table(output, "time")
    return measures.column(table, "time"), measures.column(table, "bb_v")


def model_gains(vvp, folder, parameters, frequencies, stop, window, name):
    tones = [(frequency, MINUS_60_DBM_EMF) for frequency in frequencies]
    time, output = run_model(vvp, folder, name, parameters, tones, stop * 1e9)
    available = MINUS_60_DBM_EMF / 2
    return {frequency: 20 * math.log10(measures.tone(time, output, frequency, stop - window, stop) / available)
            for frequency in frequencies}


def two_tone(vvp, folder, parameters, levels_dbm):
    """Equal tones 5 and 6 MHz above the LO; IM3 at 4 and 7 MHz, the larger taken. Both are
    referred to the input through the model's small-signal gain at their own frequency."""
    small_signal = 0.5 * 10 ** ((parameters["lna_gain_db"] + parameters["mixer_gain_db"]
                                 + parameters["bb_gain_db"]) / 20)
    rows = []
    for level in levels_dbm:
        emf = measures.emf_from_dbm(level)
        time, output = run_model(vvp, folder, f"model_two_tone_{level:g}.txt", parameters,
                                 [(5e6, emf), (6e6, emf)], 1200)

        def referred(frequency):
            amplitude = measures.tone(time, output, frequency, 200e-9, 1200e-9)
            return measures.available_dbm(amplitude / (small_signal * measures.channel_response(frequency, parameters)))

        fundamental = min(referred(5e6), referred(6e6))
        intermodulation = max(referred(4e6), referred(7e6))
        rows.append((level, fundamental, intermodulation))
    return rows


# RUN

def main():
    folder = measure.environment("SIGNOFF_DIR")
    vdd = float(measure.environment("SIGNOFF_VDD"))

    # DRAWN CELLS
    extracted = measure.extracted_cells(folder)
    missing = [cell for cell in DRAWN_CELLS if cell not in extracted]
    if missing:
        raise MeasureError(f"the netlist does not hold {', '.join(missing)} as extracted")

    # BLOCKS
    lna = lna_bench(folder)
    mixer = mixer_bench(folder)
    baseband = baseband_bench(folder, vdd)
    comparator = comparator_bench(folder)
    calnoise = calnoise_bench(folder)
    channel = channel_bench(folder, vdd)

    # PARAMETERS
    mixer_gain_db = mixer["mixer_gain_5mhz_db"] + baseband["filter_loss_5mhz_db"]
    conversion = 10 ** ((lna["lna_gain_db"] + mixer_gain_db + baseband["bb_gain_db"]) / 20)
    # DSB: the I output takes the input noise of both sidebands; the BB side is referred to the EMF.
    input_noise = math.sqrt(2 * (lna["lna_input_noise_nv"] * 1e-9) ** 2
                            + (2 * calnoise["bbout_density_nv"] * 1e-9 / conversion) ** 2)
    cubic = measures.cascade_coefficient([lna["lna_cubic"], mixer["mixer_cubic"], baseband["bb_cubic"]],
                                         [lna["lna_gate_per_emf"], mixer["mixer_per_gate"]])
    cascade_iip3 = measures.available_dbm(measures.ip3_amplitude(cubic))
    parameters = {
        "lna_gain_db": lna["lna_gain_db"],
        "mixer_gain_db": mixer_gain_db,
        "bb_gain_db": baseband["bb_gain_db"],
        "filter_pole1_mhz": baseband["filter_pole1_mhz"],
        "filter_pole2_mhz": baseband["filter_pole2_mhz"],
        "bb_f0_mhz": baseband["bb_f0_mhz"],
        "bb_q": baseband["bb_q"],
        "iip3_dbm": cascade_iip3,
        "noise_nv": input_noise * 1e9,
        "offset_mv": baseband["offset_mv"],
        "lna_shift_mv": 0.0,
        "dac_step_mv": baseband["dac_step_mv"],
        "half_step_mv": baseband["half_step_mv"],
        "cmp_offset_mv": comparator["cmp_offset_mv"],
        # the StrongARM's own noise, from the calibration-noise bench, adds to its preamplifier's
        "cmp_noise_mv": math.hypot(comparator["cmp_noise_mv"], calnoise["latch_noise_mv"]),
        "cal_noise_mv": calnoise["bbout_noise_mv"],
    }
    for k in range(6):
        parameters[f"dac_error_{k}"] = baseband[f"dac_error_{k}"]
    dac_at_reset = measures.dac_term(32, 0, baseband["dac_step_mv"], baseband["half_step_mv"],
                                     [baseband[f"dac_error_{k}"] for k in range(6)])
    parameters["lna_shift_mv"] = channel["output_dc"] * 1e3 + dac_at_reset - baseband["offset_mv"]

    # MODEL AGAINST TRANSISTORS
    # Noise off, so one run gives the gain; the same four tones and window as the channel.
    quiet = dict(parameters, noise_nv=0.0, cal_noise_mv=0.0, cmp_noise_mv=0.0)
    vvp = build_model(folder)
    stop = CHANNEL_STOP
    model = model_gains(vvp, folder, quiet, [rf - LO_HZ for rf in CHANNEL_TONES_HZ], stop, CHANNEL_WINDOW,
                        "model_tones.txt")
    model.update(model_gains(vvp, folder, quiet, [1e6, 35e6, 50e6], 1200e-9, 1000e-9, "model_wide.txt"))
    transistor_gain = channel["gains"][5e6]
    gain_error = abs(model[5e6] - transistor_gain)

    # TWO TONES
    # Levels 40 to 20 dB under the cascaded intercept, well below compression; IIP3 is the mean
    # of the intercepts at the two lowest.
    levels = [round(cascade_iip3) - drop for drop in (40, 35, 30, 25, 20)]
    rows = two_tone(vvp, folder, quiet, levels)
    intercepts = [measures.intercept_dbm(*row) for row in rows[:2]]
    iip3 = sum(intercepts) / len(intercepts)

    # PLOT DATA
    with open(os.path.join(folder, "gain_over_baseband.txt"), "w") as handle:
        handle.write("baseband_hz transistor_db model_db\n")
        for frequency in sorted(model):
            transistor = channel["gains"].get(frequency, float("nan"))
            handle.write(f"{frequency:.6g} {transistor:.4f} {model[frequency]:.4f}\n")
    with open(os.path.join(folder, "two_tone.txt"), "w") as handle:
        handle.write("input_dbm fundamental_dbm im3_dbm\n")
        for row in rows:
            handle.write(" ".join(f"{value:.4f}" for value in row) + "\n")
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write("name value\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")

    # FIGURES
    # The cascaded intercept is the model's iip3_dbm plusarg; iip3_dbm here is the model's two-tone result.
    figures = {name if name != "iip3_dbm" else "cascade_iip3_dbm": value for name, value in parameters.items()}
    figures.update({
        "gain_err_db": gain_error,
        "iip3_dbm": iip3,
        "transistor_gain_db": transistor_gain,
        "model_gain_db": model[5e6],
        "block_gain_db": lna["lna_gain_db"] + mixer_gain_db + baseband["bb_gain_db"],
        "lna_gain_tran_db": lna["lna_gain_tran_db"],
        "mixer_gain_5mhz_db": mixer["mixer_gain_5mhz_db"],
        "bb_gain_5mhz_tran_db": baseband["bb_gain_5mhz_tran_db"],
        "filter_loss_5mhz_db": baseband["filter_loss_5mhz_db"],
        "transimpedance_kohm": baseband["transimpedance_kohm"],
        "dac_step_end_to_end_mv": baseband["dac_step_end_to_end_mv"],
        "dac_unit_ua": baseband["dac_unit_ua"],
        "lna_input_noise_estimate_nv": lna["lna_input_noise_nv"],
        "bbout_density_estimate_nv": calnoise["bbout_density_nv"],
        "cal_noise_estimate_mv": calnoise["cal_noise_mv"],
        "cal_noise_3sigma_estimate_mv": calnoise["cal_noise_3sigma_mv"],
        "channel_output_dc_mv": channel["output_dc"] * 1e3,
        "extracted_cells": len(extracted),
        "channel_nf_db": channel_noise_figure(input_noise),
        "mixer_gate_tone_mv": mixer["mixer_gate_tone_mv"],
        "bb_input_tone_mv": baseband["bb_input_tone_mv"],
    })
    # Each block's intercept referred to the pin, where its cubic term compresses
    for block, coefficient, ahead in (("lna", lna["lna_cubic"], 1.0),
                                      ("mixer", mixer["mixer_cubic"], lna["lna_gate_per_emf"]),
                                      ("bb", baseband["bb_cubic"], lna["lna_gate_per_emf"] * mixer["mixer_per_gate"])):
        if coefficient < 0:
            figures[f"{block}_iip3_at_pin_dbm"] = measures.available_dbm(measures.ip3_amplitude(coefficient) / ahead)
    for frequency, gain in sorted(channel["gains"].items()):
        figures[f"transistor_gain_{frequency / 1e6:g}mhz_db".replace(".", "p")] = gain
    for frequency, gain in sorted(model.items()):
        figures[f"model_gain_{frequency / 1e6:g}mhz_db".replace(".", "p")] = gain
    measure.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SpiceError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
