# =============================================================================
# test_model.py  Icarus tests of the real-number model
# =============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vref import model_sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "vref_model_known.params"
TYPICAL = CASES / "vref_model_typ.params"
TEST_SOURCES = [ROOT / "model" / "vref_model.sv", ROOT / "model" / "vref_model_test.sv"]


@pytest.fixture(scope="module")
def test_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "vref_model_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, TEST_SOURCES)], check=True)
    return binary


@pytest.fixture(scope="module")
def sweep_binary(tmp_path_factory):
    return model_sim.compile_sweep(tmp_path_factory.mktemp("sweep"))


def run(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def known_answer():
    """(1 + Ra/Rb) (VBE0 + (R2/R1)(1 + p) VT0 ln(8p)) with the known file's values."""
    vt0 = 8.617333262e-5 * 300.15
    return (1 + 1e4 / 1e5) * (0.65 + 2.0 * (1 + 2.0) * vt0 * math.log(16))


# -----------------------------------------------------------------------------
# Self-checks in Icarus
# -----------------------------------------------------------------------------

def test_known_answer_at_t0_and_mid_code(test_binary):
    code, text = run(test_binary, f"+vref_model_params={KNOWN}", "+check=known", f"+expected={known_answer():.12f}")
    assert code == 0, text
    assert "known passed" in text


def test_known_answer_catches_a_wrong_value(test_binary):
    code, text = run(test_binary, f"+vref_model_params={KNOWN}", "+check=known",
                     f"+expected={known_answer() * 1.001:.12f}")
    assert code != 0
    assert "FAIL" in text


def test_code_step_and_rising_vref(test_binary):
    code, text = run(test_binary, f"+vref_model_params={TYPICAL}", "+check=codes")
    assert code == 0, text
    assert "codes passed" in text


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_missing_file_stops(test_binary, tmp_path):
    code, text = run(test_binary, f"+vref_model_params={tmp_path / 'absent.params'}", "+check=codes")
    assert code != 0
    assert "cannot open parameter file" in text


def test_missing_parameter_stops(test_binary, tmp_path):
    lines = [line for line in TYPICAL.read_text().split("\n") if not line.startswith("tnf ")]
    path = tmp_path / "short.params"
    path.write_text("\n".join(lines))
    code, text = run(test_binary, f"+vref_model_params={path}", "+check=codes")
    assert code != 0
    assert "parameter tnf is missing" in text


def test_garbled_line_stops(test_binary, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(TYPICAL.read_text().replace("m_prime            4.", "m_prime            four "))
    code, text = run(test_binary, f"+vref_model_params={path}", "+check=codes")
    assert code != 0
    assert "is not 'name value'" in text


def test_empty_file_stops(test_binary, tmp_path):
    path = tmp_path / "empty.params"
    path.write_text("# nothing\n")
    code, text = run(test_binary, f"+vref_model_params={path}", "+check=codes")
    assert code != 0
    assert "holds no parameter" in text


# -----------------------------------------------------------------------------
# Range warnings and sweeps
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("supply, celsius, warned", [
    (3.3, (-40, 125, 55), None),
    (3.3, (100, 130, 30), "130.0 C lies outside"),
    (3.3, (-45, -45, 1), "-45.0 C lies outside"),
    (3.7, (27, 27, 1), "VDD of 3.700 V lies outside"),
    (2.9, (27, 27, 1), "VDD of 2.900 V lies outside"),
])
def test_range_warnings(sweep_binary, tmp_path, supply, celsius, warned):
    output = tmp_path / "sweep.txt"
    rows = model_sim.sweep(sweep_binary, TYPICAL, supply, (16, 16), celsius, output)
    log = output.with_suffix(".log").read_text()
    if warned:
        assert warned in log
    else:
        assert "WARNING" not in log
    assert np.all(rows[:, 3] > 1.0)


def test_supply_enters_through_the_line_sensitivity(sweep_binary, tmp_path):
    low = model_sim.sweep(sweep_binary, TYPICAL, 3.0, (16, 16), (27, 27, 1), tmp_path / "low.txt")[0, 3]
    high = model_sim.sweep(sweep_binary, TYPICAL, 3.6, (16, 16), (27, 27, 1), tmp_path / "high.txt")[0, 3]
    sensitivity = float(next(line.split()[1] for line in TYPICAL.read_text().split("\n")
                             if line.startswith("line_sensitivity ")))
    # VREF is written to 1 nV
    assert (high - low) / 0.6 == pytest.approx(sensitivity, abs=4e-9)


def test_sweep_without_a_parameter_file_fails(sweep_binary, tmp_path):
    with pytest.raises(model_sim.ModelRunError):
        model_sim.sweep(sweep_binary, tmp_path / "absent.params", 3.3, (16, 16), (27, 27, 1), tmp_path / "s.txt")
