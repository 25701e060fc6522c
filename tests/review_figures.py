"""Bounds of the design review's fixes on bench figures that no specification row judges."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/nitpick_zero.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# case, bench, figure, least, most, pending key of a listed miss
BOUNDS = [
    ("F3", "bbamp", "sat_margin_mv", 50, None, None),
    ("F3", "bbamp", "sat_margin_150_mv", 50, None, "sat-margin-150"),
    ("F4", "lna", "i_lna_ma", 2.4, 3.6, None),
    ("F4", "channel", "gate_first_strobe_mv", None, 1.0, None),
    ("F4", "channel", "gate_window_start_mv", None, 1.0, None),
    ("F5", "channel", "i_bias_lna_ua", 19, 21, None),
    ("F5", "channel", "i_bias_mixer_ua", 19, 21, None),
    ("F5", "channel", "i_bias_lo_ua", 19, 21, None),
    ("F5", "channel", "i_bias_bbamp_ua", 19, 21, None),
    ("F5", "channel", "i_bias_dac_ua", 19, 21, None),
    ("F7", "mixer", "isw_ua", 405, 495, None),
    ("F7", "cal", "lo_ripple_mv", None, 0.5, None),
    ("F8", "calnoise", "cal_noise_3sigma_mv", None, 1.5, "noise-budget"),
    ("R15", "model", "channel_nf_db", None, 10.0, None),
]

# Benches that the sign-off run simulates leave their logs in its folder; the others run here.
SIGNED_OFF = {"lna", "mixer", "bbamp", "channel", "cal", "model"}
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures_in(folder):
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            for line in open(path):
                match = NUMBER.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def runs(bench):
    """Every run folder of a bench: corner, or corner and sample."""
    if bench not in SIGNED_OFF:
        # Each signoff sim empties the bench's folder, so read each corner as it finishes.
        found = []
        for corner in CORNERS:
            subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
            found.append((corner, figures_in(os.path.join(ROOT, f"build/signoff/nitpick_zero.sim.{bench}/spec",
                                                           bench, corner))))
        return found
    base = os.path.join(ROOT, "build/signoff/nitpick_zero/spec", bench)
    if not os.path.isdir(base):
        raise SystemExit(f"review_figures: no runs of {bench} in {base}; run the sign-off first")
    folders = sorted(name for name in os.listdir(base) if name.split("_sample_")[0] in CORNERS)
    if {name.split("_sample_")[0] for name in folders} != set(CORNERS):
        raise SystemExit(f"review_figures: {bench} lacks a corner: {folders}")
    return [(name, figures_in(os.path.join(base, name))) for name in folders]


def main():
    pending = open(os.path.join(ROOT, "signoff/pending")).read().split()
    failures = 0
    cache = {}
    for case, bench, figure, least, most, listed in BOUNDS:
        if bench not in cache:
            cache[bench] = runs(bench)
        values = []
        for where, found in cache[bench]:
            if figure not in found:
                raise SystemExit(f"review_figures: {bench} at {where} printed no {figure}")
            values.append((found[figure], where))
        worst_low = min(values)
        worst_high = max(values)
        held = (least is None or worst_low[0] >= least) and (most is None or worst_high[0] <= most)
        span = f"{worst_low[0]:.4g} ({worst_low[1]}) to {worst_high[0]:.4g} ({worst_high[1]})"
        bound = f"{'' if least is None else least} to {'' if most is None else most}".strip()
        if held and listed:
            print(f"FAIL {case} {bench}.{figure} {span} now holds {bound}: take {listed} off the pending list")
            failures += 1
        elif held:
            print(f"pass {case} {bench}.{figure} {span}, bound {bound}")
        elif listed and listed in pending:
            print(f"listed miss {case} {bench}.{figure} {span}, bound {bound} (pending: {listed})")
        else:
            print(f"FAIL {case} {bench}.{figure} {span}, bound {bound}")
            failures += 1
    print(f"review figures: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
