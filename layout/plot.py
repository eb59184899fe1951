# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# layers shown, bottom up; the rest of the kit's layers only clutter a small picture
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}


def main(gds, png):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    layout = view.cellview(0).layout()

    # hide every layer not listed
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, 1100, 780, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
