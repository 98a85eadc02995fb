import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise, startup  # noqa: E402

RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_hot", "ff_cold")


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path} has no rows")
    return list(csv.DictReader(lines))


def run_folder(base, corner):
    folder = Path(base) / corner
    if not (folder / "model_bandwidth.csv").is_file():
        raise FileNotFoundError(f"no model run at {corner} in {base}")
    return folder


def plot_bandwidth(folders, run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in folders.items():
        rows = [row for row in read_table(folder / "model_bandwidth.csv")
                if row["cal_err"] == "False"]
        n = np.array([int(row["n"]) for row in rows])
        bandwidth = np.array([float(row["bandwidth"]) for row in rows]) / 1e6
        margin = np.array([float(row["phase_margin"]) for row in rows])
        top.plot(n, bandwidth, "o", label=corner)
        bottom.plot(n, margin, "o", label=corner)
    for limit in (8, 16):
        top.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("N")
    top.legend(fontsize=8)
    top.set_title(f"Model after trim, every band the search keeps\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_noise(folder, corner, run, output):
    rows = read_table(folder / "model_noise.csv")
    names = [name for name in rows[0] if name != "frequency_hz"]
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in names:
        values = np.array([float(row[name]) for row in rows])
        axes.semilogx(frequency, values, label=name, linewidth=2 if name == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Model estimate at 5.0 GHz, {corner}, after the loop\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def trim_fit(folders):
    cases = []
    for folder in folders.values():
        for row in read_table(folder / "model_trim.csv"):
            cases.append({"band": int(row["band"]),
                          "bandwidth": [float(row[f"code{code}"]) for code in range(16)],
                          "phase_margin": [float(row[f"pm{code}"]) for code in range(16)]})
    return startup.best_trim(cases)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS / "jasfab.sim.model" / "spec" / "model",
                        help="folder holding one model run folder a corner")
    parser.add_argument("--run", default="signoff sim signoff/jasfab.toml model",
                        help="the command that made the runs, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    folders = {corner: run_folder(options.runs, corner) for corner in CORNERS
               if (options.runs / corner / "model_bandwidth.csv").is_file()}
    if not folders:
        raise SystemExit(f"no model runs in {options.runs}")
    plot_bandwidth(folders, options.run, options.out / "model_bandwidth.png")
    worst = None
    for corner, folder in folders.items():
        plot_noise(folder, corner, options.run, options.out / f"model_noise_{corner}.png")
        rows = read_table(folder / "model_noise.csv")
        frequency = np.array([float(row["frequency_hz"]) for row in rows])
        total = np.array([float(row["total"]) for row in rows])
        jitter = noise.integrate_jitter(frequency, total, 5e9)
        if worst is None or jitter > worst[1]:
            worst = (corner, jitter)
    fit = trim_fit(folders)
    print(f"corners {', '.join(folders)}: worst jitter estimate {worst[1] * 1e12:.2f} ps at "
          f"{worst[0]}, trim fit base {fit.base} and slope {fit.slope}, {fit.bw_min / 1e6:.2f} "
          f"to {fit.bw_max / 1e6:.2f} MHz, margin {fit.pm_min:.1f} deg"
          f"{'' if fit.meets else ', outside 8 to 16 MHz or under 50 deg'}")


if __name__ == "__main__":
    main()
