#!/usr/bin/env python3
"""layout_png.py -- a small picture of a drawn GDS cell, for the README and datasheet.

Usage: $PYTHON_EXE tools/layout_png.py IN.gds OUT.png [WIDTH_PX]
Draws the top cell with KLayout's own layer colours (no layer properties file:
each GDS layer gets KLayout's default palette), all levels of hierarchy, white
background, and writes a PNG. Any missing input or a GDS with no top cell fails
with a message and exit 1.
"""
import os
import sys


def main(argv):
    if len(argv) < 3:
        print("usage: layout_png.py IN.gds OUT.png [WIDTH_PX]", file=sys.stderr)
        return 1
    src, out = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    if not os.path.isfile(src):
        print(f"layout_png.py: no GDS at {src}", file=sys.stderr)
        return 1
    try:
        import klayout.lay as lay
    except ImportError as e:
        print(f"layout_png.py: KLayout's Python module is missing ({e}); run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(src, True)
    cv = view.cellview(idx)
    if cv.cell is None:
        print(f"layout_png.py: {src} has no top cell", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    bbox = cv.cell.dbbox()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
    view.save_image(out, width, height)
    print(f"wrote {out} ({width} x {height} px) of {cv.cell.name}, {bbox.width():.1f} x {bbox.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
