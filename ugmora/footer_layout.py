"""Tri-modal footer layout"""

import argparse
from pathlib import Path

import klayout.db as db

from ugmora import params as parameters
from ugmora.devices import LAYERS, place, shape_of

# row template, nm (measured from the kit's sg13g2_stdcell rows)
ROW = 3780
HEIGHT = 2 * ROW
SITE = 480
RAIL_HALF = 220
TAP_HALF = 150
TAP_PSD_HALF = 180
TAP_PITCH = 480
TAP_OFFSET = 160
SIDE_OVERHANG = 70
NWELL_OVERHANG = 240
NWELL_LOW = 1750
PSD_BAND = (1760, 3600)

# kit layout rules used in placing, nm
CONT = 160
VIA = 190
VIA_SPACE = 220
VIA_END = 50
TGO_OVER_ACTIV = 270
TGO_TO_ACTIV = 270
TGO_OVER_GATE = 340
TGO_SPACE = 860
NWELL_TO_HV_N = 620
NWELL_OVER_HV_P = 620
NWELL_OVER_LV_P = 310
POLY_END = 180
M1_SPACE = 180
M2_WIDTH = 280
M1_LEAST_LENGTH = 430

# floorplan, nm
MS_LEFT = 860
MS_BOTTOM = 770
SMALL_BOTTOM = 840
X_LINE = (440, 620)
GS_LINE = (2960, 3220)
BAR = 300
STRAP = (1300, 1580)
INVP_BOTTOM = 4700
DN_LINK = (4200, 4460)
DROWSY_PAD = (5480, 5980)
SLEEP_PAD = (1400, 1750)
LV_RIGHT_MARGIN = 320


def nm(value_um):
    return round(value_um * 1000)


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def mirror(shape):
    """Reflect a box about the middle rail into the upper row."""
    return box(shape.left, HEIGHT - shape.bottom, shape.right, HEIGHT - shape.top)


