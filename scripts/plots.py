#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet plots from the last sign-off run
# =============================================================================
"""Draw the datasheet plots from the run folders of a sign-off run."""

import argparse
import re
import sys
import warnings
from pathlib import Path

import numpy as np

from vref import tc
from vref.target import VR0_TYPICAL

ROOT    = Path("build/signoff/vref/spec")
RECORD  = Path("build/signoff_run.txt")
OUTPUT  = Path("doc")

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}

SIZE = (5, 3.2)
DPI  = 100

# Ends of the PSRR sweep (Hz)
PSRR_LOW   = 1.0
PSRR_HIGH  = 100e6

# Start-up window shown (s), and the trim codes
RAMP_SHOWN = 40e-6
CODES      = 32


class PlotError(Exception):
    """A run folder or data file is missing or cannot be read."""


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_table(path, columns, least_rows=2):
    """Rows of numbers of a whitespace table with at least COLUMNS columns, '#' lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if data.shape[0] < least_rows or data.shape[1] < columns:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not at least {least_rows} rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not a number")
    return data


def check_rising(path, values, name):
    if np.any(np.diff(values) <= 0):
        raise PlotError(f"{path} gives its {name} out of order")


def check_span(path, celsius, low=tc.LOW, high=tc.HIGH):
    if celsius.min() > low + tc.REACH or celsius.max() < high - tc.REACH:
        raise PlotError(f"{path} spans {celsius.min():g} to {celsius.max():g} C, not {low:g} to {high:g} C")


def read_record(path):
    """Commit of the sign-off run, as the Makefile's signoff target records it."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make signoff first")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}(-dirty)?", commit):
        raise PlotError(f"{path} holds '{commit[:40]}', not a commit")
    return commit


def read_sweep(folder):
    """Temperature and VREF of the two trim_tc sweeps of one sample, in rising temperature."""
    parts = []
    for name in ("cold.txt", "hot.txt"):
        parts.append(read_table(Path(folder) / name, 2)[:, :2])
    # Both sweeps start at 25 C, so that point is kept once
    data = np.concatenate(parts)
    celsius, first = np.unique(np.round(data[:, 0], 6), return_index=True)
    check_span(folder, celsius)
    return celsius, data[first, 1]


def read_psrr(folder):
    """Frequency and supply rejection in dB, from 1 Hz to 100 MHz."""
    path = Path(folder) / "psrr.txt"
    data = read_table(path, 2)
    hertz, decibels = data[:, 0], data[:, 1]
    check_rising(path, hertz, "frequencies")
    if not (np.isclose(hertz[0], PSRR_LOW) and np.isclose(hertz[-1], PSRR_HIGH)):
        raise PlotError(f"{path} spans {hertz[0]:g} to {hertz[-1]:g} Hz, not {PSRR_LOW:g} to {PSRR_HIGH:g} Hz")
    return hertz, decibels


def read_ramp(folder):
    """Time, VDD and VREF of the 10 us ramp (wrdata columns time, v(supply), time, v(vref))."""
    path = Path(folder) / "ramp10us.txt"
    data = read_table(path, 4)
    seconds = data[:, 0]
    if not np.array_equal(seconds, data[:, 2]):
        raise PlotError(f"{path} gives VDD and VREF at different times")
    check_rising(path, seconds, "times")
    if seconds[0] != 0 or seconds[-1] < RAMP_SHOWN:
        raise PlotError(f"{path} spans {seconds[0] * 1e6:g} to {seconds[-1] * 1e6:g} us, "
                        f"not 0 to {RAMP_SHOWN * 1e6:g} us")
    return seconds, data[:, 1], data[:, 3]


def read_codes(folder):
    """VREF at each trim code from 0 to 31."""
    path = Path(folder) / "codes.txt"
    data = read_table(path, 2)
    if data.shape[0] != CODES or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise PlotError(f"{path} does not hold exactly the codes 0 to {CODES - 1}")
    return data[:, 0], data[:, 1]


