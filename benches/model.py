#!/usr/bin/env python3
# =============================================================================
# model.py  Real-number model against the transistors
# =============================================================================
"""Command bench: the model's parameters from block runs, then the model
against the whole circuit at mid code from -40 to 125 C.

The block runs hold each block's other nodes at fixed levels, so no block
run contains the loop that the comparison closes.
"""

import sys
from pathlib import Path

import numpy as np

from vref import macro, model_fit, model_sim, regulation, spicerun, trim
from vref.fit import BOLTZMANN_OVER_Q, KELVIN, T0, collector_exponent, fit_vbe

ROOT = Path(__file__).resolve().parent.parent

# Block-run levels: Q1's unit at 12 uA over 64, Q2's at 6 uA over 128,
# collectors and the mirror's reference gate near VREF
Q1_UNIT_CURRENT = 12e-6 / 64
Q2_UNIT_CURRENT = 6e-6 / 128
COLLECTOR_V     = 1.064
MIRROR_INPUT    = 3e-6
EMITTER_V       = 0.39
PROBE_V         = 0.1

LADDER_SEGMENTS = 31
SUPPLIES        = (3.0, 3.6)

BLOCKS = f"""
.include "{ROOT}/spice/vref_top.spice"

* -----------------------------------------------------------------------------
* Core resistors, npn and cascodes off, every chain end held
* -----------------------------------------------------------------------------
vcdd  cdd      0 {PROBE_V}
vct0  ct0      0 0
vcc2  xc.c2    0 0
vce   ce       0 {PROBE_V}
vce2  xc.e2    0 0
vcref cref     0 {2 * PROBE_V}
vcvb  cvb      0 {PROBE_V}
vcq1  xc.q1c   0 0
vcq2  xc.q2c   0 0
vcq3  xc.q3col 0 0
vce3  xc.e3    0 0
xc cdd 0 cref cvb ce 0 ct0 0 0 0 0 0 cvt 0 vref_core

* -----------------------------------------------------------------------------
* Trim ladder, code 0
* -----------------------------------------------------------------------------
vld  ld  0 {{vdd}}
vlt0 lt0 0 {PROBE_V}
vlc1 lc1 0 0
xl ld 0 lt0 lc1 lg1 0 0 0 0 0 vref_trim

* -----------------------------------------------------------------------------
* R3 and R4, mirror off
* -----------------------------------------------------------------------------
vrec xr.ec    0 {PROBE_V}
vrr4 xr.r4    0 {PROBE_V}
vrpg xr.pg    0 0
vrng xr.ng    0 0
vrnx xr.nx    0 0
vrpb xr.pbias 0 0
vrtl xr.tail  0 0
vrod xr.otad  0 0
vrqc xr.qc    0 0
xr 0 0 0 0 0 0 0 0 0 0 vref_curv

* -----------------------------------------------------------------------------
* ec mirror, reference into ng, output at a PTAT emitter level
* -----------------------------------------------------------------------------
* The supply and pg sit high, so the copy of Iconst and the OTA are off.
vmdd  mdd      0 {{vdd}}
vmpg  xm.pg    0 {{vdd}}
vmpb  xm.pbias 0 {{vdd}}
vmtl  xm.tail  0 0
vmod  xm.otad  0 0
vmqc  xm.qc    0 0
vmref mref     0 {COLLECTOR_V}
imng  0 xm.ng {MIRROR_INPUT}
bmec  mec 0 v = {EMITTER_V}*(temper+{KELVIN})/{T0}
vmec  mec xm.ec 0
xm mdd 0 mref 0 xm.ec 0 0 0 0 0 vref_curv
.nodeset v(xm.ng)=1.0 v(xm.nx)=0.35

* -----------------------------------------------------------------------------
* Q1 and Q2 units at their densities, PTAT
* -----------------------------------------------------------------------------
bq1 0 b1 i = {Q1_UNIT_CURRENT}*(temper+{KELVIN})/{T0}
vs1 b1 c1 0
xq1 c1 b1 0 0 npn13G2 Nx=1
bq2 0 b2 i = {Q2_UNIT_CURRENT}*(temper+{KELVIN})/{T0}
vs2 b2 c2 0
xq2 c2 b2 0 0 npn13G2 Nx=4

* -----------------------------------------------------------------------------
* Collector-substrate leakage at VREF, one unit of each size
* -----------------------------------------------------------------------------
vl1 l1 0 {COLLECTOR_V}
xl1 l1 l1 l1 0 npn13G2 Nx=1
vl4 l4 0 {COLLECTOR_V}
xl4 l4 l4 l4 0 npn13G2 Nx=4

.control
dc temp -40 125 5
wrdata blocks.txt {{vectors}}
.endc
"""

