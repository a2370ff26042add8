#!/usr/bin/env python3
# =============================================================================
# datasheet_table.py  Characteristics tables of the datasheet from a run
# =============================================================================
"""Write doc/characteristics.rst from the spec tables of a whole sign-off run.

Each configuration's spec/table.md gives the limit, the worst figure and its
place, and spec/values.csv every figure, from which the typical value is
taken: the typ corner's figure, or the median of its mismatch samples.
"""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("vref", "vref_core", "vref_opamp", "vref_trim", "vref_curv", "vref_bias", "vref_startup")

# The netlists that each configuration's rows simulate
NETLISTS = {"vref": "extracted blocks, start-up block on its schematic",
            "vref_core": "extracted core", "vref_opamp": "extracted op-amp",
            "vref_trim": "extracted trim ladder", "vref_curv": "extracted curvature branch",
            "vref_bias": "extracted bias block", "vref_startup": "extracted start-up circuit"}

# Figures that are not simulations of the whole macro on transistors
MODEL_FIGURES = {"model.max_error_mv": "model against the transistors"}
BLOCK_FIGURES = ("vbe_fit.",)


class TableError(ValueError):
    """The run cannot give the tables."""


def rows_of(configuration):
    """(name, about, figure) of every row of a configuration and the files it includes."""
    path = ROOT / "signoff" / f"{configuration}.toml"
    data = tomllib.loads(path.read_text())
    rows, locked = [], set()
    include = data.get("include")
    if include:
        included = tomllib.loads((ROOT / include).read_text())
        for row in included.get("spec", []):
            rows.append(row)
            locked.add(row["name"])
    rows += data.get("spec", [])
    return rows, locked


def read_table(path):
    """Rows of a spec/table.md as dictionaries keyed by its header."""
    if not path.is_file():
        raise TableError(f"{path} is missing: run make signoff first")
    lines = [line for line in path.read_text().split("\n") if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:5] != ["Row", "Limit", "Worst", "Unit", "Where"] or "Status" not in header:
        raise TableError(f"{path} has an unexpected header: {header}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row has {len(cells)} cells, not {len(header)}")
        table.append(dict(zip(header, cells)))
    return table


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path} is missing: run make signoff first")
    values = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def typical(values):
    """The typ corner's figure, or the median of the typ samples; None when typ is not run."""
    nominal = [value for where, value in values if where == "typ"]
    if nominal:
        return nominal[0]
    samples = [value for where, value in values if re.fullmatch(r"typ sample \d+", where)]
    return statistics.median(samples) if samples else None


def number(value):
    return "" if value is None else f"{value:.5g}"


def source(figure, configuration="vref"):
    if figure in MODEL_FIGURES:
        return MODEL_FIGURES[figure]
    if figure.startswith(BLOCK_FIGURES):
        return "block run"
    return NETLISTS[configuration]


def rst_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 34 14 10 10 7 13 12", ""]
    header = ["Parameter", "Limit", "Typical", "Worst", "Unit", "Worst at", "Status"]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def build(run_root, record):
    if not record.is_file():
        raise TableError(f"{record} is missing: make signoff records the commit of its run")
    commit = record.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise TableError(f"{record} holds no commit")

    specification, project = [], []
    for configuration in CONFIGURATIONS:
        rows, locked = rows_of(configuration)
        spec = run_root / configuration / "spec"
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
        if len(table) != len(rows):
            raise TableError(f"{spec / 'table.md'} holds {len(table)} rows, {configuration} has {len(rows)}")
        for row, line in zip(rows, table):
            if line["Row"] != row.get("about", row["name"]):
                raise TableError(f"{spec / 'table.md'}: row '{line['Row']}' where '{row['name']}' was expected")
            status = line["Status"].replace(" on the schematic", "")
            cells = [line["Row"], line["Limit"], number(typical(values.get(row["name"], []))), line["Worst"],
                     line["Unit"], line["Where"], f"{status}, {source(row['figure'], configuration)}"]
            (specification if row["name"] in locked else project).append(cells)

    text = [
        ".. ============================================================================",
        ".. characteristics.rst  Characteristics tables, generated",
        ".. ============================================================================",
        f".. Written by scripts/datasheet_table.py (make datasheet-table) from the signoff",
        f".. run of commit {commit}; do not edit.",
        "",
        f"The rows of the specification are listed first (signoff run of commit {commit}).",
        "",
        rst_table("Rows of the specification", specification),
        "",
        "The rows that the project adds follow, from the same run.",
        "",
        rst_table("Rows of the project", project),
        "",
    ]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--record", type=Path, default=ROOT / "build" / "signoff_run.txt")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "characteristics.rst")
    args = parser.parse_args()
    args.output.write_text(build(args.root, args.record))
    print(f"characteristics written to {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
