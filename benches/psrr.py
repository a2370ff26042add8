#!/usr/bin/env python3
# =============================================================================
# psrr.py  Supply rejection of VREF at mid code
# =============================================================================
"""Command bench: VREF over the supply from 1 Hz to 100 MHz, at mid code.

The circuit is powered up first, and the AC run starts from that settled
state, held by large inductors (vref.settled says why and how it is checked).
"""

import sys
from pathlib import Path

from vref import settled, spicerun

ROOT = Path(__file__).resolve().parent.parent

# Supply with its source impedance, mid-code pins through 1 kOhm, and load.
# SUPPLY_WAVE is the power-up ramp, AC_STIMULUS the supply's AC source.
CIRCUIT = """
.include "{root}/spice/vref_top.spice"
vsupply supply 0 dc {{vdd}} SUPPLY_WAVE AC_STIMULUS
rsupply supply vdd   10
vhigh   high   0     dc {{vdd}} SUPPLY_WAVE
rtrim4  high   trim4 1k
rtrim3  0      trim3 1k
rtrim2  0      trim2 1k
rtrim1  0      trim1 1k
rtrim0  0      trim0 1k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vref_top
cload vref 0 10p
"""

# Nodes that a voltage source of the bench sets
DRIVEN = {"supply", "high"}

FREQUENCIES = {"psrr_1k_db": "1k", "psrr_10k_db": "10k", "psrr_100k_db": "100k", "psrr_1m_db": "1meg"}


def main():
    circuit = CIRCUIT.format(root=ROOT)
    measures = "\n".join(f"meas ac {name} find rejection_db at={frequency}"
                         for name, frequency in FREQUENCIES.items())
    analyses = f"""ac dec 40 1 100meg
let rejection_db = -db(v(vref)/v(supply))
{measures}"""
    text, worst = settled.held_run("psrr", circuit.replace("AC_STIMULUS", ""),
                                   circuit.replace("SUPPLY_WAVE", "").replace("AC_STIMULUS", "ac 1"),
                                   DRIVEN, analyses)
    print(f"pin_current_max_na = {worst * 1e9:.4f}")
    for name in FREQUENCIES:
        print(f"{name} = {spicerun.value(text, name):.3f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        sys.exit(1)
