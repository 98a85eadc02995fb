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

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE_WORDS = ("aborted", "timestep too small", "traceback", "error:")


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
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def run_one(crossing, bench, version):
    argv = command(crossing, bench)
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
    version = commit()
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=processes) as pool:
        results = list(pool.map(lambda job: run_one(*job, version), jobs))
    return results


# judging

def load_rows(paths):
    """Rows of the configuration by figure, each with its name, limits and settings."""
    rows = {}
    for path in paths:
        with open(ROOT / path, "rb") as stream:
            data = tomllib.load(stream)
        for row in data.get("spec", []):
            if "figure" not in row or row.get("stretch"):
                continue
            rows.setdefault(row["figure"], []).append(row)
    return rows


def judge(value, low=None, high=None):
    """'met' or 'missed' for a finite value against min and max; anything else raises."""
    if low is None and high is None:
        raise ValueError("a row needs min or max")
    if not isinstance(value, float) or not math.isfinite(value):
        raise ValueError(f"figure {value!r} is not a finite number")
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def parse_figures(text, bench):
    """Figures printed as 'name = number' by a bench; a value that is not a number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if "." in name:
            continue
        try:
            number = float(value)
        except ValueError as exc:
            raise ValueError(f"{bench}: figure {name} reads {value!r}") from exc
        if not math.isfinite(number):
            raise ValueError(f"{bench}: figure {name} reads {value!r}")
        figures[f"{bench}.{name}"] = number
    return figures


def summary_figures(text, bench):
    """Figures of the summary line that signoff sim prints, 'BENCH corner ...: a=1, b=2'."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        for item in line.split(": ", 1)[1].split(", "):
            if "=" not in item:
                raise ValueError(f"{bench}: garbled summary item {item!r}")
            name, value = item.split("=", 1)
            try:
                number = float(value)
            except ValueError as exc:
                raise ValueError(f"{bench}: figure {name} reads {value!r}") from exc
            if not math.isfinite(number):
                raise ValueError(f"{bench}: figure {name} reads {value!r}")
            figures[f"{bench}.{name.strip()}"] = number
    return figures


def log_failures(text):
    """Lines of a log that show a failed or aborted simulation."""
    found = []
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in FAILURE_WORDS):
            found.append(line.strip())
    return found


def read_values(path):
    """Row values from signoff's spec/values.csv, by row name; a garbled line raises."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row and value columns")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as exc:
                raise ValueError(f"{path}: row {line.get('row')} reads {line.get('value')!r}") from exc
            values.setdefault(line["row"], []).append(number)
    return values


def applies(row, corner):
    """A row counts at a crossing when it runs at the crossing's corner with no settings of its own."""
    if row.get("at"):
        return False
    corners = row.get("corners")
    return corners is None or corner in corners


def judge_run(crossing, bench, rows, folder):
    """Every configured figure of one run, judged, with the run's failures."""
    corner = CROSSINGS[crossing][0]
    result = {"crossing": crossing, "bench": bench, "figures": {}, "rows": [], "failures": []}
    record_path = folder / f"{bench}.json"
    log_path = folder / f"{bench}.log"
    if not record_path.exists() or not log_path.exists():
        result["failures"].append("not run")
        return result
    record = json.loads(record_path.read_text())
    result.update(command=record["command"], commit=record["commit"], wall_s=record["wall_s"])
    if record["status"] != 0:
        result["failures"].append(f"signoff sim ended with {record['status']}")
    text = log_path.read_text(errors="replace")
    result["failures"] += log_failures(text)
    try:
        figures = summary_figures(text, bench)
    except ValueError as exc:
        result["failures"].append(str(exc))
        figures = {}
    result["figures"] = figures
    if not figures:
        result["failures"].append("no figure printed")
    values_path = folder / bench / "spec" / "values.csv"
    try:
        values = read_values(values_path) if values_path.exists() else None
    except ValueError as exc:
        result["failures"].append(str(exc))
        values = None
    if values is None:
        result["failures"].append("no spec/values.csv")
    for figure, configured in sorted(rows.items()):
        if not figure.startswith(bench + "."):
            continue
        for row in configured:
            if not applies(row, corner):
                continue
            entry = {"row": row["name"], "figure": figure, "min": row.get("min"),
                     "max": row.get("max"), "unit": row.get("unit", "")}
            value = figures.get(figure)
            if value is None and values and values.get(row["name"]):
                value = values[row["name"]][0]
            if value is None:
                entry.update(value=None, status="no figure")
                result["failures"].append(f"{row['name']}: no figure {figure}")
            else:
                entry.update(value=value, status=judge(value, row.get("min"), row.get("max")))
            result["rows"].append(entry)
    if "cpu_s" not in {name.split(".", 1)[1] for name in figures}:
        cpu = re.findall(r"cpu[ _a-z]*?(?:s|seconds)[^0-9\n]*([0-9.]+)", text, flags=re.I)
        if cpu:
            result["cpu_s"] = float(cpu[-1])
    else:
        result["cpu_s"] = figures[f"{bench}.cpu_s"]
    return result


# report

