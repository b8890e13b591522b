# Picture of the drawn LNA in doc/lna_layout.png

import os
import sys

import klayout.lay as lay

SOURCE = os.environ.get("LNA_GDS", "build/layout/lna.gds")
TARGET = os.environ.get("LNA_PNG", "doc/lna_layout.png")
TECH = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")


def fail(message):
    """Stop with an error. KLayout swallows SystemExit, so leave through os._exit."""
    print(f"picture.py: {message}", file=sys.stderr, flush=True)
    os._exit(1)


# check the inputs
if not os.path.isfile(SOURCE):
    fail(f"{SOURCE} not found; run make layout first")
if not os.path.isfile(TECH):
    fail(f"layer properties {TECH} not found; set KLAYOUT_PATH to the kit's klayout folder")

# draw the top cell with the kit's colours
view = lay.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(TARGET, 1000, 860)
print(f"picture.py: wrote {TARGET} from {SOURCE}, {os.path.getsize(TARGET) // 1024} kB")
