import os

import klayout.db as db

LAYERS = {
    "nwell":            (64, 20),
    "nwell.label":      (64, 5),
    "nwell.pin":        (64, 16),
    "pwell.label":      (64, 59),
    "pwell.pin":        (122, 16),
    "diff":             (65, 20),
    "poly":             (66, 20),
    "licon1":           (66, 44),
    "npc":              (95, 20),
    "nsdm":             (93, 44),
    "psdm":             (94, 20),
    "hvtp":             (78, 44),
    "li1":              (67, 20),
    "li1.label":        (67, 5),
    "li1.pin":          (67, 16),
    "mcon":             (67, 44),
    "met1":             (68, 20),
    "met1.label":       (68, 5),
    "met1.pin":         (68, 16),
    "areaid.standardc": (81, 4),
    "prBoundary":       (235, 4),
}

# label layer -> the drawing layer that carries the pin's metal
LABEL_TO_DRAWING = {
    "li1.label": "li1",
    "met1.label": "met1",
    "nwell.label": "nwell",
    "pwell.label": None,        # the substrate: no drawn layer
}


def layer_index(layout, name):
    """Index of the kit layer NAME in LAYOUT, created if missing."""
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def read_gds(path, error):
    """The layout in the GDS at PATH; ERROR, an exception class, where the file is missing or unreadable."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise error(f"{path}: unreadable layout ({e})") from None
    return layout
