"""Datasheet plots of a sign-off run"""
import argparse
import csv
import math
import os
import re
import sys
from collections import defaultdict

import numpy as np

from gulf import ncurve

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLD_CORNERS = ["ss_cold", "sf_cold"]
SUPPLIES = ["0.8", "1.0"]
WINDOW_MIN_MV = 50.0
ACCESS_MAX_NS = 15.0
NCURVE_RUN = "tt_vdd_0.8_sample_1"
CODES = range(8)
P_FLOOR = 1e-30

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["corner", "vdd", "code", "w_high_mv", "w_low_mv", "sigma_mv", "p_bit", "p_word"]

# 700 x 450 pixels
FIGURE_SIZE = (7.0, 4.5)
DPI = 100


class PlotError(ValueError):
    """An input that gives no plot."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not a finite number: {text!r}")
    return value


def open_csv(path, columns):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} in the header "
                            f"{reader.fieldnames}")
        rows = []
        for line, row in enumerate(reader, start=2):
            if None in row or any(row[name] is None for name in columns):
                raise PlotError(f"{path}: line {line} has the wrong number of fields")
            rows.append((line, row))
    return rows


# read signoff's values table

def split_where(where):
    """'tt temp=85 vdd=0.8, 3sigma of 20 samples' -> ('tt temp=85 vdd=0.8', '3sigma of 20 samples')."""
    place, _, statistic = where.partition(",")
    return place.strip(), statistic.strip()


def read_values(path):
    """Every value of values.csv, keyed by (row, place, statistic)."""
    values = defaultdict(list)
    for line, row in open_csv(path, VALUE_COLUMNS):
        place, statistic = split_where(row["where"])
        values[(row["row"], place, statistic)].append(number(row["value"], f"{path}: line {line}"))
    return values


def single(values, row, place):
    """The one value of a row at a place without samples."""
    found = values.get((row, place, ""))
    if not found:
        raise PlotError(f"values.csv: no row {row} at {place!r}")
    if len(found) != 1:
        raise PlotError(f"values.csv: row {row} at {place!r} has {len(found)} values, expected 1")
    return found[0]


def three_sigma(values, row, place):
    """(mean - 3 sigma, samples) of a row with samples.

    signoff writes two values for a 3sigma row, mean - 3 sigma and mean + 3 sigma,
    in either order. Every row drawn here has a lower limit, so its figure is the
    lower of the two, which is also the value that table.md and report.json judge.
    """
    keys = [key for key in values if key[0] == row and key[1] == place
            and key[2].startswith("3sigma of ")]
    if not keys:
        raise PlotError(f"values.csv: no 3sigma row {row} at {place!r}")
    if len(keys) > 1:
        raise PlotError(f"values.csv: row {row} at {place!r} has {len(keys)} 3sigma entries")
    statistic = keys[0][2]
    found = values[keys[0]]
    if len(found) != 2:
        raise PlotError(f"values.csv: row {row} at {place!r}, {statistic}, has {len(found)} "
                        "values, expected 2 (mean - 3 sigma and mean + 3 sigma)")
    match = re.fullmatch(r"3sigma of (\d+) samples", statistic)
    if not match:
        raise PlotError(f"values.csv: row {row} at {place!r}: unread statistic {statistic!r}")
    return min(found), int(match.group(1))


# read the runs' own logs

def log_figure(path, name):
    """The value of 'name = X' in a run's log, or None when the log has no such line."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) > 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, expected 1")
    return number(found[0], f"{path}: {name}") if found else None


