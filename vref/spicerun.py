# =============================================================================
# spicerun.py  ngspice runs for the command benches
# =============================================================================
"""Run decks for the command benches in signoff's run folder.

Each deck starts with the corner's header and the cell netlist that signoff
hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). A run that reports an error,
a failed measure or no result raises SimulationError, so the bench exits
non-zero.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                    r"no such command|Unable to open|^Undefined parameter|failed!|Too (few|many) parameters")


# Nets that join two resistors and nothing else: the segments of the core's
# chains, the bias and start-up strings, the supply monitor's dividers and
# delay strings, and R4. The kit's resistor model gives such a net no diagonal
# entry, and under the KLU solver a nodeset on it stops the run ("KLU mode
# cannot create a new element"). The drawn core's joints carry wiring
# capacitance and are named by place, so they pass.
RESISTOR_JOINT = re.compile(r"(^|\.)(rt\d+|r3[a-c]|r4[a-i]|pull\d+|(rdt|rdm|rdh|rem|rtl|rst|rrd)\d+|"
                            r"(r1|r2|r5|rl1|rl2|ra|rb|rt)_\d+)$")


def nodeset_allowed(node):
    """Whether a nodeset may name NODE: no device-internal node, no resistor joint."""
    return "#" not in node and not RESISTOR_JOINT.search(node)


class SimulationError(RuntimeError):
    """ngspice did not give a usable result."""


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def run_folder():
    return Path(environment_value("SIGNOFF_DIR"))


def run(name, body, folder=None, timeout=600):
    """Write NAME.sp from the header, the cells and BODY, run it, return its output."""
    folder = Path(folder or run_folder())
    header = environment_value("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = [f"* {name}", f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line.strip() for line in text.split("\n") if _ERROR.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"{name} failed: {'; '.join(bad[:3]) or f'exit {done.returncode}'}")
    return text


def table(text, marker):
    """Rows of numbers printed after 'marker', one row a line, until a line that is not numbers."""
    rows, inside = [], False
    for line in text.split("\n"):
        if line.strip() == marker:
            inside = True
            continue
        if inside:
            words = line.split()
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                break
            if not words:
                break
    if not rows:
        raise SimulationError(f"no rows after {marker}")
    return rows


def value(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"{name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
