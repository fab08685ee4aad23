"""Device primitives: the kit's thin-oxide MOSFETs, well and substrate ties, and the antenna diode.

A MOSFET's gates run in y, its width is its Activ height, and its source and drain
columns alternate from the left. It returns its terminals as Metal1 straps and its
gates as GatPoly rectangles.
"""

from dataclasses import dataclass, field

from yoring.layout.rules import rule, snap

CONTACT = rule("Cnt.a")


@dataclass
class Terminals:
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    gate: list = field(default_factory=list)


def contact_count(length):
    """Contacts that fit in a row of this length of Activ."""
    room = length - 2 * rule("Cnt.c")
    pitch = CONTACT + rule("Cnt.b")
    return max(1, int((room + rule("Cnt.b")) / pitch + 1e-9))


def contact_span(y0, y1):
    """Lowest and highest edge of the contacts that contact_row centres between y0 and y1."""
    count = contact_count(y1 - y0)
    span = count * CONTACT + (count - 1) * rule("Cnt.b")
    bottom = snap((y0 + y1 - span) / 2)
    return bottom, bottom + span


def contact_row(drawing, x, y0, y1):
    """Contacts centred on x between y0 and y1, and the Metal1 strap that covers them."""
    bottom, top = contact_span(y0, y1)
    pitch = CONTACT + rule("Cnt.b")
    half = CONTACT / 2
    for index in range(contact_count(y1 - y0)):
        y = bottom + index * pitch
        drawing.rect("Cont", x - half, y, x + half, y + CONTACT)
    endcap = rule("M1.c1")
    return drawing.rect("Metal1", x - half, bottom - endcap, x + half, top + endcap)


CONTACT_ACTIV = CONTACT + 2 * rule("Cnt.c")


def narrow(w):
    """A device too narrow to hold its contacts, which then sit in Activ ears."""
    return w < CONTACT_ACTIV - 1e-9


def gate_pitch(length, w=None):
    """Distance from a contact column to the next gate's centre.

    An ear of Activ around a narrow device's contact must keep Gat.d from the gate's end cap.
    """
    clear = rule("Cnt.f") + CONTACT / 2
    if w is not None and narrow(w):
        clear = max(clear, CONTACT_ACTIV / 2 + rule("Gat.d"))
    return clear + length / 2


def mosfet(drawing, x, y, w, l, fingers=1, kind="n", first="source", ears="up", pitch=None):
    """A MOSFET whose first contact column is centred on x and whose Activ starts at y.

    A device narrower than its contacts gets an ear of Activ at each column, standing on
    the channel's lower edge (ears="up") or hanging from its upper edge ("down"). A
    pitch wider than the device's own lines it up with a partner of another width.
    """
    if w < rule("Act.a"):
        raise ValueError(f"w {w} is below Act.a")
    if l < rule("Gat.a"):
        raise ValueError(f"l {l} is below Gat.a")
    own = gate_pitch(l, w)
    if pitch is not None and pitch < own - 1e-9:
        raise ValueError(f"gate pitch {pitch} is below the {own} that w {w} and l {l} need")
    step = 2 * (own if pitch is None else pitch)
    enclosure = CONTACT / 2 + rule("Cnt.c")
    last = x + fingers * step
    drawing.rect("Activ", x - enclosure, y, last + enclosure, y + w)
    if ears not in ("up", "down"):
        raise ValueError(f"ears must be 'up' or 'down', not {ears!r}")
    rows = (y, y + w)
    if narrow(w):
        rows = (y, y + CONTACT_ACTIV) if ears == "up" else (y + w - CONTACT_ACTIV, y + w)

    terminals = Terminals()
    names = ("source", "drain") if first == "source" else ("drain", "source")
    for column in range(fingers + 1):
        cx = round(x + column * step, 4)
        if narrow(w):
            drawing.rect("Activ", cx - enclosure, rows[0], cx + enclosure, rows[1])
        strap = contact_row(drawing, cx, *rows)
        getattr(terminals, names[column % 2]).append(strap)
    for finger in range(fingers):
        gx = x + finger * step + step / 2
        gate = drawing.rect("GatPoly", gx - l / 2, y - rule("Gat.c"), gx + l / 2, y + w + rule("Gat.c"))
        terminals.gate.append(gate)

    if kind == "p":
        top, bottom = max(y + w, rows[1]), min(y, rows[0])
        margin = max(rule("pSD.c"), rule("pSD.i"))
        drawing.rect("pSD", x - enclosure - rule("pSD.c"), bottom - margin, last + enclosure + rule("pSD.c"), top + margin)
        drawing.rect("NWell", x - enclosure - rule("NW.c"), bottom - rule("NW.c"), last + enclosure + rule("NW.c"),
                     top + rule("NW.c"))
    return terminals


