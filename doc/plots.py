import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import measure  # noqa: E402


CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = os.path.join(ROOT, "signoff", "nitpick_zero.limits.toml")
DRAWN_CELLS = ("dac_array", "mixer_core")
CHANNEL_CODE = tuple(f"v(code{bit})" for bit in range(5, -1, -1))
CHANNEL_COLUMNS = ("time", "v(sched_tone)", "v(cal_en)", "v(done)", "v(bbout_p)", "v(bbout_n)") + CHANNEL_CODE
SIZE_INCHES = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


# TABLES
# Read as tb/measure.py reads the benches' tables; a plot takes the columns that it names.

def read_table(path, columns):
    """The named columns of a table as arrays; names match without regard to case."""
    try:
        table = measure.load_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error))
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in its header ({' '.join(list(table)[:8])})")
    return {name: table[name.lower()] for name in columns}


def require_finite(path, table, names):
    for name in names:
        if not np.all(np.isfinite(table[name])):
            raise PlotError(f"{path}: {name} holds a value that is not a finite number")


def spec_row(figure):
    """The specification's row that judges a figure, from the locked limits."""
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1:
        raise PlotError(f"{len(rows)} rows of the specification judge {figure}, not one")
    return rows[0]


def limit(figure, bound):
    row = spec_row(figure)
    if bound not in row:
        raise PlotError(f"the row {row['name']} has no {bound}")
    return row[bound]


# RUN FOLDERS

def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return folder


def view(folder):
    """The netlists that a run simulated, from the cell list that signoff left in its folder."""
    try:
        extracted = sorted(measure.extracted_cells(folder))
    except measure.MeasureError as error:
        raise PlotError(str(error))
    if not extracted:
        return "schematic"
    if extracted == sorted(DRAWN_CELLS):
        return "extracted core"
    return "extracted " + " and ".join(name.replace("_", " ") for name in extracted)


