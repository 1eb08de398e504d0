# Picture of the amplifier's layout for the datasheet

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from wittaper import kit  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS top cell to a PNG with the kit's layer colours")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "dist_amp.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "dist_amp_layout.png"))
    parser.add_argument("--pixels", type=int, default=1600, help="width of the picture (default: 1600)")
    arguments = parser.parse_args(argv)

    import klayout.db as db
    import klayout.lay as lay

    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"layout_image: {gds}: no such file; run make views first", file=sys.stderr)
        return 2

    # Load the layout with every level of hierarchy shown
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.layer_table()))
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = round(arguments.pixels * box.height() / box.width())

    # Leave out the marking's no-fill and block layers, which hide the metal under them
    hidden = {kit.layer(name, "nofill") for name in kit.NOFILL_LAYERS} | {kit.layer("PWell", "block")}
    for node in view.each_layer():
        info = db.LayerInfo.from_string(node.source.split("@")[0]) if node.source else None
        if info is not None and (info.layer, info.datatype) in hidden:
            node.visible = False

    view.save_image(arguments.png, arguments.pixels, height)
    print(f"layout_image: {cell.name}, {box.width():.2f} x {box.height():.2f} um, to {arguments.png} "
          f"({arguments.pixels} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
