import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(os.path.join(ROOT, "build", "gds", "gerlna_core.gds"), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc", "gerlna_core.png"), size, size)


if __name__ == "__main__":
    main(*[int(arg) for arg in sys.argv[1:]])
