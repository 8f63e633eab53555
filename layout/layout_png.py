# Renders a GDS to a PNG with the kit's layer colours: klayout -zz -r layout_png.py -rd gds=IN -rd png=OUT
import os
import struct
import zlib
import klayout.db as db
import klayout.lay as lay

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = 900
width = int(round(height * box.width() / box.height() * 1.05))
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)

# mark the image as generated, in a tEXt chunk after the header
with open(png, "rb") as image:
    data = image.read()
text = b"Comment\0Generated from " + os.path.basename(gds).encode() + b" by layout/layout_png.py (make layout-png)"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
