"""Plot the phase error per reference cycle written by the loop bench.

    build/venv/bin/python benches/plot_lock.py build/signoff/jasfab.sim.loop/spec/loop/tt/phase_error.csv \
        --model build/signoff/jasfab.sim.loop/spec/loop/tt/model_response.csv \
        --run "signoff sim signoff/jasfab.toml loop --corner tt"
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("cycle", "time_ns", "error_ps", "vctrl_v", "window")
MODEL_COLUMNS = ("cycle", "time_ns", "error_ps")


def read_table(path, names):
    """Columns of a CSV from the loop bench as lists of floats, failing on a garbled file.

    A first line that starts with # names the generator and the run, and is
    returned under "comment".
    """
    path = Path(path)
    with open(path, newline="") as file:
        lines = file.read().splitlines()
    comment = ""
    if lines and lines[0].startswith("#"):
        comment = lines.pop(0).lstrip("# ").strip()
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != names:
        raise ValueError(f"{path}: header is not {','.join(names)}")
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows) - 1} rows, needs at least 2")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path} line {number}: {len(row)} fields")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise ValueError(f"{path} line {number}: not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    columns["comment"] = comment
    return columns


def read_errors(path):
    return read_table(path, COLUMNS)


def read_model(path):
    return read_table(path, MODEL_COLUMNS)


def check_axis(columns, model):
    """Fail unless every model point sits on a cycle of the run at that cycle's own time."""
    times = dict(zip(columns["cycle"], columns["time_ns"]))
    for cycle, time in zip(model["cycle"], model["time_ns"]):
        if cycle not in times:
            raise ValueError(f"model cycle {cycle:g} is not in the run")
        if abs(times[cycle] - time) > 1e-4:
            raise ValueError(f"model cycle {cycle:g} at {time} ns, the run's at {times[cycle]} ns")


def plot(columns, run, output, model=None):
    if model is not None:
        check_axis(columns, model)

    figure, error_axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    time = columns["time_ns"]
    source = columns["comment"].split(", ", 1)[-1] if columns["comment"] else "schematic"
    error_axis.plot(time, columns["error_ps"], "o-", markersize=3, color="tab:blue", label=source)
    if model is not None:
        error_axis.plot(model["time_ns"], model["error_ps"], "s--", markersize=3,
                        markerfacecolor="none", linewidth=1, color="tab:red",
                        label="model, same step")
    error_axis.axhline(0, color="grey", linewidth=0.5)
    error_axis.set_xlabel("time (ns)")
    error_axis.set_ylabel("phase error (ps), ring early > 0", color="tab:blue")

    window = [t for t, flag in zip(time, columns["window"]) if flag]
    if window:
        error_axis.axvspan(window[0], window[-1], color="tab:green", alpha=0.1,
                           label="measurement window")
    error_axis.legend(loc="upper center", fontsize=8)

    vctrl_axis = error_axis.twinx()
    vctrl_axis.plot(time, [v * 1e3 for v in columns["vctrl_v"]], color="tab:orange",
                    linewidth=1)
    vctrl_axis.set_ylabel("vctrl at the sample (mV)", color="tab:orange")

    # the twin axis is drawn last, so the error axis is raised to keep vctrl off its legend
    error_axis.set_zorder(vctrl_axis.get_zorder() + 1)
    error_axis.patch.set_visible(False)

    error_axis.set_title(f"Closed loop at 5.0 GHz, {source}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="phase_error.csv from the loop bench")
    parser.add_argument("--run", default="signoff sim signoff/jasfab.toml loop --corner tt",
                        help="the command that made the CSV, for the title")
    parser.add_argument("--model", help="model_response.csv from the same loop run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "lock_transient_tt.png"))
    options = parser.parse_args()
    model = read_model(options.model) if options.model else None
    plot(read_errors(options.csv), options.run, options.output, model)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as exc:
        print(f"plot_lock failed: {exc}", file=sys.stderr)
        sys.exit(1)
