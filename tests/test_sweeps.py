# =============================================================================
# test_sweeps.py  Summary of the model sweeps
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sweeps.py"
SPEC = importlib.util.spec_from_file_location("sweeps", SCRIPT)
sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweeps)

# Synthetic reference: VREF(27 C, 3.3 V) = 1.0 + 1 mV per code, a TC of
# 2.1 ppm/C per code, and a line sensitivity of -20 ppm/V at 27 C that moves
# by SLOPE per C
BASE        = 1.0
CODE_STEP   = 1e-3
TC_PER_CODE = 2.1e-6
LINE        = -20e-6
SLOPE       = 0.1e-6


def synthetic(slope=SLOPE, codes=range(sweeps.CODES), supplies=sweeps.SUPPLIES):
    rows = []
    for code in codes:
        for supply in supplies:
            for celsius in sweeps.temperatures():
                line = LINE + slope * (celsius - 27)
                vref = (BASE + CODE_STEP * code) * (1 + TC_PER_CODE * code * (celsius - 27))
                rows.append((celsius, code, supply, vref * (1 + line * (supply - 3.3))))
    return np.array(rows)


# -----------------------------------------------------------------------------
# Figures of each code
# -----------------------------------------------------------------------------

def test_linear_sweep_gives_its_tc_and_level():
    figures = sweeps.code_figures(synthetic())
    assert [figure.code for figure in figures] == list(range(sweeps.CODES))
    for figure in figures:
        assert figure.tc_ppm == pytest.approx(TC_PER_CODE * figure.code * 1e6, abs=1e-9)
        assert figure.vref_27c == pytest.approx(BASE + CODE_STEP * figure.code, rel=1e-12)


def test_line_sensitivity_is_the_worst_over_temperature():
    # -20 - 0.1 x 67 = -26.7 ppm/V at -40 C outweighs -20 + 0.1 x 98 = -10.2 ppm/V at 125 C
    for figure in sweeps.code_figures(synthetic()):
        assert figure.line_ppm_per_v == pytest.approx(-26.7, rel=1e-6)
        assert figure.line_celsius == -40


def test_line_sensitivity_worst_at_the_other_end():
    # -20 - 0.1 x 98 = -29.8 ppm/V at 125 C outweighs -13.3 ppm/V at -40 C
    for figure in sweeps.code_figures(synthetic(slope=-SLOPE)):
        assert figure.line_ppm_per_v == pytest.approx(-29.8, rel=1e-6)
        assert figure.line_celsius == 125


def test_row_order_does_not_matter():
    rows = synthetic()
    shuffled = rows[np.random.default_rng(1).permutation(len(rows))]
    assert sweeps.code_figures(shuffled) == sweeps.code_figures(rows)


# -----------------------------------------------------------------------------
# Missing and stray points
# -----------------------------------------------------------------------------

def test_missing_code_fails():
    with pytest.raises(sweeps.SweepError, match="code 5"):
        sweeps.code_figures(synthetic(codes=[code for code in range(sweeps.CODES) if code != 5]))


def test_missing_supply_fails():
    with pytest.raises(sweeps.SweepError, match="3.6 V"):
        sweeps.code_figures(synthetic(supplies=(3.0, 3.3)))


def test_missing_temperature_fails():
    rows = synthetic()
    keep = ~((rows[:, 0] == 80) & (rows[:, 1] == 7) & (rows[:, 2] == 3.3))
    with pytest.raises(sweeps.SweepError, match="code 7"):
        sweeps.code_figures(rows[keep])


def test_repeated_point_fails():
    rows = synthetic()
    with pytest.raises(sweeps.SweepError):
        sweeps.code_figures(np.vstack([rows, rows[:1]]))


def test_stray_supply_fails():
    rows = synthetic()
    rows[0, 2] = 3.45
    with pytest.raises(sweeps.SweepError, match="3.45"):
        sweeps.code_figures(rows)


def test_value_that_is_not_a_number_fails():
    rows = synthetic()
    rows[10, 3] = np.nan
    with pytest.raises(sweeps.SweepError):
        sweeps.code_figures(rows)


# -----------------------------------------------------------------------------
# Worst pick, limit and trim code
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [
    ([2.0, -5.0], 1),
    ([-5.0, 2.0], 0),
    ([-1.0, 4.0], 1),
    ([4.0, -1.0], 0),
])
def test_worst_is_the_largest_magnitude(values, index):
    assert sweeps.worst(values) == index


def test_worst_of_nothing_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.worst([])


def test_codes_over_the_limit_are_listed():
    corner = sweeps.Corner("typ", figures=sweeps.code_figures(synthetic()))
    listed = sweeps.over_limit([corner], 40.0)
    assert [code for _, code, _ in listed] == list(range(20, sweeps.CODES))


def test_trim_code_is_nearest_the_target():
    figures = sweeps.code_figures(synthetic())
    assert sweeps.trim_code(figures, target=BASE + CODE_STEP * 9.4) == 9
    assert sweeps.trim_code(figures, target=BASE + CODE_STEP * 9.6) == 10


def test_limit_is_read_from_the_specification(tmp_path):
    assert sweeps.tc_limit() == 40
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(sweeps.SweepError):
        sweeps.tc_limit(limits)


def test_failed_run_is_in_the_document():
    good = sweeps.Corner("typ", figures=sweeps.code_figures(synthetic()), model_error_mv=0.35)
    failed = sweeps.Corner("fast_hot", failures=[sweeps.Failure("fast_hot", "model bench", "exited with 1: *x*")])
    record = {"commit": "abc1234", "date": "today", "command": "make sweeps", "seconds": 1.0}
    text = sweeps.document(record, [good, failed], 40.0)
    assert "exited with 1: \\*x\\*" in text
    assert "No figures are given for fast_hot" in text
