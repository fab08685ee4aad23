"""Layout rule values used by the generators, keyed by the kit's rule names.

Each entry carries its title and section in SG13G2 Layout Rules, so that a DRC
marker leads straight to the value that caused it.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    value: float
    title: str
    section: str


RULES = {
    "grid": Rule(0.005, "All features are on a drawing grid of 5 nm", "3.1 Grid Rules"),

    # nwell
    "NW.a": Rule(0.62, "Min. NWell width", "5.1 NWell"),
    "NW.b": Rule(0.62, "Min. NWell space or notch (same net)", "5.1 NWell"),
    "NW.c": Rule(0.31, "Min. NWell enclosure of P+Activ not inside ThickGateOx", "5.1 NWell"),
    "NW.d": Rule(0.31, "Min. NWell space to external N+Activ not inside ThickGateOx", "5.1 NWell"),
    "NW.e": Rule(0.24, "Min. NWell enclosure of NWell tie surrounded entirely by NWell", "5.1 NWell"),
    "NW.f": Rule(0.24, "Min. NWell space to substrate tie in P+Activ not inside ThickGateOx", "5.1 NWell"),

    # activ
    "Act.a": Rule(0.15, "Min. Activ width", "5.5 Activ"),
    "Act.b": Rule(0.21, "Min. Activ space or notch", "5.5 Activ"),
    "Act.c": Rule(0.23, "Min. Activ drain/source extension", "5.5 Activ"),
    "Act.d": Rule(0.122, "Min. Activ area (um2)", "5.5 Activ"),

    # gatpoly
    "Gat.a": Rule(0.13, "Min. GatPoly width", "5.8 GatPoly"),
    "Gat.b": Rule(0.18, "Min. GatPoly space or notch", "5.8 GatPoly"),
    "Gat.c": Rule(0.18, "Min. GatPoly extension over Activ (end cap)", "5.8 GatPoly"),
    "Gat.d": Rule(0.07, "Min. GatPoly space to Activ", "5.8 GatPoly"),
    "Gat.e": Rule(0.09, "Min. GatPoly area (um2)", "5.8 GatPoly"),

    # psd
    "pSD.a": Rule(0.31, "Min. pSD width", "5.10 pSD"),
    "pSD.b": Rule(0.31, "Min. pSD space or notch", "5.10 pSD"),
    "pSD.c": Rule(0.18, "Min. pSD enclosure of P+Activ in NWell", "5.10 pSD"),
    "pSD.c1": Rule(0.03, "Min. pSD enclosure of P+Activ in PWell", "5.10 pSD"),
    "pSD.d": Rule(0.18, "Min. pSD space to unrelated N+Activ in PWell", "5.10 pSD"),
    "pSD.d1": Rule(0.03, "Min. pSD space to N+Activ in NWell", "5.10 pSD"),
    "pSD.i": Rule(0.30, "Min. pSD enclosure of PFET gate not inside ThickGateOx", "5.10 pSD"),
    "pSD.j": Rule(0.30, "Min. pSD space to NFET gate not inside ThickGateOx", "5.10 pSD"),
    "pSD.k": Rule(0.25, "Min. pSD area (um2)", "5.10 pSD"),

    # cont
    "Cnt.a": Rule(0.16, "Min. and max. Cont width", "5.14 Cont"),
    "Cnt.b": Rule(0.18, "Min. Cont space", "5.14 Cont"),
    "Cnt.c": Rule(0.07, "Min. Activ enclosure of Cont", "5.14 Cont"),
    "Cnt.d": Rule(0.07, "Min. GatPoly enclosure of Cont", "5.14 Cont"),
    "Cnt.e": Rule(0.14, "Min. Cont on GatPoly space to Activ", "5.14 Cont"),
    "Cnt.f": Rule(0.11, "Min. Cont on Activ space to GatPoly", "5.14 Cont"),
    "Cnt.g1": Rule(0.09, "Min. pSD space to Cont on nSD-Activ", "5.14 Cont"),
    "Cnt.g2": Rule(0.09, "Min. pSD overlap of Cont on pSD-Activ", "5.14 Cont"),

    # metal1
    "M1.a": Rule(0.16, "Min. Metal1 width", "5.16 Metal1"),
    "M1.b": Rule(0.18, "Min. Metal1 space or notch", "5.16 Metal1"),
    "M1.c": Rule(0.00, "Min. Metal1 enclosure of Cont", "5.16 Metal1"),
    "M1.c1": Rule(0.05, "Min. Metal1 endcap enclosure of Cont", "5.16 Metal1"),
    "M1.d": Rule(0.09, "Min. Metal1 area (um2)", "5.16 Metal1"),

    # metal2 to metal5
    "Mn.a": Rule(0.20, "Min. Metal(n) width", "5.17 Metal(n=2-5)"),
    "Mn.b": Rule(0.21, "Min. Metal(n) space or notch", "5.17 Metal(n=2-5)"),
    "Mn.c": Rule(0.005, "Min. Metal(n) enclosure of Via(n-1)", "5.17 Metal(n=2-5)"),
    "M2.c1": Rule(0.05, "Min. Metal2 endcap enclosure of Via1", "5.17 Metal(n=2-5)"),
    "Mn.d": Rule(0.144, "Min. Metal(n) area (um2)", "5.17 Metal(n=2-5)"),

    # via1
    "V1.a": Rule(0.19, "Min. and max. Via1 width", "5.19 Via1"),
    "V1.b": Rule(0.22, "Min. Via1 space", "5.19 Via1"),
    "V1.c": Rule(0.01, "Min. Metal1 enclosure of Via1", "5.19 Via1"),
    "V1.c1": Rule(0.05, "Min. Metal1 endcap enclosure of Via1", "5.19 Via1"),

    # latch-up
    "LU.a": Rule(20.0, "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie",
                 "7.2.2 Additional Rules for Substrate and NWell Ties"),
    "LU.b": Rule(20.0, "Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie",
                 "7.2.2 Additional Rules for Substrate and NWell Ties"),
}


def rule(name):
    return RULES[name].value


def deck_key(name):
    """Key of the same rule in the kit's KLayout deck values (Gat.a is Gat_a there)."""
    return name.replace(".", "_")


def snap(value, up=True):
    """Round to the manufacturing grid, away from the shape by default."""
    grid = RULES["grid"].value
    steps = value / grid
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * grid, 3)
    return round((int(steps) + (1 if up and steps > 0 else 0)) * grid, 3)


def half_space(name):
    """Half a layer's spacing, rounded up to the grid: the keep-out from a cell side."""
    return snap(rule(name) / 2)
