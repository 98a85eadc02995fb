"""Wire-load table: every row of the configuration as drawn, with the sampler and
hold nets doubled (wsample 2) and with every wire load doubled (wscale 2).

Each bench, way and corner is one `signoff sim` run in build/wire_loads/WAY/BENCH/CORNER,
with its record (commit, state of circuits/ and benches/, command, CPU time) beside it
in CORNER.json, so runs made at different times can be merged into one table.
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jasfab.toml"
OUT = Path("build/wire_loads")
DOC = Path("doc/wire_loads.rst")
CORNERS = ("tt", "ss_hot", "ff_cold")
WAYS = {"wscale1": {}, "wsample2": {"wsample": 2.0}, "wscale2": {"wscale": 2.0}}
TITLES = {"wscale1": "As drawn", "wsample2": "wsample 2", "wscale2": "wscale 2"}
GENERATOR = "benches/wire_loads.py"

# the table's own script moves no figure, so it stays out of the state hash
UNHASHED = {GENERATOR}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    at: dict = field(default_factory=dict)
    corners: tuple = CORNERS

    @property
    def way(self):
        """The one way a row with its own conditions belongs to, or None."""
        return next((way for way, changes in WAYS.items() if self.at and changes == self.at), None)

    def ways(self):
        return [self.way] if self.at else list(WAYS)

    def margin(self, value):
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def limits(self):
        parts = []
        if self.min is not None and self.min == self.max:
            return f"= {self.min:g}"
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        return ", ".join(parts)


def read_config(path=CONFIG, root=ROOT):
    config = {"bench": [], "spec": [], "corner": [], "library": {}}
    pending = [Path(path)]
    while pending:
        with open(root / pending.pop(0), "rb") as stream:
            part = tomllib.load(stream)
        for key in ("bench", "spec", "corner"):
            config[key] += part.get(key, [])
        config["library"] |= part.get("library", {})
        include = part.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return config


def rows_of(config):
    rows = []
    for entry in config["spec"]:
        if "figure" not in entry or "." not in entry["figure"]:
            raise TableError(f"row {entry.get('name')} has no figure BENCH.NAME")
        bench, quantity = entry["figure"].split(".", 1)
        at = {}
        for name, value in entry.get("at", {}).items():
            if isinstance(value, list):
                raise TableError(f"row {entry['name']} sweeps {name}, which the table cannot place in one way")
            at[name.lower()] = float(value)
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), entry.get("stretch", False), at,
                        tuple(entry.get("corners", CORNERS))))
    for row in rows:
        if row.at and row.way is None:
            raise TableError(f"row {row.name} has conditions {row.at} that match no way")
    return rows


def reaches(config, bench, parameter, root=ROOT):
    """Whether a parameter is named in a cell of the bench, its scripts and decks, or the modules and decks they name."""
    entry = next(one for one in config["bench"] if one["name"] == bench)
    schematic = config["library"].get("schematic", "circuits/{cell}.sp")
    cells = entry.get("cell", [])
    files = [root / schematic.format(cell=cell) for cell in ([cells] if isinstance(cells, str) else cells)]
    scripts = [root / word for key in ("command", "deck", "post") for word in entry.get(key, "").split()
               if word.endswith((".py", ".sp"))]
    files += scripts
    for script in scripts:
        if script.exists():
            text = script.read_text()
            named = re.findall(r"\b(\w+\.sp)\b", text)
            named += [f"{module}.py" for module in re.findall(r"^\s*(?:from|import)\s+(\w+)", text, re.M)]
            files += [script.parent / name for name in named]
    pattern = re.compile(rf"\b{parameter}\b", re.I)
    return any(pattern.search(path.read_text()) for path in files if path.is_file())


def git(*arguments, root=ROOT):
    return subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True).stdout


def state_hash(commit=None, root=ROOT):
    """sha256 over the paths and contents of circuits/ and benches/, in the work tree or at a commit."""
    if commit:
        names = git("ls-tree", "-r", "--name-only", commit, "--", "circuits", "benches", root=root).decode().split()
    else:
        names = git("ls-files", "-co", "--exclude-standard", "--", "circuits", "benches", root=root).decode().split()
    digest = hashlib.sha256()
    for name in sorted(set(names) - UNHASHED):
        if "__pycache__" in name:
            continue
        if commit:
            content = git("show", f"{commit}:{name}", root=root)
        elif (root / name).exists():
            content = (root / name).read_bytes()
        else:
            continue
        digest.update(name.encode() + b"\0" + content + b"\0")
    return digest.hexdigest()[:12]


def work_tree_state(root=ROOT):
    commit = git("rev-parse", "--short=12", "HEAD", root=root).decode().strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", "circuits", "benches", root=root).decode().splitlines()]
    return {"commit": commit, "uncommitted": sorted(set(changed) - UNHASHED), "state": state_hash(root=root)}


def record_path(out, way, bench, corner):
    return out / way / bench / f"{corner}.json"


def run_one(bench, way, corner, out=OUT, root=ROOT):
    folder = out / way / bench / corner
    record_file = record_path(root / out, way, bench, corner)
    record_file.parent.mkdir(parents=True, exist_ok=True)
    record_file.unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    for name, value in WAYS[way].items():
        command += ["--at", f"{name}={value:g}"]
    record = {"bench": bench, "way": way, "corner": corner, "command": " ".join(command),
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")}
    record |= work_tree_state(root)
    wall = time.monotonic()
    with open(record_file.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # signoff sim also exits 1 when a row is missed, so the record keeps the code and the table judges the values
    record |= {"exit": os.waitstatus_to_exitcode(status), "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
               "wall_s": round(time.monotonic() - wall, 1)}
    record_file.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{way} {bench} {corner}: exit {record['exit']}, cpu_s = {record['cpu_s']}", flush=True)
    return record


def read_values(path, rows_by_name):
    """Values of spec/values.csv as {(row, corner, changes): [numbers]}; a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    netlists = set()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path} has no header row,where,value")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(lines[0]):
            raise TableError(f"{path} line {number} has {len(line)} fields, not {len(lines[0])}")
        name, where, text = line[:3]
        # mismatch samples and statistics follow the conditions, as in "tt wscale=2.0 sample 3" or "tt, mean of 30 samples"
        words = re.sub(r"\bsample \d+\b", "", where.split(",")[0]).split()
        try:
            value = float(text)
            changes = tuple(sorted((key.lower(), float(setting)) for key, setting in
                                   (word.split("=", 1) for word in words[1:])))
        except ValueError:
            raise TableError(f"{path} line {number} is garbled: {','.join(line)}") from None
        if not words or not math.isfinite(value):
            raise TableError(f"{path} line {number} is garbled: {','.join(line)}")
        if name not in rows_by_name:
            raise TableError(f"{path} line {number} names row {name}, which the configuration does not hold")
        values.setdefault((name, words[0], changes), []).append(value)
        if len(line) > 4:
            netlists.add(line[4])
    return values, netlists


