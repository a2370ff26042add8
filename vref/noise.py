# =============================================================================
# noise.py  Noise density curves and their band integrals
# =============================================================================
"""Spot densities and band rms of an output noise curve from ngspice's .noise.

Between two points of the sweep the density squared is taken as a power of
frequency, as ngspice's own noise integral does. That is exact for white and
for 1/f noise, so a sweep of a few points a decade integrates well.
"""

import numpy as np

# Sweep points are written to ten digits, so a band edge on a sweep point
# may fall just outside the curve
EDGE_TOLERANCE = 1e-6


def checked(frequency, density):
    """FREQUENCY (Hz) and DENSITY (V/sqrt(Hz)) as arrays, refused unless usable."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a noise curve needs two or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise curve holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise curve's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ValueError("the noise curve holds a density of zero or below")
    return frequency, density


def read_curve(path):
    """Frequency and density from a two-column text file (ngspice's wrdata)."""
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path.name} line {number} holds {len(words)} columns, not 2")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not two numbers") from None
    if not rows:
        raise ValueError(f"{path.name} holds no points")
    frequency, density = np.array(rows).T
    return checked(frequency, density)


def inside(frequency, at):
    """AT moved onto the sweep's end where it lies within the edge tolerance, else refused outside."""
    low, high = frequency[0], frequency[-1]
    if low * (1 - EDGE_TOLERANCE) <= at < low:
        return low
    if high < at <= high * (1 + EDGE_TOLERANCE):
        return high
    if not low <= at <= high:
        raise ValueError(f"{at:g} Hz is outside the noise curve's {low:g} to {high:g} Hz")
    return at


def density_at(frequency, density, at):
    """Density at AT Hz, interpolated on log scales."""
    frequency, density = checked(frequency, density)
    at = inside(frequency, at)
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    """Rms noise (V) from LOW to HIGH Hz of a density curve (V/sqrt(Hz))."""
    frequency, density = checked(frequency, density)
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty")
    low, high = inside(frequency, low), inside(frequency, high)

    within = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[within], [high]])
    power = np.concatenate([[density_at(frequency, density, low) ** 2], density[within] ** 2,
                            [density_at(frequency, density, high) ** 2]])

    # Power law on each segment, with the 1/f case as its own limit
    ratio = points[1:] / points[:-1]
    rise = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flat = np.abs(rise) < 1e-9
    safe = np.where(flat, 1.0, rise)
    area = power[:-1] * points[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(np.sqrt(np.sum(area)))


# -----------------------------------------------------------------------------
# Largest sources
# -----------------------------------------------------------------------------
# With a summary, ngspice's noise plot holds one output density a device,
# onoise_<device>, and one a noise mechanism of it, onoise_<device>_<kind>.
# Uncorrelated devices add in power, so their squares must sum to the total.
SOURCE_SUM_TOLERANCE = 0.01


def device_vectors(names):
    """The per-device vectors among NAMES: onoise_ vectors that extend no other by a suffix."""
    candidates = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = set(candidates)
    devices = []
    for name in candidates:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in prefixes for cut in range(2, len(parts))):
            continue
        if name not in devices:
            devices.append(name)
    return devices


def largest_sources(names, values, at, count):
    """The COUNT largest device densities (name, V/sqrt(Hz)) at AT Hz, checked against the total.

    NAMES are the plot's vector names, VALUES its points by vectors, with the
    frequency first and onoise_spectrum among them.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError("the noise plot's values do not match its vector names")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise ValueError("the noise plot holds no frequency or no onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    matches = np.flatnonzero(np.isclose(frequency, at, rtol=EDGE_TOLERANCE))
    if matches.size != 1:
        raise ValueError(f"the noise plot has no single point at {at:g} Hz")
    row = values[matches[0]]
    devices = device_vectors(names)
    if not devices:
        raise ValueError("the noise plot holds no device densities: was the summary asked for?")
    densities = {name[len("onoise_"):]: float(row[names.index(name)]) for name in devices}
    total = float(row[names.index("onoise_spectrum")])
    power = sum(density ** 2 for density in densities.values())
    if not total > 0 or abs(power / total ** 2 - 1) > SOURCE_SUM_TOLERANCE:
        raise ValueError(f"the device densities add to {np.sqrt(power):.4g}, not the total {total:.4g}")
    ranked = sorted(densities.items(), key=lambda item: item[1], reverse=True)
    return ranked[:count]
