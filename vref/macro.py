# =============================================================================
# macro.py  Whole macro at a held trim code, and its temperature sweeps
# =============================================================================

from pathlib import Path

import numpy as np

from vref import spicerun, tc, trim

ROOT = Path(__file__).resolve().parent.parent

# Mid-code nodesets of each corner, as starting values
CORNER_NODESETS = {"slow_cold": "benches/nodeset_slow_cold.inc", "fast_hot": "benches/nodeset_fast_hot.inc"}

# Temperature sweeps run from 25 C up and down. A sweep that steps into a
# false solution (seen at the slow corner, with the op-amp inputs balanced and
# VREF several percent off) shows as a jump, and fails the sample.
SWEEP_START = 25.0
JUMP_V      = 1e-3

# The ec mirror of the curvature branch: its first output unit, drain on ec,
# gate on ng and source on vss. An extracted branch renumbers its devices, so
# the unit is found in the cell netlist by its nets.
MIRROR_NETS = ("ec", "ng", "vss")
EC          = "v(xdut.xloop.xcurv.ec)"

# Collector and emitter of every npn13G2: the core's Q1, Q2 and Q3, the Qc group,
# and the supply monitor's Q1 and Q2
VCE_PAIRS = (("xcore.q1c", "e"), ("xcore.q2c", "xcore.e2"), ("xcore.q3col", "xcore.e3"), ("xcurv.qc", "xcurv.ec"),
             ("xstart.q1c", "xstart.et"), ("xstart.q2c", "xstart.e2"))
VCE_NODES = " ".join(f"v(xdut.xloop.{collector}) v(xdut.xloop.{emitter})" for collector, emitter in VCE_PAIRS)

CIRCUIT = """
.include "{root}/spice/vref_top.spice"
.include "{nodesets}"

* Supply and pins through their source impedance
vsupply supply 0 {{vdd}}
rsupply supply vdd 10
{pins}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f
"""


# Macro at mid code for the power-up benches: supply through its source
# impedance, TRIM4 high and the other pins low through 1 kOhm, 10 pF load.
# SUPPLY_WAVE marks the supply waveform (vref.settled puts its ramp there),
# AC_STIMULUS the supply's small-signal source.
POWERED = """
.include "{root}/spice/vref_top.spice"
vsupply supply 0 dc {{vdd}} SUPPLY_WAVE AC_STIMULUS
rsupply supply vdd   10
vhigh   high   0     dc {{vdd}} SUPPLY_WAVE
rtrim4  high   trim4 1k
rtrim3  0      trim3 1k
rtrim2  0      trim2 1k
rtrim1  0      trim1 1k
rtrim0  0      trim0 1k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready {dut}
cload vref 0 10p
cready ready 0 50f
"""

# Nodes that a voltage source of POWERED sets
POWERED_DRIVEN = {"supply", "high"}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def powered(wave="SUPPLY_WAVE", stimulus="", dut="vref_top"):
    """POWERED with its supply waveform, small-signal source and macro subcircuit filled in."""
    return POWERED.format(root=ROOT, dut=dut).replace("SUPPLY_WAVE", wave).replace("AC_STIMULUS", stimulus)


def circuit(pins, nodesets):
    return CIRCUIT.format(root=ROOT, nodesets=nodesets, pins="\n".join(pins))


def held_pins(code):
    pins = []
    for bit, level in enumerate(trim.bits(code)):
        pins.append(f"vtrim{bit} pin{bit} 0 {{vdd*{level}}}")
        pins.append(f"rtrim{bit} pin{bit} trim{bit} 1k")
    return pins


def corner_nodesets():
    corner = spicerun.environment_value("SIGNOFF_CORNER")
    return ROOT / CORNER_NODESETS.get(corner, "benches/nodeset.inc")


# -----------------------------------------------------------------------------
# Temperature sweeps
# -----------------------------------------------------------------------------

def mirror():
    """Drain saturation voltage of the ec mirror's first output unit, as an ngspice vector."""
    inside = False
    for line in Path(spicerun.environment_value("SIGNOFF_NETLIST")).read_text().split("\n"):
        words = line.lower().split()
        if words[:2] == [".subckt", "vref_curv"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and tuple(words[1:4]) == MIRROR_NETS and words[5] == "sg13_hv_nmos":
            return f"@n.xdut.xloop.xcurv.{words[0]}.nsg13_hv_nmos[vdss]"
    raise spicerun.SimulationError("the cell netlist holds no ec mirror unit (drain ec, gate ng, source vss)")


def sweep_commands():
    """Control lines of the operating point at 27 C and of both sweeps from 25 C."""
    mirror_vdss = mirror()
    return f"""save v(vref) {EC} {mirror_vdss} {VCE_NODES}
option temp=27
op
let vref_27c = v(vref)
let ec_headroom_27 = {EC} - {mirror_vdss}
print vref_27c ec_headroom_27
wrdata vce27.txt {VCE_NODES}
dc temp {SWEEP_START:g} {tc.HIGH:g} {tc.STEP:g}
wrdata hot.txt v(vref) {EC} {mirror_vdss} {VCE_NODES}
dc temp {SWEEP_START:g} {tc.LOW:g} {-tc.STEP:g}
wrdata cold.txt v(vref) {EC} {mirror_vdss} {VCE_NODES}
"""


def sweep(code, nodesets, name="trim_sweep"):
    """The code at 27 C from NODESETS, then sweeps from 25 C up to 125 C and down to -40 C."""
    deck = circuit(held_pins(code), nodesets) + f"\n.control\n{sweep_commands()}.endc\n"
    return spicerun.run(name, deck)


def highest_vce(data, first):
    """Highest collector-emitter voltage of the pairs, from wrdata columns (scale, value) on."""
    values = data[:, first::2]
    if values.shape[1] != 2 * len(VCE_PAIRS):
        raise spicerun.SimulationError(f"the sweep holds {values.shape[1]} of {2 * len(VCE_PAIRS)} VCE nodes")
    return float(np.max(values[:, 0::2] - values[:, 1::2]))


def load_sweep(name):
    """Temperature, VREF, ec headroom and highest VCE of a sweep, checked for jumps."""
    data = np.loadtxt(spicerun.run_folder() / name, ndmin=2)
    if data.shape[1] < 6 + 4 * len(VCE_PAIRS) or data.shape[0] < 3:
        raise spicerun.SimulationError(f"{name} holds too few points or columns")
    celsius, volts, headroom = data[:, 0], data[:, 1], data[:, 3] - data[:, 5]
    jump = np.max(np.abs(np.diff(volts, 2)))
    if jump > JUMP_V:
        raise spicerun.SimulationError(f"{name} jumps by {jump * 1e3:.2f} mV between {tc.STEP:g} C steps, "
                                       "a false operating point")
    return celsius, volts, headroom, highest_vce(data, 7)
