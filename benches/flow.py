"""Runs flow/run.sh on the logic in $SIGNOFF_DIR and reads the flow's own reports.

Exits non-zero when the flow fails or a report, a corner or a line is missing or unreadable.
"""
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "jasfab_ctrl"
CORNERS = ("slow", "fast")
TIMEOUT_S = 3600
UNTIMED_NS = 1e6


class BenchError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not a finite number")
    return value


def read_corner_slacks(text):
    """Worst setup and hold slack of each corner in ns, and the report's time unit in s.

    The report is the one that flow/corners.tcl writes at the end of the flow.
    """
    unit = None
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) == 2 and fields[0] == "time_unit":
            unit = number(fields[1], "time unit")
        elif len(fields) == 4 and fields[0] == "corner" and fields[2] in ("setup_ws", "hold_ws"):
            corner, kind = fields[1], fields[2].removesuffix("_ws")
            if kind in slacks.setdefault(corner, {}):
                raise BenchError(f"corner report gives {kind} slack of {corner} twice")
            slacks[corner][kind] = number(fields[3], f"{kind} slack of {corner}")
        else:
            raise BenchError(f"corner report line not understood: {line.strip()}")
    if unit is None or unit <= 0:
        raise BenchError("corner report gives no time unit")
    if set(slacks) != set(CORNERS):
        raise BenchError(f"corner report has corners {sorted(slacks)}, not {list(CORNERS)}")
    for corner, kinds in slacks.items():
        if set(kinds) != {"setup", "hold"}:
            raise BenchError(f"corner report lacks setup or hold slack of {corner}")
    in_ns = {corner: {kind: value * unit * 1e9 for kind, value in kinds.items()} for corner, kinds in slacks.items()}

    # OpenSTA reports a corner without a timed path as an endless slack
    for corner, kinds in in_ns.items():
        for kind, value in kinds.items():
            if abs(value) > UNTIMED_NS:
                raise BenchError(f"{kind} slack of {corner} is {value:.3g} ns, so no path was timed")
    return in_ns, unit


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, with the corner of each."""
    setup = min(slacks, key=lambda corner: slacks[corner]["setup"])
    hold = min(slacks, key=lambda corner: slacks[corner]["hold"])
    return (slacks[setup]["setup"], setup), (slacks[hold]["hold"], hold)


def read_route_violations(metrics):
    """DRC count after detailed routing, from the metrics of the 5_2_route step."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"route metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"route metrics give {key} = {value!r}, not a count")
    return value


def read_derate(text):
    """Derate in % from set_timing_derate lines of an SDC, the smaller of the early and late sides.

    The SDC is the one that OpenSTA writes back after the flow, so every
    derate that it read appears here in its own syntax.
    """
    sides = {"early": [], "late": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        side = [field.removeprefix("-") for field in fields if field in ("-early", "-late")]
        if len(side) != 1:
            raise BenchError(f"derate line names neither or both sides: {line.strip()}")
        sides[side[0]].append(number(fields[-1], "derate"))
    if not sides["early"] or not sides["late"]:
        raise BenchError("SDC has no early and late derate")
    early = min(1 - value for value in sides["early"])
    late = min(value - 1 for value in sides["late"])
    return 100 * min(early, late)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {exc}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise BenchError(str(exc)) from None


def check_against_finish(worst, metrics, unit):
    """The flow's own final worst slacks, in the same time unit, must agree with the corner report.

    worst maps setup and hold to the worst slack in ns over the corners.
    """
    for kind, value in worst.items():
        key = f"finish__timing__{kind}__ws"
        if key not in metrics:
            raise BenchError(f"final metrics have no {key}")
        overall = number(str(metrics[key]), key) * unit * 1e9
        if abs(overall - value) > 1e-3:
            raise BenchError(f"final report's worst {kind} slack {overall:.4f} ns differs from the "
                             f"corner report's {value:.4f} ns")


def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                                cwd=ROOT, timeout=TIMEOUT_S)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise BenchError(f"flow exited with {result.returncode}:\n" + "\n".join(tail))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    work = folder / "orfs"

    # the flow's make would take the reports of an earlier run for current ones
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    started = time.monotonic()
    try:
        run_flow(work)
        wall = time.monotonic() - started
        base = f"asap7/{DESIGN}/base"
        logs, reports, results = (work / kind / base for kind in ("logs", "reports", "results"))

        slacks, unit = read_corner_slacks(read_text(reports / "jasfab_corners.rpt"))
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(slacks)
        finish = read_json(logs / "6_report.json")
        check_against_finish({"setup": setup, "hold": hold}, finish, unit)
        violations = read_route_violations(read_json(logs / "5_2_route.json"))
        derate = read_derate(read_text(results / "6_final.sdc"))
    except (BenchError, subprocess.SubprocessError, OSError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns",
              file=sys.stderr)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    area = finish.get("finish__design__instance__area__stdcell")
    cells = finish.get("finish__design__instance__count__stdcell")
    core = finish.get("finish__design__core__area")
    print(f"flow: {cells} cells without fill, {area} um2 of cells in {core} um2 of core, "
          f"{wall:.0f} s of wall time", file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.3g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
