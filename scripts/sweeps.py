#!/usr/bin/env python3
# =============================================================================
# sweeps.py  Temperature and code sweeps of the model
# =============================================================================
"""Sweep the real-number model at every corner and write doc/model_sweeps.rst."""

import argparse
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from vref import model_sim, tc
from vref.target import VR0_TYPICAL

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/vref.toml"
LIMITS   = ROOT / "signoff" / "vref.limits.toml"
BUILD    = ROOT / "build" / "sweeps"
RAW      = BUILD / "model"
DOCUMENT = ROOT / "doc" / "model_sweeps.rst"
RULE     = ".. " + "=" * 76

CORNERS        = ("typ", "slow_cold", "fast_hot")
SUPPLIES       = (3.0, 3.3, 3.6)
NOMINAL_SUPPLY = 3.3
CODES          = 32
CELSIUS        = (-40.0, 125.0, 1.0)

# ngspice runs one thread, and two bench runs at once is the project's limit
BENCHES_AT_ONCE = 2

TC_ROW = "tc_trimmed"


class SweepError(ValueError):
    """A sweep cannot give the figures of a code."""


@dataclass
class CodeFigures:
    code: int
    tc_ppm: float
    vref_27c: float
    line_ppm_per_v: float
    line_celsius: float


@dataclass
class Failure:
    corner: str
    run: str
    message: str


@dataclass
class Corner:
    name: str
    parameter_file: Path = None
    model_error_mv: float = None
    figures: list = None
    failures: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Figures of one corner
# -----------------------------------------------------------------------------

def temperatures(celsius=CELSIUS):
    first, last, step = celsius
    count = int(round((last - first) / step))
    return first + step * np.arange(count + 1)


def worst(values):
    """Index of the value of largest magnitude (the first of equal ones)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SweepError("the worst of an empty list or of a value that is not a number")
    return int(np.argmax(np.abs(values)))


def curve(rows, code, supply, grid):
    """VREF of one code at one supply, on every temperature of the grid in order."""
    chosen = rows[(rows[:, 1] == code) & np.isclose(rows[:, 2], supply)]
    if chosen.shape[0] == 0:
        raise SweepError(f"the sweep holds no point of code {code} at {supply:g} V")
    chosen = chosen[np.argsort(chosen[:, 0], kind="stable")]
    if chosen.shape[0] != grid.size or np.any(np.abs(chosen[:, 0] - grid) > tc.REACH):
        raise SweepError(f"code {code} at {supply:g} V holds {chosen.shape[0]} temperatures, not the "
                         f"{grid.size} from {grid[0]:g} to {grid[-1]:g} C")
    return chosen[:, 3]


def code_figures(rows, codes=range(CODES), supplies=SUPPLIES, nominal=NOMINAL_SUPPLY, celsius=CELSIUS):
    """TC, VREF at 27 C and worst line sensitivity of every code, from rows (celsius, code, vdd, vref)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise SweepError("the sweep is not a list of rows (celsius, code, vdd, vref)")
    if not np.all(np.isfinite(rows)):
        raise SweepError("a point of the sweep is not a number")
    if nominal not in supplies:
        raise SweepError(f"the nominal supply {nominal:g} V is not among the swept supplies")

    # Every row must belong to a code and a supply that were asked for
    codes = list(codes)
    stray_codes = set(rows[:, 1]) - set(float(code) for code in codes)
    if stray_codes:
        raise SweepError(f"the sweep holds code {min(stray_codes):g}, which was not asked for")
    stray_supplies = [vdd for vdd in set(rows[:, 2]) if not np.any(np.isclose(vdd, supplies))]
    if stray_supplies:
        raise SweepError(f"the sweep holds a supply of {stray_supplies[0]:g} V, which was not asked for")

    grid = temperatures(celsius)
    nominal_index = np.flatnonzero(np.abs(grid - tc.NOMINAL) < tc.REACH)
    if nominal_index.size != 1:
        raise SweepError(f"the temperature grid holds no point at {tc.NOMINAL:g} C")
    low, high = min(supplies), max(supplies)

    figures = []
    for code in codes:
        vref = {supply: curve(rows, code, supply, grid) for supply in supplies}
        try:
            tc_ppm = tc.box_tc_ppm(grid, vref[nominal], grid=grid)
        except tc.SweepError as error:
            raise SweepError(f"code {code}: {error}") from None
        line = (vref[high] - vref[low]) / vref[nominal] / (high - low) * 1e6
        index = worst(line)
        figures.append(CodeFigures(code, tc_ppm, float(vref[nominal][nominal_index[0]]),
                                   float(line[index]), float(grid[index])))
    return figures


def trim_code(figures, target=VR0_TYPICAL):
    """The code whose VREF at 27 C lies nearest the trim target."""
    return min(figures, key=lambda figure: abs(figure.vref_27c - target)).code


def over_limit(corners, limit):
    """(corner, code, TC) of every code whose TC exceeds the limit."""
    return [(corner.name, figure.code, figure.tc_ppm)
            for corner in corners if corner.figures
            for figure in corner.figures if figure.tc_ppm > limit]


