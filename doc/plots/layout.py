# ==============================================================================
# layout.py        picture of the drawn group
# ==============================================================================
# Writes layout_quad.png from build/layout (make layout first). Magic writes
# the group's GDS under build/plots, and KLayout draws it with the kit's
# layer colours. The PNG in this folder is made by this script.
#
#   $PYTHON_EXE doc/plots/layout.py

import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "layout"
OUT    = ROOT / "build" / "plots"
KIT    = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"


def write_gds():
    if not (LAYOUT / "ducq4_quad.mag").exists():
        sys.exit("layout: build/layout/ducq4_quad.mag is missing, run make layout")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / "ducq4_quad.gds"
    script = OUT / "gds.tcl"
    script.write_text(f"load ducq4_quad\ngds write {gds}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    str(KIT / "magic" / "sky130A.magicrc"), str(script)],
                   cwd=LAYOUT, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    if not gds.exists():
        sys.exit("layout: Magic wrote no GDS")
    return gds


def main():
    view = lay.LayoutView()
    view.load_layout(str(write_gds()), True)
    view.load_layer_props(str(KIT / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(Path(__file__).resolve().parent / "layout_quad.png"), 1000, 460)


if __name__ == "__main__":
    main()
