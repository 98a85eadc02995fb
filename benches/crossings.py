import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jasfab.toml"
LIMITS = "signoff/jasfab.limits.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
TIMEOUT_S = 3600

# corner, then the settings that move it to the crossing
CROSSINGS = {
    "ss_cold": ("ss_hot", {"temp": -40}),
    "ff_hot_low": ("ff_cold", {"temp": 125, "vdd": 0.665}),
    "tt_passives_high": ("tt", {"rspread": 1.2, "cspread": 1.2}),
    "tt_passives_low": ("tt", {"rspread": 0.8, "cspread": 0.8}),
}

TITLES = {
    "ss_cold": "slow, -40 C, 0.665 V, passives +20 %",
    "ff_hot_low": "fast, 125 C, 0.665 V, passives -20 %",
    "tt_passives_high": "typical, passives +20 %",
    "tt_passives_low": "typical, passives -20 %",
}

# longest first, so that the pool stays full to the end
BENCHES = ["ring", "mmd", "fll", "sspd", "outbuf", "taps"]

BLOCKS = {
    "ring": "ring stages and tap buffers",
    "taps": "ring taps, tapbuf and tapfull",
    "sspd": "pulser, sampler, gmpump and lockdet behind the sampler tap",
    "fll": "pfd, fllpump, lpf and the bias start-up",
    "mmd": "divider behind tapfull",
    "outbuf": "output buffer behind tapfull, with the bias",
}


def settings_args(settings):
    args = []
    for name, value in settings.items():
        args += ["--at", f"{name}={value}"]
    return args


def command(crossing, bench):
    corner, settings = CROSSINGS[crossing]
    return (["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
            + settings_args(settings) + ["--out", str(OUT / crossing / bench)])


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    # the runner and the docs do not reach the runs, so their edits do not mark the commit
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            "circuits", "benches", "signoff", ":!benches/crossings.py"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def run_one(crossing, bench):
    argv = command(crossing, bench)
    version = commit()
    folder = ROOT / OUT / crossing
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    record = folder / f"{bench}.json"
    record.unlink(missing_ok=True)
    start = time.time()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(argv, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S)
        status = done.returncode
    except subprocess.TimeoutExpired:
        status = "timeout"
    result = {"crossing": crossing, "bench": bench, "command": " ".join(argv),
              "commit": version, "status": status, "wall_s": round(time.time() - start, 1)}
    record.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{crossing} {bench}: {status} after {result['wall_s']:.0f} s", flush=True)
    return result


def run(crossings, benches, processes):
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=processes) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    return results


# reading the runs