def deck_parameter(folder, name):
    """A parameter of the deck that a run simulated, from its last .param line, as ngspice takes it."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise PlotError(f"no deck {path}")
    with open(path) as handle:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise PlotError(f"{path} sets no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[-1]} is not a plain number")


def supply(folder):
    return deck_parameter(folder, "vdd")


def post_figure(folder, name):
    """A figure that the bench's script printed as a line 'name = number' in post.log."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as handle:
        found = [(number, line.strip()) for number, line in enumerate(handle, start=1)
                 if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines give {name}, not one")
    number, line = found[0]
    try:
        value = float(line.split("=", 1)[1])
    except ValueError:
        raise PlotError(f"{path}:{number}: {line[:60]!r} holds no number")
    if not np.isfinite(value):
        raise PlotError(f"{path}:{number}: {name} is not a finite number")
    return value


# LNA OVER THE BAND

def lna_band(run):
    curves = {}
    for corner in CORNERS:
        folder = bench_folder(run, "lna", corner)
        path = os.path.join(folder, "lna_band.dat")
        table = read_table(path, ("frequency", "s11_db", "nf_band_db"))
        require_finite(path, table, ("frequency", "s11_db", "nf_band_db"))
        table["view"] = view(folder)
        curves[corner] = table
    return curves


# MODEL RECORDS

def gain_over_baseband(run):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(bench_folder(run, "model", corner), "gain_over_baseband.txt")
        table = read_table(path, ("baseband_hz", "transistor_db", "model_db"))
        require_finite(path, table, ("baseband_hz", "model_db"))
        # The transistor run has a tone at some baseband frequencies only; the others read nan.
        transistor = table["transistor_db"]
        if np.any(np.isinf(transistor)) or not np.any(np.isfinite(transistor)):
            raise PlotError(f"{path}: transistor_db holds no finite value or an infinite one")
        curves[corner] = table
    return curves


def two_tone(run, corner="tt"):
    path = os.path.join(bench_folder(run, "model", corner), "two_tone.txt")
    table = read_table(path, ("input_dbm", "fundamental_dbm", "im3_dbm"))
    require_finite(path, table, ("input_dbm", "fundamental_dbm", "im3_dbm"))
    order = np.argsort(table["input_dbm"])
    table = {name: values[order] for name, values in table.items()}
    if np.any(np.diff(table["input_dbm"]) <= 0):
        raise PlotError(f"{path}: an input level appears twice")
    return table


def intercept(table):
    """Lines of slope 1 and 3 through the lowest third of the inputs, and where they meet."""
    count = max(2, len(table["input_dbm"]) // 3)
    inputs = table["input_dbm"][:count]
    fundamental = table["fundamental_dbm"][:count]
    im3 = table["im3_dbm"][:count]

    # A fit region past compression or down at a floor would put the intercept anywhere.
    fundamental_slope = np.polyfit(inputs, fundamental, 1)[0]
    im3_slope = np.polyfit(inputs, im3, 1)[0]
    if abs(fundamental_slope - 1) > 0.2 or abs(im3_slope - 3) > 0.5:
        raise PlotError(f"slopes {fundamental_slope:.2f} and {im3_slope:.2f} over the lowest {count} inputs, "
                        "not near 1 and 3")

    fundamental_offset = np.mean(fundamental - inputs)
    im3_offset = np.mean(im3 - 3 * inputs)
    input_intercept = (fundamental_offset - im3_offset) / 2
    return {"input_dbm": input_intercept, "output_dbm": input_intercept + fundamental_offset,
            "fundamental_offset_db": fundamental_offset, "im3_offset_db": im3_offset, "points": count}


# GAIN OVER THE BAND
# A signoff sim run of the gain bench with the RF swept by --at f_rf, one folder a corner and tone.

def gain_band(folder):
    runs = os.path.join(folder, "spec", "gain")
    if not os.path.isdir(runs):
        raise PlotError(f"no run folder {runs}")
    found = {}
    for name in sorted(os.listdir(runs)):
        corner = next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), None)
        if corner is None:
            raise PlotError(f"{os.path.join(runs, name)} is not a run at {', '.join(CORNERS)}")
        run = os.path.join(runs, name)
        frequency = deck_parameter(run, "f_rf")
        if frequency in found.setdefault(corner, {}):
            raise PlotError(f"{runs}: two runs at {corner} and {frequency / 1e6:g} MHz")
        found[corner][frequency] = (post_figure(run, "gain_db"), view(run))
    short = [corner for corner in CORNERS if len(found.get(corner, {})) < 2]
    if short:
        raise PlotError(f"{runs}: fewer than two frequencies at {', '.join(short)}")
    curves = {}
    for corner in CORNERS:
        frequencies = sorted(found[corner])
        curves[corner] = {"frequency": np.array(frequencies),
                          "gain_db": np.array([found[corner][frequency][0] for frequency in frequencies]),
                          "views": {found[corner][frequency][1] for frequency in frequencies}}
    return curves


# MODEL'S CALIBRATION RECORD
# The noisy calibrations that make model-records writes: one row a calibration, the corner first.

CALIBRATION_COLUMNS = ("corner", "draw", "offset_mv", "code", "code_quiet", "residual_mv", "residual_quiet_mv")


