# Layout picture of neva_core

import argparse
import os
from pathlib import Path

import klayout.lay as lay
from PIL import Image

parser = argparse.ArgumentParser()
parser.add_argument("--gds", type=Path, default=Path("build/gds/neva_core.gds"))
parser.add_argument("--out", type=Path, default=Path("doc/neva_core.png"))
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

if not args.gds.exists():
    raise SystemExit(f"{args.gds} is missing: run make layout first")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(str(args.gds), True)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if properties.exists():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(args.width * box.height() / box.width()) + 40)
print(f"rendering {args.gds} ({box.width():.1f} x {box.height():.1f} um) at {args.width} x {height}")

args.out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.out), args.width, height)

# Reduce to a small palette to keep the committed picture small
Image.open(args.out).convert("RGB").quantize(colors=32).save(args.out, optimize=True)
print(f"wrote {args.out}, {args.out.stat().st_size / 1024:.0f} kB")
