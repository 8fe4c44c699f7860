"""The kit's GDS layers (layer, datatype) that the project draws or reads, by the kit's names.

The one table of layer numbers in the project; tests/test_layers.py compares it with the
kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp), where each is named
NAME.PURPOSE (Activ.drawing, Metal1.pin, prBoundary.boundary).
"""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# The purpose each bare name stands for in the kit's layer properties.
PURPOSE = {"prBoundary": "boundary"}


def lyp_name(name):
    """This table's name as the kit's .lyp spells it: Metal1 -> Metal1.drawing."""
    return name if "." in name else f"{name}.{PURPOSE.get(name, 'drawing')}"
