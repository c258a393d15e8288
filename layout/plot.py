# Picture of a GDS with the kit's layer colours, for the documents:
# klayout -zz -rd gds=build/layout/vq_slice.gds -rd png=doc/vq_slice.png -r layout/plot.py
import os

import klayout.lay as lay

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 480)
