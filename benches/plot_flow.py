"""Plot the routed logic block from the flow's final GDS.

    build/venv/bin/python benches/plot_flow.py build/flow/results/asap7/jasfab_ctrl/base/6_final.gds \
        --run "flow/run.sh build/flow at 1234abc" --output doc/flow_routed.png

The layout is drawn by KLayout's Python module under $PYTHON_EXE, and the
caption is added here with matplotlib.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 640


def render(gds, layers, png):
    """Draws every layer of the GDS's top cell into png; runs under KLayout's Python."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


def caption(png, run, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    picture = image.imread(png)
    figure, axis = plt.subplots(figsize=(5.0, 5.3), dpi=100)
    axis.imshow(picture, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title(f"jasfab_ctrl routed on asap7\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--run", help="the run that made the GDS, named in the caption")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "flow_routed.png")
    parser.add_argument("--render", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--layers", type=Path,
                        default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp")
    arguments = parser.parse_args()

    if arguments.render:
        render(arguments.gds, arguments.layers, arguments.render)
        return 0

    if not arguments.run:
        parser.error("--run is needed to name the run in the caption")
    if not arguments.gds.is_file():
        print(f"plot_flow: no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    klayout_python = os.environ.get("PYTHON_EXE")
    if not klayout_python:
        print("plot_flow: PYTHON_EXE does not name KLayout's Python", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / "layout.png"
        subprocess.run([klayout_python, __file__, str(arguments.gds), "--render", str(drawn),
                        "--layers", str(arguments.layers)], check=True)
        caption(drawn, arguments.run, arguments.output)
    print(f"plot_flow: {arguments.output}, {arguments.output.stat().st_size // 1024} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
