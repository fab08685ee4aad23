"""The six-transistor Schmitt trigger with its output inverter, placed as one stage of a chain.

The trigger's series devices share a contacted n-row and p-row: VSS (or VDD), the
first input gate, the inner node, the second input gate and the output. The output
sto drives one poly bar along the gap that carries the gates of both feedback devices
and of the output inverter. The feedback NMOS reaches VDD, and the feedback PMOS VSS,
by a Metal1 strap across the gap, so each stands where the other row is empty. The
inner nodes reach their feedback devices in Metal2, which stays between the bias tracks.
"""

from dataclasses import dataclass

from yoring.layout.devices import CONTACT, sg13_lv_nmos, sg13_lv_pmos, stack, stack_columns
from yoring.layout.frame import HEIGHT, TRACKS
from yoring.layout.rules import rule, snap
from yoring.layout.stage import (GAP_Y, N_TOP, P_BOTTOM, PAD_HALF, PIN_HALF, Device, Stage, check_sizes, contact_x,
                                 gate_contact, join_gates, rails_and_drains, stage_pitch)

ENCLOSURE = CONTACT / 2 + rule("Cnt.c")
STRAP_HALF = CONTACT / 2
VIA_HALF = rule("V1.a") / 2
# Via1 pads stand upright on a column: V1.c at the sides, V1.c1 above and below
PAD_X = VIA_HALF + rule("V1.c")
PAD_Y = VIA_HALF + rule("V1.c1")
METAL2_HALF = VIA_HALF + rule("Mn.c")
METAL2_END = VIA_HALF + rule("M2.c1")

# inner-node links in Metal2: Mn.b above the VN track, and M1.b of their pads below the gap track
N_LINK_Y = snap(TRACKS["VN"] + rule("Mn.a") / 2 + rule("Mn.b") + METAL2_HALF)
P_LINK_Y = snap(GAP_Y + CONTACT / 2 + rule("M1.b") + PAD_Y)


