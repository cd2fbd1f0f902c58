import os
import struct
import sys
import zlib

import klayout.lay as lay

GDS = "build/layout/lna_core.gds"
PNG = "doc/lna_core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
NOTE = "Written by layout/plot_core.py from build/layout/lna_core.gds, which layout/lna_core.py draws."


def note(png, text):
    """Adds a tEXt chunk after the header chunk, so that the picture names its generator."""
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.exists(PROPERTIES):
        sys.exit(f"plot_core: no layer properties at {PROPERTIES}; PDK_ROOT must hold sky130A")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1200, 800)
    note(png, NOTE)


if __name__ == "__main__":
    main()