class Footer:
    def __init__(self, params):
        self.params = params
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(params.cell)

    def layer(self, name):
        return self.top.shapes(self.layout.layer(*LAYERS[name]))

    def add(self, name, shape):
        self.layer(name).insert(shape)

    def device(self, model, w_um, l_um, fingers, x, y):
        return place(self.layout, self.top, model, w_um, l_um, fingers, x, y)

    def gate_offset(self, model, w_um, l_um):
        """Distance from a one-finger device's active edge to its gate centre."""
        device = shape_of(self.layout, model, w_um, l_um, 1)[2]
        return device.gates[0].center().x - device.activ.left

    def contact_on(self, shape):
        """A contact in the middle of shape."""
        center = shape.center()
        self.add("Cont", box(center.x - CONT // 2, center.y - CONT // 2, center.x + CONT // 2, center.y + CONT // 2))

    def via_column(self, x, bottom, top):
        """Via1 cuts on a vertical line from bottom to top, with the metal around them."""
        count = max(1, (top - bottom - 2 * VIA_END + VIA_SPACE) // (VIA + VIA_SPACE))
        used = count * VIA + (count - 1) * VIA_SPACE
        start = bottom + (top - bottom - used) // 2
        for index in range(count):
            low = start + index * (VIA + VIA_SPACE)
            self.add("Via1", box(x - VIA // 2, low, x + VIA // 2, low + VIA))
        low, high = start - VIA_END, start + used + VIA_END
        # grow short pads upward only, away from the X line below
        high = max(high, low + M1_LEAST_LENGTH)
        self.add("Metal1", box(x - 105, low, x + 105, high))

    def via_at(self, x, y):
        self.add("Via1", box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def pin(self, name, layer, shape, label_at=None):
        self.add(layer + ".pin", shape)
        where = label_at or shape.center()
        self.layer(layer + ".text").insert(db.Text(name, db.Trans(where.x, where.y)))

    # main switch in both rows
    def draw_switch(self):
        ms = self.params.ms
        half = ms.fingers // 2
        finger = nm(ms.finger_w_um)
        rows = {}
        for row, bottom in (("A", MS_BOTTOM), ("B", HEIGHT - MS_BOTTOM - finger)):
            rows[row] = self.device(ms.model, ms.w_um / 2, ms.l_um, half, MS_LEFT, bottom)
        self.switch = rows

        lower = rows["A"]
        self.vvss_columns = []
        for index, stripe in enumerate(lower.stripes):
            x = stripe.center().x
            if index % 2 == 0:
                # tie sources to the outer VSS rails
                self.add("Metal1", box(stripe.left, 0, stripe.right, stripe.top))
                self.add("Metal1", mirror(box(stripe.left, 0, stripe.right, stripe.top)))
            else:
                self.via_column(x, lower.activ.bottom, lower.activ.top)
                self.via_column(x, HEIGHT - lower.activ.top, HEIGHT - lower.activ.bottom)
                self.vvss_columns.append(x)
                self.add("Metal2", box(x - M2_WIDTH // 2, lower.activ.bottom, x + M2_WIDTH // 2, HEIGHT - lower.activ.bottom))

        # join the gates with a contacted poly bar above each half
        left, right = lower.gates[0].left, lower.gates[-1].right
        bar = box(left, lower.activ.top + POLY_END, right, lower.activ.top + POLY_END + BAR)
        self.add("GatPoly", bar)
        self.add("GatPoly", mirror(bar))
        for gate in lower.gates:
            contact = box(gate.left, bar.bottom, gate.right, bar.top)
            self.contact_on(contact)
            self.contact_on(mirror(contact))
        island = box(left, GS_LINE[0], right, GS_LINE[1])
        self.add("Metal1", island)
        self.add("Metal1", mirror(island))

        # link the two gate islands on Metal2 over a source
        link = lower.stripes[2 if len(lower.stripes) > 2 else 0].center().x
        self.via_at(link, sum(GS_LINE) // 2)
        self.via_at(link, HEIGHT - sum(GS_LINE) // 2)
        self.add("Metal2", box(link - M2_WIDTH // 2, GS_LINE[0] - 15, link + M2_WIDTH // 2, HEIGHT - GS_LINE[0] + 15))
        self.switch_right = lower.activ.right

    # MD1, MD2 and the drowsy inverter
    def draw_drowsy(self):
        md, inverter = self.params.md, self.params.inverter
        start = self.switch_right + NWELL_TO_HV_N + NWELL_OVER_HV_P

        # MD2 then MD1 on one active: VSS, X, VVSS
        pair = self.device(md.model, 2 * md.w_um, md.l_um, 2, start, SMALL_BOTTOM)
        drowsy_gate, sleep_gate = pair.gates[1], pair.gates[0]
        center = drowsy_gate.center().x

        # inverter on the MD1 gate line, PMOS low and NMOS high in the upper row
        offset = self.gate_offset(inverter.pmos_model, inverter.wp_um, inverter.lp_um)
        invp = self.device(inverter.pmos_model, inverter.wp_um, inverter.lp_um, 1, center - offset, INVP_BOTTOM)
        offset = self.gate_offset(inverter.nmos_model, inverter.wn_um, inverter.ln_um)
        wn = nm(inverter.wn_um)
        invn = self.device(inverter.nmos_model, inverter.wn_um, inverter.ln_um, 1, center - offset, HEIGHT - SMALL_BOTTOM - wn)

        vss, x_node, vvss = pair.stripes
        self.add("Metal1", box(vss.left, 0, vss.right, vss.top))
        self.add("Metal1", box(x_node.left, X_LINE[0], x_node.right, x_node.bottom))
        self.x_line_left = x_node.left
        self.via_column(vvss.center().x, pair.activ.bottom, pair.activ.top)
        self.add("Metal2", box(vvss.center().x - M2_WIDTH // 2, pair.activ.bottom, vvss.center().x + M2_WIDTH // 2, STRAP[1]))
        self.add("Metal2", box(self.vvss_columns[0] - M2_WIDTH // 2, STRAP[0], vvss.center().x + M2_WIDTH // 2, STRAP[1]))

        # DROWSY line from MD1 up through both inverter gates
        wide = drowsy_gate.width()
        self.add("GatPoly", box(drowsy_gate.left, drowsy_gate.top, drowsy_gate.right, invp.activ.bottom - POLY_END))
        self.add("GatPoly", box(drowsy_gate.left, invp.activ.top + POLY_END, drowsy_gate.right, invn.activ.bottom - POLY_END))
        pad = box(center - wide // 2, DROWSY_PAD[0], center + wide // 2, DROWSY_PAD[1])
        self.contact_on(pad)
        dn_left, dn_right = invn.stripes[0], invp.stripes[0]
        drowsy_pin = box(max(dn_left.right, dn_right.right) + 200, DROWSY_PAD[0], center + 400, DROWSY_PAD[1])
        self.add("Metal1", drowsy_pin)
        self.pin("DROWSY", "Metal1", drowsy_pin)

        # DROWSY_N from both drains down to the MD2 gate
        dn_x0 = min(dn_left.left, dn_right.left)
        dn_x1 = max(dn_left.right, dn_right.right)
        self.add("Metal1", box(dn_x0, DN_LINK[0], dn_x1, invn.activ.top))
        self.add("GatPoly", box(sleep_gate.left, sleep_gate.top, sleep_gate.right, DN_LINK[1] + 20))
        md2_contact = box(sleep_gate.left, DN_LINK[0] - 20, sleep_gate.right, DN_LINK[1] + 20)
        self.contact_on(md2_contact)
        self.add("Metal1", box(md2_contact.center().x - CONT // 2, DN_LINK[0], dn_x1, DN_LINK[1]))

        # inverter sources to the rails
        vdd_stripe, vss_stripe = invp.stripes[1], invn.stripes[1]
        self.add("Metal1", box(vdd_stripe.left, ROW, vdd_stripe.right, vdd_stripe.top))
        self.add("Metal1", box(vss_stripe.left, vss_stripe.bottom, vss_stripe.right, HEIGHT))

        # one thick-oxide region over every hv device
        right = max(pair.activ.right, invp.activ.right, invn.activ.right)
        # keep half the least oxide spacing from the outer edges, so that stacked footers keep 0.86 um apart
        self.add("ThickGateOx", box(MS_LEFT - TGO_OVER_ACTIV, TGO_SPACE // 2, right + TGO_OVER_ACTIV, HEIGHT - TGO_SPACE // 2))
        self.thick_right = right + TGO_OVER_ACTIV

        # NWell of the inverter PMOS, joined to the column of thin devices
        self.pmos_well = box(invp.activ.left - NWELL_OVER_HV_P, invp.activ.bottom - NWELL_OVER_HV_P,
                             invp.activ.right + NWELL_OVER_HV_P, invp.activ.top + NWELL_OVER_HV_P)

    # MS1 and MS2 on one SLEEP gate, in the style of a kit inverter
    def draw_sleep(self):
        ms1, ms2 = self.params.ms1, self.params.ms2
        left = self.thick_right + TGO_TO_ACTIV
        nmos = self.device(ms2.model, ms2.w_um, ms2.l_um, 1, left, SMALL_BOTTOM)
        offset = self.gate_offset(ms1.model, ms1.w_um, ms1.l_um)
        gate = nmos.gates[0]
        pmos = self.device(ms1.model, ms1.w_um, ms1.l_um, 1, gate.center().x - offset, 2075)

        # X enters the NMOS source from the left, under its drain
        gs_n, x_n = nmos.stripes
        gs_p, vdd_p = pmos.stripes
        self.add("Metal1", box(x_n.left, X_LINE[0], x_n.right, x_n.top))
        self.add("Metal1", box(self.x_line_left, X_LINE[0], x_n.right, X_LINE[1]))

        # GS down the left side and over to the switch gates
        self.add("Metal1", box(min(gs_n.left, gs_p.left), gs_n.bottom, max(gs_n.right, gs_p.right), gs_p.top))
        self.add("Metal1", box(self.switch.get("A").gates[0].left, GS_LINE[0], max(gs_n.right, gs_p.right), GS_LINE[1]))
        self.add("Metal1", box(vdd_p.left, vdd_p.bottom, vdd_p.right, ROW))

        # SLEEP contact to the right of the gate
        self.add("GatPoly", box(gate.left, gate.top, gate.right, pmos.gates[0].bottom))
        pad = box(gate.left, SLEEP_PAD[0] + 25, gate.left + 320, SLEEP_PAD[1] - 25)
        self.add("GatPoly", pad)
        self.add("Cont", box(gate.left + 90, pad.center().y - CONT // 2, gate.left + 90 + CONT, pad.center().y + CONT // 2))
        sleep_pin = box(gate.left + 90, SLEEP_PAD[0], max(x_n.right, vdd_p.right) + 100, SLEEP_PAD[1])
        self.add("Metal1", sleep_pin)
        self.pin("SLEEP", "Metal1", sleep_pin)

        right = max(nmos.activ.right, pmos.activ.right) + LV_RIGHT_MARGIN
        self.width = -(-right // SITE) * SITE
        self.thin_left = left
        self.psd_left = pmos.activ.left - 180
        self.thin_well = box(pmos.activ.left - NWELL_OVER_LV_P, NWELL_LOW, self.width + NWELL_OVERHANG, HEIGHT - NWELL_LOW)

    # rails, taps, wells and pins
    def draw_rows(self):
        width = self.width
        for y in (0, ROW, HEIGHT):
            self.add("Metal1", box(0, y - RAIL_HALF, width, y + RAIL_HALF))

        # substrate ties under both VSS rails, across the whole cell
        for y in (0, HEIGHT):
            self.add("Activ", box(0, y - TAP_HALF, width, y + TAP_HALF))
            self.add("pSD", box(-SIDE_OVERHANG, y - TAP_PSD_HALF, width + SIDE_OVERHANG, y + TAP_PSD_HALF))
            for x in range(TAP_OFFSET, width - CONT, TAP_PITCH):
                self.add("Cont", box(x, y - CONT // 2, x + CONT, y + CONT // 2))

        # well tie under VDD, only beside the thin devices
        tie_left = self.thick_right + TGO_TO_ACTIV
        self.add("Activ", box(tie_left, ROW - TAP_HALF, width, ROW + TAP_HALF))
        for x in range(TAP_OFFSET, width - CONT, TAP_PITCH):
            if x - 70 >= tie_left:
                self.add("Cont", box(x, ROW - CONT // 2, x + CONT, ROW + CONT // 2))

        self.add("pSD", box(self.psd_left, PSD_BAND[0], width + SIDE_OVERHANG, PSD_BAND[1]))
        well = db.Region(self.thin_well)
        well += db.Region(box(self.pmos_well.left, self.pmos_well.bottom, width + NWELL_OVERHANG, self.pmos_well.top))
        self.layer("NWell").insert(well.merged())

        self.add("prBoundary", box(0, 0, width, HEIGHT))
        self.pin("VSS", "Metal1", box(0, -RAIL_HALF, width, RAIL_HALF))
        self.pin("VSS", "Metal1", box(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF))
        self.pin("VDD", "Metal1", box(0, ROW - RAIL_HALF, width, ROW + RAIL_HALF))
        for x in self.vvss_columns:
            shape = box(x - M2_WIDTH // 2, MS_BOTTOM, x + M2_WIDTH // 2, HEIGHT - MS_BOTTOM)
            self.add("Metal2.pin", shape)
        self.layer("Metal2.text").insert(db.Text("VVSS", db.Trans(self.vvss_columns[0], ROW)))

    def draw(self):
        self.draw_switch()
        self.draw_drowsy()
        self.draw_sleep()
        self.draw_rows()
        for name in ("Metal1", "Metal2", "GatPoly", "Activ", "pSD", "ThickGateOx"):
            merged = db.Region(self.layer(name)).merged()
            self.layer(name).clear()
            self.layer(name).insert(merged)
        return self




def build(params, gds):
    footer = Footer(params).draw()
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    footer.layout.write(str(gds), options)
    return footer


def main():
    parser = argparse.ArgumentParser(description="draw the tri-modal footer")
    parser.add_argument("params")
    parser.add_argument("gds")
    args = parser.parse_args()
    params = parameters.load(args.params)
    footer = build(params, args.gds)
    print(f"wrote {args.gds}: {params.cell}, {footer.width / 1000:g} um by {HEIGHT / 1000:g} um")


if __name__ == "__main__":
    main()
