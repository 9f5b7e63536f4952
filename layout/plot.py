#!/usr/bin/env python3
# Drawn cell plot

import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"


def write_gds(cell, folder):
    script = folder / f"{cell}.gds.tcl"
    script.write_text(f"load {cell}\ngds write {cell}.gds\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "magic" / "sky130A.magicrc"),
                    script.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True)
    return folder / f"{cell}.gds"


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "ft_pnp_pair"
    folder = ROOT / "build" / "layout"
    image = ROOT / "doc" / f"{cell}.png"

    # convert the Magic cell to GDS
    print(f"{cell}: writing GDS from {folder / (cell + '.mag')}")
    gds = write_gds(cell, folder)

    # draw every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # save a small PNG for the documents
    view.save_image(str(image), 512, 512)
    print(f"{cell}: wrote {image} ({image.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
