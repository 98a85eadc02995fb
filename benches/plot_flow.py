"""Plot the routed logic block from the flow's final GDS.

    build/venv/bin/python benches/plot_flow.py RUN/results/asap7/jasfab_ctrl/base/6_final.gds \
        --run "signoff sim signoff/jasfab.toml flow at COMMIT" --output doc/flow_routed.png

make flow-plot takes the GDS and the commit from the run of make flow.

The layout is drawn by KLayout's Python module under $PYTHON_EXE, and the
caption is added here with matplotlib.
"""

import argparse
import io
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 600
METALS = (
    ("M1", 19, "#9a9a9a"), ("M2", 20, "#3b6fd4"), ("M3", 30, "#3a9d5d"), ("M4", 40, "#e08a2c"),
    ("M5", 50, "#c8413b"), ("M6", 60, "#8a56b8"), ("M7", 70, "#2aa5b5"),
)


def render(gds, png):
    """Draws the metal layers of the GDS's top cell into png; runs under KLayout's Python."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, colour in METALS:
        layer = lay.LayerProperties()
        layer.source = f"{number}/0@1"
        layer.name = name
        layer.fill_color = layer.frame_color = int(colour.lstrip("#"), 16)
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


def caption(png, run, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    picture = image.imread(png)
    figure, axis = plt.subplots(figsize=(5.0, 5.6), dpi=100)
    axis.imshow(picture, interpolation="nearest")
    axis.set_axis_off()
    axis.set_title(f"jasfab_ctrl routed on asap7\n{run}", fontsize=9)
    metals = [Patch(color=colour, label=name) for name, _, colour in METALS]
    axis.legend(handles=metals, loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=len(metals), fontsize=7,
                frameon=False, handlelength=1.0, columnspacing=1.0)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a palette of a few dozen colours keeps the picture small enough to commit
    from PIL import Image

    Image.open(buffer).convert("RGB").quantize(colors=48).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--run", help="the run that made the GDS, named in the caption")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "flow_routed.png")
    parser.add_argument("--render", type=Path, help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    if arguments.render:
        render(arguments.gds, arguments.render)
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
        subprocess.run([klayout_python, __file__, str(arguments.gds), "--render", str(drawn)], check=True)
        caption(drawn, arguments.run, arguments.output)
    print(f"plot_flow: {arguments.output}, {arguments.output.stat().st_size // 1024} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
