"""Exits non-zero when a simulation cannot be built or run, or leaves no readable result."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "jasfab_ctrl"



class BenchError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def parse_reset(text):
    """Unknown output bits reported by the reset test, and its checks of the resets in operation."""
    figures = {}
    for name in ("reset_unknowns", "samples", "rounds", "reset_misses"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"reset test printed no single {name} line")
        figures[name] = int(found[0])
    if figures["samples"] == 0 or figures["rounds"] == 0:
        raise BenchError("reset test took no sample or ran no round")
    misses = re.findall(r"^miss: (.*)$", text, re.MULTILINE)
    if len(misses) != figures["reset_misses"]:
        raise BenchError(f"reset test counted {figures['reset_misses']} misses but listed {len(misses)}")
    checks = [{"check": miss, "ok": False} for miss in misses]
    checks.append({"check": "reset values on every output and register at each reset in operation",
                   "ok": not misses, "detail": f"{figures['rounds']} rounds, {len(misses)} misses"})
    return figures["reset_unknowns"], checks


def parse_results(lines, tests):
    """Cases, failed checks and listed misses from the case records and cocotb's tests.

    lines are the JSON records that the cases write, one a case; tests maps
    each test that cocotb ran to True when it passed. A test that failed or
    left no record counts as one failure of its own.
    """
    cases = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name = record["case"]
            checks = record["checks"]
            if not isinstance(checks, list) or not all(
                    isinstance(check, dict) and {"check", "ok"} <= set(check) for check in checks):
                raise ValueError("checks is not a list of checks")
        except (ValueError, KeyError, TypeError) as exc:
            raise BenchError(f"case record {number} is not readable: {exc}") from None
        if name in cases:
            raise BenchError(f"case {name} recorded twice")
        cases[name] = checks
    if not tests:
        raise BenchError("cocotb ran no test")

    misses = []
    for name, checks in cases.items():
        if not checks:
            misses.append((name, "case made no check", ""))
        misses += [(name, check["check"], check.get("detail", "")) for check in checks if not check["ok"]]
    for test, passed in tests.items():
        if test not in cases:
            misses.append((test, "case left no record", "crashed or timed out" if not passed else ""))
        elif not passed:
            misses.append((test, "case raised an error", ""))
    return len(set(cases) | set(tests)), misses


def case_notes(lines):
    """(case, note) for every note that the case records carry."""
    notes = []
    for line in lines:
        if line.strip():
            record = json.loads(line)
            notes += [(record["case"], note) for note in record.get("notes", [])]
    return notes


def read_junit(path):
    """Test name (as its case is named) to True when it passed, from cocotb's results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as exc:
        raise BenchError(f"cocotb results {path}: {exc}") from None
    tests = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        tests[case_name(name)] = not failed and testcase.find("skipped") is None
    return tests


def case_name(test):
    """cocotb names a parametrized test every_n/corner=tt/n=10; the case calls it every_n[tt,10]."""
    base, *parameters = test.split("/")
    if not parameters:
        return base
    return f"{base}[{','.join(part.split('=', 1)[-1] for part in parameters)}]"


def parse_synthesis(text):
    """Checks and figures from a Yosys log of read_slang, synth, check and stat."""
    slang = re.findall(r"^Build succeeded: (\d+) errors, (\d+) warnings$", text, re.MULTILINE)
    problems = re.findall(r"^Found and reported (\d+) problems\.$", text, re.MULTILINE)
    statistics = text.rfind("Printing statistics")
    if len(slang) != 1 or not problems or statistics < 0:
        raise BenchError("Yosys log has no read_slang result, check pass or statistics")
    table = text[statistics:]
    cells = re.findall(r"^\s+(\d+)\s+(\$\S+)$", table, re.MULTILINE)
    if not cells:
        raise BenchError("Yosys statistics list no cell")
    latches = sum(int(count) for count, name in cells if "latch" in name.lower())
    flops = sum(int(count) for count, name in cells if "dff" in name.lower())
    warnings = re.findall(r"^Warning: (.*)$", text, re.MULTILINE)
    checks = [
        {"check": "read_slang reads the RTL with no error or warning", "ok": slang[0] == ("0", "0"),
         "detail": f"{slang[0][0]} errors, {slang[0][1]} warnings"},
        {"check": "no Yosys warning", "ok": not warnings, "detail": "; ".join(warnings)},
        {"check": "check pass finds no problem", "ok": int(problems[-1]) == 0, "detail": f"{problems[-1]} problems"},
        {"check": "no latch", "ok": latches == 0, "detail": f"{latches} latches"},
    ]
    return checks, {"flops": flops, "cells": sum(int(count) for count, _ in cells)}


def run_synthesis(folder):
    build = folder / "synthesis"
    build.mkdir(parents=True, exist_ok=True)
    log = build / "yosys.log"
    script = f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}; check; stat"
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                            env=environment, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"Yosys exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    checks, figures = parse_synthesis(log.read_text())
    record = json.dumps({"case": "synthesis", "checks": checks, **figures})
    (build / "synthesis.json").write_text(record + "\n")
    print(f"synthesis: {figures['flops']} flip-flops, {figures['cells']} cells", file=sys.stderr)
    return record


def run_reset_test(folder):
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    commands = build / "cmds.f"
    commands.write_text("+timescale+1ns/1ps\n")
    binary = build / "reset.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-o", str(binary), "-s", "reset_tb",
                               str(HERE / "reset_tb.sv"), *map(str, RTL)], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compile_.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    (build / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith(("unknown output bits", "round ")):
            print(line, file=sys.stderr)
    unknowns, checks = parse_reset(run.stdout)
    return unknowns, json.dumps({"case": "reset_random", "checks": checks})


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "cases"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    results = build / "cases.jsonl"
    junit = build / "results.xml"
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, always=True, timescale=("1ns", "1fs"),
                 log_file=build / "build.log")
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_TABLES": str(HERE / "tables"),
                   "COCOTB_RANDOM_SEED": "1"}
    try:
        runner.test(hdl_toplevel=TOP, test_module="cases", test_dir=HERE, build_dir=build,
                    results_xml=str(junit), extra_env=environment, log_file=build / "cases.log")
    except SystemExit as exc:
        raise BenchError(f"cocotb simulation exited with {exc.code}; see {build / 'cases.log'}") from None
    tests = read_junit(junit)
    lines = results.read_text().splitlines() if results.exists() else []
    return lines, tests


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 1
    if not RTL:
        print("logic: no RTL under rtl/", file=sys.stderr)
        return 1

    try:
        lines, tests = run_cases(folder)
        lines.append(run_synthesis(folder))
        unknowns, record = run_reset_test(folder)
        lines.append(record)
        cases, misses = parse_results(lines, {**tests, "synthesis": True, "reset_random": True})
    except (BenchError, subprocess.SubprocessError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1

    for case, note in case_notes(lines):
        print(f"note: {case}: {note}")
    for case, check, detail in misses:
        print(f"miss: {case}: {check}: {detail}")
    print(f"failures = {len(misses)}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