def wanted_changes(row, way):
    return tuple(sorted((row.at | WAYS[way]).items()))


@dataclass
class Cell:
    """A row's worst figure under one way, over its corners."""
    value: float = None
    margin: float = None
    corner: str = ""
    note: str = ""


def worst(row, found):
    """The figure of least margin from [(value, corner)], the earlier corner on a tie."""
    if not found:
        raise TableError(f"row {row.name} has no value")
    value, corner = min(found, key=lambda pair: row.margin(pair[0]))
    return Cell(value, row.margin(value), corner)


def collect(config, out=OUT, base=None, base_commit=None, partial=False, root=ROOT):
    """Cells {(row, way): Cell} and the runs that gave them."""
    out = root / out
    rows = rows_of(config)
    by_name = {row.name: row for row in rows}
    benches = {entry["name"]: entry for entry in config["bench"]}
    runs, missing, cells, netlists, cache, failed = [], [], {}, set(), {}, []
    base_values = None
    if base:
        base_values, kinds = read_values(base, by_name)
        netlists |= kinds
        state = state_hash(base_commit, root) if base_commit else "not recorded"
        runs.append({"way": "wscale1", "bench": "every bench", "corner": "every corner", "commit": base_commit or "not recorded",
                     "state": state, "command": f"signoff run {CONFIG} (values from {base})", "cpu_s": None, "uncommitted": []})
    for row in rows:
        if row.bench not in benches:
            for way in row.ways():
                cells[row.name, way] = Cell(note="no bench")
            continue
        if benches[row.bench].get("no_corners"):
            for way in row.ways():
                cells[row.name, way] = Cell(note="no wire loads")
            continue
        unreached = not reaches(config, row.bench, "wsample", root)
        for way in row.ways():
            found, absent, stood_in, broken = [], False, False, False
            for corner in row.corners:
                source = way
                if way == "wsample2" and unreached and not record_path(out, way, row.bench, corner).is_file():
                    source, stood_in = "wscale1", True
                if source == "wscale1" and base_values is not None:
                    values = base_values
                else:
                    record_file = record_path(out, source, row.bench, corner)
                    if not record_file.is_file():
                        if not partial:
                            raise TableError(f"no run of {row.bench} at {corner} under {source} ({record_file})")
                        missing.append((source, row.bench, corner))
                        absent = True
                        continue
                    record = json.loads(record_file.read_text())
                    path = out / source / row.bench / corner / "spec" / "values.csv"
                    if not path.is_file():
                        if not (partial and record.get("exit")):
                            raise TableError(f"the {source} run of {row.bench} at {corner} left no values.csv "
                                             f"(exit {record.get('exit')}, see {record_file.with_suffix('.log')})")
                        failed.append((source, row.bench, corner, row.name))
                        broken = True
                        continue
                    if path not in cache:
                        cache[path] = read_values(path, by_name)
                    values, kinds = cache[path]
                    netlists |= kinds
                key = (row.name, corner, wanted_changes(row, source))
                if key not in values:
                    # a bench that stopped gives no value, which PARTIAL shows as a failed cell
                    if not (partial and source != "wscale1" and record.get("exit")):
                        raise TableError(f"row {row.name} has no value at {corner} {dict(key[2]) or ''} "
                                         f"in the {source} run of {row.bench}")
                    failed.append((source, row.bench, corner, row.name))
                    broken = True
                    continue
                found += [(value, corner) for value in values[key]]
            if broken:
                cells[row.name, way] = Cell(note="failed at " + words(
                    [corner for way_of, bench, corner, name in failed if name == row.name and way_of == way]))
            elif absent:
                cells[row.name, way] = Cell(note="not run")
            else:
                cells[row.name, way] = worst(row, found)
                if stood_in:
                    cells[row.name, way].note = "as drawn"
    for way in WAYS:
        for bench_name in benches:
            for corner in CORNERS:
                record_file = record_path(out, way, bench_name, corner)
                if record_file.is_file() and not (way == "wscale1" and base_values is not None):
                    runs.append(json.loads(record_file.read_text()))
    return rows, cells, runs, sorted(set(missing)), netlists