VECTORS = {
    "core_vdd": "i(vcdd)", "core_t0": "i(vct0)", "core_c2": "i(vcc2)", "core_e": "i(vce)",
    "core_e2": "i(vce2)", "core_vref": "i(vcref)", "core_vb": "i(vcvb)", "core_vt": "v(cvt)",
    "ladder": "i(vlt0)",
    **{f"tap{index}": f"v(xl.tap{index})" for index in range(1, LADDER_SEGMENTS)},
    "r3": "i(vrec)", "r4": "i(vrr4)", "mirror": "i(vmec)",
    "vbe1": "v(b1)", "ic1": "i(vs1)", "vbe2": "v(b2)", "ic2": "i(vs2)",
    "leak1": "i(vl1)", "leak4": "i(vl4)",
}

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def run_blocks():
    deck = BLOCKS.replace("{vectors}", " ".join(VECTORS.values()))
    spicerun.run("model_blocks", deck)
    data = np.loadtxt(spicerun.run_folder() / "blocks.txt", ndmin=2)
    if data.shape[1] != 2 * len(VECTORS) or data.shape[0] != 34:
        raise spicerun.SimulationError(f"blocks.txt holds {data.shape[0]} points of {data.shape[1] // 2} vectors, "
                                       f"not 34 of {len(VECTORS)}")
    columns = dict(zip(VECTORS, data[:, 1::2].T))
    return data[:, 0], columns


def parameters(celsius, block):
    """Every model parameter from the block sweeps."""
    found = {}

    # Q1 unit: equation (8) at the bench's PTAT current
    exponent = collector_exponent(celsius, block["ic1"])
    q1 = fit_vbe(celsius, block["vbe1"], n=exponent)
    kelvin = celsius + KELVIN
    log_reference = np.polyfit(np.log(kelvin / T0), np.log(block["ic1"]), 1)[1]
    found.update(vg0=q1.vg0, vbe0=q1.vbe0, m_prime=q1.m_prime, n_exponent=exponent,
                 ic_ref0=float(np.exp(log_reference)))

    # Emission coefficient from the pair, density ratio 4 IC1/IC2 of the units
    density = 4 * block["ic1"] / block["ic2"]
    found["nf0"], found["tnf"] = model_fit.fit_emission(celsius, block["vbe1"] - block["vbe2"], density)

    # Current gains of both densities
    for name, current, unit in (("beta1", block["ic1"], Q1_UNIT_CURRENT), ("beta2", block["ic2"], Q2_UNIT_CURRENT)):
        gain = current / (unit * kelvin / T0 - current)
        found[f"{name}_0"], found[f"{name}_xtb"], found[f"{name}_eb"] = model_fit.fit_thermal_law(celsius, gain, name)

    # Leakage of one unit of each size
    for name in ("leak1", "leak4"):
        values = model_fit.fit_leakage(celsius, -block[name], name=name)
        found[f"{name}_i0"], found[f"{name}_xti"], found[f"{name}_ea"] = values

    # Resistors of the core and the curvature branch
    resistors = {
        "r1": PROBE_V / block["core_e2"],
        "r2": PROBE_V / (-block["core_e"] - block["core_e2"]),
        "ra": PROBE_V / -block["core_vref"],
        "rb": PROBE_V / (-block["core_vref"] - block["core_vb"]),
        "rl1": PROBE_V / block["core_t0"],
        "rl2": PROBE_V / block["core_c2"],
        "r3": PROBE_V / -block["r3"],
        "r4": PROBE_V / -block["r4"],
    }
    for name, ohms in resistors.items():
        found[f"{name}_0"], found[f"{name}_tc1"], found[f"{name}_tc2"] = model_fit.fit_resistor(celsius, ohms, name)
    found["rt_share"] = model_fit.at_nominal(celsius, block["core_vt"] / PROBE_V, "Rt share")

    # Ladder: segments at 27 C from the taps, and one temperature law for all
    current = -block["ladder"]
    taps = [np.full_like(current, PROBE_V)] + [block[f"tap{index}"] for index in range(1, LADDER_SEGMENTS)]
    taps.append(np.zeros_like(current))
    total = PROBE_V / current
    _, found["ladder_tc1"], found["ladder_tc2"] = model_fit.fit_resistor(celsius, total, "ladder")
    for index in range(LADDER_SEGMENTS):
        ohms = (taps[index] - taps[index + 1]) / current
        found[f"segment{index}"] = model_fit.at_nominal(celsius, ohms, f"segment {index}")

    # ec mirror ratio
    ratio = block["mirror"] / MIRROR_INPUT
    found["mirror_0"], found["mirror_tc1"], found["mirror_tc2"] = model_fit.fit_resistor(celsius, ratio, "mirror")
    return found, q1


def supply_sensitivity():
    """dVREF/dVDD of the whole macro at mid code, from power-ups at 3.0 and 3.6 V."""
    vref = regulation.vref_at_supplies("model_supply", macro.powered(), SUPPLIES)
    low, high = SUPPLIES
    return (vref[high] - vref[low]) / (high - low)


# -----------------------------------------------------------------------------
# Model and transistors
# -----------------------------------------------------------------------------

def transistors():
    """VREF of the whole macro at mid code at 27 C, and swept from 25 C up to 125 C and down to -40 C."""
    text = macro.sweep(trim.MID_CODE, macro.corner_nodesets(), "model_sweep")
    points = {27.0: spicerun.value(text, "vref_27c")}
    for name in ("cold.txt", "hot.txt"):
        celsius, volts, _, _ = macro.load_sweep(name)
        for temperature, value in zip(celsius, volts):
            points[round(float(temperature), 6)] = float(value)
    return points


