# ---------------------------------------------------------------------------
# png.py  generates doc/img/core_layout.png from the core GDS
# ---------------------------------------------------------------------------
import os
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/core.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/img/core_layout.png'
colours = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(colours)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()

# Activ to TopMetal1 only: implants, marker and fill layers hide the devices.
shown = {1, 5, 8, 10, 30, 50, 67, 126, 31, 36}
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown and layer.source_datatype == 0

# Oversampled, because plain sampling hatches the mirrored half of an array
# in another phase and it then looks like different devices.
view.save_image_with_options(png, 1000, 620, 0, 2, 0, pya.DBox(), False)
