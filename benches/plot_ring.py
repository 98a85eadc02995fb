import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["band", "vctrl_v", "frequency_hz"]


def read_table(path, bands=32, points=2):
    """Points of a ring tuning table as {band: [(vctrl, frequency in Hz), ...]}.

    Every band needs at least `points` points, the two window ends by default.
    """
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ValueError(f"{path}: columns {reader.fieldnames}, expected {','.join(COLUMNS)}")
    curves = defaultdict(list)
    for number, row in enumerate(reader, start=2):
        try:
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["frequency_hz"])))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: row {number} is not numeric: {row}") from None
    if sorted(curves) != list(range(bands)):
        raise ValueError(f"{path}: bands {sorted(curves)}, expected 0 to {bands - 1}")
    short = [band for band, values in curves.items() if len(values) < points]
    if short:
        raise ValueError(f"{path}: bands {short} have fewer than {points} points")
    return {band: sorted(values) for band, values in curves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=ROOT / "doc" / "ring_tuning_tt.csv")
    parser.add_argument("--run", default="signoff sim signoff/jasfab.toml ring --corner tt")
    parser.add_argument("--output", default=ROOT / "doc" / "ring_tuning_tt.png")
    arguments = parser.parse_args()

    curves = read_table(arguments.table)
    most = max(len(points) for points in curves.values())
    sparse = sum(len(points) < most for points in curves.values())
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=90)
    for band, points in curves.items():
        vctrl, frequency = zip(*points)
        frequency = [value / 1e9 for value in frequency]
        color = plt.cm.viridis(band / 31)
        axes.plot(vctrl, frequency, color=color, linewidth=0.4, alpha=0.6)
        axes.plot(vctrl, frequency, color=color, linestyle="none", marker="o", markersize=2.5)
        axes.annotate(str(band), (vctrl[-1], frequency[-1]), fontsize=5,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    title = "Ring tuning, 32 bands, measured points, schematic"
    if sparse:
        title += f"\n{sparse} bands at the window ends alone"
    axes.set_title(f"{title}\n{arguments.run}", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
