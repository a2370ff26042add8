# =============================================================================
# settled.py  Operating point of the whole circuit from its own power-up
# =============================================================================
"""Operating points for the small-signal benches, held by large inductors.

With the drawn core, ngspice's operating point does not converge at the
fast_hot supply of 3.6 V: Newton, gmin and source stepping fail even from
nodesets of every node of a settled power-up, and the transient fallback
then ends in the off state, so an AC run after it reads false figures. A
power-up transient of the same circuit settles at every corner.

The small-signal benches therefore power the circuit up first, take every
node's voltage at the end, and hold each node at that voltage through an
inductor of 1 TH to a source. At DC the inductors are shorts, so the
operating point is the settled state and solves at once; from 1 Hz up each
is an admittance of 0.16 pS or less, which no node of the circuit notices.
The inductor currents at the operating point are the check: a node that the
power-up left away from its equilibrium draws current through its pin, and
more than 1 nA in any pin fails the run. At typ the held operating point
gives the same supply rejection as the converged one within 0.04 dB.
"""

import re

import numpy as np

from vref import spicerun

# Power-up: the supply ramps in 10 us, and the last 10 us of 200 us are kept.
# READY's settling node charges only from the start-up's end, near 30 us at
# slow_cold, and after 150 us it still drew 1.3 nA through its pin.
RAMP      = 10e-6
STOP      = 200e-6
KEPT_FROM = 190e-6
STEP      = 0.1e-6

DRIFT_V       = 1e-6
PIN_HENRY     = 1e12
PIN_CURRENT_A = 1e-9


def read_raw(path):
    """Variables (name, kind) and values (points x variables) of a binary raw file."""
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise spicerun.SimulationError(f"{path.name} is not a binary raw file")
    lines = head.decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise spicerun.SimulationError(f"{path.name} gives no variable or point count") from None
    if fields.get("Flags", "").strip() != "real" or points < 1:
        raise spicerun.SimulationError(f"{path.name} holds {points} points of kind '{fields.get('Flags', '').strip()}'")
    start = lines.index("Variables:") + 1
    variables = [tuple(lines[start + index].split()[1:3]) for index in range(count)]
    if len(body) < 8 * count * points:
        raise spicerun.SimulationError(f"{path.name} is cut short")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return variables, values


def node_name(vector):
    return re.sub(r"^v\((.*)\)$", r"\1", vector)


def power_up(name, circuit, supply=None):
    """Settled voltage of every node after a power-up of CIRCUIT, whose supply waveform is SUPPLY_WAVE.

    The supply ramps to the corner's {vdd}, or to SUPPLY volts where given.
    """
    level = "{vdd}" if supply is None else f"{supply:.6g}"
    ramp = f"pwl(0 0 {RAMP:g} {level})"
    deck = circuit.replace("SUPPLY_WAVE", ramp) + f"""
.control
tran {STEP:g} {STOP:g} {KEPT_FROM:g}
set filetype=binary
write {name}.raw
.endc
"""
    spicerun.run(name, deck)
    raw = spicerun.run_folder() / f"{name}.raw"
    variables, values = read_raw(raw)
    if abs(values[-1, 0] - STOP) > STEP:
        raise spicerun.SimulationError(f"{raw.name} ends at {values[-1, 0] * 1e6:g} us, not {STOP * 1e6:g} us")
    nodes = {}
    for (vector, kind), column in zip(variables, values.T):
        if kind != "voltage":
            continue
        node = node_name(vector)
        if node == "vref" and np.ptp(column) > DRIFT_V:
            raise spicerun.SimulationError(f"VREF still moves by {np.ptp(column) * 1e6:.3f} uV at the end of the power-up")
        nodes[node] = float(column[-1])
    if "vref" not in nodes:
        raise spicerun.SimulationError(f"{raw.name} holds no v(vref)")
    raw.unlink()
    return nodes


def pins(nodes, driven):
    """Inductor and source of each node but those in DRIVEN (set by a voltage source of the bench)."""
    lines = ["* Every node held at its settled voltage through 1 TH, written by vref.settled"]
    held = [node for node in nodes if "#" not in node and node not in driven]
    if not held:
        raise spicerun.SimulationError("the power-up left no node to hold")
    for index, node in enumerate(held):
        lines.append(f"lpin{index} {node} pin{index} {PIN_HENRY:g}")
        lines.append(f"vpin{index} pin{index} 0 dc {nodes[node]:.10g}")
    return "\n".join(lines) + "\n"


def guesses(nodes, driven):
    """Nodesets of the held nodes at their settled voltages, resistor joints left out."""
    lines = ["* Held nodes as the first guess of each operating point, written by vref.settled"]
    lines += [f".nodeset v({node})={nodes[node]:.10g}" for node in nodes
              if spicerun.nodeset_allowed(node) and node not in driven]
    return "\n".join(lines) + "\n"


def check_pins(name):
    """Largest pin current in the operating point that NAME.raw holds, checked against 1 nA."""
    raw = spicerun.run_folder() / f"{name}.raw"
    variables, values = read_raw(raw)
    currents = [abs(values[0, index]) for index, (vector, _) in enumerate(variables)
                if vector.startswith("i(lpin") or vector.startswith("lpin")]
    if not currents:
        raise spicerun.SimulationError(f"{raw.name} holds no pin current")
    worst = max(currents)
    if worst > PIN_CURRENT_A:
        raise spicerun.SimulationError(f"a pin carries {worst * 1e9:.3f} nA at the operating point: "
                                       "the power-up did not settle to the equilibrium")
    raw.unlink()
    return worst


def held_run(name, circuit, small_signal, driven, analyses, guess=False):
    """Power CIRCUIT up, hold SMALL_SIGNAL at that state, run ANALYSES; output and worst pin current.

    With GUESS the held nodes are also nodesets. A noise run solves its own
    operating point again on the sparse solver, which with every block drawn
    took over 10 minutes from zero at typ and 3.5 minutes from the nodesets.
    """
    nodes = power_up(f"{name}_power_up", circuit)
    folder = spicerun.run_folder()
    (folder / "pins.inc").write_text(pins(nodes, driven))
    includes = ".include pins.inc"
    if guess:
        (folder / "nodeset.inc").write_text(guesses(nodes, driven))
        includes += "\n.include nodeset.inc"
    deck = small_signal + f"""
{includes}
.control
op
set filetype=binary
write {name}_op.raw
{analyses}
.endc
"""
    text = spicerun.run(f"{name}_ac", deck)
    return text, check_pins(f"{name}_op")
