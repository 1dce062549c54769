import math
import os
import re
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


# RUN FILES
# Figures are read as benches/post/runlog.tcl reads them: the last value of each name,
# and a later value that is no number voids an earlier one.
def figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"no log at {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.group(1).lower(), match.group(2)
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                found[name] = value
            else:
                found.pop(name, None)
    return found


def require(found, path, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


# Run folders sort by corner first (tt_temp_85 after tt_temp_27, before ss_cold_temp_27).
def corner_key(name):
    corner = re.split(r"_temp_|_sample_|_\w+=", name)[0]
    rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, name


def corner_folders(run, bench):
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} runs in {folder}")
    names = sorted(os.listdir(folder), key=corner_key)
    if not names:
        raise PlotError(f"{folder} is empty")
    return [(name, os.path.join(folder, name)) for name in names]


# Whether the run simulated the drawn core or its schematic, from the netlists it kept.
def source(run):
    netlists = os.path.join(run, "netlists")
    if os.path.isfile(os.path.join(netlists, "lc_core.spice")):
        return "extracted lc_core"
    if os.path.isfile(os.path.join(netlists, "lc_core.schematic.spice")):
        return "lc_core schematic"
    raise PlotError(f"{netlists} holds no lc_core netlist")


def stamp(figure, command, runs):
    kinds = ", ".join(f"{run} ({source(run)})" for run in runs)
    figure.text(0.01, 0.005, f"{command}\n{kinds}", fontsize=6, color="0.35",
                ha="left", va="bottom")


def save(figure, output):
    figure.savefig(output, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)


# CONVERSION CODES
def delay_count():
    path = os.path.join(ROOT, "benches", "post", "conv.tcl")
    with open(path) as handle:
        match = re.search(r"^\s*variable\s+delay_count\s+(\d+)\s*$", handle.read(), re.M)
    if not match:
        raise PlotError(f"{path} sets no delay_count")
    return int(match.group(1))


def conv_points(run):
    points = {}
    for corner, folder in corner_folders(run, "conv"):
        run_log = os.path.join(folder, "run.log")
        post_log = os.path.join(folder, "post.log")
        found = figures(run_log)
        ideal = figures(post_log)
        rows = []
        for index in (1, 2, 3):
            level, code, valid = require(found, run_log, f"level_{index}", f"code_{index}",
                                         f"valid_{index}")
            if valid < 0.5:
                raise PlotError(f"{run_log}: level {index} made no decision")
            rows.append((level, round(code), require(ideal, post_log, f"ideal_{index}")[0]))
        points[corner] = sorted(rows)
    return points


def plot_conv(output, run, command):
    delay = delay_count()
    points = conv_points(run)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    levels = np.linspace(0, 1008, 2)
    upper.plot(levels, 1023 - np.ceil(1008 - levels) - delay, color="0.6", lw=0.8,
               label=f"ideal less {delay} counts")
    for offset, (corner, rows) in enumerate(points.items()):
        level, code, ideal = (np.array(column, dtype=float) for column in zip(*rows))
        marker = markers.get(corner, "s")
        upper.plot(level, code, marker, ms=5, fillstyle="none", label=corner)
        lower.plot(level + 12 * (offset - 1), code - (ideal - delay), marker, ms=5,
                   fillstyle="none", label=corner)
    upper.set_ylabel("code")
    upper.legend(fontsize=7, loc="upper left")
    upper.grid(alpha=0.3)
    for limit, style in ((1, ":"), (2, "--")):
        for sign in (1, -1):
            lower.axhline(sign * limit, color="0.5", ls=style, lw=0.8)
    lower.set_ylim(-2.8, 2.8)
    lower.set_yticks([-2, -1, 0, 1, 2])
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("pixel level below reset (LSB)")
    lower.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    stamp(figure, command, [run])
    save(figure, output)