def reference(rows, cells, row):
    """The as-drawn cell that a row's moves are taken from: its own, or a plain row's of the same figure and limits."""
    if not row.at:
        return cells.get((row.name, "wscale1"))
    for other in rows:
        if (not other.at and other.bench == row.bench and other.quantity == row.quantity
                and (other.min, other.max) == (row.min, row.max)):
            return cells.get((other.name, "wscale1"))
    return None


def number(value):
    return f"{value:.4g}"


def signed(value):
    return "0" if value == 0 else f"{value:+.3g}"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def missing_text(missing, order):
    """Runs not made, a whole bench at once where none of its runs was made."""
    by_bench = {}
    for way, bench, corner in sorted(missing, key=lambda run: order.index(run[1])):
        by_bench.setdefault(bench, {}).setdefault(way, []).append(corner)
    whole = [bench for bench, ways in by_bench.items()
             if all(len(corners) == len(CORNERS) for corners in ways.values()) and len(ways) >= 2]
    parts = []
    if whole:
        parts.append(f"{words(whole)} {'was' if len(whole) == 1 else 'were'} not run under any way")
    for bench, ways in by_bench.items():
        if bench not in whole:
            parts += [f"{bench} was not run {TITLES[way].lower() if way == 'wscale1' else 'at ' + TITLES[way]} "
                      f"at {words(sorted(corners, key=CORNERS.index))}" for way, corners in ways.items()]
    return "This table is partial: " + "; ".join(parts) + "."


def list_table(header, lines_of_cells):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells_of_line in [header, *lines_of_cells]:
        lines.append("   * - " + (cells_of_line[0] or " "))
        lines.extend("     - " + (text or " ") for text in cells_of_line[1:])
    return lines + [""]


def row_line(rows, cells, row):
    line = [row.name + (" (stretch)" if row.stretch else ""), row.limits(), row.unit]
    base = reference(rows, cells, row)
    for way in WAYS:
        cell = cells.get((row.name, way))
        width = 2 if way == "wscale1" else 3
        if cell is None or cell.value is None:
            line += [cell.note if cell else ""] + [""] * (width - 1)
            continue
        mark = " =" if cell.note == "as drawn" else ""
        line += [f"{number(cell.value)} ({cell.corner}){mark}", signed(cell.margin)]
        if way != "wscale1":
            line.append(signed(cell.margin - base.margin) if base is not None and base.value is not None else "")
    return line


