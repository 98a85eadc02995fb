import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, startup  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def corner_files(places, corners=CORNERS):
    """corner.json of each corner, from files or from run folders searched below."""
    found = {}
    for place in map(Path, places):
        if place.is_dir():
            files = sorted(place.rglob("corner.json"))
        elif place.is_file():
            files = [place]
        else:
            raise FileNotFoundError(f"{place} is neither a file nor a folder")
        for path in files:
            name = startup.Corner.load(path).name
            if name in found and found[name] != path:
                raise ValueError(f"two characterisations of {name}: {found[name]} and {path}")
            found[name] = path
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FileNotFoundError(f"no corner.json of {', '.join(missing)} in {' '.join(places)}")
    return {corner: found[corner] for corner in corners}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("places", nargs="+", help="corner.json files or model run folders")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args()
    files = corner_files(options.places, options.corners.split(","))

    cases = {}
    for corner, path in files.items():
        cases[corner] = startup.trim_cases(startup.Corner.load(path))
        print(f"{corner}: {len(cases[corner])} cases from {path}")
    every = [case for rows in cases.values() for case in rows]
    fit = startup.best_trim(every)
    present = startup.trim_fit(every, loop.TRIM_BASE, loop.TRIM_SLOPE)

    for label, law in (("best", fit), ("in use", present)):
        print(f"{label}: base {law.base}, slope {law.slope}: {law.bw_min / 1e6:.2f} to "
              f"{law.bw_max / 1e6:.2f} MHz, margin {law.pm_min:.1f} deg, "
              f"{'meets' if law.meets else 'does not meet'} 8 to 16 MHz and 50 deg")
        for corner, rows in cases.items():
            part = startup.trim_fit(rows, law.base, law.slope)
            print(f"  {corner}: {part.bw_min / 1e6:.2f} to {part.bw_max / 1e6:.2f} MHz, "
                  f"margin {part.pm_min:.1f} deg")
    for corner, rows in cases.items():
        for case in rows:
            code = loop.trim_code(case["band"], fit.base, fit.slope)
            print(f"  {corner} N {case['n']:2d} band {case['band']:2d} code {code:2d}: "
                  f"{case['bandwidth'][code] / 1e6:.2f} MHz, {case['phase_margin'][code]:.1f} deg")
    return 0 if fit.meets else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, KeyError, TypeError) as exc:
        print(f"trim fit failed: {exc}", file=sys.stderr)
        sys.exit(1)
