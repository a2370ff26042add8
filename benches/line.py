#!/usr/bin/env python3
# =============================================================================
# line.py  Line regulation of VREF at mid code
# =============================================================================
"""Command bench: settled VREF at 3.0, 3.3 and 3.6 V of supply, at mid code.

The corner's process and temperature hold, and the supply alone is set. Each
supply is a power-up of its own (vref.regulation).
"""

import sys

from vref import macro, regulation, spicerun

LOW, NOMINAL, HIGH = 3.0, 3.3, 3.6
FIGURES = {LOW: "vref_3v0_v", NOMINAL: "vref_3v3_v", HIGH: "vref_3v6_v"}


def main():
    vref = regulation.vref_at_supplies("line", macro.powered(), FIGURES)
    regulation_ppm = regulation.line_regulation_ppm_per_v(vref, LOW, NOMINAL, HIGH)
    for supply, name in FIGURES.items():
        print(f"{name} = {vref[supply]:.9f}")
    print(f"line_regulation_ppm_per_v = {regulation_ppm:.3f}")
    print(f"line_regulation_abs_ppm_per_v = {abs(regulation_ppm):.3f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