def table_text(rows, cells, runs, missing, config, netlists=()):
    benches = {entry["name"]: entry for entry in config["bench"]}
    states = sorted({run["state"] for run in runs})
    mixed = len(states) > 1 or "not recorded" in states or any(run["uncommitted"] for run in runs)
    lines = [f".. generated by {GENERATOR} from the runs listed under Runs, do not edit", "",
             "Wire-load table", "===============", "",
             "No analog block of the IP is drawn, so every row is taken again with its wire loads doubled. "
             "Each row is shown as drawn (wscale 1), with the sampler and hold nets doubled alone (wsample 2) "
             "and with every wire load doubled (wscale 2). A figure is the worst over the corners tt, ss_hot "
             "and ff_cold, or over the corners that the row names, and the corner of the worst is given in "
             "parentheses. The margin is positive when the limit is met and is given in the row's unit. Moved "
             "is the change of margin from the as-drawn figure, so a negative move is margin lost. The _wire2x "
             "rows of the specification are judged under wscale 2 alone, and their moves are taken from the "
             "plain row of the same figure. Stretch rows are marked and gate nothing.", ""]
    notes = []
    if set(netlists) <= {"schematic", "configured"}:
        notes.append("Every figure comes from the schematic netlists in circuits/.")
    else:
        notes.append("The runs name these netlists: " + ", ".join(sorted(netlists)) + ".")
    if missing:
        notes.append(missing_text(missing, list(benches)))
    if mixed:
        notes.append("The runs come from more than one state of circuits/ and benches/, or from an uncommitted "
                     "or unrecorded state, so the columns cannot be compared as they stand. States: "
                     + ", ".join(states) + ".")
    else:
        notes.append(f"Every run comes from the same state of circuits/ and benches/ ({states[0] if states else 'none'}).")
    unreached = [name for name in benches if any(cells.get((row.name, "wsample2"), Cell()).note == "as drawn"
                                                  for row in rows if row.bench == name)]
    if unreached:
        notes.append(f"wsample reaches no cell or file of the {words(unreached)} bench{'es' * (len(unreached) > 1)}, "
                     "whose netlists are then the same as drawn, so the wsample 2 column repeats the as-drawn "
                     "runs there (marked =).")
    rowless = [name for name in benches if not any(row.bench == name for row in rows)]
    if rowless:
        notes.append(f"No row of the configuration takes a figure from the {words(rowless)} "
                     f"bench{'es' * (len(rowless) > 1)}, so {'their' if len(rowless) > 1 else 'its'} runs "
                     "add no line to this table.")
    lines += [" ".join(notes), ""]

    header = ["Row", "Limit", "Unit"]
    for way in WAYS:
        header += [TITLES[way], "Margin"] + (["Moved"] if way != "wscale1" else [])
    for name, entry in benches.items():
        own = [row for row in rows if row.bench == name]
        if not own:
            continue
        lines += [name, "-" * len(name), ""]
        if entry.get("no_corners"):
            lines += [f"The {name} bench simulates no corner and has no wire loads ({entry['no_corners']}). "
                      f"Its rows are {', '.join(row.name for row in own)}.", ""]
            continue
        if all(cells.get((row.name, way), Cell()).note == "not run" for row in own for way in row.ways()):
            lines += [f"The {name} bench was not run for this table. Its rows are "
                      f"{', '.join(row.name for row in own)}.", ""]
            continue
        lines += list_table(header, [row_line(rows, cells, row) for row in own])
    absent = [row for row in rows if row.bench not in benches]
    if absent:
        lines += ["Rows with no bench", "------------------", ""]
        for name in dict.fromkeys(row.bench for row in absent):
            lines.append(f"The configuration has no {name} bench yet, so these rows have no figure: "
                         + ", ".join(row.name for row in absent if row.bench == name) + ".")
            lines.append("")

    lines += ["Missed rows", "-----------", ""]
    for way in WAYS:
        judged = [(row, cell) for row in rows if (cell := cells.get((row.name, way))) and cell.margin is not None]
        gating = [row.name for row, cell in judged if cell.margin < 0 and not row.stretch]
        stretch = [row.name for row, cell in judged if cell.margin < 0 and row.stretch]
        text = f"{TITLES[way]}: " + (", ".join(gating) if gating else "no row missed" + " of those run" * bool(missing)) + "."
        if stretch:
            text += " Stretch rows missed: " + ", ".join(stretch) + "."
        broken = [row.name for row in rows if (cell := cells.get((row.name, way))) and cell.note.startswith("failed")]
        if broken:
            text += " Rows whose bench stopped without a figure: " + ", ".join(broken) + "."
        lines += [f"* {text}"]
    lines.append("")

    lines += ["Runs", "----", ""]
    listed = []
    for run in runs:
        commit = run["commit"] + (" (uncommitted changes)" if run["uncommitted"] else "")
        cpu = f"{run['cpu_s']:.0f}" if run.get("cpu_s") is not None else ""
        listed.append([TITLES[run["way"]], run["bench"], run["corner"], commit, run["state"], cpu,
                       f"``{run['command']}``"])
    total = sum(run["cpu_s"] for run in runs if run.get("cpu_s") is not None)
    if listed:
        lines += [f"The runs below took {total:.0f} CPU seconds in all.", ""]
        lines += list_table(["Way", "Bench", "Corner", "Commit", "State", "CPU s", "Command"], listed)
    else:
        lines += ["No run is kept yet.", ""]

    lines += ["Making the table", "----------------", "",
              "``make wire-loads`` runs every bench with corners under each way at every corner, two runs at a "
              "time, and writes this file. Each run is kept in build/wire_loads/WAY/BENCH/CORNER with its record "
              "in CORNER.json, so a subset can be rerun and the table written again from all the runs kept. The "
              "state is a hash of the files in circuits/ and benches/. A table made from runs of different states "
              "says so at its top. The wsample 2 way is run only on benches whose cells or files name wsample "
              "(``--wsample-everywhere`` runs it on the others too, and signoff refuses it on a deck that never "
              "uses wsample). A "
              "missing run, a missing row value or a garbled line of values.csv stops the table unless PARTIAL is "
              "set. Then missing runs are listed at the top, and a row that a stopped bench (a run that exited "
              "non-zero) left without a value is shown as failed at its corners, and the make target ends with "
              "an error after writing the table.", ""]
    lines += list_table(["Variable", "Meaning"], [
        ["BENCHES", "benches to run, with commas (default: every bench with corners)"],
        ["WAYS", "ways to run, of wscale1, wsample2 and wscale2"],
        ["CORNERS", "corners to run, of tt, ss_hot and ff_cold"],
        ["BASE", "spec/values.csv of a whole ``signoff run``, which stands for the as-drawn runs"],
        ["BASE_COMMIT", "the commit of that whole run, without which its state counts as unrecorded"],
        ["PARTIAL", "list runs not made instead of stopping"],
        ["TABLE_ONLY", "write the table from the runs kept, and run nothing"]])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--benches", help="benches to run, with commas (default: every bench with corners)")
    parser.add_argument("--ways", default=",".join(WAYS), help=f"ways to run, of {', '.join(WAYS)}")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--base", help="spec/values.csv of a whole signoff run, for the as-drawn column")
    parser.add_argument("--base-commit", help="the commit that the whole run was made from")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs kept, and run nothing")
    parser.add_argument("--partial", action="store_true", help="list runs not made in the table instead of failing")
    parser.add_argument("--wsample-everywhere", action="store_true",
                        help="run the wsample 2 way on benches that wsample does not reach too")
    parser.add_argument("--output", default=str(ROOT / DOC))
    args = parser.parse_args(argv)

    config = read_config()
    benches = {entry["name"]: entry for entry in config["bench"]}
    chosen = args.benches.split(",") if args.benches else [name for name, entry in benches.items()
                                                           if not entry.get("no_corners")]
    ways = args.ways.split(",")
    corners = args.corners.split(",")
    for name, known, what in ((chosen, benches, "bench"), (ways, WAYS, "way"), (corners, CORNERS, "corner")):
        if unknown := [one for one in name if one not in known]:
            parser.error(f"no {what} {', '.join(unknown)}")
    if args.base and "wscale1" in ways and not args.table_only:
        ways.remove("wscale1")

    if not args.table_only:
        todo = []
        for way in ways:
            for bench in chosen:
                if benches[bench].get("no_corners"):
                    print(f"{bench}: no corners, so no wire loads")
                    continue
                if way == "wsample2" and not args.wsample_everywhere and not reaches(config, bench, "wsample"):
                    print(f"{bench}: wsample reaches none of its cells, the as-drawn runs stand for wsample 2")
                    continue
                todo += [(bench, way, corner) for corner in corners]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(lambda job: run_one(*job), todo))
        print(f"runs {len(records)}, cpu_s = {sum(record['cpu_s'] for record in records):.1f}")

    try:
        rows, cells, runs, missing, netlists = collect(config, base=args.base, base_commit=args.base_commit,
                                                       partial=args.partial)
    except TableError as error:
        print(f"wire-load table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(table_text(rows, cells, runs, missing, config, netlists))
    print(f"wrote {args.output}")
    broken = sorted({name for (name, way), cell in cells.items() if cell.note.startswith("failed")})
    if broken:
        print(f"wire-load table: no figure from a stopped bench for {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
