"""PNG of a drawn cell from its GDS, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE_PX = 900


def main(gds, png):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not kit.is_file():
        sys.exit(f"no layer properties at {kit}")
    view.load_layer_props(str(kit))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, SIZE_PX, SIZE_PX)
    print(f"{png}: {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