VERDICT_LINE = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
CPU_LINE = re.compile(r"^cpu seconds of the bench[^:]*: ([0-9.]+)$", re.M)
MORE = re.compile(r" and \d+ more$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE_WORDS = ("traceback", "aborted", "timestep too small", "signoff error")


def load_rows(paths):
    """Configured rows by name, each with its figure, limits, settings and corners."""
    rows = {}
    for path in paths:
        with open(ROOT / path, "rb") as stream:
            data = tomllib.load(stream)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def expected_rows(rows, bench, corner):
    """Rows that a bench must print a verdict for when run at a corner."""
    found = []
    for name, row in rows.items():
        if not row.get("figure", "").startswith(bench + "."):
            continue
        if row.get("corners") and corner not in row["corners"]:
            continue
        found.append(name)
    return found


def parse_verdicts(text):
    """signoff's verdict for each row from a run's log: {row: (word, rest of the line)}."""
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT_LINE.match(line.strip())
        if match:
            name, word, rest = match.groups()
            verdicts[name] = (word, rest)
    return verdicts


def read_values(path):
    """Row values from signoff's spec/values.csv as {row: [(where, value)]}; a garbled line raises."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as exc:
                raise ValueError(f"{path}: row {line.get('row')} reads {line.get('value')!r}") from exc
            if not line["row"] or not line["where"] or not math.isfinite(number):
                raise ValueError(f"{path}: garbled line {line}")
            values.setdefault(line["row"], []).append((line["where"], number))
    return values


def summary_figures(text, bench):
    """Figures of each summary line that signoff sim prints ('BENCH WHERE: a=1, b=2') by where.

    signoff cuts a long line short with 'and N more', so those figures are read from the run
    folders by folder_figures.
    """
    figures = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, items = line[len(bench) + 1:].split(": ", 1)
        items = MORE.sub("", items.strip())
        found = {}
        for item in items.split(", "):
            name, equals, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = None
            if not equals or number is None or not math.isfinite(number):
                raise ValueError(f"{bench}: no figures at {where.strip()} ({item.split('; see ')[0][:120]})")
            found[name.strip()] = number
        figures[where.strip()] = found
    return figures


def folder_figures(folder, where):
    """Figures printed as 'name = number' in the logs of one where's run folder."""
    path = folder / where.replace(" ", "_").replace("=", "_")
    found = {}
    for name in ("command.log", "run.log"):
        if not (path / name).exists():
            continue
        for line in (path / name).read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def log_failures(text, bench):
    """Lines of a log that show a crash or an aborted simulation, once each and cut short.

    Verdict and summary lines are left to parse_verdicts and summary_figures.
    """
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("row ", bench + " ")):
            continue
        if not any(word in line.lower() for word in FAILURE_WORDS):
            continue
        if line[:200] not in found:
            found.append(line[:200])
    return found


