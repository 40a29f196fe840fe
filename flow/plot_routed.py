# ============================================================================
# plot_routed.py
# Picture of the routed sequencer from its GDS
# ============================================================================

import argparse
import os
import pathlib
import sys

import klayout.db
import klayout.lay


def default_layer_properties():
    flow_home = os.environ.get("FLOW_HOME", "")
    path = pathlib.Path(flow_home) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    return str(path) if flow_home and path.is_file() else None


def plot(gds, png, width, layer_properties=None):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: missing")

    layout = klayout.db.Layout()
    layout.read(str(gds))
    if not layout.top_cells():
        raise ValueError(f"{gds}: no top cell")
    top = layout.top_cells()[0]
    extent = top.dbbox()
    if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
        raise ValueError(f"{gds}: {top.name} is empty")

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    if layer_properties:
        view.load_layer_props(layer_properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    height = max(1, round(width * extent.height() / extent.width()))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a routed block")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--layers", default=default_layer_properties())
    args = parser.parse_args(argv)

    try:
        width, height = plot(args.gds, args.png, args.width, args.layers)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"plot_routed: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
