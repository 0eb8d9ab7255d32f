# Picture of a drawn leaf, headless with the kit's layer colours: png.py GDS PNG [WIDTH HEIGHT]
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (900, 860)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