def calibration_record(folder):
    """Each corner's residuals with the noise on, in mV, signed."""
    path = os.path.join(folder, "calibrations.txt")
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    residual = CALIBRATION_COLUMNS.index("residual_mv")
    found = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header != list(CALIBRATION_COLUMNS):
            raise PlotError(f"{path}: header {' '.join(header)!r}, not {' '.join(CALIBRATION_COLUMNS)!r}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            if fields[0] not in CORNERS:
                raise PlotError(f"{path}:{number}: corner {fields[0]!r} is not one of {', '.join(CORNERS)}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number in {line.strip()[:60]}")
            if not all(np.isfinite(values)):
                raise PlotError(f"{path}:{number}: a value that is not a finite number")
            found.setdefault(fields[0], []).append(values[residual - 1])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no calibration at {', '.join(missing)}")
    return {corner: np.array(found[corner]) for corner in CORNERS}


# CALIBRATION RECORD

def code_over_time(levels, threshold):
    """The code at each time point from the pin levels, MSB first."""
    code = np.zeros(len(levels[0]), dtype=int)
    for level in levels:
        code = 2 * code + (level > threshold)
    return code


def calibration(run, corner="tt"):
    folder = bench_folder(run, "channel", corner)
    path = os.path.join(folder, "channel.dat")
    table = read_table(path, CHANNEL_COLUMNS)
    require_finite(path, table, CHANNEL_COLUMNS)
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time goes backwards")
    vdd = supply(folder)
    try:
        enabled = measure.crossing(time, table["v(cal_en)"], vdd / 2)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: CAL_EN never rises: {error}")
    return {
        "time": time,
        "output": table["v(bbout_p)"] - table["v(bbout_n)"],
        "code": code_over_time([table[name] for name in CHANNEL_CODE], vdd / 2),
        "done": table["v(done)"],
        "enabled": enabled,
        "tone": table["v(sched_tone)"][0],
        "view": view(folder),
    }


# RESIDUAL OVER MISMATCH

def residuals(run):
    """Each corner's samples and values of the residual row, from the run's values.csv."""
    row = spec_row("cal.residual_mv")["name"]
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: header {reader.fieldnames} lacks row, where or value")
        for number, entry in enumerate(reader, start=2):
            if entry["row"] != row:
                continue
            match = re.fullmatch(r"(\S+) sample (\d+)", entry["where"] or "")
            if not match:
                raise PlotError(f"{path}:{number}: {row} at {entry['where']!r}, not at a sample")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: {row} value {entry['value']!r} is not a number")
            if not np.isfinite(value):
                raise PlotError(f"{path}:{number}: {row} value {entry['value']!r} is not finite")
            found.setdefault(match.group(1), []).append((int(match.group(2)), value))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no {row} samples at {', '.join(missing)}")
    return {corner: sorted(found[corner]) for corner in CORNERS}


def residual_view(run, samples):
    """The one view that every sample folder of the cal bench simulated."""
    views = {view(bench_folder(run, "cal", f"{corner}_sample_{sample}"))
             for corner, entries in samples.items() for sample, _ in entries}
    if len(views) != 1:
        raise PlotError(f"the cal samples of {run} simulated {', '.join(sorted(views))}")
    return views.pop()


# DRAWING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install matplotlib)")
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(figure, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def draw_lna_band(options, path):
    curves = lna_band(options.run)
    plt = pyplot()
    figure, (s11_axes, nf_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES, layout="constrained")
    views = {table["view"] for table in curves.values()}
    for corner, table in curves.items():
        label = corner if len(views) == 1 else f"{corner}, {table['view']} load"
        megahertz = table["frequency"] / 1e6
        s11_axes.plot(megahertz, table["s11_db"], color=CORNER_COLOURS[corner], label=label)
        nf_axes.plot(megahertz, table["nf_band_db"], color=CORNER_COLOURS[corner], label=label)
    s11_axes.axhline(limit("lna.s11_max_db", "max"), color="black", linestyle=":", label="limit")
    nf_axes.plot([915], [limit("lna.nf_db", "max")], "kx", label="limit at 915 MHz")
    s11_axes.set(xlabel="Frequency (MHz)", ylabel="S11 (dB)", title="Input match")
    nf_axes.set(xlabel="Frequency (MHz)", ylabel="Noise figure (dB)", title="Noise figure, .noise estimate")
    nf_axes.set_ylim(bottom=0)
    handles, labels = s11_axes.get_legend_handles_labels()
    marker, marker_label = nf_axes.get_legend_handles_labels()
    figure.legend(handles + marker[-1:], labels + marker_label[-1:], loc="outside lower center", ncol=5,
                  title=f"LNA schematic, {views.pop()} load" if len(views) == 1 else None, title_fontsize=7)
    save(figure, path)
    plt.close(figure)
    return [bench_folder(options.run, "lna", corner) for corner in CORNERS]


def draw_gain_over_baseband(options, path):
    curves = gain_over_baseband(options.run)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES, layout="constrained")
    for corner, table in curves.items():
        megahertz = table["baseband_hz"] / 1e6
        colour = CORNER_COLOURS[corner]
        axes.plot(megahertz, table["model_db"], color=colour, linestyle="--", label=f"{corner}, model")
        measured = np.isfinite(table["transistor_db"])
        axes.plot(megahertz[measured], table["transistor_db"][measured], color=colour, marker="o",
                  linestyle="none", label=f"{corner}, transistors")
    axes.set_xscale("log")
    low, high = min(table["baseband_hz"].min() for table in curves.values()) / 1e6, max(
        table["baseband_hz"].max() for table in curves.values()) / 1e6
    ticks = [tick for tick in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500) if low <= tick <= high]
    axes.set_xticks(ticks, labels=[f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set(xlabel="Baseband frequency (MHz)", ylabel="Conversion gain (dB)",
             title="Conversion gain over baseband frequency")
    axes.legend(ncol=3, loc="lower left")
    save(figure, path)
    plt.close(figure)
    return [bench_folder(options.run, "model", corner) for corner in CORNERS]


def draw_two_tone(options, path):
    table = two_tone(options.run)
    line = intercept(table)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES, layout="constrained")
    inputs = table["input_dbm"]
    axes.plot(inputs, table["fundamental_dbm"], "o-", color="tab:blue", label="tt, model, fundamental")
    axes.plot(inputs, table["im3_dbm"], "s-", color="tab:red", label="tt, model, third-order product")
    reach = np.array([inputs[0], max(inputs[-1], line["input_dbm"])])
    axes.plot(reach, reach + line["fundamental_offset_db"], ":", color="tab:blue",
              label=f"slope 1 through the lowest {line['points']} inputs")
    axes.plot(reach, 3 * reach + line["im3_offset_db"], ":", color="tab:red",
              label=f"slope 3 through the lowest {line['points']} inputs")
    axes.plot([line["input_dbm"]], [line["output_dbm"]], "k*", markersize=9, label="extrapolated intercept")
    axes.set_ylim(bottom=min(table["im3_dbm"]) - 10, top=line["output_dbm"] + 10)
    axes.set(xlabel="Input power of each tone (dBm)", ylabel="Tone and product power (dBm)",
             title="Two-tone test, model")
    axes.legend(loc="lower right")
    save(figure, path)
    plt.close(figure)
    return [bench_folder(options.run, "model", "tt")]


def draw_calibration(options, path):
    if not options.schematic:
        raise PlotError("needs --schematic FOLDER, a schematic run of the channel bench")
    records = [calibration(options.run), calibration(options.schematic)]
    plt = pyplot()
    figure, (output_axes, code_axes, done_axes) = plt.subplots(
        3, 1, figsize=SIZE_INCHES, sharex=True, layout="constrained", gridspec_kw={"height_ratios": [3, 2, 1]})
    for record, style in zip(records, ("-", "--")):
        start = record["enabled"] - 40e-9
        shown = (record["time"] >= start) & (record["time"] <= record["tone"])
        nanoseconds = record["time"][shown] * 1e9
        label = f"tt, {record['view']}"
        output_axes.plot(nanoseconds, record["output"][shown] * 1e3, style, linewidth=0.8, label=label)
        code_axes.step(nanoseconds, record["code"][shown], style, where="post", linewidth=0.8, label=label)
        done_axes.plot(nanoseconds, record["done"][shown], style, linewidth=0.8, label=label)
    output_axes.set(ylabel="BBOUT_P - BBOUT_N (mV)", title="One calibration, LNA re-enabled at done, no tone")
    code_axes.set(ylabel="Code", ylim=(-2, 65), yticks=[0, 16, 32, 48, 63])
    done_axes.set(ylabel="DONE (V)", xlabel="Time (ns)")
    output_axes.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)
    return [bench_folder(folder, "channel", "tt") for folder in (options.run, options.schematic)]


