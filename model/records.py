import argparse
import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import measures  # noqa: E402
from measures import MeasureError  # noqa: E402

MODEL = os.path.join(HERE, "rx_i_model.sv")
SEARCH_LOGIC = os.path.join(ROOT, "rtl", "sar_cal.sv")
RUN_SECONDS = 1800

# MISMATCH DRAWS
# Unit current sigma of the DAC, from the release 2 DAC array mismatch row (worst step error
# 0.23 steps over 30 samples, taken as 2.1 sigma of the mid-scale step, sqrt(63) units each side).
# The comparator's offset sigma and the LNA re-enable shift's sigma come from the mismatch samples
# of a sign-off run: the comparator bench's staircase and the cal bench.
UNIT_SIGMA = 0.23 / 2.1 / math.sqrt(63)
OFFSET_SPAN_MV = 120.0
MISMATCH_FIGURES = {"comparator": "cmp_offset_mv", "cal": "lna_shift_mv"}
LEAST_SAMPLES = 5


def sample_figures(run_folder, bench, figure):
    """The figure from every mismatch sample of a bench in a sign-off run, by corner."""
    base = os.path.join(run_folder, "spec", bench)
    if not os.path.isdir(base):
        raise MeasureError(f"no runs of {bench} in {base}")
    found = {}
    for name in sorted(os.listdir(base)):
        corner, marker, _ = name.partition("_sample_")
        if not marker:
            continue
        log = os.path.join(base, name, "post.log")
        try:
            value = measures.read_figures(log, [figure])[figure]
        except MeasureError as error:
            # the cal bench leaves the shift out where the final code is next to the reset code
            if bench == "cal" and os.path.isfile(log):
                with open(log) as handle:
                    if "not measured" in handle.read():
                        continue
            raise error
        found.setdefault(corner, []).append(value)
    return found


def mismatch_sigmas(run_folder, corners):
    """Sample standard deviation of each mismatch figure at each corner."""
    sigmas = {}
    for bench, figure in MISMATCH_FIGURES.items():
        values = sample_figures(run_folder, bench, figure)
        pooled = [value for corner in sorted(values) for value in values[corner]]
        for corner in corners:
            chosen = values.get(corner, [])
            # The cal bench leaves the shift out near the reset code, so a corner can keep only a
            # few samples. Such a corner takes the samples of every corner, since the spread is
            # set by mismatch.
            if len(chosen) < LEAST_SAMPLES:
                chosen = pooled
            if len(chosen) < LEAST_SAMPLES:
                raise MeasureError(f"{len(chosen)} samples of {bench}.{figure} at {corner} and over every corner, "
                                   f"fewer than {LEAST_SAMPLES}")
            sigmas.setdefault(corner, {})[figure] = float(np.std(chosen, ddof=1))
    return sigmas


def read_parameters(path):
    table = {}
    if not os.path.isfile(path):
        raise MeasureError(f"no model parameters {path}; `make model-parameters` writes them")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["name", "value"]:
            raise MeasureError(f"{path} does not start with 'name value'")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: not a name and a value")
            try:
                table[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number")
    for name in ("lna_gain_db", "mixer_gain_db", "bb_gain_db", "iip3_dbm", "dac_step_mv", "cal_noise_mv"):
        if name not in table:
            raise MeasureError(f"{path} has no {name}")
    return table


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


# BUILDS

def build_verilator(top, sources, folder):
    """A Verilator binary of the bench; Verilator runs the long records several times faster."""
    os.makedirs(folder, exist_ok=True)
    command = ["verilator", "--binary", "--build-jobs", "1", "--timescale", "1ns/1ps", "-Wall", "--top-module", top,
               "--Mdir", os.path.join(folder, f"obj_{top}"), "-o", top] + sources
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    if result.returncode != 0:
        raise MeasureError(f"verilator: {(result.stdout + result.stderr)[-400:]}")
    return os.path.join(folder, f"obj_{top}", top)


def run(binary, arguments, folder):
    result = subprocess.run([binary] + arguments, capture_output=True, text=True, timeout=RUN_SECONDS, cwd=folder)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"{os.path.basename(binary)} failed: {(result.stdout + result.stderr)[-300:]}")


