# =============================================================================
# test_noise.py  Spot densities and band integrals of noise curves
# =============================================================================

import math

import numpy as np
import pytest

from vref import noise

SWEEP = np.logspace(-1, 7, 41)


def test_white_noise_over_a_band():
    density = np.full(SWEEP.size, 10e-9)
    assert noise.band_rms(SWEEP, density, 10, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert noise.band_rms(SWEEP, density, 15, 7e4) == pytest.approx(10e-9 * math.sqrt(7e4 - 15), rel=1e-9)


def test_flicker_noise_over_a_band():
    density = 100e-9 / np.sqrt(SWEEP)
    assert noise.band_rms(SWEEP, density, 0.1, 10) == pytest.approx(100e-9 * math.sqrt(math.log(100)), rel=1e-9)


def test_flicker_and_white_within_a_part_in_a_thousand():
    density = np.sqrt((300e-9) ** 2 / SWEEP + (50e-9) ** 2)
    exact = math.sqrt((300e-9) ** 2 * math.log(1e4) + (50e-9) ** 2 * (1e5 - 10))
    assert noise.band_rms(SWEEP, density, 10, 1e5) == pytest.approx(exact, rel=1e-3)


def test_density_between_points():
    density = 100e-9 / np.sqrt(SWEEP)
    assert noise.density_at(SWEEP, density, 1e3) == pytest.approx(100e-9 / math.sqrt(1e3), rel=1e-9)
    assert noise.density_at(SWEEP, density, 20) == pytest.approx(100e-9 / math.sqrt(20), rel=1e-9)


def test_band_edges_on_the_sweep_ends():
    density = np.full(SWEEP.size, 10e-9)
    assert noise.band_rms(SWEEP, density, 0.1 * (1 - 1e-9), 1e7 * (1 + 1e-9)) > 0
    with pytest.raises(ValueError):
        noise.band_rms(SWEEP, density, 0.05, 10)
    with pytest.raises(ValueError):
        noise.density_at(SWEEP, density, 2e7)
    with pytest.raises(ValueError):
        noise.band_rms(SWEEP, density, 10, 10)


@pytest.mark.parametrize("frequency, density", [
    ([1, 10], [1e-9]),
    ([1], [1e-9]),
    ([1, 10, 5], [1e-9, 1e-9, 1e-9]),
    ([0, 10], [1e-9, 1e-9]),
    ([1, 10], [1e-9, float("nan")]),
    ([1, 10], [1e-9, -1e-9]),
    ([1, 10], [1e-9, 0]),
])
def test_unusable_curves_are_refused(frequency, density):
    with pytest.raises(ValueError):
        noise.band_rms(frequency, density, 1, 10)


def test_curve_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0000000000e-01  1.6724268930e-05 \n 1.0000000000e+01  1.2906895729e-06 \n")
    frequency, density = noise.read_curve(path)
    assert frequency.tolist() == [0.1, 10]
    assert density[1] == pytest.approx(1.2906895729e-06)


@pytest.mark.parametrize("text", [
    "",
    " 1.0e-01  1.6e-05 \n 1.0e+01 \n",
    " 1.0e-01  1.6e-05 \n 1.0e+01  1.2e-06  3.0 \n",
    " 1.0e-01  1.6e-05 \n 1.0e+01  nan \n",
    " 1.0e-01  1.6e-05 \n 1.0e+01  1.2e-0x \n",
    "Index frequency onoise_spectrum\n",
])
def test_garbled_curve_files_are_refused(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_curve(path)


def test_missing_curve_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        noise.read_curve(tmp_path / "noise.txt")


# -----------------------------------------------------------------------------
# Largest sources
# -----------------------------------------------------------------------------
SOURCE_NAMES = ["frequency", "onoise_spectrum", "onoise_n.xa.m3.pmos", "onoise_n.xa.m3.pmos_flicker",
                "onoise_n.xa.m3.pmos_id", "onoise_n.xb.m1.nmos", "onoise_n.xb.m1.nmos_flicker",
                "onoise_r.xc.r1", "onoise_r.xc.r1_thermal", "inoise_spectrum"]


def source_plot(first, second, third):
    total = np.sqrt(first ** 2 + second ** 2 + third ** 2)
    rows = [[1.0, 2 * total, 2 * first, 2 * first, 0.1, 2 * second, 2 * second, 2 * third, 2 * third, 9.0],
            [10.0, total, first, first, 0.1, second, second, third, third, 9.0]]
    return rows


def test_device_vectors_leave_out_mechanisms():
    assert noise.device_vectors(SOURCE_NAMES) == ["onoise_n.xa.m3.pmos", "onoise_n.xb.m1.nmos", "onoise_r.xc.r1"]


@pytest.mark.parametrize("first, second", [(3e-7, 1e-7), (1e-7, 3e-7)])
def test_largest_sources_ranked_at_the_frequency(first, second):
    ranked = noise.largest_sources(SOURCE_NAMES, source_plot(first, second, 2e-7), 10, 2)
    expected = sorted([("n.xa.m3.pmos", first), ("n.xb.m1.nmos", second), ("r.xc.r1", 2e-7)],
                      key=lambda item: item[1], reverse=True)[:2]
    assert [name for name, _ in ranked] == [name for name, _ in expected]
    assert [value for _, value in ranked] == pytest.approx([value for _, value in expected])


def test_largest_sources_refuse_a_short_sum():
    rows = source_plot(3e-7, 1e-7, 2e-7)
    rows[1][1] *= 1.5
    with pytest.raises(ValueError, match="add to"):
        noise.largest_sources(SOURCE_NAMES, rows, 10, 2)


@pytest.mark.parametrize("names, at", [
    (SOURCE_NAMES, 100),
    ([name for name in SOURCE_NAMES if name != "onoise_spectrum"], 10),
    (["frequency", "onoise_spectrum"], 10),
])
def test_largest_sources_refuse_an_unusable_plot(names, at):
    rows = [row[:len(names)] for row in source_plot(3e-7, 1e-7, 2e-7)]
    with pytest.raises(ValueError):
        noise.largest_sources(names, rows, at, 2)