def curvature_mismatch_pct(emission):
    """IC1 over Qc's current at 27 C, less one, from V(ec) - V(E) of the transistor run.

    Qc has Q1's units, so V(ec) - V(E) = VBE1 - VBEc = NF VT ln(IC1/ICc).
    """
    data = np.loadtxt(spicerun.run_folder() / "vce27.txt", ndmin=2)
    emitters = {pair[1]: 2 * index + 1 for index, pair in enumerate(macro.VCE_PAIRS)}
    values = data[0, 1::2]
    if values.size != 2 * len(macro.VCE_PAIRS):
        raise spicerun.SimulationError(f"vce27.txt holds {values.size} of {2 * len(macro.VCE_PAIRS)} nodes")
    offset = values[emitters["xcurv.ec"]] - values[emitters["e"]]
    return (np.exp(offset / (emission * BOLTZMANN_OVER_Q * T0)) - 1) * 100, offset


def error_at(celsius, error, temperature):
    index = np.flatnonzero(np.abs(celsius - temperature) < 1e-6)
    if index.size != 1:
        raise spicerun.SimulationError(f"the comparison holds no point at {temperature:g} C")
    return float(error[index[0]])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    supply = float(spicerun.environment_value("SIGNOFF_VDD"))
    folder = spicerun.run_folder()

    celsius, block = run_blocks()
    found, q1 = parameters(celsius, block)
    found["line_sensitivity"] = supply_sensitivity()
    found["vdd_reference"] = 3.3
    parameter_file = model_fit.write_parameters(folder / "vref_model.params", found, "benches/model.py")

    # Model and transistors at the same temperatures
    points = transistors()
    binary = model_sim.compile_sweep(folder)
    rows = model_sim.sweep(binary, parameter_file, supply, (trim.MID_CODE, trim.MID_CODE), (-40, 125, 5),
                           folder / "model_mid_code.txt")
    nominal = model_sim.sweep(binary, parameter_file, supply, (trim.MID_CODE, trim.MID_CODE), (27, 27, 1),
                              folder / "model_27c.txt")
    rows = np.concatenate([rows, nominal])
    rows = rows[np.argsort(rows[:, 0])]
    model_celsius, model_volts = rows[:, 0], rows[:, 3]
    circuit = np.array([points.get(round(float(temperature), 6), np.nan) for temperature in model_celsius])
    if np.any(np.isnan(circuit)) or len(points) != len(model_celsius):
        raise spicerun.SimulationError("the model and the transistor sweeps do not share their temperatures")
    error = (model_volts - circuit) * 1e3
    rows = [f"# Model against transistors at mid code, {supply:g} V, written by benches/model.py",
            "# celsius  model_v  transistors_v"]
    rows += [f"{t:8.2f}  {m:.9f}  {c:.9f}" for t, m, c in zip(model_celsius, model_volts, circuit)]
    (folder / "model_vs_transistors.txt").write_text("\n".join(rows) + "\n")

    # Trim steps of the model at 27 C
    codes = model_sim.sweep(binary, parameter_file, supply, (0, trim.CODES - 1), (27, 27, 1),
                            folder / "model_codes.txt")
    steps = codes[:, 3]
    relative = np.diff(steps) / steps[15] * 100

    print(f"vg0_v = {q1.vg0:.6f}")
    print(f"m_prime = {q1.m_prime:.5f}")
    print(f"nf0 = {found['nf0']:.5f}")
    print(f"tnf_per_k = {found['tnf']:.4e}")
    print(f"gain = {1 + found['ra_0'] / found['rb_0']:.6f}")
    print(f"r2_over_r1 = {found['r2_0'] / found['r1_0']:.6f}")
    print(f"r2_over_r3 = {found['r2_0'] / found['r3_0']:.6f}")
    print(f"mirror_ratio = {found['mirror_0']:.4f}")
    print(f"leakage_q2_125c_na = {128 * model_fit.thermal_law(found['leak4_i0'], found['leak4_xti'], found['leak4_ea'], 125.0) * 1e9:.4f}")
    print(f"line_sensitivity_uv_per_v = {found['line_sensitivity'] * 1e6:.3f}")
    mismatch, offset = curvature_mismatch_pct(found["nf0"])
    print(f"curvature_offset_27c_mv = {offset * 1e3:.4f}")
    print(f"curvature_mismatch_pct = {mismatch:.3f}")
    print(f"model_step_min_pct = {relative.min():.4f}")
    print(f"model_step_max_pct = {relative.max():.4f}")
    print(f"error_cold_mv = {error_at(model_celsius, error, -40.0):.4f}")
    print(f"error_27c_mv = {error_at(model_celsius, error, 27.0):.4f}")
    print(f"error_hot_mv = {error_at(model_celsius, error, 125.0):.4f}")
    print(f"max_error_mv = {np.max(np.abs(error)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model_fit.ModelFitError, model_sim.ModelRunError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
