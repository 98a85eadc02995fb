import re
import subprocess
from pathlib import Path

PROBLEMS = ("aborted", "timestep too small", "singular matrix")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def log_problems(text):
    """Lines of an ngspice log that show a failed or untrustworthy run."""
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if ERROR_LINE.match(line) or any(problem in lowered for problem in PROBLEMS):
            found.append(line.strip())
    return found


def run(deck_path, log_path, cwd=None):
    """Run `ngspice -b deck -o log` and return the log text.

    The run goes in the deck's own folder unless cwd is given, so relative
    wrdata and include paths resolve beside the deck. Raises SimulationError
    on a non-zero exit code, a missing or empty log, or any line found by
    log_problems, because ngspice can exit 0 after an aborted run or a
    failed .meas.
    """
    deck = Path(deck_path).resolve()
    log = Path(log_path).resolve()
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    folder = Path(cwd).resolve() if cwd is not None else deck.parent
    if log.exists():
        log.unlink()

    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck), "-o", str(log)],
            cwd=folder, capture_output=True, text=True,
        )
    except OSError as exc:
        raise SimulationError(f"cannot start ngspice: {exc}") from None

    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise SimulationError(
            f"ngspice exited with {result.returncode} on {deck.name}, see {log}\n"
            + "\n".join(log_problems(text + "\n" + result.stderr)[:10])
        )
    if not text.strip():
        raise SimulationError(f"ngspice wrote no log for {deck.name}: {log}")
    problems = log_problems(text + "\n" + result.stdout + "\n" + result.stderr)
    if problems:
        raise SimulationError(f"{deck.name} failed, see {log}:\n" + "\n".join(problems[:10]))
    return text