def tone_run(binary, folder, parameters, tones, stop_ns, record_ns, name):
    path = os.path.join(folder, name)
    arguments = plusargs(parameters)
    for index, (frequency, emf) in enumerate(tones):
        arguments += [f"+tone_{index}_hz={frequency:.9g}", f"+tone_{index}_emf={emf:.9g}"]
    arguments += [f"+stop_ns={stop_ns:g}", f"+record_ns={record_ns:g}", f"+output={path}"]
    run(binary, arguments, folder)
    table = measures.load_table(path, "time")
    os.remove(path)
    return measures.column(table, "time"), measures.column(table, "bb_v")


def small_signal_gain(parameters):
    return 0.5 * 10 ** ((parameters["lna_gain_db"] + parameters["mixer_gain_db"] + parameters["bb_gain_db"]) / 20)




# LINEARITY
# One tone at 5 MHz from -80 to -15 dBm, and two tones at 5 and 6 MHz from -80 to -25 dBm each,
# noise off. Powers are referred to the input through the small-signal gain at each frequency.

def linearity(parameters, binary, folder, output):
    quiet = dict(parameters, noise_nv=0.0, cal_noise_mv=0.0, cmp_noise_mv=0.0)
    gain = small_signal_gain(parameters)

    def referred(time, value, frequency):
        amplitude = measures.tone(time, value, frequency, 200e-9, 1200e-9)
        return measures.available_dbm(amplitude / (gain * measures.channel_response(frequency, parameters)))

    rows = []
    for level in np.arange(-80.0, -14.9, 2.5):
        emf = measures.emf_from_dbm(level)
        time, value = tone_run(binary, folder, quiet, [(5e6, emf)], 1200, 0.25, "linearity_one.txt")
        rows.append(("one", level, referred(time, value, 5e6), float("nan"), float("nan")))
    for level in np.arange(-80.0, -24.9, 5.0):
        emf = measures.emf_from_dbm(level)
        time, value = tone_run(binary, folder, quiet, [(5e6, emf), (6e6, emf)], 1200, 0.25, "linearity_two.txt")
        fundamental = min(referred(time, value, 5e6), referred(time, value, 6e6))
        intermodulation = max(referred(time, value, 4e6), referred(time, value, 7e6))
        rows.append(("two", level, fundamental, intermodulation,
                     measures.intercept_dbm(level, fundamental, intermodulation)))

    with open(output, "w") as handle:
        handle.write("tones input_dbm fundamental_dbm im3_dbm intercept_dbm\n")
        for row in rows:
            handle.write(f"{row[0]} " + " ".join(f"{value:.4f}" for value in row[1:]) + "\n")

    one = [(level, fundamental - level) for kind, level, fundamental, _, _ in rows if kind == "one"]
    compression = [(level, change) for level, change in one if change <= -1.0]
    if not compression:
        raise MeasureError("the gain never falls by 1 dB over the levels")
    two = [row for row in rows if row[0] == "two"]
    summary = {
        "iip3_parameter_dbm": parameters["iip3_dbm"],
        "iip3_lowest_levels_dbm": float(np.mean([row[4] for row in two[:2]])),
        "iip3_at_minus_40_dbm": next(row[4] for row in two if abs(row[1] + 40) < 1e-9),
        "p1db_input_dbm": compression[0][0],
        "compression_at_minus_30_db": next(change for level, change in one if abs(level + 30) < 1e-9),
    }
    return summary


# SPECTRUM
# Two tones at 5 and 6 MHz, -45 dBm each, with the input noise on, 131072 points at 1 ns.

SPECTRUM_POINTS = 131072


