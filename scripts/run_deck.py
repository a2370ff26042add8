#!/usr/bin/env python3
# =============================================================================
# run_deck.py  Run one block testbench at one corner
# =============================================================================
"""Run a plain ngspice deck outside signoff, with the kit models of a corner.

The corners come from signoff/vref.limits.toml, and a few crossings of the
specification's ranges are added. Used for block testbenches and the
crossing runs; signoff itself supplies the models for its own runs.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# Crossings of the specification's ranges, outside the locked corners
CROSSINGS = {
    "slow_hot":      dict(process="ss", vdd=3.0, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast_cold":     dict(process="ff", vdd=3.6, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "fast_hot_low":  dict(process="ff", vdd=3.0, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "slow_cold_high": dict(process="ss", vdd=3.6, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "typ_res_wcs_hbt_bcs": dict(process="tt", vdd=3.3, temp=27, res="wcs", cap="wcs", hbt="bcs"),
    "typ_res_bcs_hbt_wcs": dict(process="tt", vdd=3.3, temp=27, res="bcs", cap="bcs", hbt="wcs"),
}


def corners():
    locked = tomllib.loads((ROOT / "signoff/vref.limits.toml").read_text())
    found = {entry["name"]: dict(entry) for entry in locked["corner"]}
    found.update({name: dict(values, name=name) for name, values in CROSSINGS.items()})
    return found


def header(corner, seed=None):
    mismatch = "_mismatch" if seed else ""
    process = corner["process"]
    parts = {
        "MOSlv": f"mos_{process}{mismatch}",
        "MOShv": f"mos_{process}{mismatch}",
        "RES": f"res_{corner.get('res', 'typ')}{mismatch}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{mismatch}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{mismatch}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in parts.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def body(deck):
    """The deck less its title and .end, with relative includes made absolute."""
    lines = deck.read_text().split("\n")[1:]
    kept = []
    for line in lines:
        match = re.match(r"""(\.inc\w*)\s+['"]?([^'"\s]+)['"]?""", line, re.I)
        if match and not os.path.isabs(match[2]):
            line = f'{match[1]} "{(deck.parent / match[2]).resolve()}"'
        if line.strip().lower() != ".end":
            kept.append(line)
    return "\n".join(kept)


def spiceinit(folder):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    text = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", type=Path)
    args = parser.parse_args()

    corner = corners()[args.corner]
    folder = args.dir or ROOT / "build/runs" / f"{args.deck.stem}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = args.deck.resolve()
    text = f"* {deck.stem} at {args.corner}\n{header(corner, args.seed)}{body(deck)}\n.end\n"
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        sys.stderr.write("\n".join(bad) + f"\nngspice failed at {args.corner}, see {folder}/run.log\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
