"""doc/farl_core_layout.png from build/gds/farl_core.gds, drawn with KLayout and the kit's layer colours.
Run with the Python that has the klayout module ($PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "farl_core.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "farl_core_layout.png"
    if not gds.is_file():
        print(f"picture.py: no {gds}; run make layout first", file=sys.stderr)
        return 1
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), 900, 900)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
