# ==============================================================================
# layout.py        picture of a drawn block
# ==============================================================================
# Writes the block's PNG in this folder from build/layout (make layout first).
# Magic writes the block's GDS under build/plots, and KLayout draws it with the
# kit's layer colours. The PNGs in this folder are made by this script.
#
#   $PYTHON_EXE doc/plots/layout.py [ducq4_quad | ducq4_vco]

import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "layout"
OUT    = ROOT / "build" / "plots"
KIT    = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"

# cell: picture, width and height in pixels
PICTURES = {
    "ducq4_quad": ("layout_quad.png", 1000, 460),
    "ducq4_vco":  ("vco_layout.png",   640, 620),
}


def write_gds(cell):
    if not (LAYOUT / f"{cell}.mag").exists():
        sys.exit(f"layout: build/layout/{cell}.mag is missing, run make layout")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{cell}.gds"
    script = OUT / "gds.tcl"
    script.write_text(f"load {cell}\ngds write {gds}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    str(KIT / "magic" / "sky130A.magicrc"), str(script)],
                   cwd=LAYOUT, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    if not gds.exists():
        sys.exit("layout: Magic wrote no GDS")
    return gds


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "ducq4_quad"
    if cell not in PICTURES:
        sys.exit(f"layout: no picture for {cell}, one of {', '.join(PICTURES)}")
    name, width, height = PICTURES[cell]
    view = lay.LayoutView()
    view.load_layout(str(write_gds(cell)), True)
    view.load_layer_props(str(KIT / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(Path(__file__).resolve().parent / name), width, height)


if __name__ == "__main__":
    main()
