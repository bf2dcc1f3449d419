# ==========================================================================
# plot.py: a small PNG of a drawn layout
# ==========================================================================
import os
import sys

import klayout.lay as lay

# kit layer colours
LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
WIDTH, HEIGHT = 900, 900


def main(argv):
    if len(argv) != 3 or not os.path.isfile(argv[1]):
        sys.exit('usage: plot.py LAYOUT.gds OUT.png (layout missing)')
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)


if __name__ == '__main__':
    main(sys.argv)