def read_run(crossing, bench, rows, folder):
    """Every configured row of one run with signoff's verdict and value, and the run's failures."""
    corner = CROSSINGS[crossing][0]
    result = {"crossing": crossing, "bench": bench, "rows": [], "failures": [], "figures": {}}
    record_path = folder / f"{bench}.json"
    log_path = folder / f"{bench}.log"
    if not record_path.exists() or not log_path.exists():
        result["failures"].append("not run")
        return result
    record = json.loads(record_path.read_text())
    result.update(command=record["command"], commit=record["commit"], wall_s=record["wall_s"])
    text = log_path.read_text(errors="replace")
    result["failures"] += log_failures(text, bench)

    try:
        result["figures"] = summary_figures(text, bench)
    except ValueError as exc:
        result["failures"].append(str(exc))
    if not result["figures"]:
        result["failures"].append("no figure printed")
    for where, figures in result["figures"].items():
        figures.update(folder_figures(folder / bench / "spec" / bench, where))
    cpu = [figures["cpu_s"] for figures in result["figures"].values() if "cpu_s" in figures]
    if not cpu:
        for where in result["figures"]:
            path = folder / bench / "spec" / bench / where.replace(" ", "_").replace("=", "_")
            if (path / "command.log").exists():
                cpu += [float(match) for match in
                        CPU_LINE.findall((path / "command.log").read_text(errors="replace"))]
    if cpu:
        result["cpu_s"] = sum(cpu)

    values_path = folder / bench / "spec" / "values.csv"
    values = {}
    try:
        values = read_values(values_path)
    except (OSError, ValueError) as exc:
        result["failures"].append(f"values: {exc}")

    verdicts = parse_verdicts(text)
    for name in expected_rows(rows, bench, corner):
        row = rows[name]
        word, rest = verdicts.get(name, ("no verdict", ""))
        pairs = values.get(name, [])
        entry = {"row": name, "status": word, "stretch": bool(row.get("stretch")),
                 "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                 "where": [where for where, _ in pairs], "values": [value for _, value in pairs]}
        if word in ("no verdict", "not measured") or not pairs:
            result["failures"].append(f"{name}: {word}" + ("" if pairs else ", no value"))
        result["rows"].append(entry)

    # signoff sim ends with 1 when a row is missed; any other end, or one left unexplained, fails
    missed = any(entry["status"] == "missed" for entry in result["rows"])
    if record["status"] != 0 and not (record["status"] == 1 and missed and not result["failures"]):
        result["failures"].insert(0, f"signoff sim ended with {record['status']}")
    return result


# report

# figures with no row that the reader of a crossing needs
SHOWN = {
    "taps": ["ring_frequency_ghz", "tapbuf_low_v", "tapbuf_high_v", "tapfull_rise_ps"],
    "fll": ["ib_min_ua", "ib_max_ua", "pump_up_ua", "dz_acq_min_ps", "dz_acq_max_ps"],
    "sspd": ["kd_5g0_na_per_ps", "lin_range_early_ps", "lin_range_late_ps", "zero_error_ps", "balance_low_na",
             "balance_high_na"],
    "mmd": ["power_mw"],
}


def limit_text(entry):
    parts = []
    if entry["min"] is not None:
        parts.append(f"at least {entry['min']:g}")
    if entry["max"] is not None:
        parts.append(f"at most {entry['max']:g}")
    return ", ".join(parts) + (f" {entry['unit']}" if entry["unit"] else "")


def cell(entry):
    if entry is None:
        return "not run"
    if not entry["values"]:
        return f"{entry['status']}, no value"
    shown = ", ".join(f"{value:.4g}" for value in entry["values"])
    return f"{shown} ({entry['status']})"


def table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" for item in line[1:]]
    return out + [""]


def base_figures(item):
    """Figures of the run at the crossing itself, without a row's own settings."""
    if not item:
        return {}
    corner, settings = CROSSINGS[item["crossing"]]
    for where, figures in item.get("figures", {}).items():
        words = where.split()
        if words and words[0] == corner and len(words) == 1 + len(settings):
            return figures
    return {}


def report(results, generator):
    crossings = list(CROSSINGS)
    found = {(item["crossing"], item["bench"]): item for item in results}
    with open(ROOT / LIMITS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    lines = [f".. generated by {generator} from the runs in build/crossings, not edited by hand", "",
             "Crossings", "=========", ""]
    lines += [
        "The corners of the specification pair slow process with high temperature and low supply,",
        "and fast process with low temperature and high supply, each with the passives moving the",
        "same way as the transistors' delay. The crossings are the other pairings that the",
        "specification's ranges allow. Each block's shortest bench was run once at each crossing,",
        "on the schematic and outside CI, by ``make crossings``. The crossings are set on signoff's",
        "corners with ``--at``. Where a bench was run again after a mend, its last run is shown, and",
        "the commit of every run is named under Runs.",
        "",
    ]
    body = []
    for crossing in crossings:
        corner, settings = CROSSINGS[crossing]
        base = corners[corner]
        params = dict(base["params"])
        params.update({name: value for name, value in settings.items() if name in params})
        body.append([crossing, TITLES[crossing],
                     f"``--corner {corner} " + " ".join(f"--at {k}={v}" for k, v in settings.items()) + "``",
                     f"{settings.get('vdd', base['vdd']):g}", f"{settings.get('temp', base['temp']):g}",
                     f"{params['rspread']:g}, {params['cspread']:g}"])
    lines += table("Crossings", ["Crossing", "Case", "Settings", "vdd (V)", "temp (C)",
                                 "rspread, cspread"], body)

    lines += ["Results", "-------", "",
              "Each row of the configuration that a bench prints is shown with the figure and the",
              "verdict that signoff printed for it at the crossing. A row with settings of its own",
              "(the _wire2x rows) is run with them on top of the crossing. A run that crashed, timed",
              "out, aborted or printed no figure, and a row with no verdict or no value, count as",
              "failures.", ""]
    for bench in BENCHES:
        entries = {}
        for crossing in crossings:
            for entry in (found.get((crossing, bench)) or {}).get("rows", []):
                entries.setdefault(entry["row"], {})[crossing] = entry
        body = []
        for name, by_crossing in entries.items():
            any_entry = next(iter(by_crossing.values()))
            body.append([name, limit_text(any_entry)] + [cell(by_crossing.get(crossing))
                                                        for crossing in crossings])
        for figure in SHOWN.get(bench, []):
            shown = []
            for crossing in crossings:
                value = base_figures(found.get((crossing, bench)) or {}).get(figure)
                shown.append("not printed" if value is None else f"{value:.4g}")
            body.append([figure, "no row"] + shown)
        status, cpu = [], []
        for crossing in crossings:
            item = found.get((crossing, bench))
            if item is None or item["failures"]:
                status.append("failed")
            elif any(entry["status"] == "missed" for entry in item["rows"]):
                status.append("ran, row missed")
            else:
                status.append("ran")
            cpu.append(f"{item['cpu_s']:.0f}" if item and "cpu_s" in item else "not printed")
        body.append(["Run", ""] + status)
        body.append(["CPU (s)", ""] + cpu)
        lines += [bench, "~" * len(bench), "", f"The {bench} bench runs the {BLOCKS[bench]}.", ""]
        lines += table(f"{bench} bench at the crossings, schematic", ["Row", "Limit"] + crossings, body)

    lines += ["Failures", "--------", "",
              "The cause of each failure below, and its fix where there is one, is kept in Design",
              "failures, section Crossings.", ""]
    failed = [item for item in results if item["failures"]]
    if failed:
        body = [[item["crossing"], item["bench"], "; ".join(item["failures"][:4]).replace("*", r"\*")]
                for item in failed]
        lines += table("Runs that failed", ["Crossing", "Bench", "Failure"], body, widths=[15, 10, 75])
    else:
        lines += ["No run failed.", ""]
    missed = [(item, entry) for item in results for entry in item["rows"]
              if entry["status"] == "missed" and not entry["stretch"]]
    if missed:
        body = [[item["crossing"], entry["row"], ", ".join(f"{value:.4g}" for value in entry["values"]),
                 limit_text(entry)] for item, entry in missed]
        lines += table("Rows missed", ["Crossing", "Row", "Figure", "Limit"], body)
    else:
        lines += ["No configured row was missed.", ""]

    lines += ["Not run", "-------", "",
              "The model and loop benches are not block benches and were not run at the crossings.",
              "Their rows (lock time, bandwidth, phase margin, jitter, the transistor loop and power)",
              "are open there. The offset and spur benches were not run at the crossings either.",
              "The detector bench feeds its pump from the bias cell, so the bias current of a",
              "crossing reaches it.", ""]

    lines += ["Runs", "----", ""]
    body = []
    for bench in BENCHES:
        for crossing in crossings:
            item = found.get((crossing, bench))
            if item and "command" in item:
                body.append([f"``{item['command']}``", item["commit"]])
    lines += table("Commands", ["Command", "Commit"], body, widths=[85, 15])
    return "\n".join(lines).rstrip() + "\n"


def failed_runs(results):
    """Runs with a failure or a missed row, for the exit status."""
    return [item for item in results if item["failures"]
            or any(entry["status"] == "missed" and not entry["stretch"] for entry in item["rows"])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["run", "report", "all"])
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("-j", "--processes", type=int, default=3)
    args = parser.parse_args()
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or BENCHES
    if args.action in ("run", "all"):
        run(crossings, benches, args.processes)
    if args.action in ("report", "all"):
        rows = load_rows([LIMITS, CONFIG])
        results = [read_run(crossing, bench, rows, ROOT / OUT / crossing)
                   for bench in BENCHES for crossing in CROSSINGS]
        (ROOT / DOC).write_text(report(results, "benches/crossings.py (make crossings)"))
        bad = failed_runs(results)
        for item in bad:
            print(f"{item['crossing']} {item['bench']}: " + "; ".join(
                item["failures"] + [f"{entry['row']} {entry['status']}" for entry in item["rows"]
                                    if entry["status"] != "met"]), file=sys.stderr)
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
