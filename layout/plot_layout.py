"""Picture of two slices of the drawn array for the docs; run with KLayout's Python module."""

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # slots 6 and 7, the first two with outputs; each slice is 30 um wide
    view.zoom_box(db.DBox(258.0, -1.0, 322.0, 72.0))
    view.save_image(png, 770, 875)
    note(png, f"Made by layout/plot_layout.py (make layout-plot) from {gds}")


def note(png, text):
    """Put a tEXt comment after the PNG header chunk, so the picture says what made it."""
    data = open(png, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 8 + 13 + 4
    open(png, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


if __name__ == "__main__":
    main()
