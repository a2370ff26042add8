#!/usr/bin/env python3
# =============================================================================
# noise.py  Output noise of VREF at mid code
# =============================================================================
"""Command bench: the noise density of VREF from 0.1 Hz to 10 MHz, at mid code.

ngspice's devices make no noise in a transient, so every figure is from a
.noise run. The circuit is powered up first, and the noise run starts from
that settled state, held by large inductors (vref.settled says why and how it
is checked). The inductors and their sources are noiseless, and at typ
holding the nodes through 100 TH instead gave the same density at 0.1 Hz to
ten digits.
"""

import math
import sys

from vref import macro, noise, settled, spicerun

# ngspice refuses .noise under KLU, which the header selects for every run.
# The held operating point is still solved under KLU, and the noise run
# switches to the sparse solver; the log must then name it.
SWEEP = """option sparse
noise v(vref) vsupply dec 5 0.1 10meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
write noise_sources.raw"""
SOLVER = "Using SPARSE 1.3 as Direct Linear Solver"

# -----------------------------------------------------------------------------
# Poly resistor check
# -----------------------------------------------------------------------------
# Each kit resistor is measured at DC, then its open-circuit noise at 1 kHz is
# compared with 4kTR at the corner's temperature. A kit whose resistors are
# silent in .noise would otherwise give a low figure that looks fine.
RESISTORS = {"rppd": "l=19.85u w=2u b=0", "rhigh": "l=10u w=1u b=0"}
BOLTZMANN = 1.380649e-23
RESISTOR_TOLERANCE = 0.02


def resistor_check_deck():
    lines, analyses = [], ["op"]
    for kind, size in RESISTORS.items():
        lines += [f"vmeas_{kind} meas_{kind} 0 dc 0.1 ac 1",
                  f"xmeas_{kind} meas_{kind} 0 0 {kind} {size}",
                  f"xnoise_{kind} noise_{kind} 0 0 {kind} {size}"]
        analyses += [f"let {kind}_ohm = -0.1/i(vmeas_{kind})", f'echo "{kind}_ohm = $&{kind}_ohm"']
    analyses.append("option sparse")
    for index, kind in enumerate(RESISTORS):
        analyses += [f"noise v(noise_{kind}) vmeas_{kind} dec 1 1k 10k",
                     f"setplot noise{2 * index + 1}",
                     f"let {kind}_density = onoise_spectrum[0]",
                     f'echo "{kind}_density = $&{kind}_density"']
    return "\n".join(lines) + "\n.control\n" + "\n".join(analyses) + "\n.endc\n"


def resistor_noise_ratios():
    """Measured over expected thermal noise of each kit resistor, checked."""
    kelvin = float(spicerun.environment_value("SIGNOFF_TEMP")) + 273.15
    text = spicerun.run("noise_resistors", resistor_check_deck())
    if SOLVER not in text:
        raise spicerun.SimulationError("the resistor check did not run on the sparse solver")
    ratios = {}
    for kind in RESISTORS:
        expected = math.sqrt(4 * BOLTZMANN * kelvin * spicerun.value(text, f"{kind}_ohm"))
        ratios[kind] = spicerun.value(text, f"{kind}_density") / expected
        if abs(ratios[kind] - 1) > RESISTOR_TOLERANCE:
            raise spicerun.SimulationError(f"{kind} gives {ratios[kind]:.3f} of its thermal noise in .noise")
    return ratios


# -----------------------------------------------------------------------------
# Output noise
# -----------------------------------------------------------------------------
SPOTS = {"noise_10hz_nv": 10, "noise_1khz_nv": 1e3}
SOURCE_AT = 10
SOURCE_COUNT = 5
BANDS = {"noise_0p1_10hz_uv": (0.1, 10), "noise_10hz_100khz_uv": (10, 1e5)}


def main():
    ratios = resistor_noise_ratios()

    text, worst = settled.held_run("noise", macro.powered(),
                                   macro.powered("", "ac 1"),
                                   macro.POWERED_DRIVEN, SWEEP, guess=True)
    if SOLVER not in text:
        raise spicerun.SimulationError("the noise run did not switch to the sparse solver")
    frequency, density = noise.read_curve(spicerun.run_folder() / "noise.txt")

    for kind, ratio in ratios.items():
        print(f"{kind}_noise_ratio = {ratio:.4f}")
    print(f"pin_current_max_na = {worst * 1e9:.4f}")
    for name, at in SPOTS.items():
        print(f"{name} = {noise.density_at(frequency, density, at) * 1e9:.2f}")
    for name, (low, high) in BANDS.items():
        print(f"{name} = {noise.band_rms(frequency, density, low, high) * 1e6:.4f}")

    # Largest sources at 10 Hz, for the datasheet
    raw = spicerun.run_folder() / "noise_sources.raw"
    variables, values = settled.read_raw(raw)
    sources = noise.largest_sources([name for name, _ in variables], values, SOURCE_AT, SOURCE_COUNT)
    rows = ["device,density_nv"] + [f"{device},{density * 1e9:.2f}" for device, density in sources]
    (spicerun.run_folder() / "noise_sources.csv").write_text("\n".join(rows) + "\n")
    raw.unlink()
    print(f"noise_largest_source_nv = {sources[0][1] * 1e9:.2f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