def draw_residual(options, path):
    if not options.schematic:
        raise PlotError("needs --schematic FOLDER, a schematic run of the cal bench")
    sides = []
    for run in (options.schematic, options.run):
        samples = residuals(run)
        sides.append((residual_view(run, samples), samples))
    bound = limit("cal.residual_mv", "max")
    plt = pyplot()
    figure, axes_pair = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True, layout="constrained")
    for axes, (side_view, samples) in zip(axes_pair, sides):
        for offset, corner in zip((-0.2, 0, 0.2), CORNERS):
            numbers = [sample + offset for sample, _ in samples[corner]]
            values = [value for _, value in samples[corner]]
            axes.plot(numbers, values, "o", color=CORNER_COLOURS[corner], label=corner)
        axes.axhline(bound, color="black", linestyle=":", label="limit")
        axes.set(xlabel="Mismatch sample", title=side_view.capitalize(), ylim=(0, bound * 1.2))
        axes.set_xticks(sorted({sample for entries in samples.values() for sample, _ in entries}))
    axes_pair[0].set_ylabel("Residual offset after calibration (mV)")
    handles, labels = axes_pair[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncol=4, title="Corner",
                  title_fontsize=7)
    save(figure, path)
    plt.close(figure)
    return [os.path.join(run, "spec", "values.csv") for run in (options.schematic, options.run)]


