"""Decision noise on transistors, outside CI: the cal bench at ss_cold with a seeded noise current at
one mixer output, sized from the calibration-noise bench's .noise estimate, for a handful of seeds,
beside the model's calibration with the same offset and noise seeds."""

import argparse
import concurrent.futures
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
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import measures  # noqa: E402
import records  # noqa: E402

CONFIG = "signoff/nitpick_zero.toml"
CORNER = "ss_cold"
STEP = 0.25e-9          # noise samples, linearly interpolated: flat to well past the baseband poles
STOP = 850e-9
SPICE_SECONDS = 1800


def figures(log, names):
    return measures.read_figures(log, names)


def noise_source(density, seed):
    """A PWL current whose one-sided density is density (A/rtHz) below 1/STEP: samples of sigma
    density / sqrt(2 STEP), linearly interpolated."""
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, STOP + STEP, STEP)
    values = generator.normal(0.0, density / math.sqrt(2 * STEP), len(times))
    points = " ".join(f"{t:.4g} {v:.5g}" for t, v in zip(times, values))
    return f"INOISE 0 xrx.dac_p pwl({points})\n"


def transistor_run(base, folder, density, seed, spice_dir):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    shutil.copytree(base, folder, symlinks=True)
    deck = os.path.join(folder, "run.sp")
    text = open(deck).read()
    if text.count("\n.tran ") != 1:
        raise measure.MeasureError(f"{deck} does not hold one .tran line")
    text = text.replace("\n.tran ", "\n" + noise_source(density, seed) + ".tran ", 1)
    open(deck, "w").write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=spice_dir, SIGNOFF_DIR=folder,
                       SIGNOFF_VDD=re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                       env=environment, timeout=SPICE_SECONDS, check=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        subprocess.run([sys.executable, os.path.join(HERE, "cal_post.py")], cwd=ROOT, stdout=handle,
                       stderr=subprocess.STDOUT, env=environment, check=True)
    return figures(os.path.join(folder, "post.log"), ["code_final", "residual_mv", "dc_lna_on_mv"])


def model_runs(parameters, pretrim_mv, seeds, folder):
    binary = records.build_verilator("cal_bench", [records.SEARCH_LOGIC, records.MODEL,
                                                   os.path.join(ROOT, "model", "cal_bench.sv")], folder)
    # The model's BBOUT at the reset code (32, half step on the P side) with the LNA on is
    # offset_mv - step/2 - half_step/2 + lna_shift_mv, which is set to the transistors' pretrim.
    offset = pretrim_mv + parameters["dac_step_mv"] / 2 + parameters["half_step_mv"] / 2 - parameters["lna_shift_mv"]
    results = {}
    for seed in seeds:
        for noise in ("on", "off"):
            settings = dict(parameters, offset_mv=offset, seed=seed)
            if noise == "off":
                settings.update(noise_nv=0.0, cal_noise_mv=0.0, cmp_noise_mv=0.0)
            path = os.path.join(folder, "model_cal.txt")
            records.run(binary, records.plusargs(settings) + ["+calibrations=1", "+offset_span_mv=0",
                                                              f"+output={path}"], folder)
            row = one_row(path)
            results[seed, noise] = (int(row["code"]), float(row["residual_mv"]))
    return results


def one_row(path):
    """The model bench's table of one calibration: a header and one row of numbers."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise measure.MeasureError(f"{path}: not a header and one row")
    try:
        row = {name: float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}")
    if not all(math.isfinite(value) for value in row.values()) or "code" not in row or "residual_mv" not in row:
        raise measure.MeasureError(f"{path}: no finite code and residual")
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "noisy_cal"))
    parser.add_argument("--parameters", required=True, help="the model bench's parameters at ss_cold")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=4, help="transistor runs at once, one thread each")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    seeds = list(range(1, arguments.seeds + 1))

    # NOISELESS RUNS
    base = os.path.join(folder, "base")
    subprocess.run(["signoff", "sim", CONFIG, "calnoise", "cal", "--corner", CORNER, "--samples", "0",
                    "--out", base], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    noise = figures(os.path.join(base, "spec", "calnoise", CORNER, "run.log"),
                    ["bbout_noise_mv", "equivalent_current_pa"])
    cal_folder = os.path.join(base, "spec", "cal", CORNER)
    quiet = figures(os.path.join(cal_folder, "post.log"), ["code_final", "residual_mv", "dc_lna_on_mv",
                                                            "pretrim_signed_mv"])
    density = noise["equivalent_current_pa"] * 1e-12

    # SEEDED NOISE
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {seed: pool.submit(transistor_run, cal_folder, os.path.join(folder, f"seed_{seed}"), density,
                                  seed, os.path.join(base, "spice")) for seed in seeds}
        rows = [(seed, runs[seed].result()) for seed in seeds]
    model = model_runs(records.read_parameters(arguments.parameters), quiet["pretrim_signed_mv"], seeds, folder)

    print(f"# decision noise at {CORNER}: BBOUT noise {noise['bbout_noise_mv']:.3f} mV rms (.noise estimate), "
          f"as {noise['equivalent_current_pa']:.2f} pA/rtHz into DACP")
    print(f"noiseless transistors: code {int(quiet['code_final'])}, residual {quiet['residual_mv']:.3f} mV")
    print("seed transistor_code transistor_residual_mv model_code model_residual_mv model_quiet_code")
    for seed, noisy in rows:
        print(f"{seed} {int(noisy['code_final'])} {noisy['residual_mv']:.3f} {model[seed, 'on'][0]} "
              f"{abs(model[seed, 'on'][1]):.3f} {model[seed, 'off'][0]}")
    moved_transistor = sum(int(noisy["code_final"]) != int(quiet["code_final"]) for _, noisy in rows)
    moved_model = sum(model[seed, "on"][0] != model[seed, "off"][0] for seed in seeds)
    print(f"codes_moved_transistors = {moved_transistor}")
    print(f"codes_moved_model = {moved_model}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"noisy calibration error: {error}", file=sys.stderr)
        sys.exit(1)
