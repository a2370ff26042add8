#!/usr/bin/env python3
# =============================================================================
# model_terms.py  Share of each model term in the agreement
# =============================================================================
"""Write doc/model_terms.rst: the model's error against the transistors with
each term removed in turn, from one model bench run folder.

The run folder holds the corner's parameter file and the transistor sweep
(model_vs_transistors.txt). Each case edits a copy of the parameters and
reruns the model in Icarus at the same temperatures and supply.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from vref import model_sim, trim

ROOT = Path(__file__).resolve().parent.parent

CASES = {
    "every term": {},
    "NF held at NF0 (tnf = 0)": {"tnf": 0},
    "no collector-substrate leakage": {"leak1_i0": 0, "leak4_i0": 0},
    "no base current (gains of 1e12)": {"beta1_0": 1e12, "beta2_0": 1e12, "beta1_xtb": 0, "beta2_xtb": 0,
                                         "beta1_eb": 0, "beta2_eb": 0},
    "gains held at their 27 C values": {"beta1_xtb": 0, "beta2_xtb": 0, "beta1_eb": 0, "beta2_eb": 0},
    "ec mirror ratio held at 27 C": {"mirror_tc1": 0, "mirror_tc2": 0},
    "no curvature branch (R3 open)": {"r3_0": 1e15},
}


def edited(text, changes):
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^{name}\s+\S+", f"{name} {value:.10g}", text)
        if count != 1:
            raise ValueError(f"the parameter file holds {count} lines for {name}")
    return text


def errors(binary, folder, parameters, supply, celsius, transistors):
    rows = []
    for temperature in celsius:
        rows.append(model_sim.sweep(binary, parameters, supply, (trim.MID_CODE, trim.MID_CODE),
                                    (temperature, temperature, 1), folder / "point.txt")[0])
    return (np.array(rows)[:, 3] - transistors) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench")
    parser.add_argument("--name", required=True, help="the run's name for the table's sentence")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "model_terms.rst")
    args = parser.parse_args()

    comparison = args.run / "model_vs_transistors.txt"
    parameters = (args.run / "vref_model.params").read_text()
    header = comparison.read_text().split("\n")[0]
    found = re.search(r"([0-9.]+) V", header)
    if not found:
        raise ValueError(f"{comparison} names no supply in its first line")
    supply = float(found.group(1))
    data = np.loadtxt(comparison, comments="#", ndmin=2)
    if data.shape[1] != 3 or not np.any(data[:, 0] == 27.0):
        raise ValueError(f"{comparison} is not a sweep of three columns through 27 C")
    celsius, transistors = data[:, 0], data[:, 2]

    lines = [
        ".. ============================================================================",
        ".. model_terms.rst  Share of each model term, generated",
        ".. ============================================================================",
        f".. Written by scripts/model_terms.py from {args.name}; do not edit.",
        "",
        f"The model's error against the transistors at mid code is listed below with",
        f"each term removed in turn ({args.name}, {supply:g} V).",
        "",
        ".. list-table:: Model error with one term removed (mV)",
        "   :header-rows: 1",
        "   :widths: 46 14 14 14 14",
        "",
        "   * - Model",
        "     - -40 C", "     - 27 C", "     - 125 C", "     - Largest",
    ]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        binary = model_sim.compile_sweep(folder)
        for name, changes in CASES.items():
            path = folder / "case.params"
            path.write_text(edited(parameters, changes))
            error = errors(binary, folder, path, supply, celsius, transistors)
            at = {temperature: value for temperature, value in zip(celsius, error)}
            lines += [f"   * - {name}", f"     - {at[-40.0]:.3f}", f"     - {at[27.0]:.3f}",
                      f"     - {at[125.0]:.3f}", f"     - {np.max(np.abs(error)):.3f}"]
    args.output.write_text("\n".join(lines) + "\n")
    print(f"model terms written to {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_sim.ModelRunError, OSError, ValueError) as error:
        print(f"model_terms: {error}", file=sys.stderr)
        sys.exit(1)
