# =============================================================================
# model_sim.py  Icarus runs of the real-number model
# =============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "vref_model.sv", ROOT / "model" / "vref_model_sweep.sv"]


class ModelRunError(RuntimeError):
    """Icarus did not give a usable sweep."""


def compile_sweep(folder):
    """The sweep testbench around the model, compiled into FOLDER."""
    binary = Path(folder) / "vref_model_sweep.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelRunError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return binary


def sweep(binary, parameter_file, supply, codes, celsius, output):
    """Rows (celsius, code, vdd, vref) of the model over CODES (first, last) and CELSIUS (first, last, step)."""
    output = Path(output)
    arguments = [f"+vref_model_params={parameter_file}", f"+vdd={supply}",
                 f"+code_first={codes[0]}", f"+code_last={codes[1]}",
                 f"+celsius_first={celsius[0]}", f"+celsius_last={celsius[1]}", f"+celsius_step={celsius[2]}",
                 f"+out={output}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                          cwd=output.parent)
    text = done.stdout + done.stderr
    output.with_suffix(".log").write_text(text)
    if done.returncode or "FATAL" in text or "ERROR" in text:
        raise ModelRunError(f"the model run failed: {text.strip()[-300:]}")
    data = np.loadtxt(output, comments="#", ndmin=2)
    if data.shape[1] != 4 or data.shape[0] == 0:
        raise ModelRunError(f"{output.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not rows of 4")
    return data
