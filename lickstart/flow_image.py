# ---------------------------------------------------------------------------
# flow_image.py  routed logic drawn from the flow's final GDS
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

PIXELS = 720


class ImageError(RuntimeError):
    pass


def layer_file():
    """The kit's KLayout layer properties under $FLOW_HOME."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ImageError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise ImageError(f"no layer properties at {path}")
    return path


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
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file()))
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