def series(drawing, x, y, w, lengths, inner, kind="n"):
    """MOSFETs in series on one Activ, contacted only at its two ends.

    The first contact column is centred on x; each gate stands inner from the one before
    it, over diffusion with no contact. Returns the end columns as source (first) and
    drain (last), and the gates in order.
    """
    if narrow(w):
        raise ValueError(f"a series stack of w {w} is narrower than its contacts")
    if inner < rule("Gat.b") - 1e-9:
        raise ValueError(f"gates {inner} apart break Gat.b")
    for l in lengths:
        if l < rule("Gat.a"):
            raise ValueError(f"l {l} is below Gat.a")
    enclosure = CONTACT / 2 + rule("Cnt.c")
    clear = rule("Cnt.f") + CONTACT / 2
    terminals = Terminals()
    edge = x + clear
    for index, l in enumerate(lengths):
        if index:
            edge += inner
        terminals.gate.append(drawing.rect("GatPoly", edge, y - rule("Gat.c"), edge + l, y + w + rule("Gat.c")))
        edge += l
    last = round(edge + clear, 4)
    drawing.rect("Activ", x - enclosure, y, last + enclosure, y + w)
    terminals.source.append(contact_row(drawing, x, y, y + w))
    terminals.drain.append(contact_row(drawing, last, y, y + w))
    if kind == "p":
        margin = max(rule("pSD.c"), rule("pSD.i"))
        drawing.rect("pSD", x - enclosure - rule("pSD.c"), y - margin, last + enclosure + rule("pSD.c"), y + w + margin)
        drawing.rect("NWell", x - enclosure - rule("NW.c"), y - rule("NW.c"), last + enclosure + rule("NW.c"),
                     y + w + rule("NW.c"))
    return terminals


def column_height(widths, index):
    """Activ height at contact column index of a stack: its widest neighbour, and room for a contact."""
    neighbours = widths[max(index - 1, 0):index + 1]
    return max([CONTACT_ACTIV, *neighbours])


def stack_columns(widths, lengths):
    """Column and gate centres of a contacted stack, measured from its first column.

    A gate narrower than the column beside it keeps Gat.d from that column's Activ,
    as a narrow device keeps it from its ears.
    """
    if len(widths) != len(lengths) or not widths:
        raise ValueError("a stack needs one width and one length for each gate")
    contact_clear = rule("Cnt.f") + CONTACT / 2
    step_clear = CONTACT_ACTIV / 2 + rule("Gat.d")
    columns, gates = [0.0], []
    for index, (w, l) in enumerate(zip(widths, lengths)):
        before = contact_clear if column_height(widths, index) <= w + 1e-9 else step_clear
        after = contact_clear if column_height(widths, index + 1) <= w + 1e-9 else step_clear
        gates.append(round(columns[-1] + before + l / 2, 4))
        columns.append(round(gates[-1] + l / 2 + after, 4))
    return columns, gates


@dataclass
class Stack:
    columns: list = field(default_factory=list)
    gate: list = field(default_factory=list)


