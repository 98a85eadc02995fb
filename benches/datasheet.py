"""Rows table of the datasheet, from the values of one signoff run."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADER = ("Row", "About", "Min", "Max", "Unit", "Worst", "Corner", "Source", "State")
WIDTHS = (14, 30, 5, 5, 5, 8, 7, 12, 8)


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance inside the nearer limit, in the row's unit (negative past it)."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)


@dataclass
class Entry:
    row: Row
    values: dict
    netlists: list
    worst: str = None
    state: str = ""


def read_limits(path, corners=None):
    """Rows of a limits or configuration file, and the corner names it defines."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    names = tuple(corner["name"] for corner in data.get("corner", []))
    corners = names or corners
    if not corners:
        raise DatasheetError(f"{path}: no corners, and none given")
    rows = []
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a row without name or figure")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {spec['name']} has no limit")
        rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                        dict(spec.get("at", {})), tuple(spec.get("corners", corners))))
    return rows, corners


def read_values(path):
    """{row: {corner: (value, params, unit, netlist)}} from a run's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    values = {}
    for line, record in enumerate(reader, start=2):
        if any(record[name] is None for name in COLUMNS):
            raise DatasheetError(f"{path}:{line}: short line")
        words = record["where"].split()
        if not words:
            raise DatasheetError(f"{path}:{line}: no corner")
        corner, params = words[0], {}
        for word in words[1:]:
            key, sign, number = word.partition("=")
            try:
                params[key] = float(number)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: unreadable condition {word!r}") from None
            if not sign:
                raise DatasheetError(f"{path}:{line}: unreadable condition {word!r}")
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{line}: unreadable value {record['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line}: value {record['value']}")
        by_corner = values.setdefault(record["row"], {})
        if corner in by_corner:
            raise DatasheetError(f"{path}:{line}: {record['row']} at {corner} twice")
        by_corner[corner] = (value, params, record["unit"], record["netlist"])
    return values


def read_pending(path):
    """{row: reason} for the pending lines keyed NAME:spec:ROW."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    reasons = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def shown(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def judge(row, values, pending):
    """Entry of one row, with its worst figure and state."""
    found = values.get(row.name, {})
    extra = sorted(set(found) - set(row.corners))
    if extra:
        raise DatasheetError(f"{row.name}: figures at {', '.join(extra)}, not a corner of the row")
    for corner, (_, params, unit, _) in found.items():
        if params != {key: float(number) for key, number in row.at.items()}:
            raise DatasheetError(f"{row.name} at {corner}: run with {params}, row needs {row.at}")
        if unit != row.unit:
            raise DatasheetError(f"{row.name} at {corner}: unit {unit!r}, row has {row.unit!r}")

    absent = [corner for corner in row.corners if corner not in found]
    if absent and row.name not in pending:
        raise DatasheetError(f"{row.name}: no figure at {', '.join(absent)} and not pending")
    present = [corner for corner in row.corners if corner in found]
    netlists = sorted({found[corner][3] for corner in present})
    entry = Entry(row, {corner: found[corner][0] for corner in present}, netlists)

    if not present:
        entry.state = "not built" if pending[row.name].lower().startswith("not built") else "no figure"
        return entry

    # first corner in the row's order wins a tie
    entry.worst = min(present, key=lambda corner: row.margin(entry.values[corner]))
    met = all(row.margin(value) >= 0 for value in entry.values.values())
    entry.state = "met" if met else "missed"
    if absent:
        entry.state += f", no figure at {', '.join(absent)}"
    if row.stretch:
        entry.state += " (stretch)"
    return entry


def entries(rows, values, pending):
    return [judge(row, values, pending) for row in rows]


def cells(entry):
    row = entry.row
    limit = [shown(row.min) if row.min is not None else "", shown(row.max) if row.max is not None else ""]
    if entry.worst is None:
        measured = ["", "", ""]
    else:
        source = f"{row.bench} bench, {' and '.join(entry.netlists)}"
        place = entry.worst + "".join(f", {key} {shown(number)}" for key, number in sorted(row.at.items()))
        measured = [shown(entry.values[entry.worst]), place, source]
    return [row.name, row.about, *limit, row.unit, *measured, entry.state]


def table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, WIDTHS))}", ""]
    for line in [HEADER] + rows:
        for index, cell in enumerate(line):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {cell}".rstrip())
    return lines + [""]


def render(groups, run, command):
    lines = [f".. generated by {command}, do not edit", ""]
    lines += [f"Figures from the {run}.", ""]
    for title, group in groups:
        lines += table(title, [cells(entry) for entry in group])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as the table names it")
    parser.add_argument("--limits", default="signoff/jasfab.limits.toml")
    parser.add_argument("--own", help="configuration whose own rows follow the specification's")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)

    try:
        rows, corners = read_limits(args.limits)
        own = read_limits(args.own, corners)[0] if args.own else []
        values = read_values(args.values)
        pending = read_pending(args.pending)
        groups = [("Rows of the specification", entries(rows, values, pending))]
        if own:
            groups.append(("Rows of the project", entries(own, values, pending)))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    command = " ".join(["benches/datasheet.py", args.values, "--run", f'"{args.run}"',
                        "--limits", args.limits] + (["--own", args.own] if args.own else [])
                       + ["--pending", args.pending, "--output", args.output])
    Path(args.output).write_text(render(groups, args.run, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