def read_model(folder):
    """Temperature, model VREF and transistor VREF, from -40 to 125 C."""
    path = Path(folder) / "model_vs_transistors.txt"
    data = read_table(path, 3)
    if data.shape[1] != 3:
        raise PlotError(f"{path} holds {data.shape[1]} columns, not 3")
    check_rising(path, data[:, 0], "temperatures")
    check_span(path, data[:, 0])
    return data[:, 0], data[:, 1], data[:, 2]


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def run_folder(root, bench, corner):
    folder = Path(root) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run holds no {bench} run at {corner}")
    return folder


def sample_folders(root, bench, corner):
    """The mismatch sample folders of a corner, numbered from 1 without a gap, or else its one run folder."""
    found = {}
    for folder in (Path(root) / bench).glob(f"{corner}_sample_*"):
        number = folder.name.rpartition("_")[2]
        if folder.is_dir() and number.isdigit():
            found[int(number)] = folder
    if not found:
        return [run_folder(root, bench, corner)]
    if sorted(found) != list(range(1, len(found) + 1)):
        raise PlotError(f"the {bench} samples at {corner} are not numbered 1 to {len(found)}")
    return [found[number] for number in sorted(found)]


def per_corner(reader, root, bench):
    return {corner: reader(run_folder(root, bench, corner)) for corner in CORNERS}