def spectrum(parameters, binary, folder, output, seed):
    noisy = dict(parameters, seed=seed)
    emf = measures.emf_from_dbm(-45)
    settle = 1000
    time, value = tone_run(binary, folder, noisy, [(5e6, emf), (6e6, emf)], settle + SPECTRUM_POINTS, 1.0,
                           "spectrum.txt")
    chosen = time >= settle * 1e-9 - 1e-15
    samples = value[chosen][:SPECTRUM_POINTS]
    if len(samples) != SPECTRUM_POINTS:
        raise MeasureError(f"{len(samples)} spectrum samples, not {SPECTRUM_POINTS}")
    samples = samples - np.mean(samples)
    window = np.blackman(SPECTRUM_POINTS)
    transform = np.fft.rfft(samples * window)
    frequency = np.fft.rfftfreq(SPECTRUM_POINTS, 1e-9)
    # one-sided density in V^2/Hz and peak amplitude of a bin-centred tone
    density = 2 * np.abs(transform) ** 2 / (1e9 * np.sum(window ** 2))
    amplitude = 2 * np.abs(transform) / np.sum(window)
    with open(output, "w") as handle:
        handle.write("frequency_hz density_dbv_per_hz\n")
        for index in range(1, len(frequency)):
            if frequency[index] <= 100e6:
                handle.write(f"{frequency[index]:.6g} {10 * math.log10(density[index] + 1e-300):.3f}\n")

    def peak(target):
        index = int(round(target / (frequency[1] - frequency[0])))
        return float(np.max(amplitude[index - 3:index + 4]))

    quiet_band = (frequency > 8e6) & (frequency < 20e6)
    expected = small_signal_gain(parameters) * parameters["noise_nv"] * 1e-9 \
        * np.array([measures.channel_response(f, parameters) for f in frequency[quiet_band]])
    return {
        "tone_5mhz_mv": peak(5e6) * 1e3,
        "tone_6mhz_mv": peak(6e6) * 1e3,
        "im3_4mhz_dbc": 20 * math.log10(peak(4e6) / peak(5e6)),
        "im3_7mhz_dbc": 20 * math.log10(peak(7e6) / peak(6e6)),
        "floor_8_to_20mhz_nv": math.sqrt(float(np.mean(density[quiet_band]))) * 1e9,
        "floor_expected_nv": math.sqrt(float(np.mean(expected ** 2))) * 1e9,
    }


# CALIBRATIONS
# Each draw sets the DAC segment errors, the comparator offset and the LNA shift; each calibration
# within a draw takes its own offset, uniform over +-120 mV, and the noise runs on from the draw's
# seed. The same draws are run with the noise off, so the difference is the decisions' noise.

def dac_draw(generator):
    errors = np.array([generator.normal(0, UNIT_SIGMA / math.sqrt(2 ** k)) for k in range(6)])
    errors -= np.sum(errors * 2 ** np.arange(6)) / 63      # the average step stays the step
    half = generator.normal(0, UNIT_SIGMA / math.sqrt(2))
    return errors, half


