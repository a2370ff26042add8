#!/usr/bin/env python3
# =============================================================================
# psrr.py  Supply rejection of VREF at mid code
# =============================================================================
"""Command bench: VREF over the supply from 1 Hz to 100 MHz, at mid code.

The circuit is powered up first, and the AC run starts from that settled
state, held by large inductors (vref.settled says why and how it is checked).
"""

import sys

from vref import macro, settled, spicerun

FREQUENCIES = {"psrr_1k_db": "1k", "psrr_10k_db": "10k", "psrr_100k_db": "100k", "psrr_1m_db": "1meg"}


def main():
    measures = "\n".join(f"meas ac {name} find rejection_db at={frequency}"
                         for name, frequency in FREQUENCIES.items())
    analyses = f"""ac dec 40 1 100meg
let rejection_db = -db(v(vref)/v(supply))
wrdata psrr.txt rejection_db
{measures}"""
    text, worst = settled.held_run("psrr", macro.powered(),
                                   macro.powered("", "ac 1"),
                                   macro.POWERED_DRIVEN, analyses)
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