def limit_text(entry):
    parts = []
    if entry["min"] is not None:
        parts.append(f"at least {entry['min']:g}")
    if entry["max"] is not None:
        parts.append(f"at most {entry['max']:g}")
    return ", ".join(parts) + (f" {entry['unit']}" if entry["unit"] else "")


def cell(entry):
    if entry is None:
        return "not judged"
    if entry["value"] is None:
        return "no figure, failed"
    return f"{entry['value']:.4g}, {entry['status']}"


def table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" for item in line[1:]]
    return out + [""]


def report(results, generator):
    crossings = list(CROSSINGS)
    found = {(item["crossing"], item["bench"]): item for item in results}
    lines = [f".. generated by {generator} from the runs in build/crossings; do not edit by hand", "",
             "Crossings", "=========", ""]
    lines += [
        "The corners of the specification pair slow process with high temperature and low supply, and",
        "fast process with low temperature and high supply, with the passives moving against the",
        "transistors' speed. The crossings are the other pairings that the specification's ranges",
        "allow. Each block's shortest bench was run once at each of them from the schematic, outside",
        "CI, with ``make crossings``.",
        "",
    ]
    header = ["Crossing", "Corner and settings", "Process", "vdd (V)", "temp (C)", "rspread, cspread"]
    with open(ROOT / LIMITS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    rows = []
    for crossing in crossings:
        corner, settings = CROSSINGS[crossing]
        base = corners[corner]
        params = dict(base["params"], **{k: v for k, v in settings.items() if k not in ("vdd", "temp")})
        rows.append([crossing, f"{corner} " + " ".join(f"{k}={v}" for k, v in settings.items()),
                     base["process"], f"{settings.get('vdd', base['vdd']):g}",
                     f"{settings.get('temp', base['temp']):g}",
                     f"{params['rspread']:g}, {params['cspread']:g}"])
    lines += table("Crossings", header, rows)

    lines += ["Results", "-------", "",
              "Every configured row of a bench is judged at each crossing against its min and max.",
              "Rows with settings of their own (the _wire2x rows) and stretch rows are not judged here.",
              "A run that crashed, timed out, aborted or printed no figure is a failure.", ""]
    for bench in BENCHES:
        entries = {}
        for crossing in crossings:
            item = found.get((crossing, bench))
            for entry in (item or {}).get("rows", []):
                entries.setdefault((entry["row"], limit_text(entry)), {})[crossing] = entry
        body = []
        for (name, limit), by_crossing in entries.items():
            body.append([name, limit] + [cell(by_crossing.get(crossing)) for crossing in crossings])
        status = []
        for crossing in crossings:
            item = found.get((crossing, bench))
            if item is None:
                status.append("not run, failed")
            elif item["failures"]:
                status.append("failed")
            else:
                status.append("ran")
        body.append(["Run", ""] + status)
        cpu = []
        for crossing in crossings:
            item = found.get((crossing, bench)) or {}
            cpu.append(f"{item['cpu_s']:.0f}" if "cpu_s" in item else "not printed")
        body.append(["CPU (s)", ""] + cpu)
        lines += [f"{bench}", "~" * len(bench), "", f"The {bench} bench runs the {BLOCKS[bench]}.", ""]
        lines += table(f"{bench} bench at the crossings", ["Row", "Limit"] + crossings, body)

    failed = [item for item in results if item["failures"]]
    lines += ["Failures", "--------", ""]
    if failed:
        body = [[item["crossing"], item["bench"], "; ".join(item["failures"][:3]).replace("*", r"\*")]
                for item in failed]
        lines += table("Runs that failed", ["Crossing", "Bench", "Failure"], body)
    else:
        lines += ["No run failed.", ""]
    missed = [(item, entry) for item in results for entry in item["rows"] if entry["status"] == "missed"]
    if missed:
        body = [[item["crossing"], entry["row"], f"{entry['value']:.4g}", limit_text(entry)]
                for item, entry in missed]
        lines += table("Rows missed", ["Crossing", "Row", "Figure", "Limit"], body)
    else:
        lines += ["No configured row was missed.", ""]

    lines += ["Not run", "-------", "",
              "The model and loop benches are not block benches and were not run at the crossings, so",
              "the rows that they print (lock time, bandwidth, phase margin, jitter, the transistor loop",
              "and power) are open there. No offset or spur bench was run at the crossings.", ""]

    lines += ["Runs", "----", ""]
    body = []
    for bench in BENCHES:
        for crossing in crossings:
            item = found.get((crossing, bench))
            if item and "command" in item:
                body.append([f"``{item['command']}``", item["commit"]])
    lines += table("Commands", ["Command", "Commit"], body, widths=[85, 15])
    return "\n".join(lines).rstrip() + "\n"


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
        results = [judge_run(crossing, bench, rows, ROOT / OUT / crossing)
                   for bench in BENCHES for crossing in CROSSINGS]
        (ROOT / DOC).write_text(report(results, "benches/crossings.py (make crossings)"))
        bad = [item for item in results if item["failures"]
               or any(entry["status"] != "met" for entry in item["rows"])]
        for item in bad:
            print(f"{item['crossing']} {item['bench']}: " + "; ".join(
                item["failures"] + [f"{entry['row']} {entry['status']}" for entry in item["rows"]
                                    if entry["status"] != "met"]), file=sys.stderr)
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
