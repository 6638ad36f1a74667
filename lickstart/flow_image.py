# ---------------------------------------------------------------------------
# flow_image.py  routed logic drawn from the flow's final GDS
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

PIXELS = 480

# routing layers of the ASAP7 GDS (layer/datatype) and their colours
LAYERS = (
    ("M3", "30/0", 0x1f77b4),
    ("M4", "40/0", 0x2ca02c),
    ("M5", "50/0", 0xff7f0e),
    ("M6", "60/0", 0x9467bd),
    ("M7", "70/0", 0x8c564b),
)


class ImageError(RuntimeError):
    pass


def draw(gds, png, pixels=PIXELS):
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise ImageError("the klayout module is missing: run this with $PYTHON_EXE") from error
    if not Path(gds).is_file():
        raise ImageError(f"no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()

    # routing layers alone, so that the cells' own shapes do not hide the wires
    found = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for name, source, colour in LAYERS:
        layer, datatype = (int(part) for part in source.split("/"))
        if (layer, datatype) not in found:
            raise ImageError(f"{gds} has no layer {name} ({source})")
        properties = lay.LayerPropertiesNode()
        properties.source = f"{source}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), pixels, pixels)
    if not png.is_file() or png.stat().st_size == 0:
        raise ImageError(f"KLayout wrote no image at {png}")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the routed logic from the flow's final GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=PIXELS)
    args = parser.parse_args(argv)
    try:
        png = draw(args.gds, args.png, args.pixels)
    except ImageError as error:
        print(f"flow_image: {error}", file=sys.stderr)
        return 1
    print(f"flow_image: {png}, {png.stat().st_size / 1e3:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
