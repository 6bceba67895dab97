import argparse
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(63, 0), (51, 0), (52, 0), (128, 0)}     # device texts and recognition layers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/timer.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/timer_layout.png"))
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        iterator.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    width = round(args.height * box.width() / box.height())
    view.save_image_with_options(args.png, width, args.height, 0, 1, 0, box, False)
    print(f"{args.png}: {width} x {args.height} px, {Path(args.png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