def draw_gain_over_band(options, path):
    if not options.gain_band:
        raise PlotError("needs --gain-band FOLDER, a run of make gain-band")
    curves = gain_band(options.gain_band)
    views = set().union(*(table["views"] for table in curves.values()))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES, layout="constrained")
    for corner, table in curves.items():
        axes.plot(table["frequency"] / 1e6, table["gain_db"], "o-", color=CORNER_COLOURS[corner], label=corner)
    axes.axhline(limit("channel.gain_db", "min"), color="black", linestyle=":", label="limit")
    axes.set_xticks(sorted({frequency / 1e6 for table in curves.values() for frequency in table["frequency"]}))
    lowest = min(table["gain_db"].min() for table in curves.values())
    axes.set_ylim(bottom=min(limit("channel.gain_db", "min"), lowest) - 1)
    axes.set(xlabel="RF frequency (MHz)", ylabel="Conversion gain (dB)",
             title="Conversion gain over the band, 5 MHz baseband, -60 dBm, no mismatch, "
                   + " and ".join(sorted(views)))
    axes.legend(ncol=4, loc="lower center")
    save(figure, path)
    plt.close(figure)
    return [os.path.join(options.gain_band, "spec", "gain")]


def draw_residual_histogram(options, path):
    if not options.records:
        raise PlotError("needs --records FOLDER, the folder of make model-records")
    record = calibration_record(options.records)
    bound = limit("cal.residual_mv", "max")
    largest = max(np.max(np.abs(residuals)) for residuals in record.values())
    edges = np.arange(0, max(bound * 1.2, largest) + 0.25, 0.25)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES, layout="constrained")
    for corner, residuals in record.items():
        magnitude = np.abs(residuals)
        axes.hist(magnitude, bins=edges, histtype="step", color=CORNER_COLOURS[corner],
                  label=f"{corner}, {len(magnitude)} calibrations, largest {magnitude.max():.2f} mV")
    axes.axvline(bound, color="black", linestyle=":", label=f"limit, {bound:g} mV")
    axes.set_yscale("log")
    axes.set_xlim(0, edges[-1])
    axes.set(xlabel="|Residual offset| after calibration (mV), 0.25 mV bins", ylabel="Calibrations",
             title="Residual offset magnitude, model with decision noise, mismatch draws")
    axes.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)
    return [os.path.join(options.records, "calibrations.txt")]


PLOTS = {
    "lna_band": draw_lna_band,
    "gain_over_baseband": draw_gain_over_baseband,
    "calibration": draw_calibration,
    "residual": draw_residual,
    "two_tone": draw_two_tone,
    "gain_over_band": draw_gain_over_band,
    "residual_histogram": draw_residual_histogram,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run's folder.")
    parser.add_argument("--run", default="build/signoff/nitpick_zero", help="folder of a signoff run")
    parser.add_argument("--schematic",
                        help="folder of a signoff sim --schematic run of the channel and cal benches")
    parser.add_argument("--gain-band", help="folder of a make gain-band run")
    parser.add_argument("--records", help="folder of make model-records, with calibrations.txt")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    options = parser.parse_args(arguments)

    # Every plot is tried, so one missing record does not hide the state of the others.
    failed = []
    for name in options.only or PLOTS:
        path = os.path.join(options.out, f"{name}.png")
        try:
            sources = PLOTS[name](options, path)
        except PlotError as error:
            print(f"{path} not made: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{path} from {', '.join(sources)}")
    if failed:
        print(f"plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
