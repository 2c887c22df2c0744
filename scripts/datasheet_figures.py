#!/usr/bin/env python3
"""Types out the datasheet's table of figures per corner from a signoff run's values.csv."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# where each bench's figure comes from
ORIGIN = {
    "macro": "extracted column, schematic periphery",
    "read": "extracted column, schematic periphery",
    "power": "extracted column, schematic periphery",
    "sleep": "extracted column, schematic periphery",
    "hold": "extracted column, schematic periphery",
    "startup": "extracted column, schematic periphery",
    "wake": "extracted column, schematic periphery",
    "setup": "extracted column, schematic periphery",
    "sense_offset": "one extracted column, schematic decoder",
    "read_snm": "schematic bitcell",
    "hold_snm": "schematic bitcell at the macro's sleep rail",
    "write_margin": "schematic bitcell and write driver",
    "model": "model on block runs, against the extracted macro",
    "sequencer_bench": "RTL and model, Verilator",
    "sequencer_reset": "RTL, Icarus",
    "sequencer_flow": "routed sky130hd netlist, OpenROAD",
}


class FiguresError(Exception):
    pass


def rows_of(paths):
    rows = []
    for path in paths:
        config = tomllib.loads(Path(path).read_text())
        for include in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
            rows += rows_of([include])
        rows += config.get("spec", [])
    return rows


def worst(values, row):
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    # a row held on both sides: the value farthest from the middle of its window
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g}{unit}" if row["min"] == row["max"] else f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if row["max"] == 0:
        return "0"
    return f"at most {row['max']:g}{unit}"


def collect(values_path, rows):
    by_row = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FiguresError(f"{values_path}: not a values table")
        for record in reader:
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError as error:
                raise FiguresError(f"{values_path}: {record['row']} at {record['where']}: {error}") from error
            by_row.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    known = {row["name"] for row in rows}
    unknown = sorted(set(by_row) - known)
    if unknown:
        raise FiguresError(f"{values_path}: rows not in the configuration: {', '.join(unknown)}")
    return by_row


def table(rows, by_row):
    header = ["row", "limit"] + CORNERS + ["origin"]
    lines = []
    for row in rows:
        if row.get("stretch"):
            continue
        values = by_row.get(row["name"], {})
        cells = [row["name"], limit_text(row)]
        for corner in CORNERS:
            cells.append(f"{worst(values[corner], row):.4g}" if corner in values else "")
        if not values:
            cells[2] = "not measured"
        bench = row["figure"].split(".")[0]
        cells.append(ORIGIN.get(bench, bench))
        lines.append(cells)
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in lines]
    text.append(rule)
    return "\n".join(text)


MODEL_COLUMNS = [("access_ns", "model access (ns)", 3), ("transistor_access_ns", "transistor access (ns)", 3),
                 ("access_error_pct", "error (%)", 2), ("wake_ns", "wake (ns)", 2), ("recovery_ns", "rail recovery (ns)", 2),
                 ("power_mw", "active power (mW)", 3), ("hold_vdd_na", "hold vdd (nA)", 1),
                 ("hold_vdda_na", "hold vdda (nA)", 1), ("sleep_vdd_na", "sleep vdd (nA)", 1),
                 ("sleep_vdda_na", "sleep vdda (nA)", 2), ("rail_sleep_v", "sleep rail (V)", 3)]


def model_records(folder):
    """The model bench's record of each corner, from model_figures.txt in its run folders."""
    records = {}
    for path in sorted(Path(folder).glob("*/model_figures.txt")):
        record = {}
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) != 2:
                raise FiguresError(f"{path}: unreadable line {line!r}")
            record[parts[0]] = parts[1] if parts[0] == "corner" else float(parts[1])
        missing = [name for name, _, _ in MODEL_COLUMNS if name not in record]
        if missing or "corner" not in record:
            raise FiguresError(f"{path}: no {', '.join(missing or ['corner'])}")
        records[record["corner"]] = record
    absent = [corner for corner in CORNERS if corner not in records]
    if absent:
        raise FiguresError(f"{folder}: no model record at {', '.join(absent)}")
    return records


def model_table(records):
    header = ["figure"] + CORNERS
    lines = [[title] + [f"{records[corner][name]:.{digits}f}" for corner in CORNERS] for name, title, digits in MODEL_COLUMNS]
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in lines]
    text.append(rule)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/solsleepram.toml")
    parser.add_argument("--run", required=True, help="the run named under the table")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--model", type=Path, help="the model bench's run folders, one a corner")
    parser.add_argument("--model-out", type=Path)
    args = parser.parse_args(argv)
    try:
        rows = rows_of([args.config])
        by_row = collect(args.values, rows)
        if args.model:
            records = model_records(args.model)
            args.model_out.write_text(f".. generated by scripts/datasheet_figures.py from the model bench of {args.run}: do not edit\n\n"
                                      + model_table(records) + "\n")
    except (FiguresError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    text = [f".. generated by scripts/datasheet_figures.py from spec/values.csv of {args.run}: do not edit", "",
            table(rows, by_row), "",
            f"Each cell is the worst value at that corner over its temperatures, supplies and samples, from {args.run}.", ""]
    args.out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
