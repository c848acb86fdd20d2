# Picture of the integrator layout, for doc/integrator.png
# Run with: klayout -zz -rd gds=build/layout/integrator.gds -rd png=doc/integrator.png -r layout/picture.py
import os

import pya

colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, colours, True)
view.max_hier()
view.zoom_fit()

# write a picture small enough for the docs
view.save_image(png, 800, 864)
print(f"wrote {png}")