def stack(drawing, x, edge, widths, lengths, kind="n", hang=False):
    """MOSFETs in series on one Activ, each of its own width, with a contact column at every node.

    The first column is centred on x. Every device and column is aligned on edge and
    stands up from it, or hangs down from it when hang is set. Returns the columns'
    Metal1 straps and the gates, left to right.
    """
    for w in widths:
        if w < rule("Act.a"):
            raise ValueError(f"w {w} is below Act.a")
    for l in lengths:
        if l < rule("Gat.a"):
            raise ValueError(f"l {l} is below Gat.a")
    columns, gates = stack_columns(widths, lengths)
    enclosure = CONTACT / 2 + rule("Cnt.c")

    def span(height):
        return (edge - height, edge) if hang else (edge, edge + height)

    drawn = Stack()
    for index, offset in enumerate(columns):
        cx = round(x + offset, 4)
        y0, y1 = span(column_height(widths, index))
        drawing.rect("Activ", cx - enclosure, y0, cx + enclosure, y1)
        drawn.columns.append(contact_row(drawing, cx, y0, y1))
    for index, (w, l) in enumerate(zip(widths, lengths)):
        y0, y1 = span(w)
        drawing.rect("Activ", x + columns[index], y0, x + columns[index + 1], y1)
        gx = x + gates[index]
        drawn.gate.append(drawing.rect("GatPoly", gx - l / 2, y0 - rule("Gat.c"), gx + l / 2, y1 + rule("Gat.c")))

    if kind == "p":
        y0, y1 = span(max(column_height(widths, index) for index in range(len(columns))))
        left, right = x - enclosure, x + columns[-1] + enclosure
        margin = max(rule("pSD.c"), rule("pSD.i"))
        drawing.rect("pSD", left - rule("pSD.c"), y0 - margin, right + rule("pSD.c"), y1 + margin)
        drawing.rect("NWell", left - rule("NW.c"), y0 - rule("NW.c"), right + rule("NW.c"), y1 + rule("NW.c"))
    return drawn


def series_nmos(drawing, x, y, w, lengths, inner):
    return series(drawing, x, y, w, lengths, inner, "n")


def series_pmos(drawing, x, y, w, lengths, inner):
    return series(drawing, x, y, w, lengths, inner, "p")


def sg13_lv_nmos(drawing, x, y, w, l, fingers=1, first="source", ears="up", pitch=None):
    return mosfet(drawing, x, y, w, l, fingers, "n", first, ears, pitch)


def sg13_lv_pmos(drawing, x, y, w, l, fingers=1, first="source", ears="up", pitch=None):
    return mosfet(drawing, x, y, w, l, fingers, "p", first, ears, pitch)


def tie_contacts(drawing, x0, x1, y, pitch):
    """A contact centred in every pitch from x0 to x1, as the row frame places its ties."""
    half = CONTACT / 2
    count = int(round((x1 - x0) / pitch))
    for index in range(count):
        cx = x0 + pitch / 2 + index * pitch
        drawing.rect("Cont", cx - half, y - half, cx + half, y + half)


def ptap1(drawing, x0, x1, y0, y1, pitch):
    """Substrate tie: p+ Activ under pSD with a contact in every pitch."""
    drawing.rect("Activ", x0, y0, x1, y1)
    drawing.rect("pSD", x0 - rule("pSD.c1"), y0 - rule("pSD.c1"), x1 + rule("pSD.c1"), y1 + rule("pSD.c1"))
    tie_contacts(drawing, x0, x1, (y0 + y1) / 2, pitch)


def ntap1(drawing, x0, x1, y0, y1, pitch):
    """Well tie: n+ Activ inside NWell with a contact in every pitch."""
    drawing.rect("Activ", x0, y0, x1, y1)
    drawing.rect("NWell", x0 - rule("NW.e"), y0 - rule("NW.e"), x1 + rule("NW.e"), y1 + rule("NW.e"))
    tie_contacts(drawing, x0, x1, (y0 + y1) / 2, pitch)


def dantenna(drawing, x, y, w, l):
    """n+ diode to the substrate under the diode marker, with 0.05 of Metal1 around its contacts."""
    drawing.rect("Activ", x, y, x + w, y + l)
    drawing.rect("Recog.diode", x, y, x + w, y + l)
    columns = contact_count(w)
    pitch = CONTACT + rule("Cnt.b")
    span = columns * CONTACT + (columns - 1) * rule("Cnt.b")
    left = snap(x + (w - span) / 2)
    straps = []
    for index in range(columns):
        cx = left + CONTACT / 2 + index * pitch
        straps.append(contact_row(drawing, cx, y, y + l))
    endcap = rule("M1.c1")
    x0 = min(s[0] for s in straps) - endcap
    x1 = max(s[2] for s in straps) + endcap
    y0 = min(s[1] for s in straps)
    y1 = max(s[3] for s in straps)
    return drawing.rect("Metal1", x0, y0, x1, y1)
