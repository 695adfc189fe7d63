"""PNG of a routed block with KLayout's LayoutView (kit layer properties).

    python3 -m flow.png BLOCK.gds OUT.png [WIDTH]
"""
from __future__ import annotations

import os
import sys
from pathlib import Path


def render(gds, png, width: int = 1200) -> Path:
    import klayout.db as db
    import klayout.lay as lay

    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    idx = lv.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.is_file():
        lv.load_layer_props(str(lyp))
    lv.max_hier()
    lv.zoom_fit()
    box = lv.cellview(idx).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_name(png.stem + ".tmp.png")
    lv.save_image(str(tmp), width, height)
    os.replace(tmp, png)
    return png


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) < 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    render(a[0], a[1], int(a[2]) if len(a) > 2 else 1200)
