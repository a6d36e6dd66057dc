import os
import sys

import klayout.lay as lay


def picture(gds_path, png_path, width=1600, height=1150):
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(
        os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    )
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)
    print(f"picture: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py ROUTED.gds OUT.png")
    picture(sys.argv[1], sys.argv[2])