def calibrations(corners, sigmas, binary, folder, output, draws, per_draw):
    rows = []
    summary = {}
    for corner, parameters in corners.items():
        for draw in range(1, draws + 1):
            generator = np.random.default_rng(1000 + draw)
            errors, half = dac_draw(generator)
            drawn = dict(parameters)
            for k in range(6):
                drawn[f"dac_error_{k}"] = parameters.get(f"dac_error_{k}", 0.0) + errors[k]
            drawn["half_step_mv"] = parameters["half_step_mv"] * (1 + half)
            drawn["cmp_offset_mv"] = parameters.get("cmp_offset_mv", 0.0) + generator.normal(0, sigmas[corner]["cmp_offset_mv"])
            drawn["lna_shift_mv"] = parameters.get("lna_shift_mv", 0.0) + generator.normal(0, sigmas[corner]["lna_shift_mv"])
            drawn["seed"] = draw
            results = {}
            for noise in ("on", "off"):
                settings = dict(drawn)
                if noise == "off":
                    settings.update(noise_nv=0.0, cal_noise_mv=0.0, cmp_noise_mv=0.0)
                path = os.path.join(folder, "calibrations.txt")
                arguments = plusargs(settings) + [f"+calibrations={per_draw}", f"+draw_seed={draw}",
                                                  f"+offset_span_mv={OFFSET_SPAN_MV:g}", f"+output={path}"]
                run(binary, arguments, folder)
                table = measures.load_table(path, "offset_mv")
                os.remove(path)
                if len(table["code"]) != per_draw:
                    raise MeasureError(f"{len(table['code'])} calibrations, not {per_draw}")
                results[noise] = table
            for index in range(per_draw):
                rows.append((corner, draw, results["on"]["offset_mv"][index], int(results["on"]["code"][index]),
                             int(results["off"]["code"][index]), results["on"]["residual_mv"][index],
                             results["off"]["residual_mv"][index]))

    with open(output, "w") as handle:
        handle.write("corner draw offset_mv code code_quiet residual_mv residual_quiet_mv\n")
        for row in rows:
            handle.write(f"{row[0]} {row[1]} {row[2]:.4f} {row[3]} {row[4]} {row[5]:.4f} {row[6]:.4f}\n")

    for corner in corners:
        chosen = [row for row in rows if row[0] == corner]
        noisy = np.array([row[5] for row in chosen])
        quiet = np.array([row[6] for row in chosen])
        moved = np.array([row[3] != row[4] for row in chosen])
        summary[corner] = {
            "calibrations": len(chosen),
            "residual_max_mv": float(np.max(np.abs(noisy))),
            "residual_999_mv": float(np.percentile(np.abs(noisy), 99.9)),
            "residual_quiet_max_mv": float(np.max(np.abs(quiet))),
            "over_10_mv": int(np.count_nonzero(np.abs(noisy) > 10)),
            "codes_moved_by_noise": int(np.count_nonzero(moved)),
            "noise_term_3sigma_mv": 3 * float(np.std(noisy - quiet)),
            "noise_term_max_mv": float(np.max(np.abs(noisy - quiet))),
        }
    return summary


def report(title, figures):
    print(f"# {title}")
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "spectrum", "calibrations"])
    parser.add_argument("--parameters", nargs="+", required=True, help="CORNER=FILE, from a model bench run")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--draws", type=int, default=10)
    parser.add_argument("--per-draw", type=int, default=1000)
    parser.add_argument("--mismatch", help="a sign-off run's folder, for the comparator and LNA-shift sigmas")
    arguments = parser.parse_args()

    arguments.folder = os.path.abspath(arguments.folder)
    os.makedirs(arguments.folder, exist_ok=True)
    corners = {}
    for item in arguments.parameters:
        corner, _, path = item.partition("=")
        corners[corner] = read_parameters(path)

    if arguments.record == "calibrations":
        if not arguments.mismatch:
            raise MeasureError("the calibration record needs --mismatch, a sign-off run's folder")
        sigmas = mismatch_sigmas(arguments.mismatch, corners)
        for corner, figures in sigmas.items():
            report(f"mismatch sigmas at {corner}", figures)
        binary = build_verilator("cal_bench", [SEARCH_LOGIC, MODEL, os.path.join(HERE, "cal_bench.sv")],
                                 arguments.folder)
        summary = calibrations(corners, sigmas, binary, arguments.folder,
                               os.path.join(arguments.folder, "calibrations.txt"), arguments.draws,
                               arguments.per_draw)
        for corner, figures in summary.items():
            report(f"calibrations at {corner}", figures)
        return

    binary = build_verilator("tone_bench", [MODEL, os.path.join(HERE, "tone_bench.sv")], arguments.folder)
    for corner, parameters in corners.items():
        if arguments.record == "linearity":
            figures = linearity(parameters, binary, arguments.folder,
                                os.path.join(arguments.folder, f"linearity_{corner}.txt"))
        else:
            figures = spectrum(parameters, binary, arguments.folder,
                               os.path.join(arguments.folder, f"spectrum_{corner}.txt"), seed=1)
        report(f"{arguments.record} at {corner}", figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model record error: {error}", file=sys.stderr)
        sys.exit(1)