def gather(root):
    """Every curve of the plots, read before any plot is drawn."""
    sweeps = {corner: [read_sweep(folder) for folder in sample_folders(root, "trim_tc", corner)]
              for corner in CORNERS}
    counts = {corner: len(samples) for corner, samples in sweeps.items()}
    if len(set(counts.values())) != 1:
        raise PlotError(f"the trim_tc samples differ in number between corners: {counts}")
    return {
        "temperature": sweeps,
        "psrr":        per_corner(read_psrr, root, "psrr"),
        "startup":     per_corner(read_ramp, root, "startup"),
        "codes":       read_codes(run_folder(root, "codes", "typ")),
        "model":       per_corner(read_model, root, "model"),
    }


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def new_figure(rows=1, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    for each in np.atleast_1d(axes):
        each.grid(True, alpha=0.4)
    return figure, axes


def save(figure, path, commit, right=1.0):
    import matplotlib.pyplot as plt

    figure.text(0.99, 0.01, f"signoff run of commit {commit}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, right, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


def median_sample(corner, samples):
    """The sample of median peak-to-peak drift, and the lowest and highest VREF of every sample."""
    celsius = samples[0][0]
    if any(not np.array_equal(each, celsius) for each, _ in samples):
        raise PlotError(f"the trim_tc samples at {corner} are swept at different temperatures")
    volts = np.array([each for _, each in samples])
    middle = np.argsort(np.ptp(volts, axis=1))[len(samples) // 2]
    return celsius, volts[middle], volts.min(axis=0), volts.max(axis=0)


def from_vr0(volts):
    return (volts - VR0_TYPICAL) * 1e3


def plot_temperature(sweeps, path, commit):
    figure, axes = new_figure()
    for corner, samples in sweeps.items():
        celsius, middle, lowest, highest = median_sample(corner, samples)
        if len(samples) > 1:
            label = f"{corner}, median of {len(samples)} samples"
            axes.fill_between(celsius, from_vr0(lowest), from_vr0(highest), color=COLOURS[corner],
                              alpha=0.15, linewidth=0)
        else:
            label = f"{corner}, nominal"
        axes.plot(celsius, from_vr0(middle), color=COLOURS[corner], linewidth=1.2, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF - VR0 (mV)")
    axes.set_title(f"VREF after trim, median sample and spread, VR0 = {VR0_TYPICAL:g} V")
    axes.legend(loc="upper left")
    save(figure, path, commit)


def plot_psrr(curves, path, commit):
    figure, axes = new_figure()
    for corner, (hertz, decibels) in curves.items():
        axes.semilogx(hertz, decibels, color=COLOURS[corner], label=corner)
    axes.set_xlim(PSRR_LOW, PSRR_HIGH)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at mid code")
    axes.legend(loc="lower left")
    save(figure, path, commit)


def plot_startup(curves, path, commit):
    from matplotlib.lines import Line2D

    figure, axes = new_figure()
    for corner, (seconds, supply, vref) in curves.items():
        shown = seconds <= RAMP_SHOWN
        axes.plot(seconds[shown] * 1e6, supply[shown], color=COLOURS[corner], linewidth=0.8, linestyle="--")
        axes.plot(seconds[shown] * 1e6, vref[shown], color=COLOURS[corner], linewidth=1.0)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in curves]
    handles += [Line2D([], [], color="0.5", label="VREF"),
                Line2D([], [], color="0.5", linestyle="--", label="VDD")]
    axes.set_xlim(0, RAMP_SHOWN * 1e6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up on a 10 us supply ramp from 0 V, mid code")
    axes.legend(handles=handles, loc="center right")
    save(figure, path, commit)


def plot_codes(codes, path, commit):
    figure, axes = new_figure()
    axes.plot(codes[0], codes[1], color=COLOURS["typ"], marker="o", markersize=2.5, linewidth=0.8)
    axes.axhline(VR0_TYPICAL, color="0.5", linestyle="--", linewidth=0.8, label=f"VR0 = {VR0_TYPICAL:g} V")
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF against trim code, 27 C, typical corner")
    axes.legend(loc="upper left")
    save(figure, path, commit)


def plot_model(curves, path, commit):
    from matplotlib.lines import Line2D

    figure, (upper, lower) = new_figure(2, (2, 1))
    for corner, (celsius, model, transistors) in curves.items():
        upper.plot(celsius, transistors, color=COLOURS[corner], linewidth=1.0)
        upper.plot(celsius, model, color=COLOURS[corner], linewidth=0.8, linestyle="--")
        lower.plot(celsius, (model - transistors) * 1e3, color=COLOURS[corner], linewidth=1.0)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in curves]
    handles += [Line2D([], [], color="0.5", label="transistors"),
                Line2D([], [], color="0.5", linestyle="--", label="model")]
    upper.set_ylabel("VREF (V)")
    upper.set_title("SystemVerilog model against transistors, mid code")
    lower.set_xlabel("Temperature (C)")
    lower.set_ylabel("Difference (mV)")
    lower.text(0.01, 0.92, "model - transistors", transform=lower.transAxes, va="top", fontsize=7)

    # The corners lie apart at mid code, so the legend is kept beside the panels
    figure.legend(handles=handles, loc="center right")
    save(figure, path, commit, right=0.78)


def draw(curves, output, commit):
    output.mkdir(parents=True, exist_ok=True)
    plot_temperature(curves["temperature"], output / "vref_temperature.png", commit)
    plot_psrr(curves["psrr"], output / "psrr.png", commit)
    plot_startup(curves["startup"], output / "startup.png", commit)
    plot_codes(curves["codes"], output / "trim_codes.png", commit)
    plot_model(curves["model"], output / "model.png", commit)


# -----------------------------------------------------------------------------
# Trimmed curve as a table
# -----------------------------------------------------------------------------

def print_table(folder):
    celsius, volts = read_sweep(folder)
    print(f"{'T (C)':>7}  {'VREF (V)':>10}")
    for temperature, value in zip(celsius, volts):
        print(f"{temperature:7.1f}  {value:10.6f}")
    print(f"peak to peak {np.ptp(volts) * 1e3:.3f} mV from {celsius.min():g} to {celsius.max():g} C")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help=f"spec folder of the run (default {ROOT})")
    parser.add_argument("--record", type=Path, default=RECORD, help=f"commit of the run (default {RECORD})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"folder of the plots (default {OUTPUT})")
    parser.add_argument("--table", type=Path, metavar="FOLDER", help="print the sweeps of one trim_tc run folder")
    args = parser.parse_args()

    if args.table:
        print_table(args.table)
        return 0

    commit = read_record(args.record)
    if not args.root.is_dir():
        raise PlotError(f"{args.root} is missing: run make signoff, or name a run with --root")
    draw(gather(args.root), args.output, commit)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
