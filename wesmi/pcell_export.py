"""SG13_dev PCell export"""

# Run inside klayout -zz, which sets device, params, cell and out from its -rd options.
import json
import sys

import pya

PIN_LAYERS = {(8, 2): "metal1", (10, 2): "metal2", (30, 2): "metal3"}
TEXT_LAYER = (63, 0)
ACTIV = (1, 0)
PSD = (14, 0)

# Layers whose merged shapes the footprint lists, for devices that label no pins
SHAPE_LAYERS = {"activ": (1, 0), "psd": (14, 0), "polyres": (128, 0), "metal1_pin": (8, 2),
                "metal5": (67, 0), "mim": (36, 0), "topmetal1": (126, 0), "trans": (26, 0)}


def fail(message):
    print(f"pcell_export: {message}", file=sys.stderr)
    sys.exit(2)


def region_box(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return None
    box = pya.Region(top.begin_shapes_rec(index)).bbox()
    return None if box.empty() else [box.left, box.bottom, box.right, box.top]


def region_boxes(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return []
    boxes = [polygon.bbox() for polygon in pya.Region(top.begin_shapes_rec(index)).merged().each()]
    return sorted([box.left, box.bottom, box.right, box.top] for box in boxes)


# Make the variant
layout = pya.Layout()
layout.technology_name = "sg13g2"
values = json.loads(params)
variant = layout.create_cell(device, "SG13_dev", values)
if variant is None:
    fail(f"the library SG13_dev has no PCell {device}")
if variant.bbox().empty():
    fail(f"the PCell {device} drew nothing for {values}")

# Freeze it under its own name
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
static.name = cell
layout.delete_cell(variant.cell_index())

# Find each pin shape under its text
texts = []
index = layout.find_layer(*TEXT_LAYER)
if index is not None:
    for shape in static.shapes(index).each():
        if shape.is_text():
            texts.append((shape.text.string, shape.text.x, shape.text.y))

pins = {}
for key, metal in PIN_LAYERS.items():
    index = layout.find_layer(*key)
    if index is None:
        continue
    for shape in static.shapes(index).each():
        box = shape.bbox()
        for name, x, y in texts:
            if box.contains(pya.Point(x, y)):
                pins[name] = {"layer": metal, "box": [box.left, box.bottom, box.right, box.top]}

bbox = static.bbox()
footprint = {
    "device": device,
    "cell": cell,
    "params": values,
    "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top],
    "activ": region_box(layout, static, ACTIV),
    "psd": region_box(layout, static, PSD),
    "pins": pins,
    "shapes": {name: region_boxes(layout, static, key) for name, key in SHAPE_LAYERS.items()},
}

# Write the cell and its footprint
layout.write(f"{out}/{cell}.gds")
with open(f"{out}/{cell}.json", "w") as handle:
    json.dump(footprint, handle, indent=1)
print(f"pcell_export: wrote {cell}")
