# =============================================================================
# test_regulation.py  VREF against the supply, on stand-in runs
# =============================================================================

import re

import numpy as np
import pytest

from vref import regulation, settled, spicerun


def write_raw(path, vref):
    names = [("time", "time"), ("v(vref)", "voltage")]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vref)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    rows = [[time, value] for time, value in zip(np.linspace(settled.KEPT_FROM, settled.STOP, len(vref)), vref)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A run whose VREF is 1.06 V plus 20 uV per volt of the ramp's final level."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = {}

    def run(name, deck):
        decks[name] = deck
        level = re.search(r"pwl\(0 0 \S+ (\S+)\)", deck).group(1)
        supply = 3.3 if level == "{vdd}" else float(level)
        write_raw(tmp_path / f"{name}.raw", [1.06 + 20e-6 * supply] * 3)
        return ""

    monkeypatch.setattr(spicerun, "run", run)
    return decks


def test_each_supply_is_its_own_power_up(stand_in):
    vref = regulation.vref_at_supplies("line", "vsupply supply 0 SUPPLY_WAVE\n", [3.0, 3.3, 3.6])
    assert sorted(stand_in) == ["line_3000mv", "line_3300mv", "line_3600mv"]
    assert "pwl(0 0 1e-05 3.6)" in stand_in["line_3600mv"]
    assert vref[3.0] == pytest.approx(1.06006)
    assert vref[3.6] == pytest.approx(1.06 + 72e-6)


def test_corner_supply_without_a_level(stand_in):
    settled.power_up("plain", "vsupply supply 0 SUPPLY_WAVE\n")
    assert "pwl(0 0 1e-05 {vdd})" in stand_in["plain"]


def test_unsettled_vref_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spicerun, "run", lambda name, deck: write_raw(tmp_path / f"{name}.raw",
                                                                       [1.06, 1.06 + 3e-6, 1.06]))
    with pytest.raises(spicerun.SimulationError):
        regulation.vref_at_supplies("line", "vsupply supply 0 SUPPLY_WAVE\n", [3.0])


def test_line_regulation_known_answer():
    vref = {3.0: 1.065604694, 3.3: 1.065595943, 3.6: 1.065589907}
    expected = (1.065589907 - 1.065604694) / 1.065595943 / 0.6 * 1e6
    assert regulation.line_regulation_ppm_per_v(vref, 3.0, 3.3, 3.6) == pytest.approx(expected)
    assert regulation.line_regulation_ppm_per_v({3.0: 1.0, 3.3: 1.0, 3.6: 1.0}, 3.0, 3.3, 3.6) == 0
