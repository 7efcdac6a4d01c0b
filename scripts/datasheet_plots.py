#!/usr/bin/env python3
# Datasheet plots

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MODE_STYLES = {"low": "-", "high": "--"}
LARGEST_PNG_BYTES = 100_000


class PlotError(Exception):
    pass


def say(message):
    print(f"datasheet_plots: {message}", flush=True)


def read_table(path, columns):
    """Return the header lines of a '#' text table and its rows of numbers."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    header, rows = [], []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                if rows:
                    raise PlotError(f"{path}:{number}: header line after the data")
                header.append(line.lstrip("#").strip())
                continue
            fields = line.split()
            if len(fields) != len(columns):
                raise PlotError(f"{path}:{number}: {len(fields)} fields where {len(columns)} columns are expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a row of numbers: {line}") from None
    if not rows:
        raise PlotError(f"{path} has no data rows")
    return header, list(zip(*rows))


def header_value(header, key, path):
    for line in header:
        if line.startswith(f"{key}:"):
            return line[len(key) + 1:].strip()
    raise PlotError(f"{path} has no '# {key}:' header line")


def read_curve(folder, name, corner, columns):
    """Return the run line, the netlist and the columns of one curve file of make curves."""
    path = os.path.join(folder, f"{name}_{corner}.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing, run make curves first")
    header, data = read_table(path, columns)
    written = [line for line in header if line.startswith("written by ")]
    if not written:
        raise PlotError(f"{path} has no '# written by' header line")
    found = header_value(header, "columns", path).split()
    if found != columns:
        raise PlotError(f"{path} has columns {' '.join(found)}, expected {' '.join(columns)}")
    return written[0], header_value(header, "netlist", path), data


def caption(figure, runs, netlists, drawn_from):
    lines = ["; ".join(sorted(set(runs))), "simulated on: " + "; ".join(sorted(set(netlists))),
             f"drawn by make plots (scripts/datasheet_plots.py) from {drawn_from}"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_PNG_BYTES:
        raise PlotError(f"{path} is {size} bytes, over the {LARGEST_PNG_BYTES} bytes of a datasheet plot")
    say(f"written {path}, {size // 1000} kB")


def new_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.24)
    return figure, axes


def plain_numbers(axis, steps=(1.0,)):
    """Label a log axis with plain numbers at the given steps of each decade and none between."""
    axis.set_major_locator(LogLocator(subs=steps))
    axis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def gain_axes(axes, top, legend_size, title):
    plain_numbers(axes.xaxis)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(20, top)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=legend_size, ncol=3, loc="lower center")
    axes.set_title(title, fontsize=10)


def plot_gain(curves, output):
    figure, axes = new_figure()
    runs, netlists = [], []
    for corner in CORNERS:
        for mode in ("low", "high"):
            run, netlist, (frequency, gain) = read_curve(curves, f"gain_{mode}", corner, ["frequency_hz", "gain_db"])
            runs.append(run)
            netlists.append(netlist)
            axes.semilogx(frequency, gain, MODE_STYLES[mode], color=CORNER_COLOURS[corner],
                          linewidth=1.2, label=f"{corner}, {mode} mode")
    gain_axes(axes, 56, 7, "lecbio gain against frequency, INP less INN to OUT")
    caption(figure, runs, netlists, "build/curves/gain_*.txt")
    save(figure, os.path.join(output, "gain_vs_frequency.png"))


def plot_gain_codes(curves, output):
    figure, axes = new_figure()
    runs, netlists = [], []
    for corner in CORNERS:
        for code, style in (("00", ":"), ("01", "-"), ("10", "--"), ("11", "-.")):
            name = "gain_high" if code == "01" else f"gain_high_{code}"
            run, netlist, (frequency, gain) = read_curve(curves, name, corner, ["frequency_hz", "gain_db"])
            runs.append(run)
            netlists.append(netlist)
            axes.semilogx(frequency, gain, style, color=CORNER_COLOURS[corner], linewidth=1.1,
                          label=f"{corner}, code {code}")
    gain_axes(axes, 68, 6.5, "lecbio gain at each gain code, high mode")
    caption(figure, runs, netlists, "build/curves/gain_high*.txt")
    save(figure, os.path.join(output, "gain_codes.png"))


def plot_fhp(curves, output):
    figure, axes = new_figure()
    runs, netlists = [], []
    for corner in CORNERS:
        run, netlist, (vctrl, fhp) = read_curve(curves, "fhp_vctrl", corner, ["vctrl_v", "fhp_hz"])
        runs.append(run)
        netlists.append(netlist)
        axes.semilogy(vctrl, fhp, "o-", color=CORNER_COLOURS[corner], linewidth=1.2, markersize=4, label=corner)
    plain_numbers(axes.yaxis, (1.0, 2.0, 5.0))
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("High-pass corner (Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("lecbio high-pass corner against VCTRL, low mode", fontsize=10)
    caption(figure, runs, netlists, "build/curves/fhp_vctrl_*.txt")
    save(figure, os.path.join(output, "fhp_vs_vctrl.png"))


def plot_noise(curves, output):
    figure, axes = new_figure()
    runs, netlists = [], []
    for corner in CORNERS:
        run, netlist, (frequency, density) = read_curve(
            curves, "noise_density", corner, ["frequency_hz", "density_nv_per_rthz"])
        runs.append(run)
        netlists.append(netlist)
        axes.loglog(frequency, density, color=CORNER_COLOURS[corner], linewidth=1.2, label=corner)
    plain_numbers(axes.xaxis)
    plain_numbers(axes.yaxis, (1.0, 2.0, 5.0))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("lecbio input-referred noise density, high mode", fontsize=10)
    caption(figure, runs, netlists, "build/curves/noise_density_*.txt")
    save(figure, os.path.join(output, "noise_density.png"))


def ecg_records(folder):
    """Return the heart rates of the model's ECG records, each with its low and high mode file."""
    pattern = re.compile(r"^ecg_(\d+)bpm_(low|high)\.txt$")
    rates = {}
    for path in glob.glob(os.path.join(folder, "ecg_*.txt")):
        match = pattern.match(os.path.basename(path))
        if not match:
            raise PlotError(f"{path} is not named ecg_RATEbpm_MODE.txt")
        rates.setdefault(int(match.group(1)), {})[match.group(2)] = path
    if not rates:
        raise PlotError(f"{os.path.join(folder, 'ecg_60bpm_low.txt')} is missing: no ECG record of the model in {folder}")
    for rate, modes in rates.items():
        for mode in ("low", "high"):
            if mode not in modes:
                raise PlotError(f"{os.path.join(folder, f'ecg_{rate}bpm_{mode}.txt')} is missing")
    return dict(sorted(rates.items()))


