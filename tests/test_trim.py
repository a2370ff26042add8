# =============================================================================
# test_trim.py  Trim-code calculator
# =============================================================================

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from vref import trim
from vref.target import VR0_TYPICAL

CASES = Path(__file__).parent / "cases"


def measured(name):
    return trim.read_measurement((CASES / name).read_text())


def expected_code(vref_mid):
    """The nearest code, worked from the trim law directly."""
    centre = vref_mid / (1 + 0.00135 * 0.5)
    return math.floor(15.5 + (VR0_TYPICAL / centre - 1) / 0.00135 + 0.5)


def test_high_part_gets_a_low_code():
    result = trim.choose_code(measured("above.log"), VR0_TYPICAL)
    assert result.code == expected_code(1.07) == 12
    assert abs(result.residue) < 0.000675 + 1e-9


def test_low_part_gets_a_high_code():
    result = trim.choose_code(measured("below.log"), VR0_TYPICAL)
    assert result.code == expected_code(1.058) == 20
    assert abs(result.residue) < 0.000675 + 1e-9


def test_order_of_parts_does_not_matter():
    first = [trim.choose_code(measured(name), VR0_TYPICAL).code for name in ("above.log", "below.log")]
    second = [trim.choose_code(measured(name), VR0_TYPICAL).code for name in ("below.log", "above.log")]
    assert first == second[::-1]


def test_part_at_target_gets_mid_code_or_next():
    assert trim.choose_code(VR0_TYPICAL, VR0_TYPICAL).code in (15, 16)


def test_clamped_code_with_large_residue_fails():
    with pytest.raises(trim.TrimError):
        trim.choose_code(measured("clamped_low.log"), VR0_TYPICAL)


def test_clamped_code_within_limit_is_kept():
    result = trim.choose_code(measured("clamped_within.log"), VR0_TYPICAL)
    assert result.code == 31 and result.clamped
    assert abs(result.residue) <= trim.RESIDUE_LIMIT


def test_part_far_from_target_fails():
    with pytest.raises(trim.TrimError):
        trim.choose_code(measured("far_above.log"), VR0_TYPICAL)


@pytest.mark.parametrize("name", ["garbled.log", "empty.log", "twice.log"])
def test_bad_measurement_fails(name):
    with pytest.raises(trim.TrimError):
        measured(name)


def test_bits_of_mid_code():
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(32)


def test_deck_code_follows_the_trim_law(tmp_path):
    parts = [1.0656, 1.07, 1.058, 1.0, 1.15, VR0_TYPICAL, 1.0638, 1.0639]
    lines = ["* trim law", "v1 a 0 1", "r1 a 0 1", ".control", "op"]
    for part in parts:
        lines += [f"let measured = {part!r}", trim.code_commands("measured", "code", VR0_TYPICAL),
                  'echo "code = $&code"']
    lines += [".endc", ".end"]
    deck = tmp_path / "law.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    codes = [int(line.split("=")[1]) for line in done.stdout.split("\n") if line.startswith("code =")]

    expected = [min(max(expected_code(part), 0), trim.CODES - 1) for part in parts]
    assert codes == expected
    assert codes[2] == trim.choose_code(1.058, VR0_TYPICAL).code


def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "trim_tc.py"
    spec = importlib.util.spec_from_file_location("trim_tc_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def evaluate(expression, bits):
    """Value of a nested '(levelN ? A : B)' expression for the given bits."""
    expression = expression.strip()
    if not expression.startswith("("):
        return float(expression)
    inner = expression[1:-1]
    name, rest = inner.split(" ? ", 1)
    depth = 0
    for index, character in enumerate(rest):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and rest.startswith(" : ", index):
            upper, lower = rest[:index], rest[index + 3:]
            break
    return evaluate(upper if bits[int(name[len("level"):])] else lower, bits)


def test_decoder_nodesets_follow_the_selected_tap():
    bench = load_bench()
    taps = [float(index) for index in range(trim.CODES)]
    for code in range(trim.CODES):
        bits = trim.bits(code)
        upper = evaluate(bench.tap_expression(3, 0, taps), bits)
        lower = evaluate(bench.tap_expression(3, 1, taps), bits)
        assert (upper if bits[4] else lower) == trim.CODES - 1 - code