def run_temperature(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        found = re.findall(r"^\.temp\s+(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} .temp lines, expected 1")
    return number(found[0], f"{path}: .temp")


def sample_folders(bench_folder, stem):
    pattern = re.compile(rf"{re.escape(stem)}_sample_\d+")
    if not os.path.isdir(bench_folder):
        raise PlotError(f"{bench_folder}: missing")
    found = sorted(name for name in os.listdir(bench_folder) if pattern.fullmatch(name))
    return [os.path.join(bench_folder, name) for name in found]


def check_spread(bench_folder, stem, name, figure, samples):
    """The samples' own mean - 3 sigma must give the figure taken from values.csv."""
    folders = sample_folders(bench_folder, stem)
    if len(folders) != samples:
        raise PlotError(f"{bench_folder}: {len(folders)} runs {stem}_sample_*, "
                        f"values.csv counts {samples}")
    runs = []
    for folder in folders:
        value = log_figure(os.path.join(folder, "command.log"), name)
        if value is None:
            raise PlotError(f"{folder}/command.log: no line {name} = ...")
        runs.append(value)
    spread = np.mean(runs) - 3 * np.std(runs, ddof=1)
    if abs(spread - figure) > 0.01:
        raise PlotError(f"{bench_folder}/{stem}_sample_*: mean - 3 sigma of {name} is "
                        f"{spread:.3f}, values.csv gives {figure:.3f}")


# gather the window and access figures

def window_figures(run):
    """{(row, corner, supply): mV}, samples per row, and the cold rows' temperatures."""
    values = read_values(os.path.join(run, "spec", "values.csv"))
    bench = os.path.join(run, "spec", "window")
    figures, samples = {}, {}
    for side in ("high", "low"):
        for supply in SUPPLIES:
            for corner in CORNERS:
                row = f"window_{side}"
                figure, count = three_sigma(values, row, f"{corner} temp=85 vdd={supply}")
                check_spread(bench, f"{corner}_temp_85_vdd_{supply}", f"{side}_mv", figure, count)
                figures[(row, corner, supply)], samples[row] = figure, count
            for corner in COLD_CORNERS:
                row = f"window_{side}_cold"
                figure, count = three_sigma(values, row, f"{corner} vdd={supply}")
                check_spread(bench, f"{corner}_vdd_{supply}", f"{side}_mv", figure, count)
                figures[(row, corner, supply)], samples[row] = figure, count
    temperatures = {}
    for corner in COLD_CORNERS:
        folders = sample_folders(bench, f"{corner}_vdd_{SUPPLIES[0]}")
        if not folders:
            raise PlotError(f"{bench}: no runs {corner}_vdd_{SUPPLIES[0]}_sample_*")
        temperatures[corner] = run_temperature(os.path.join(folders[0], "header.spice"))
    return figures, samples, temperatures


def access_figures(run):
    """{(corner, supply): ns or None for a run that stopped in ngspice}."""
    values = read_values(os.path.join(run, "spec", "values.csv"))
    figures = {(corner, SUPPLIES[0]): single(values, "t_access", f"{corner} vdd={SUPPLIES[0]}")
               for corner in CORNERS}
    bench = os.path.join(run, "spec", "macro")
    if not os.path.isdir(bench):
        return figures
    for supply in SUPPLIES:
        for corner in CORNERS:
            folder = os.path.join(bench, f"{corner}_vdd_{supply}")
            log = os.path.join(folder, "command.log")
            value = log_figure(log, "t_access_ns")
            if value is None:
                with open(log, errors="replace") as handle:
                    stopped = "ngspice failed" in handle.read()
                if not stopped:
                    raise PlotError(f"{log}: no line t_access_ns = ..., and no stop in ngspice")
            if supply == SUPPLIES[0] and (value is None
                                          or abs(value - figures[(corner, supply)]) > 1e-6):
                raise PlotError(f"{log}: t_access_ns = {value}, values.csv gives "
                                f"{figures[(corner, supply)]}")
            figures[(corner, supply)] = value
    return figures


# read the model sweep table

def read_sweep_table(path):
    """{(corner, vdd): p_bit of codes 0 to 7}."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing (the model sweep table, written by the model bench)")
    found = defaultdict(dict)
    for line, row in open_csv(path, SWEEP_COLUMNS):
        where = f"{path}: line {line}"
        for name in SWEEP_COLUMNS[1:]:
            number(row[name], f"{where}, {name}")
        vdd = number(row["vdd"], where)
        code = number(row["code"], f"{where}, code")
        p_bit = number(row["p_bit"], f"{where}, p_bit")
        if code not in CODES:
            raise PlotError(f"{where}: code {row['code']} is not 0 to 7")
        if not 0 <= p_bit <= 1:
            raise PlotError(f"{where}: p_bit {row['p_bit']} is not a probability")
        key = (row["corner"], vdd)
        if int(code) in found[key]:
            raise PlotError(f"{where}: second line of {row['corner']} at {vdd} V, code {int(code)}")
        found[key][int(code)] = p_bit
    if not found:
        raise PlotError(f"{path}: no lines below the header")
    for (corner, vdd), codes in found.items():
        missing = [code for code in CODES if code not in codes]
        if missing:
            raise PlotError(f"{path}: {corner} at {vdd} V has no line for code(s) {missing}")
    return {key: [codes[code] for code in CODES] for key, codes in found.items()}


def floored_log10(p_bit):
    return np.log10(np.maximum(np.asarray(p_bit, dtype=float), P_FLOOR))


# draw the figures

def new_figure(title, footnote, panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, panels, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, footnote, fontsize=7, color="0.35")
    return figure, list(axes[0])


def save(figure, out, name):
    import matplotlib.pyplot as plt

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_ncurves(run, out, label):
    folder = os.path.join(run, "spec", "ncurve", NCURVE_RUN)
    try:
        margins = ncurve.figures(folder)
        sweeps = {name: ncurve.read_sweep(os.path.join(folder, name))
                  for names in (ncurve.SWEEP_FILES["read"], ncurve.SWEEP_FILES["write"])
                  for name in names}
    except ncurve.CurveError as error:
        raise PlotError(str(error)) from None
    temperature = run_temperature(os.path.join(folder, "run.sp"))
    figure, (read_axes, write_axes) = new_figure(
        f"N-curves of one cell, tt, 0.8 V, {temperature:g} C",
        f"{label}: ncurve run {NCURVE_RUN} (sample 1). Made by gulf/plots.py", panels=2)
    panels = [
        (read_axes, "Read curve", ncurve.SWEEP_FILES["read"],
         f"RVNM {margins['rvnm_mv']:.0f} mV, RINM {margins['rinm_ua']:.1f} uA"),
        (write_axes, "Write curve", ncurve.SWEEP_FILES["write"],
         f"WINM {margins['winm_ua']:.1f} uA"),
    ]
    for axes, title, names, figures in panels:
        for name, colour in zip(names, ("tab:blue", "tab:orange")):
            sweep = sweeps[name]
            node = "Q" if name.endswith("_q.txt") else "QB"
            axes.plot(sweep.v, sweep.i_in * 1e6, color=colour, linewidth=1.2, label=f"{node} swept")

            # mark the crossings on the zero line
            found = ncurve.crossings(sweep)
            axes.plot(found, np.zeros_like(found), "o", color=colour, markersize=4,
                      markerfacecolor="white")
        axes.axhline(0, color="0.3", linewidth=0.7)
        axes.set_title(f"{title}\n{figures} (worse node)", fontsize=9)
        axes.set_xlabel("Swept node (V)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="upper left")
    read_axes.set_ylabel("I_in into the swept node (uA)")
    save(figure, out, "ncurves.png")


def plot_window(run, out, label):
    figures, samples, temperatures = window_figures(run)
    cold = ", ".join(f"{temperature:g}" for temperature in sorted(set(temperatures.values())))
    figure, panels = new_figure(
        "Margin at the decision after trim, mean - 3 sigma of the samples",
        f"{label}: window runs, {samples['window_high']} samples at 85 C, "
        f"{samples['window_high_cold']} at the cold corners. Made by gulf/plots.py", panels=2)
    positions = {corner: index for index, corner in enumerate(CORNERS)}
    series = [
        ("window_high", -0.12, "^", "tab:blue", "full", "above reference, 85 C"),
        ("window_low", 0.12, "v", "tab:red", "full", "below reference, 85 C"),
        ("window_high_cold", -0.12, "^", "tab:blue", "none", f"above, cold, {cold} C"),
        ("window_low_cold", 0.12, "v", "tab:red", "none", f"below, cold, {cold} C"),
    ]
    for axes, supply in zip(panels, SUPPLIES):
        for row, shift, marker, colour, fill, name in series:
            corners = CORNERS if row in ("window_high", "window_low") else COLD_CORNERS
            shift = shift if fill == "full" else shift * 2.2
            axes.plot([positions[corner] + shift for corner in corners],
                      [figures[(row, corner, supply)] for corner in corners],
                      linestyle="none", marker=marker, color=colour, fillstyle=fill,
                      markersize=7, label=name)
        axes.axhline(WINDOW_MIN_MV, color="black", linestyle="--", linewidth=1,
                     label=f"limit, {WINDOW_MIN_MV:g} mV")
        axes.set_title(f"VDD = {supply} V", fontsize=9)
        axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
        axes.set_xlim(-0.6, len(CORNERS) - 0.4)
        axes.set_ylim(0, 1.4 * max(figures.values()))
        axes.grid(axis="y", alpha=0.3)
    panels[0].set_ylabel("Margin at the decision (mV)")
    panels[0].legend(fontsize=7, loc="upper center", ncols=2)
    save(figure, out, "window.png")


def plot_access(run, out, label):
    figures = access_figures(run)
    supplies = sorted({supply for _, supply in figures})
    figure, (axes,) = new_figure(
        "Read access, clock edge to latched output",
        f"{label}: macro runs, one per corner. Made by gulf/plots.py")
    for supply, marker, colour in zip(supplies, ("o", "s"), ("tab:blue", "tab:green")):
        shown = [(index, figures[(corner, supply)]) for index, corner in enumerate(CORNERS)
                 if figures[(corner, supply)] is not None]
        axes.plot(*zip(*shown), marker=marker, color=colour, linewidth=1, label=f"{supply} V")
        for index, corner in enumerate(CORNERS):
            if figures[(corner, supply)] is None:
                axes.annotate(f"{supply} V run stopped\nin ngspice, no figure", (index, 0.5),
                              ha="center", fontsize=7, color=colour)
    axes.axhline(ACCESS_MAX_NS, color="black", linestyle="--", linewidth=1,
                 label=f"limit, {ACCESS_MAX_NS:g} ns")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.3)
    axes.set_ylim(0, ACCESS_MAX_NS * 1.15)
    axes.set_ylabel("t_access (ns)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(figure, out, "access.png")


def plot_bit_failure(sweep_csv, out, label):
    table = read_sweep_table(sweep_csv)
    figure, (axes,) = new_figure(
        "Bit-failure probability of the read-error model against trim code",
        f"Model sweep {sweep_csv} (make model-sweep, its runs named in model_sweep.md). p_bit below "
        f"{P_FLOOR:g} is drawn at {P_FLOOR:g}. Made by gulf/plots.py")
    corners = CORNERS + sorted({corner for corner, _ in table} - set(CORNERS))
    supplies = sorted({vdd for _, vdd in table})
    for corner, vdd in sorted(table, key=lambda key: (corners.index(key[0]), key[1])):
        colour = f"C{corners.index(corner) % 10}"
        style = ("-", "--", ":", "-.")[supplies.index(vdd) % 4]
        axes.plot(list(CODES), floored_log10(table[(corner, vdd)]), style, marker="o", markersize=3,
                  color=colour, linewidth=1, label=f"{corner}, {vdd:.1f} V")
    axes.axhline(math.log10(P_FLOOR), color="0.5", linewidth=0.7, linestyle=":")
    axes.set_xlabel("Trim code")
    axes.set_ylabel(f"log10 p_bit (floor {P_FLOOR:g})")
    axes.set_xticks(list(CODES))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncols=2, loc="best")
    save(figure, out, "bit_failure.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gulf.plots")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/gulf")
    parser.add_argument("sweep", help="model sweep table, doc/model_sweep.csv")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", default="", help="words that name the run on every plot")
    options = parser.parse_args(argv)
    label = options.label or f"run folder {options.run}"
    if not os.path.isdir(options.run):
        print(f"plots: {options.run}: no such run folder", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)

    # draw every plot, then fail if any was not drawn
    # A missing model sweep table leaves the run's own three plots drawn, so one
    # missing input hides no other.
    failed = 0
    plots = [
        ("ncurves.png", lambda: plot_ncurves(options.run, options.out, label)),
        ("window.png", lambda: plot_window(options.run, options.out, label)),
        ("access.png", lambda: plot_access(options.run, options.out, label)),
        ("bit_failure.png", lambda: plot_bit_failure(options.sweep, options.out, label)),
    ]
    for name, plot in plots:
        print(f"plots: drawing {name}")
        try:
            plot()
        except PlotError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"plots: {failed} of {len(plots)} plots not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
