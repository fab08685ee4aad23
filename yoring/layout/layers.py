"""GDS layer and datatype numbers of the SG13G2 kit, by the kit's layer names."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}

PIN_LAYERS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text")}
