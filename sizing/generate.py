import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIMULATE = ["signoff", "sim", "sizing/sizing.toml", "tables", "--corner", "tt"]
RUN_FOLDER = ROOT / "build/signoff/sizing.sim.tables/spec/tables/tt"
TABLES = ROOT / "sizing/tables"
NAMES = [
    "nmos_lvt.csv", "pmos_lvt.csv", "nmos_slvt.csv", "pmos_slvt.csv", "nmos_rvt.csv", "pmos_rvt.csv",
    "switch.csv", "inverter.csv",
]
ORIGIN = f"# made by build/venv/bin/python sizing/generate.py ({' '.join(SIMULATE)}), ASAP7 tt 0.70 V 25 C"


def main():
    start = time.time()
    result = subprocess.run(SIMULATE, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"signoff sim failed with exit {result.returncode}")

    # a stale table from an older run must never be copied
    for name in NAMES:
        source = RUN_FOLDER / name
        if not source.exists() or source.stat().st_mtime < start:
            sys.exit(f"{source} was not written by this run")

    TABLES.mkdir(exist_ok=True)
    for name in NAMES:
        text = (RUN_FOLDER / name).read_text()
        (TABLES / name).write_text(ORIGIN + "\n" + text)
        print(f"wrote sizing/tables/{name}")


if __name__ == "__main__":
    main()
