#!/usr/bin/env python3
# Writes doc/plots/tripler_core_layout.png from build/layout/tripler_core.gds (make layout).
# Run from the project's root.
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
gds = ROOT / "build/layout/tripler_core.gds"
if not gds.exists():
    raise SystemExit("no build/layout/tripler_core.gds: run `make layout` first")

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc/plots/tripler_core_layout.png"), 800, 800)
