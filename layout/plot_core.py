"""Render the core's layout to a PNG with the kit's layer colours, and print its size."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    layout = view.active_cellview().layout()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    # Leave the NWell's stipple but drop layers that only mark device recognition.
    for layer in view.each_layer():
        if layer.source_layer in (51, 52, 63, 40):
            layer.visible = False
    height = max(120, round(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box.enlarged(1, 1), False)
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 ({args.out})")
    del layout


if __name__ == "__main__":
    main()
