# ==============================================================================
# snapshot.py : picture of a drawn layout, run by klayout -zz
# ==============================================================================
# klayout -zz -r layout/snapshot.py -rd gds=build/gds/biquad.gds -rd png=doc/biquad_layout.png

import os

import pya

TECH = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  given with -rd
view.load_layer_props(TECH)
view.set_config('text-visible', 'false')
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 740)  # noqa: F821  given with -rd
