"""Picture of a drawn cell."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    # Take the kit's colours where the kit is there
    properties = os.path.join(os.environ.get("PDK_ROOT", ""),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's own aspect, with a small margin
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH_PX * box.height() / box.width() * 1.05) + 20
    view.save_image(png, WIDTH_PX, height)
    print(f"render: wrote {png} ({os.path.getsize(png)} bytes)")


def main(arguments):
    if len(arguments) != 2:
        print("usage: render.py GDS PNG", file=sys.stderr)
        return 2
    if not os.path.exists(arguments[0]):
        print(f"render: error: no {arguments[0]}", file=sys.stderr)
        return 1
    render(*arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
