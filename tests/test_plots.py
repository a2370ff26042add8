# =============================================================================
# test_plots.py  Readers of the datasheet plots
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

# Reader and the file it opens in a run folder
READERS = [
    (plots.read_sweep,  "cold.txt"),
    (plots.read_sweep,  "hot.txt"),
    (plots.read_psrr,   "psrr.txt"),
    (plots.read_ramp,   "ramp10us.txt"),
    (plots.read_codes,  "codes.txt"),
    (plots.read_model,  "model_vs_transistors.txt"),
]


def write_good(folder):
    celsius = np.arange(-40, 126, 5.0)
    hertz = np.logspace(0, 8, 33)
    seconds = np.linspace(0, 200e-6, 101)
    np.savetxt(folder / "cold.txt", np.column_stack([celsius[celsius <= 25][::-1], np.full(14, 1.064)]))
    np.savetxt(folder / "hot.txt", np.column_stack([celsius[celsius >= 25], np.full(21, 1.064)]))
    np.savetxt(folder / "psrr.txt", np.column_stack([hertz, 80 - 10 * np.log10(hertz)]))
    np.savetxt(folder / "ramp10us.txt", np.column_stack([seconds, np.minimum(seconds / 10e-6, 1) * 3.3,
                                                          seconds, np.full(101, 1.06)]))
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(32), 1.04 + 0.0014 * np.arange(32)]))
    with open(folder / "model_vs_transistors.txt", "w") as file:
        file.write("# temperature model transistors\n")
        np.savetxt(file, np.column_stack([celsius, np.full(34, 1.0641), np.full(34, 1.0640)]))


def test_good_files_are_read(tmp_path):
    write_good(tmp_path)
    celsius, volts = plots.read_sweep(tmp_path)
    assert celsius[0] == -40 and celsius[-1] == 125 and np.count_nonzero(celsius == 25) == 1
    assert len(plots.read_codes(tmp_path)[1]) == 32
    celsius, model, transistors = plots.read_model(tmp_path)
    assert (model - transistors)[0] == pytest.approx(1e-4)


@pytest.mark.parametrize("reader, name", READERS)
def test_missing_file_is_refused(tmp_path, reader, name):
    write_good(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        reader(tmp_path)


@pytest.mark.parametrize("reader, name", READERS)
def test_garbled_file_is_refused(tmp_path, reader, name):
    write_good(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[3] = lines[3][: len(lines[3]) // 2] + " nonsense"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        reader(tmp_path)


@pytest.mark.parametrize("reader, name", READERS)
def test_cut_file_is_refused(tmp_path, reader, name):
    write_good(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(plots.PlotError):
        reader(tmp_path)


def test_missing_run_folder_is_refused(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.run_folder(tmp_path, "model", "typ")


def test_run_record_must_hold_a_commit(tmp_path):
    record = tmp_path / "signoff_run.txt"
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_record(record)
    record.write_text("f95e753-dirty\n")
    assert plots.read_record(record) == "f95e753-dirty"
    record.write_text("not a commit\n")
    with pytest.raises(plots.PlotError):
        plots.read_record(record)
