#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_table.py  specification table of the datasheet
# ------------------------------------------------------------------
"""Writes doc/datasheet_table.rst from the spec/values.csv of the signoff
runs of both configurations and the rows of their locked limits files."""

import argparse
import csv
import math
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "datasheet_table.rst"

CONFIGURATIONS = {
    "thefloatcdc": ("the converter (signoff/thefloatcdc.toml, kind models)", ROOT / "signoff" / "thefloatcdc.limits.toml"),
    "integ1": ("the drawn first integrator (signoff/integ1.toml, kind analog)", ROOT / "signoff" / "integ1.limits.toml"),
    "pairs": ("the sensor, C_fb and zoom pairs (signoff/pairs.toml, kind analog)", ROOT / "signoff" / "pairs.limits.toml"),
}

HEADER = ["row", "where", "value", "unit", "netlist"]
WIDTH  = 120

# rows of the converter's own configuration, beyond the locked ones
OWN_ROWS = {"thefloatcdc": ROOT / "signoff" / "thefloatcdc.toml"}

NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlists"}

# benches whose figure does not come from a netlist of the configuration
BENCH_SOURCES = {
    "model": "model",
    "interference": "model",
    "agreement": "model and transistors",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
}


class BadTable(Exception):
    pass


class Row(NamedTuple):
    name: str
    figure: str
    about: str
    unit: str
    least: float
    most: float
    stretch: bool


class Value(NamedTuple):
    value: float
    where: str
    netlist: str


class Entry(NamedTuple):
    row: Row
    worst: Value
    margin: float
    source: str
    status: str


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BadTable(f"{path}: no such file")
    return path.read_text(errors="replace")