def plot_ecg(records, output):
    rates = ecg_records(records)
    figure, (inputs, outputs) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.23, hspace=0.15)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    runs = []
    for index, (rate, modes) in enumerate(rates.items()):
        colour = colours[index % len(colours)]
        for mode in ("low", "high"):
            header, (time, inp, inn, out) = read_table(modes[mode], ["time_s", "v_inp_V", "v_inn_V", "out_V"])
            # show the last 3 s, where the record is past its start, and keep the picture small
            start = time[-1] - 3.0
            kept = [index for index, value in enumerate(time) if value >= start]
            time, inp, inn, out = ([column[index] for index in kept] for column in (time, inp, inn, out))
            if not header:
                raise PlotError(f"{modes[mode]} has no '#' header line to name its run")
            written = [line for line in header if line.startswith("written by ")]
            runs.append(written[0] if written else header[0])
            if mode == "low":
                difference = [1e3 * (p - n) for p, n in zip(inp, inn)]
                inputs.plot(time, difference, color=colour, linewidth=0.8, label=f"{rate} bpm")
            outputs.plot(time, out, MODE_STYLES[mode], color=colour, linewidth=0.8, label=f"{rate} bpm, {mode} mode")
    inputs.set_ylabel("INP less INN (mV)", fontsize=8)
    outputs.set_ylabel("OUT (V)", fontsize=8)
    outputs.set_xlabel("Time (s)")
    for axes in (inputs, outputs):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6, ncol=2, loc="upper right")
    inputs.set_title("lecbio ECG records of the model, electrodes and OUT, last 3 s", fontsize=10)
    caption(figure, runs, ["the real-number model"], f"{records}/ecg_*.txt")
    save(figure, os.path.join(output, "ecg_model.png"))


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--curves", default="build/curves", help="folder of the curve files of make curves")
    parser.add_argument("--ecg", default="build/model/ecg", help="folder of the model's ECG records")
    parser.add_argument("--output", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)

    # draw every plot whose inputs exist
    # A missing input does not stop the other plots, and the run still fails at the end.
    plots = [
        ("gain against frequency", plot_gain, arguments.curves),
        ("gain at each gain code", plot_gain_codes, arguments.curves),
        ("high-pass corner against VCTRL", plot_fhp, arguments.curves),
        ("noise density", plot_noise, arguments.curves),
        ("ECG records of the model", plot_ecg, arguments.ecg),
    ]
    failures = []
    for title, plot, source in plots:
        say(f"drawing {title} from {source}")
        try:
            plot(source, arguments.output)
        except PlotError as error:
            say(f"failed: {title}: {error}")
            failures.append(f"{title}: {error}")

    # report
    if failures:
        for failure in failures:
            print(f"datasheet_plots: error: {failure}", file=sys.stderr)
        say(f"{len(failures)} of {len(plots)} plots not drawn")
        sys.exit(1)
    say(f"all {len(plots)} plots drawn")


if __name__ == "__main__":
    main()
