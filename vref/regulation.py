# =============================================================================
# regulation.py  Settled VREF against the supply
# =============================================================================
"""VREF at several supplies, each from a power-up of its own.

The operating point does not converge at 3.6 V with the drawn core (see
vref.settled), so no DC sweep is used. Each supply is a separate power-up
transient whose VREF must stay within 1 uV over its last 10 us.
"""

from vref import settled, spicerun


def vref_at_supplies(name, circuit, supplies):
    """Settled VREF of CIRCUIT at each of SUPPLIES (V), as {supply: VREF}.

    CIRCUIT gives its supply sources the waveform SUPPLY_WAVE and names its
    output node vref. The runs are NAME_3000mv and so on in the run folder.
    """
    vref = {}
    for supply in supplies:
        nodes = settled.power_up(f"{name}_{round(supply * 1000)}mv", circuit, supply)
        vref[supply] = nodes["vref"]
    if not vref:
        raise spicerun.SimulationError("no supply to run")
    return vref


def line_regulation_ppm_per_v(vref, low, nominal, high):
    """VREF change from LOW to HIGH supply over VREF at NOMINAL, in ppm/V."""
    return (vref[high] - vref[low]) / vref[nominal] / (high - low) * 1e6
