# =============================================================================
# test_settled.py  Held operating points and nodeset filters
# =============================================================================

import numpy as np
import pytest

from vref import settled, spicerun


def write_raw(path, names, rows, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_pins_hold_every_free_node():
    text = settled.pins({"vref": 1.06, "vdd": 3.3, "supply": 3.3, "q.x1#base": 0.7}, {"supply"})
    assert "lpin0 vref pin0 1e+12" in text
    assert "vpin1 pin1 0 dc 3.3" in text
    assert "supply" not in text.split("\n", 1)[1]
    assert "#" not in text


def test_guesses_name_every_held_node_at_its_voltage():
    text = settled.guesses({"vref": 1.06, "supply": 3.3, "q.x1#base": 0.7, "vb": 0.98,
                            "xdut.xloop.xcurv.r4d": 0.1}, {"supply"})
    assert ".nodeset v(vref)=1.06" in text
    assert ".nodeset v(vb)=0.98" in text
    assert "supply" not in text and "#" not in text and "r4d" not in text


def test_pins_refuse_an_empty_state():
    with pytest.raises(spicerun.SimulationError):
        settled.pins({"supply": 3.3}, {"supply"})


def test_raw_reader_reads_columns(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, [("time", "time"), ("v(vref)", "voltage")], [[0.0, 0.0], [1e-6, 1.06]])
    variables, values = settled.read_raw(raw)
    assert variables[1] == ("v(vref)", "voltage")
    assert values[-1, 1] == pytest.approx(1.06)


def test_raw_reader_refuses_text_and_short_files(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(spicerun.SimulationError):
        settled.read_raw(text)

    short = tmp_path / "short.raw"
    write_raw(short, [("time", "time"), ("v(vref)", "voltage")], [[0.0, 0.0]])
    short.write_bytes(short.read_bytes()[:-8])
    with pytest.raises(spicerun.SimulationError):
        settled.read_raw(short)


def test_pin_check_fails_above_one_nanoampere(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "op.raw", [("v(vref)", "voltage"), ("i(lpin0)", "current")], [[1.06, 2e-9]])
    with pytest.raises(spicerun.SimulationError):
        settled.check_pins("op")

    write_raw(tmp_path / "op.raw", [("v(vref)", "voltage"), ("i(lpin0)", "current")], [[1.06, 3e-11]])
    assert settled.check_pins("op") == pytest.approx(3e-11)


def test_pin_check_needs_pin_currents(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "op.raw", [("v(vref)", "voltage")], [[1.06]])
    with pytest.raises(spicerun.SimulationError):
        settled.check_pins("op")


@pytest.mark.parametrize("node, allowed", [
    ("xdut.xloop.xbias.rt3", False),
    ("xdut.xloop.xcore.rl2_11", False),
    ("xdut.xloop.xcurv.r4b", False),
    ("xdut.xloop.xcurv.r4g", False),
    ("xdut.xloop.xcurv.r3b", False),
    ("xdut.xloop.xcurv.r4", True),
    ("xdut.xloop.xstart.pull5", False),
    ("xdut.xloop.xstart.rdm12", False),
    ("xdut.xloop.xstart.rdh2", False),
    ("xdut.xloop.xstart.rrd4", False),
    ("xdut.xloop.xstart.bh", True),
    ("xdut.xloop.xcore.net_140_n97_97", True),
    ("xdut.xloop.xcore.q1c", True),
    ("xdut.xloop.xtrim.tap12", True),
    ("q.xdut.x1#base", False),
])
def test_nodesets_leave_out_resistor_joints(node, allowed):
    assert spicerun.nodeset_allowed(node) is allowed