def tc_limit(path=LIMITS, row=TC_ROW):
    rows = [spec for spec in tomllib.loads(Path(path).read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise SweepError(f"{path} must hold exactly one row {row} with a max")
    return float(rows[0]["max"])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def tail(text, characters=400):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " ".join(lines)[-characters:]


def run_bench(corner):
    """Run the model bench at the corner, keeping its parameter file and its model error at mid code."""
    folder = BUILD / corner.name
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner.name, "--out", str(folder.relative_to(ROOT))]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        corner.failures.append(Failure(corner.name, "model bench", f"signoff did not start: {error}"))
        return
    (RAW / corner.name / "bench.log").write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode:
        corner.failures.append(Failure(corner.name, "model bench", f"signoff sim exited with {done.returncode}: "
                                       f"{tail(done.stderr + done.stdout)}"))
        return
    parameter_file = folder / "spec" / "model" / corner.name / "vref_model.params"
    if not parameter_file.is_file():
        corner.failures.append(Failure(corner.name, "model bench", f"the run left no {parameter_file.relative_to(ROOT)}"))
        return
    corner.parameter_file = parameter_file

    error = re.findall(r"\bmax_error_mv=([-+0-9.eE]+)", done.stdout)
    if len(error) != 1:
        corner.failures.append(Failure(corner.name, "model bench", "the bench printed no single max_error_mv"))
    else:
        corner.model_error_mv = float(error[0])


def run_sweeps(corner, binary):
    parts = []
    for supply in SUPPLIES:
        output = RAW / corner.name / f"sweep_{round(supply * 1000)}mv.txt"
        try:
            parts.append(model_sim.sweep(binary, corner.parameter_file, supply, (0, CODES - 1), CELSIUS, output))
        except (model_sim.ModelRunError, OSError, ValueError) as error:
            corner.failures.append(Failure(corner.name, f"model at {supply:.1f} V", str(error)))
    if len(parts) != len(SUPPLIES):
        return
    try:
        corner.figures = code_figures(np.concatenate(parts))
    except SweepError as error:
        corner.failures.append(Failure(corner.name, "summary", str(error)))


def run_corner(corner, binary):
    shutil.rmtree(RAW / corner.name, ignore_errors=True)
    (RAW / corner.name).mkdir(parents=True)
    run_bench(corner)
    if corner.parameter_file and binary:
        run_sweeps(corner, binary)
    return corner


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
    return f"{head}-dirty" if changes else head


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def plain(text):
    """One line of text, paths relative to the project, with reStructuredText markup escaped."""
    text = " ".join(str(text).replace(f"{ROOT}/", "").split())
    return re.sub(r"([\\`*_|])", r"\\\1", text)


NUMBER = re.compile(r"[-+]?\d+(\.\d+)?( \(\d+\))?")


def table(header, rows):
    """A simple reStructuredText table, numbers right-aligned."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row, numbers):
        return "  ".join(cell.rjust(width) if numbers and NUMBER.fullmatch(cell) else cell.ljust(width)
                         for cell, width in zip(row, widths)).rstrip()

    lines = [rule, line(header, False), rule]
    lines += [line(row, True) for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def heading(text, underline):
    return f"{text}\n{underline * len(text)}"


def paragraph(text, width=76):
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def document(record, corners, limit):
    first, last, step = CELSIUS
    supplies = ", ".join(f"{supply:.1f}" for supply in SUPPLIES[:-1]) + f" and {SUPPLIES[-1]:.1f}"
    parts = [
        "\n".join([RULE, ".. model_sweeps.rst  Model sweeps over temperature and trim code", RULE]),
        heading("Model sweeps over temperature and trim code", "="),
        paragraph("This document is generated by scripts/sweeps.py (make sweeps) and is not to be edited. "
                  "Every figure in it is a figure of the real-number model, not of the transistors."),
        heading("1 Sweeps", "-"),
        paragraph("The real-number model of the reference (model/vref_model.sv) gives VREF from the "
                  "temperature, the supply and the trim code. Its parameters are fitted to block runs at one "
                  "corner by the model bench, which also compares the model with the whole circuit at mid code. "
                  "For every corner the model bench is run first, and its parameter file drives the sweeps of "
                  f"that corner. Each sweep covers {first:g} to {last:g} C in {step:g} C steps and every code "
                  f"from 0 to {CODES - 1}, at supplies of {supplies} V."),
        paragraph("The figures of each code are defined as follows. The TC is the box-method temperature "
                  f"coefficient over {first:g} to {last:g} C at {NOMINAL_SUPPLY:g} V. VREF is given at 27 C and "
                  f"{NOMINAL_SUPPLY:g} V. The line sensitivity is (VREF(3.6 V) - VREF(3.0 V)) / VREF(3.3 V) / "
                  "0.6 V at each temperature, and the table gives the value of largest magnitude over "
                  "temperature for each code, with its sign. The model adds one linear supply term, measured "
                  "on the whole circuit at mid code by the model bench, so the line sensitivity of a code "
                  "changes with temperature only through VREF at 3.3 V."),
        paragraph("The run is recorded in the table below."),
        table(["Item", "Value"], [["Commit", record["commit"]], ["Date", record["date"]],
                                  ["Command", record["command"]], ["Run time", f"{record['seconds']:.0f} s"]]),
        heading("2 Results", "-"),
    ]

    # Summary of the corners
    summary = []
    for corner in corners:
        if not corner.figures:
            continue
        best = min(corner.figures, key=lambda figure: figure.tc_ppm)
        most = max(corner.figures, key=lambda figure: figure.tc_ppm)
        code = trim_code(corner.figures)
        line = corner.figures[worst([figure.line_ppm_per_v for figure in corner.figures])]
        error = "" if corner.model_error_mv is None else f"{corner.model_error_mv:.4f}"
        summary.append([corner.name, f"{best.tc_ppm:.2f} ({best.code})", f"{most.tc_ppm:.2f} ({most.code})",
                        code, f"{corner.figures[code].tc_ppm:.2f}", f"{line.line_ppm_per_v:.2f}", error])
    if summary:
        parts.append(paragraph(
            "The corners are summarized in the table below. The least and greatest TC over the codes are given "
            "with their codes in parentheses. The trim code is the code whose VREF at 27 C lies nearest the "
            f"trim target of {VR0_TYPICAL:.5f} V, and the model error is the largest difference between the "
            "model and the whole circuit at mid code over temperature, as the model bench reports it."))
        parts.append(table(["Corner", "Least TC (ppm/C)", "Greatest TC (ppm/C)", "Trim code",
                            "TC at trim code (ppm/C)", "Worst line (ppm/V)", "Model error (mV)"], summary))

    for number, corner in enumerate(corners, start=1):
        parts.append(heading(f"2.{number} {corner.name}", "~"))
        if not corner.figures:
            parts.append(paragraph(f"No figures are given for {corner.name}, because a run of this corner "
                                   "failed (section 3)."))
            continue
        parts.append(paragraph(f"The figures of every code at {corner.name} are listed below."))
        rows = [[figure.code, f"{figure.tc_ppm:.2f}", f"{figure.vref_27c:.6f}", f"{figure.line_ppm_per_v:.2f}",
                 f"{figure.line_celsius:g}"] for figure in corner.figures]
        parts.append(table(["Code", "TC (ppm/C)", "VREF at 27 C (V)", "Worst line (ppm/V)", "At (C)"], rows))

    # Limit and failures
    parts.append(heading("3 Limit and failures", "-"))
    parts.append(paragraph(
        f"The specification's limit of {limit:g} ppm/C applies to a trimmed part. An untrimmed code is not a "
        "trimmed part, so a code far from the trim code of its corner is listed here for information only. "
        "These are model figures, not transistor figures."))
    exceeding = over_limit(corners, limit)
    trims = {corner.name: trim_code(corner.figures) for corner in corners if corner.figures}
    if exceeding:
        parts.append(paragraph(f"The codes whose model TC exceeds {limit:g} ppm/C are listed below, with their "
                               "distance in codes from the trim code of their corner."))
        parts.append(table(["Corner", "Code", "TC (ppm/C)", "Codes from trim"],
                           [[name, code, f"{value:.2f}", abs(code - trims[name])]
                            for name, code, value in exceeding]))
    elif trims:
        parts.append(paragraph(f"No code of the corners swept exceeds {limit:g} ppm/C."))

    failures = [failure for corner in corners for failure in corner.failures]
    if failures:
        parts.append(paragraph("The runs that failed are listed below with their messages."))
        parts.append(table(["Corner", "Run", "Message"],
                           [[failure.corner, plain(failure.run), plain(failure.message)] for failure in failures]))
    else:
        parts.append(paragraph("Every model bench run and every model run completed."))
    return "\n\n".join(parts) + "\n"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--command", default=" ".join(["python3", *sys.argv]),
                        help="the command recorded in the document")
    parser.add_argument("--output", type=Path, default=DOCUMENT, help=f"the document (default {DOCUMENT})")
    args = parser.parse_args()

    start = time.monotonic()
    limit = tc_limit()
    record = {"commit": commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "command": args.command}

    RAW.mkdir(parents=True, exist_ok=True)
    corners = [Corner(name) for name in CORNERS]
    binary, compile_error = None, None
    try:
        binary = model_sim.compile_sweep(RAW)
    except (model_sim.ModelRunError, OSError) as error:
        compile_error = str(error)

    with ThreadPoolExecutor(max_workers=BENCHES_AT_ONCE) as pool:
        corners = list(pool.map(lambda corner: run_corner(corner, binary), corners))
    if compile_error:
        for corner in corners:
            corner.failures.append(Failure(corner.name, "model compile", compile_error))

    record["seconds"] = time.monotonic() - start
    args.output.write_text(document(record, corners, limit))
    print(f"wrote {args.output.relative_to(ROOT) if args.output.is_relative_to(ROOT) else args.output}")

    failures = [failure for corner in corners for failure in corner.failures]
    for failure in failures:
        print(f"sweeps: {failure.corner} {failure.run}: {failure.message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, subprocess.CalledProcessError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
