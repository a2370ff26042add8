# =============================================================================
# test_symbol.py  xschem symbol pins against the macro subcircuit
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "vref_top.sym"
MACRO = ROOT / "spice" / "vref_top.spice"

LABELS = {"in": "ipin", "out": "opin", "inout": "iopin"}


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} in {path}")


def symbol_pins(path):
    """Name, direction and centre of each pin box (layer 5) of a symbol."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(value) for value in line.split()[2:6])
            name = re.search(r"\bname=(\S+?)[\s}]", line).group(1)
            direction = re.search(r"\bdir=(\w+)", line).group(1)
            pins.append((name, direction, (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


# -----------------------------------------------------------------------------
# Test bench
# -----------------------------------------------------------------------------
def write_bench(folder):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {vref_top.sym} 0 0 0 0 {name=x1}"]
    for index, (name, direction, x, y) in enumerate(symbol_pins(SYMBOL)):
        lines.append(f"C {{{LABELS[direction]}.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={name.lower()}}}")
    (folder / "bench.sch").write_text("\n".join(lines) + "\n")

    # The rcfile replaces the user's, so nothing under HOME reaches the netlist
    (folder / "xschemrc").write_text(
        'set XSCHEM_LIBRARY_PATH "$XSCHEM_SHAREDIR/xschem_library/devices'
        f':{SYMBOL.parent}"\n')


def netlist(folder):
    assert shutil.which("xschem"), "xschem is not on PATH"
    command = ["xschem", "--rcfile", "xschemrc", "-q", "-x", "-r", "-s", "-n",
               "-o", str(folder), "bench.sch"]
    run = subprocess.run(command, cwd=folder, env={**os.environ, "HOME": str(folder)},
                         capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    path = folder / "bench.spice"
    assert path.exists(), log
    return path.read_text()


# -----------------------------------------------------------------------------
# Pin order
# -----------------------------------------------------------------------------
def test_instance_nets_follow_subckt_ports(tmp_path):
    write_bench(tmp_path)
    instances = [line.split() for line in netlist(tmp_path).splitlines()
                 if line.split()[:1] == ["x1"]]
    assert len(instances) == 1, "no single x1 line in the netlist"

    words = instances[0]
    assert words[-1] == "vref_top"
    assert words[1:-1] == [port.lower() for port in subckt_ports(MACRO, "vref_top")]
