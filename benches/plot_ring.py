import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vctrl_v", "f_ghz"]:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected band,vctrl_v,f_ghz")
        for row in reader:
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if len(curves) != 32:
        raise ValueError(f"{path}: {len(curves)} bands, expected 32")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=ROOT / "doc" / "ring_tuning_tt.csv")
    parser.add_argument("--run", default="signoff sim, bench ring, corner tt")
    parser.add_argument("--output", default=ROOT / "doc" / "ring_tuning_tt.png")
    arguments = parser.parse_args()

    curves = read_table(arguments.table)
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=90)
    for band, points in curves.items():
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, color=plt.cm.viridis(band / 31), linewidth=1, marker="o",
                  markersize=2)
        axes.annotate(str(band), (vctrl[-1], frequency[-1]), fontsize=5,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, 32 bands, schematic\n{arguments.run}", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