def bound(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadTable(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def load_rows(path):
    """The [[spec]] rows of a limits file, in their order."""
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise BadTable(f"{path}: not TOML ({error})") from None

    rows = []
    for entry in table.get("spec", []):
        name = entry.get("name")
        where = f"{path}: [[spec]] {name or len(rows) + 1}"
        if not isinstance(name, str) or not name or not isinstance(entry.get("figure"), str) \
                or "." not in entry["figure"]:
            raise BadTable(f"{where}: needs a name and a figure written as BENCH.NAME")
        least, most = bound(entry, "min", where), bound(entry, "max", where)
        stretch = entry.get("stretch", False) is True
        if least is None and most is None and not stretch:
            raise BadTable(f"{where}: has no limit")
        rows.append(Row(name, entry["figure"], str(entry.get("about", name)), str(entry.get("unit", "")),
                        least, most, stretch))
    if not rows:
        raise BadTable(f"{path}: no [[spec]] row")
    return rows


def read_values(path):
    """Every value of spec/values.csv, by row name."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != HEADER:
        raise BadTable(f"{path}: no '{','.join(HEADER)}' header")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise BadTable(f"{path}: line {number} has {len(fields)} fields, {len(HEADER)} expected")
        name, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise BadTable(f"{path}: line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BadTable(f"{path}: line {number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise BadTable(f"{path}: line {number}: netlist {netlist!r} unknown")
        values.setdefault(name, []).append(Value(value, where, netlist))
    return values


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def margin(row, value):
    """Distance to the nearer limit in the row's unit, negative when the limit is missed."""
    sides = [value - row.least] if row.least is not None else []
    sides += [row.most - value] if row.most is not None else []
    return min(sides) if sides else math.inf


def worst(row, values):
    return min(values, key=lambda value: margin(row, value.value))


def source(row, values):
    bench = row.figure.split(".", 1)[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    return ", ".join(dict.fromkeys(NETLISTS[value.netlist] for value in values))


def entry(row, values):
    if not values:
        return Entry(row, None, None, "", "not measured" + " (stretch)" * row.stretch)
    chosen = worst(row, values)
    left = margin(row, chosen.value)
    status = "measured" if math.isinf(left) else "met" if left >= 0 else "unmet"
    return Entry(row, chosen, left, source(row, values), status + " (stretch)" * row.stretch)


def entries(rows, values):
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise BadTable(f"values.csv holds rows that the limits file does not list: {', '.join(unknown)}")
    return [entry(row, values.get(row.name, [])) for row in rows]


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def with_unit(text, unit):
    return f"{text} {unit}".strip()


def limit_text(row):
    if row.least is not None and row.most is not None:
        return with_unit(f"{number(row.least)} to {number(row.most)}", row.unit)
    if row.least is not None:
        return with_unit(f"≥ {number(row.least)}", row.unit)
    if row.most is not None:
        return with_unit(f"≤ {number(row.most)}", row.unit)
    return "none"


def cells(item):
    if item.worst is None:
        return [item.row.about, limit_text(item.row), "", "", "", "", item.status]
    shown = "" if math.isinf(item.margin) else with_unit(f"{item.margin:+.4g}", item.row.unit)
    return [item.row.about, limit_text(item.row), with_unit(number(item.worst.value), item.row.unit),
            item.worst.where, shown, item.source, item.status]


def list_table(items):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 12 18 10 10 8", ""]
    for row in [["Row", "Limit", "Worst", "Where", "Margin", "Source", "Status"]] + [cells(item) for item in items]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def shown_path(path):
    """A path as seen from the project's root, also for a run made in another clone."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if "build" in path.parts:
        start = len(path.parts) - 1 - path.parts[::-1].index("build")
        return str(Path(*path.parts[start:]))
    return str(path)


def document(run_name, tables):
    """tables: (configuration, values.csv path or None, entries) in order."""
    lines = [
        ".. ------------------------------------------------------------------",
        ".. datasheet_table.rst  specification table, generated",
        ".. ------------------------------------------------------------------",
        *[f".. {line}" for line in textwrap.wrap(f"Generated by scripts/datasheet_table.py from the {run_name}. "
                                                 "Edits are lost when the script is run again.", WIDTH - 3)],
        "",
    ]
    for configuration, path, items in tables:
        words, limits = CONFIGURATIONS[configuration]
        files = shown_path(limits)
        if configuration in OWN_ROWS:
            files += f" and the own rows of {shown_path(OWN_ROWS[configuration])}"
        if path is None:
            text = f"No run of {words} was given, so none of its rows in {files} was measured."
        else:
            text = f"The rows of {words} are those of {files}, with the values of the {run_name} ({shown_path(path)})."
        lines += [*textwrap.wrap(text, WIDTH), "", *list_table(items), ""]
    return "\n".join(lines)


def build(run_name, run, integ1=None, pairs=None):
    if not run_name.strip():
        raise BadTable("the run name is empty")
    tables = []
    for configuration, folder in (("thefloatcdc", run), ("integ1", integ1), ("pairs", pairs)):
        rows = load_rows(CONFIGURATIONS[configuration][1])
        if configuration in OWN_ROWS:
            rows += load_rows(OWN_ROWS[configuration])
        if folder is None:
            tables.append((configuration, None, entries(rows, {})))
            continue
        if not Path(folder).is_dir():
            raise BadTable(f"{folder}: no such folder")
        path = Path(folder) / "spec" / "values.csv"
        tables.append((configuration, path, entries(rows, read_values(path))))
    return document(run_name, tables)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_table.py", description="specification table of the datasheet")
    parser.add_argument("run", help="signoff run folder of signoff/thefloatcdc.toml, for example build/signoff/thefloatcdc")
    parser.add_argument("--integ1", help="signoff run folder of signoff/integ1.toml, for example build/signoff/integ1")
    parser.add_argument("--pairs", help="signoff run folder of signoff/pairs.toml, for example build/signoff/pairs")
    parser.add_argument("--run-name", required=True, help='for example "CI run of commit abc1234"')
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        text = build(args.run_name, args.run, args.integ1, args.pairs)
    except BadTable as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