@dataclass(frozen=True)
class Schmitt:
    """Sizes of the trigger (n, p: the series input devices), its feedback devices and the output inverter."""
    n: Device
    p: Device
    feedback_n: Device
    feedback_p: Device
    out_n: Device
    out_p: Device

    def check(self):
        check_sizes(self.n, self.p)
        check_sizes(self.out_n, self.out_p)
        check_sizes(self.feedback_n, self.feedback_p)
        for device in (self.n, self.p, self.feedback_n, self.feedback_p):
            if device.w < 2 * ENCLOSURE - 1e-9:
                raise ValueError(f"a trigger device of w {device.w} is narrower than its contacts")

    def places(self, x0):
        """x of every column and gate for a trigger whose VSS column is centred on x0."""
        columns, gates = stack_columns([self.n.w] * 2, [self.n.l] * 2)
        if (columns, gates) != stack_columns([self.p.w] * 2, [self.p.l] * 2):
            raise ValueError("the trigger's n- and p-rows must share their columns")
        columns = [round(x0 + c, 4) for c in columns]
        gates = [round(x0 + g, 4) for g in gates]
        out = columns[2]
        sto = snap(gates[1] + self.n.l / 2 + rule("Gat.b") + PAD_HALF)
        sto_metal = sto + CONTACT / 2 + rule("M1.c1")

        # feedback NMOS: VDD column on the left, Activ Act.b from the trigger's
        feedback_columns, _ = stack_columns([self.feedback_n.w], [self.feedback_n.l])
        vdd_n = snap(max(sto_metal + rule("M1.b") + STRAP_HALF, out + 2 * ENCLOSURE + rule("Act.b")))
        node_n = round(vdd_n + feedback_columns[1], 4)

        # feedback PMOS: node column clear of the VDD strap by M1.b, VSS column on the right
        p_columns, _ = stack_columns([self.feedback_p.w], [self.feedback_p.l])
        node_p = snap(max(vdd_n + STRAP_HALF + rule("M1.b") + PAD_X, out + 2 * ENCLOSURE + rule("Act.b")))
        vss_p = round(node_p + p_columns[1], 4)
        if vss_p - STRAP_HALF - (node_n + PAD_X) < rule("M1.b") - 1e-9:
            raise ValueError("the feedback PMOS's VSS strap comes within M1.b of the feedback NMOS")

        # output inverter: Activ Act.b from both feedback devices
        source = snap(max(vss_p, node_n) + 2 * ENCLOSURE + rule("Act.b"))
        pitch = stage_pitch(self.out_n, self.out_p)
        return {"columns": columns, "gates": gates, "out": out, "sto": sto, "vdd_n": vdd_n, "node_n": node_n,
                "node_p": node_p, "vss_p": vss_p, "source": source, "pitch": pitch, "x": round(source + 2 * pitch, 4)}

    def extents(self, x0):
        at = self.places(x0)
        contact = contact_x(at["gates"][0], self.n.l)
        return {"activ": (x0 - ENCLOSURE, at["x"] + ENCLOSURE), "drain": at["x"], "contact": contact,
                "poly": (contact - PAD_HALF, at["source"] + at["pitch"] + self.out_n.l / 2)}

    def draw(self, drawing, x0):
        self.check()
        at = self.places(x0)
        l = self.n.l

        # series input devices, gates joined across the gap and by the trig pad
        n_row = stack(drawing, x0, N_TOP, [self.n.w] * 2, [l] * 2, "n", hang=True)
        p_row = stack(drawing, x0, P_BOTTOM, [self.p.w] * 2, [l] * 2, "p")
        join_gates(drawing, n_row.gate, p_row.gate)
        trig_metal = gate_contact(drawing, at["gates"][0], l, None, n_row.gate[-1][2])
        drawing.label("Metal1", (trig_metal[0] + trig_metal[2]) / 2, GAP_Y, "trig")

        # supplies and output column
        vss, vdd = n_row.columns[0], p_row.columns[0]
        drawing.rect("Metal1", vss[0], 0, vss[2], vss[3])
        drawing.rect("Metal1", vdd[0], vdd[1], vdd[2], HEIGHT)
        out = at["out"]
        drawing.rect("Metal1", out - PIN_HALF, n_row.columns[2][1], out + PIN_HALF, p_row.columns[2][3])

        # sto contact beside the output column, and the poly bar it drives
        sto = at["sto"]
        drawing.rect("Cont", sto - CONTACT / 2, GAP_Y - CONTACT / 2, sto + CONTACT / 2, GAP_Y + CONTACT / 2)
        drawing.rect("Metal1", out, GAP_Y - CONTACT / 2, sto + CONTACT / 2 + rule("M1.c1"), GAP_Y + CONTACT / 2)

        # feedback devices
        feedback_n = stack(drawing, at["vdd_n"], N_TOP, [self.feedback_n.w], [self.feedback_n.l], "n", hang=True)
        feedback_p = stack(drawing, at["node_p"], P_BOTTOM, [self.feedback_p.w], [self.feedback_p.l], "p")
        vdd_n, vss_p = feedback_n.columns[0], feedback_p.columns[1]
        drawing.rect("Metal1", vdd_n[0], vdd_n[1], vdd_n[2], HEIGHT)
        drawing.rect("Metal1", vss_p[0], 0, vss_p[2], vss_p[3])

        # output inverter
        nmos = sg13_lv_nmos(drawing, at["source"], snap(N_TOP - self.out_n.finger), self.out_n.finger, self.out_n.l,
                            ears="down", pitch=at["pitch"])
        pmos = sg13_lv_pmos(drawing, at["source"], P_BOTTOM, self.out_p.finger, self.out_p.l, ears="up",
                            pitch=at["pitch"])
        join_gates(drawing, nmos.gate, pmos.gate)
        drains = rails_and_drains(drawing, nmos, pmos)

        # sto bar under the feedback gates and the output inverter's gate
        bar = (sto - PAD_HALF, GAP_Y - PAD_HALF, nmos.gate[0][2], GAP_Y + PAD_HALF)
        drawing.rect("GatPoly", *bar)
        for gate in (feedback_n.gate[0], feedback_p.gate[0]):
            drawing.rect("GatPoly", gate[0], min(gate[1], bar[1]), gate[2], max(gate[3], bar[3]))

        # inner nodes in Metal2, each pad grown over its column's strap
        links = (([n_row.columns[1], feedback_n.columns[1]], N_LINK_Y), ([p_row.columns[1], feedback_p.columns[0]], P_LINK_Y))
        for straps, y in links:
            for strap in straps:
                x = (strap[0] + strap[2]) / 2
                bottom, top = min(y - PAD_Y, strap[1]), max(y + PAD_Y, strap[3])
                if y < GAP_Y:
                    bottom = min(bottom, snap(top - rule("M1.d") / (2 * PAD_X), up=False))
                else:
                    top = max(top, snap(bottom + rule("M1.d") / (2 * PAD_X)))
                drawing.rect("Metal1", x - PAD_X, bottom, x + PAD_X, top)
                drawing.rect("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
            left, right = sorted((strap[0] + strap[2]) / 2 for strap in straps)
            drawing.rect("Metal2", left - METAL2_END, y - METAL2_HALF, right + METAL2_END, y + METAL2_HALF)
        return Stage(trig_metal, drains, n_row.gate)
