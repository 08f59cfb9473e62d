"""Render a GDS with the kit's layer colours to a PNG.

Usage: picture.py IN.gds OUT.png WIDTH HEIGHT
"""

import os
import sys

import klayout.lay as lay


def main(source, target, width, height):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(target, int(width), int(height))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