# OFFSET HISTOGRAM
def offset_samples(run, corner):
    folder = os.path.join(run, "spec", "offset")
    prefix = f"{corner}_sample_"
    names = sorted((name for name in os.listdir(folder) if name.startswith(prefix)),
                   key=lambda name: int(name[len(prefix):]))
    if len(names) < 2:
        raise PlotError(f"{folder} holds {len(names)} samples at {corner}")
    values = []
    for name in names:
        post_log = os.path.join(folder, name, "post.log")
        values.append(require(figures(post_log), post_log, "offset_mv")[0])
    return np.array(values)


def plot_offset(output, run, command, corner="ff_hot"):
    values = offset_samples(run, corner)
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    step = 0.8 / 1024 / 8 * 1e3
    edges = np.arange(math.floor(values.min() / step) - 1, math.ceil(values.max() / step) + 2) * step
    axes.hist(values, bins=edges, color="C0", edgecolor="white")
    axes.axvline(mean, color="k", lw=0.8)
    for sign in (1, -1):
        axes.axvline(mean + sign * sigma, color="k", ls="--", lw=0.8)
    axes.set_xlabel(f"offset at {corner}, trip less the ideal (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_title(f"{len(values)} samples: mean {mean:.3f} mV, sigma {sigma:.3f} mV", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    stamp(figure, command, [run])
    save(figure, output)


# CMFB LOOP GAIN
# The loop gain as benches/post/cmfb.tcl forms it from the two injections:
# Tv = -v(cmfb)/v(vgl), Ti = i/(1 - i), T = (Tv Ti - 1)/(Tv + Ti + 2).
def read_columns(path, columns):
    if not os.path.isfile(path):
        raise PlotError(f"no data file at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected {columns} finite columns of at least 20 rows")
    return data


def loop_gain(folder, state):
    voltage = read_columns(os.path.join(folder, f"cmfb_{state}_tv.dat"), 6)
    current = read_columns(os.path.join(folder, f"cmfb_{state}_ti.dat"), 3)
    frequency = voltage[:, 0]
    if not np.array_equal(frequency, current[:, 0]) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{folder}: the {state} injections disagree in frequency")
    cmfb = voltage[:, 1] + 1j * voltage[:, 2]
    gates = voltage[:, 4] + 1j * voltage[:, 5]
    injected = current[:, 1] + 1j * current[:, 2]
    tv = -cmfb / gates
    ti = injected / (1 - injected)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    decibels = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = []
    for index in np.nonzero(np.diff(np.sign(decibels)) != 0)[0]:
        fraction = decibels[index] / (decibels[index] - decibels[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 - abs(crossing))
    if not margins:
        raise PlotError("the loop gain never crosses 1")
    return min(margins)


def plot_cmfb(output, runs, command, corner="tt"):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    styles = ["-", "--", ":"]
    for style, run in zip(styles, runs):
        folder = os.path.join(run, "spec", "cmfb", corner)
        printed = figures(os.path.join(folder, "post.log"))
        for color, state, title in (("C0", "conv", "conversion"), ("C1", "az", "auto-zero")):
            frequency, loop = loop_gain(folder, state)
            margin = phase_margin(frequency, loop)
            reported = require(printed, os.path.join(folder, "post.log"), f"pm_{state}_deg")[0]
            if abs(margin - reported) > 0.5:
                raise PlotError(f"{folder}: {state} margin {margin:.2f} deg against {reported} printed")
            label = f"{title}, {source(run)}, {margin:.1f} deg"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), style, color=color, lw=1,
                               label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style, color=color, lw=1)
    magnitude.axhline(0, color="0.5", lw=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-40, 40)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.grid(alpha=0.3)
    phase.axhline(-180, color="0.5", lw=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel(f"frequency at {corner} (Hz)")
    phase.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    stamp(figure, command, runs)
    save(figure, output)


# NOISE TERMS
def plot_noise(output, run, command, limit=350):
    cases = corner_folders(run, "noise")
    terms = [("circuit_uv", "circuit, twice"), ("sampled_uv", "kT/C of Cs and Cr"),
             ("autozero_uv", "kT/C of Caz"), ("vn_uv", "total")]
    values = []
    for name, folder in cases:
        post_log = os.path.join(folder, "post.log")
        row = require(figures(post_log), post_log, *(term for term, _ in terms))
        if abs(math.sqrt(sum(value ** 2 for value in row[:3])) / row[3] - 1) > 1e-3:
            raise PlotError(f"{post_log}: vn_uv is not the root sum of its terms")
        values.append(row)
    values = np.array(values)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    width = 0.2
    positions = np.arange(len(cases))
    for index, (_, title) in enumerate(terms):
        axes.bar(positions + (index - 1.5) * width, values[:, index], width, label=title)
    axes.axhline(limit, color="k", ls="--", lw=0.8)
    axes.set_xticks(positions, [name.replace("_temp_", "\n") + " C" if "_temp_" in name else name
                                for name, _ in cases], fontsize=7)
    axes.set_ylabel("input-referred rms (uV)")
    axes.legend(fontsize=7, ncol=4, loc="upper left")
    axes.set_ylim(0, limit * 1.25)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    stamp(figure, command, [run])
    save(figure, output)


# COMMANDS
# FULL-SCALE STORED NODES
# An ASCII raw file from ngspice -r with SPICE_ASCIIRAWFILE=1: a header naming the
# vectors, then each point as its index and time on one line and one value a line.
def read_ascii_raw(path):
    if not os.path.isfile(path):
        raise PlotError(f"no raw file at {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PlotError(f"{path} is no ASCII raw file")
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    words = " ".join(lines[values:]).split()
    if len(words) != points * (count + 1):
        raise PlotError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def plot_fullscale(output, run, command, corner="ff_hot"):
    folder = os.path.join(run, "spec", "fullscale", corner)
    raw = read_ascii_raw(os.path.join(folder, "nodes.raw"))
    for name in ("time", "v(plates)", "v(caz)", "v(caz2)", "v(code)"):
        if name not in raw:
            raise PlotError(f"{folder}/nodes.raw has no {name}")
    time = raw["time"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(7, 6.4), sharex=True)
    for axis, name, label in zip(axes, ("v(plates)", "v(caz)", "v(caz2)"),
                                 ("top plates (mV)", "Caz (mV)", "o2 storage (mV)")):
        axis.plot(time, raw[name] * 1e3, lw=0.7)
        axis.set_ylabel(label, fontsize=8)
    axes[3].plot(time, raw["v(code)"], lw=0.8)
    axes[3].set_ylabel("code", fontsize=8)
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"Black pixel, 128-count window then 1024 counts, {corner}", fontsize=9)
    figure.subplots_adjust(bottom=0.14, hspace=0.15)
    stamp(figure, command, [run])
    save(figure, output)


USAGE = """usage: python3 doc/plots/plots.py conv OUTPUT RUN
       python3 doc/plots/plots.py fullscale OUTPUT RUN
       python3 doc/plots/plots.py offset OUTPUT RUN
       python3 doc/plots/plots.py cmfb OUTPUT RUN [RUN ...]
       python3 doc/plots/plots.py noise OUTPUT RUN"""


def main(arguments):
    if len(arguments) < 3:
        raise PlotError(USAGE)
    kind, output, runs = arguments[0], arguments[1], arguments[2:]
    command = "python3 doc/plots/plots.py " + " ".join(arguments)
    for run in runs:
        if not os.path.isdir(os.path.join(run, "spec")):
            raise PlotError(f"{run} is no signoff run folder")
    if kind == "cmfb":
        plot_cmfb(output, runs, command)
        return
    if len(runs) != 1:
        raise PlotError(USAGE)
    plotters = {"conv": plot_conv, "offset": plot_offset, "noise": plot_noise, "fullscale": plot_fullscale}
    if kind not in plotters:
        raise PlotError(USAGE)
    plotters[kind](output, runs[0], command)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
