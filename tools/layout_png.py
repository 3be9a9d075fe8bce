#!/usr/bin/env python3
# =============================================================================
# layout_png.py
# Picture of a drawn GDS cell
# =============================================================================

import os
import sys

# Only the drawing layers are shown, so that boundary and marker layers do not
# cover the picture: nwell, diff, tap, poly, li1, met1..met4, capm.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main(argv):
    if len(argv) < 3:
        print("usage: $PYTHON_EXE tools/layout_png.py IN.gds OUT.png [WIDTH_PX]\n"
              "Draws the top cell, every level of hierarchy, in KLayout's default palette\n"
              "on white (default width 900 px).", file=sys.stderr)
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

    # white view, all levels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(src, True)
    cv = view.cellview(idx)
    if cv.cell is None:
        print(f"layout_png.py: {src} has no top cell", file=sys.stderr)
        return 1

    # drawing layers only
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()

    view.max_hier()
    view.zoom_fit()
    bbox = cv.cell.dbbox()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
    view.save_image(out, width, height)
    print(f"wrote {out} ({width} x {height} px) of {cv.cell.name}, {bbox.width():.1f} x {bbox.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
