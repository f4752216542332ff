# ----------------------------------------------------------------------------
# layout_png.py    Picture of a drawn GDS through KLayout
# ----------------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib

import klayout.lay as lay

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def add_comment(path, text):
    """Put a tEXt Comment chunk right after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(PNG_SIGNATURE) or data[12:16] != b"IHDR":
        sys.exit(f"layout_png: {path} is not a PNG that KLayout wrote")
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS file as a PNG picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=800)
    parser.add_argument("--note", help="text for the PNG's Comment chunk")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: no layer properties at {props}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    if args.note:
        add_comment(args.png, args.note)


if __name__ == "__main__":
    main()
