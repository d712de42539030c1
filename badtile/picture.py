"""PNG of a built layout: python -m badtile.picture build/gds/CELL.gds [out.png]."""

import sys
from pathlib import Path

from badtile import tech


def picture(gds, png, width=1200, height=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = tech.pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or not Path(argv[0]).is_file():
        print("usage: python -m badtile.picture GDS [PNG]; the GDS must exist (run make first)", file=sys.stderr)
        return 1
    png = argv[1] if len(argv) > 1 else str(Path(argv[0]).with_suffix(".png"))
    picture(argv[0], png)
    print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
