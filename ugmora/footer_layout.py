"""Tri-modal footer layout"""

import argparse
import math
import sys

import klayout.db as db

from ugmora import params as parameters
from ugmora.devices import GRID, LAYERS, place, run_folder, shape_of, snap, write_gds

# row template, nm, measured from the kit's sg13g2_stdcell rows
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
PMOS_BOTTOM = 2075
PCELL_PSD_OVER_ACTIV = 300

# kit layout rules used in placing, nm
CONT = 160
VIA = 190
VIA_SPACE = 220
VIA_END = 50
ACTIV_SPACE = 210
POLY_END = 180
POLY_TO_ACTIV = 70
POLY_OVER_CONT = 70
ACTIV_OVER_CONT = 70
CONT_SPACE = 180
POLY_SPACE = 180
M1_OVER_CONT_END = 50
M1_SPACE = 180
M1_WIDE_SPACE = 220
M1_LEAST_LENGTH = 430
M2_WIDTH = 280
M2_SPACE = 210
# Metal2 track pitch of the block's routing grid (ORFS ihp-sg13g2 make_tracks.tcl)
M2_PITCH = 420
# Via1 landing on a Metal1 pin and its Metal2 pad, both with 0.05 um ends (V1.c1)
LANDING_LONG = VIA + 2 * VIA_END
LANDING_SHORT = VIA + 2 * 10
PAD_SHORT = VIA + 2 * 5
TGO_OVER_ACTIV = 270
TGO_TO_ACTIV = 270
TGO_OVER_GATE = 340
TGO_SPACE = 860
NWELL_TO_HV_N = 620
NWELL_TO_LV_N = 310
NWELL_OVER_HV_P = 620
NWELL_OVER_LV_P = 310
NWELL_OVER_TIE = 240
NWELL_SPACE = 620
PSD_OVER_ACTIV = 180
PSD_TO_LV_GATE = 300

# Metal2 keeps this far from every rail centre: half the 0.29 um Metal2 pad of a
# power-grid via stack (ORFS ihp-sg13g2 pdn.tcl, Metal1 to TopMetal1) plus 0.21 um of spacing
RAIL_KEEPOUT = 145 + 210

# floorplan, nm
# the widest NWell overhang of a kit cell (sg13g2_dlhq_1, sg13g2_slgcp_1)
NEIGHBOUR_NWELL_OVERHANG = 300
MS_LEFT = NEIGHBOUR_NWELL_OVERHANG + NWELL_TO_HV_N
MS_BOTTOM = TGO_SPACE // 2 + TGO_OVER_GATE
BAR = 300
SMALL_BOTTOM = 820
# a wider MS2 grows down from here, clear of the SLEEP pad above it by M1.b
SMALL_TOP = 1270
SLEEP_PAD = (1450, 1800)
DROWSY_BAR = 280
DN_CONTACT_DROP = 600
LANDING = 210
LINK_LEFT = 260
LINK_HALF = CONT // 2 + POLY_OVER_CONT
LINK_LANDING_GROWTH = 130

# An hv MS1 hangs from the highest top at which its oxide keeps TGO.e to the oxide of the drowsy
# devices above the VDD rail. A wider finger reaches down to a well edge lowered locally to NW.d
# above the tallest MS2.
HV_PMOS = "sg13_hv_pmos"
HV_PMOS_TOP = ROW + TAP_HALF + TGO_TO_ACTIV - TGO_SPACE - TGO_OVER_GATE
HV_PMOS_BOTTOM = SMALL_TOP + NWELL_TO_LV_N + NWELL_OVER_HV_P
# Via1 of MS1's GS strap, as high as its Metal1 landing stays clear of the VDD rail
GS_STRAP_Y = ROW - RAIL_HALF - M1_SPACE - VIA_END - VIA // 2


# the models of each device that this cell's thick-oxide and well layout fits
DRAWN_MODELS = {"ms": ("sg13_hv_nmos",), "ms1": ("sg13_hv_pmos", "sg13_lv_pmos"), "ms2": ("sg13_lv_nmos",),
                "md": ("sg13_hv_nmos",), "inverter PMOS": ("sg13_hv_pmos",)}


class LayoutError(ValueError):
    pass


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def mirror(shape):
    """Reflect a box about the middle rail into the upper row."""
    return box(shape.left, HEIGHT - shape.bottom, shape.right, HEIGHT - shape.top)


def mid(low, high):
    """The middle of a span, on the grid, so that shapes centred on it keep to the grid."""
    return snap((low + high) // 2)


def mid_x(shape):
    return mid(shape.left, shape.right)


def mid_y(shape):
    return mid(shape.bottom, shape.top)


def square(x, y, size):
    return box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class Footer:
    def __init__(self, params):
        self.params = params
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(params.cell)
        self.pins = {}
        self.check_sizes()

    def check_sizes(self):
        ms, md, inverter = self.params.ms, self.params.md, self.params.inverter
        drawn = {"ms": ms.model, "ms1": self.params.ms1.model, "ms2": self.params.ms2.model, "md": md.model,
                 "inverter PMOS": inverter.pmos_model}
        for name, model in drawn.items():
            if model not in DRAWN_MODELS[name]:
                raise LayoutError(f"{self.params.cell}: this generator draws {name} as {' or '.join(DRAWN_MODELS[name])} "
                                  f"only (got {model})")
        finger = round(ms.finger_w_um * 1000)
        island_top = MS_BOTTOM + finger + POLY_END + BAR - 20
        if island_top > ROW - RAIL_HALF - M1_WIDE_SPACE:
            raise LayoutError(f"{self.params.cell}: an MS finger of {ms.finger_w_um:g} um does not fit one row under its gate bar")
        if ms.fingers % 4:
            raise LayoutError(f"{self.params.cell}: MS must have an even number of fingers in each row, "
                              f"so that both ends are drains (got {ms.fingers} in all)")
        shared = (inverter.nmos_model, inverter.wn_um, inverter.ln_um) == (md.model, md.w_um, md.l_um)
        if not shared:
            raise LayoutError(f"{self.params.cell}: MD1, MD2 and the inverter NMOS share one active area, "
                              "so [md] and the inverter's NMOS must have the same model, width and length")
        if SMALL_TOP - round(self.params.ms2.w_um * 1000) < TAP_PSD_HALF + PSD_TO_LV_GATE:
            raise LayoutError(f"{self.params.cell}: an MS2 of {self.params.ms2.w_um:g} um comes within "
                              f"{PSD_TO_LV_GATE / 1000:g} um of the substrate tie's pSD")
        self.check_pull_up()

    def check_pull_up(self):
        ms1 = self.params.ms1
        most, _ = parameters.footer_greatest("ms1.fingers", ms1.model)
        if not 1 <= ms1.fingers <= most:
            raise LayoutError(f"{self.params.cell}: MS1 of {ms1.model} is drawn in 1 to {most} fingers "
                              f"(got {ms1.fingers})")
        finger = round(ms1.finger_w_um * 1000)
        if ms1.model == HV_PMOS and HV_PMOS_TOP - finger < HV_PMOS_BOTTOM:
            raise LayoutError(f"{self.params.cell}: an MS1 finger of {ms1.finger_w_um:g} um of {ms1.model} does not fit "
                              "between the well edge lowered over MS2 and the oxide space under the VDD rail")
        if ms1.model != HV_PMOS and PMOS_BOTTOM + finger + PCELL_PSD_OVER_ACTIV > PSD_BAND[1]:
            raise LayoutError(f"{self.params.cell}: an MS1 finger of {ms1.finger_w_um:g} um of {ms1.model} "
                              "does not fit the PMOS band")

    def layer(self, name):
        return self.top.shapes(self.layout.layer(*LAYERS[name]))

    def add(self, name, shape):
        self.layer(name).insert(shape)

    def device(self, model, w_um, l_um, fingers, x, y, drop=("ThickGateOx",)):
        return place(self.layout, self.top, model, w_um, l_um, fingers, x, y, drop)

    def gate_offset(self, model, w_um, l_um):
        """Distance from a one-finger device's active edge to its gate centre."""
        device = shape_of(self.layout, model, w_um, l_um, 1)[2]
        return mid_x(device.gates[0]) - device.activ.left

    def contacts(self, area):
        cuts = db.Region(self.layer("Cont")) & db.Region(area)
        return sorted((piece.bbox() for piece in cuts.each()), key=lambda piece: (piece.bottom, piece.left))

    def via_pad(self, x, bottom, top, upward=True):
        """Via1 cuts on a vertical line, with Metal1 around them grown to the least area."""
        count = max(1, (top - bottom - 2 * VIA_END + VIA_SPACE) // (VIA + VIA_SPACE))
        used = count * VIA + (count - 1) * VIA_SPACE
        start = snap(bottom + (top - bottom - used) // 2)
        for index in range(count):
            low = start + index * (VIA + VIA_SPACE)
            self.add("Via1", box(x - VIA // 2, low, x + VIA // 2, low + VIA))
        low, high = start - VIA_END, start + used + VIA_END
        if upward:
            high = max(high, low + M1_LEAST_LENGTH)
        else:
            low = min(low, high - M1_LEAST_LENGTH)
        self.add("Metal1", box(x - 105, low, x + 105, high))

    def pin(self, name, layer, shape):
        self.add(layer + ".pin", shape)
        self.pins.setdefault(name, []).append(shape)
        self.layer(layer + ".text").insert(db.Text(name, db.Trans(mid_x(shape), mid_y(shape))))

    # main switch, half in each row, drains at both ends
    def draw_switch(self):
        ms = self.params.ms
        half = ms.fingers // 2
        finger = round(ms.finger_w_um * 1000)
        lower = self.device(ms.model, ms.w_um / 2, ms.l_um, half, MS_LEFT, MS_BOTTOM)
        upper = self.device(ms.model, ms.w_um / 2, ms.l_um, half, MS_LEFT, HEIGHT - MS_BOTTOM - finger)
        self.lower, self.upper = lower, upper

        # tie sources to the outer rails and lift drains to Metal2, one line in each row
        self.vvss_columns = []
        for index, stripe in enumerate(lower.stripes):
            x = mid_x(stripe)
            if (half - index) % 2:
                self.add("Metal1", box(stripe.left, 0, stripe.right, stripe.top))
                self.add("Metal1", mirror(box(stripe.left, 0, stripe.right, stripe.top)))
                continue
            self.vvss_columns.append(x)
            for device in (lower, upper):
                self.via_pad(x, device.activ.bottom, device.activ.top, upward=device is self.upper)
                self.add("Metal2", box(x - M2_WIDTH // 2, device.activ.bottom, x + M2_WIDTH // 2, device.activ.top))

        # strap the drain lines of each row
        middle = mid_y(lower.activ)
        strap = box(self.vvss_columns[0] - M2_WIDTH // 2, middle - M2_WIDTH // 2, self.vvss_columns[-1] + M2_WIDTH // 2, middle + M2_WIDTH // 2)
        self.add("Metal2", strap)
        self.add("Metal2", mirror(strap))

        # run every gate straight across the middle rail, so that no metal but the rail crosses it
        for low, high in zip(lower.gates, upper.gates):
            self.add("GatPoly", box(low.left, low.top, low.right, high.bottom))

        # contacted poly bar over the lower half, the GS island
        left, right = lower.gates[0].left, lower.gates[-1].right
        bar = box(left, lower.activ.top + POLY_END, right, lower.activ.top + POLY_END + BAR)
        self.add("GatPoly", bar)
        for gate in lower.gates:
            self.add("Cont", square(mid_x(gate), mid_y(bar), CONT))
        self.gs_line = (bar.bottom + 20, bar.top - 20)
        first = mid_x(lower.gates[0])
        self.add("Metal1", box(first - CONT // 2 - M1_OVER_CONT_END, self.gs_line[0], right, self.gs_line[1]))

        # join the two halves' VVSS through a poly link at the left edge
        drain = lower.stripes[0]
        self.poly_link(LINK_LEFT, drain.right)
        self.add("Metal1", box(drain.left, lower.activ.top, drain.right, ROW - RAIL_HALF - M1_SPACE))
        self.add("Metal1", mirror(box(drain.left, lower.activ.top, drain.right, ROW - RAIL_HALF - M1_SPACE)))

    def poly_link(self, left, metal_right):
        """Poly strip across the middle rail, contacted just clear of the rail on both sides."""
        low_cut = ROW - RAIL_HALF - M1_SPACE - LANDING // 2
        cuts = [left + POLY_OVER_CONT + CONT // 2 + step * (CONT + CONT_SPACE) for step in range(2)]
        right = cuts[-1] + CONT // 2 + POLY_OVER_CONT
        self.add("GatPoly", box(left, low_cut - CONT // 2 - POLY_OVER_CONT, right, HEIGHT - low_cut + CONT // 2 + POLY_OVER_CONT))
        for y in (low_cut, HEIGHT - low_cut):
            for x in cuts:
                self.add("Cont", square(x, y, CONT))
            self.add("Metal1", box(cuts[0] - CONT // 2 - M1_OVER_CONT_END, y - LANDING // 2, metal_right, y + LANDING // 2))

    # MD1, MD2 and the inverter NMOS on one active area, sharing the last MS drain
    def draw_drowsy(self):
        md, inverter, upper = self.params.md, self.params.inverter, self.upper
        # share the diffusion of the last MS drain, with the MD1 gate just clear of the MS active area
        # and the trio's top flush with the MS top, as far from the well below as the row allows (NW.d1)
        probe = shape_of(self.layout, md.model, 3 * md.w_um, md.l_um, 3)[2]
        start = upper.activ.right + POLY_TO_ACTIV + 10 - (probe.gates[0].left - probe.activ.left)
        bottom = upper.activ.top - probe.activ.height()
        kept = self.contacts(upper.activ)
        trio = self.device(md.model, 3 * md.w_um, md.l_um, 3, start, bottom)
        if trio.activ.bottom < HEIGHT - NWELL_LOW + NWELL_TO_HV_N:
            raise LayoutError(f"{self.params.cell}: MD1 and MD2 come within {NWELL_TO_HV_N / 1000:g} um of the well below them")

        # drop the trio's own contacts on the shared stripe, which sit off the MS contacts
        shared = box(trio.activ.left, trio.activ.bottom, trio.gates[0].left, trio.activ.top)
        cuts = self.layer("Cont")
        for shape in list(cuts.each_overlapping(shared)):
            if shape.bbox() not in kept:
                cuts.erase(shape)
        self.trio = trio
        vvss, x_node, vss, drowsy_n = trio.stripes
        md1, md2, invn = trio.gates

        # inverter PMOS under the inverter NMOS gate, clear of the well tie by the oxide rules
        thick_bottom = ROW + TAP_HALF + TGO_TO_ACTIV
        invp_x = mid_x(invn) - self.gate_offset(inverter.pmos_model, inverter.wp_um, inverter.lp_um)
        invp = self.device(inverter.pmos_model, inverter.wp_um, inverter.lp_um, 1, invp_x, thick_bottom + TGO_OVER_GATE)
        self.invp = invp

        # VSS up to the top rail
        self.add("Metal1", box(vss.left, vss.bottom, vss.right, HEIGHT))

        # DROWSY: contacts on MD1 and the inverter gate joined by a Metal1 bar, the pin
        cut_y = trio.activ.bottom - M1_SPACE - DROWSY_BAR // 2
        for gate in (md1, invn):
            self.add("GatPoly", box(gate.left, cut_y - CONT // 2 - POLY_OVER_CONT, gate.right, gate.bottom))
            self.add("Cont", square(mid_x(gate), cut_y, CONT))
        drowsy = box(mid_x(md1) - CONT // 2 - M1_OVER_CONT_END, cut_y - DROWSY_BAR // 2, mid_x(invn) + CONT // 2 + M1_OVER_CONT_END, cut_y + DROWSY_BAR // 2)
        self.add("Metal1", drowsy)
        self.pin("DROWSY", "Metal1", drowsy)
        wide_bottom = invp.activ.top + POLY_END
        self.add("GatPoly", box(invn.left, wide_bottom, invn.right, cut_y))

        # DROWSY_N: both drains, and a contact low on the MD2 gate
        dn_left = min(drowsy_n.left, invp.stripes[1].left)
        dn_right = max(drowsy_n.right, invp.stripes[1].right)
        self.add("Metal1", box(dn_left, invp.activ.bottom, dn_right, trio.activ.top))
        dn_y = cut_y - DN_CONTACT_DROP
        self.add("GatPoly", box(md2.left, dn_y - CONT // 2 - POLY_OVER_CONT, md2.right, md2.bottom))
        self.add("Cont", square(mid_x(md2), dn_y, CONT))
        self.add("Metal1", box(mid_x(md2) - CONT // 2 - M1_OVER_CONT_END, dn_y - DROWSY_BAR // 2, dn_right, dn_y + DROWSY_BAR // 2))

        # inverter PMOS source down to VDD
        source = invp.stripes[0]
        self.add("Metal1", box(source.left, ROW, source.right, source.top))

        # X lifted to Metal2 for the trip down to MS2
        self.via_pad(mid_x(x_node), trio.activ.bottom, trio.activ.top)
        self.x_riser = mid_x(x_node)
        self.riser_top = mid_y(trio.activ) + VIA // 2 + VIA_END

        # thick oxide over the switch and, in the upper row, over the drowsy devices
        right = max(trio.activ.right, invp.activ.right) + TGO_OVER_ACTIV
        main = box(MS_LEFT - TGO_OVER_ACTIV, TGO_SPACE // 2, self.lower.activ.right + TGO_OVER_ACTIV, HEIGHT - TGO_SPACE // 2)
        upper_part = box(main.right, thick_bottom, right, HEIGHT - TGO_SPACE // 2)
        self.layer("ThickGateOx").insert((db.Region(main) + db.Region(upper_part)).merged())
        self.thick = (main.right, right)

    # MS1 and MS2 on one SLEEP gate, in the style of a kit inverter
    def draw_sleep(self):
        ms1, ms2 = self.params.ms1, self.params.ms2
        thick = ms1.model == HV_PMOS
        well_left = self.lower.activ.right + NWELL_TO_HV_N
        n_probe = shape_of(self.layout, ms2.model, ms2.w_um, ms2.l_um, 1)[2]
        p_probe = shape_of(self.layout, ms1.model, ms1.w_um, ms1.l_um, ms1.fingers)[2]
        nmos_offset = mid_x(n_probe.gates[0]) - n_probe.activ.left
        pmos_offset = mid_x(p_probe.gates[0]) - p_probe.activ.left
        enclosure = NWELL_OVER_HV_P if thick else NWELL_OVER_LV_P
        left = max(self.thick[0] + TGO_TO_ACTIV, well_left + enclosure + pmos_offset - nmos_offset)

        # move right until the X link's Metal2 landing, left of the GS strip, clears the last VVSS line (M2.b)
        gs_reach = min(n_probe.stripes[0].left, nmos_offset - pmos_offset + p_probe.stripes[0].left)
        link_floor = mid_x(self.lower.stripes[-1]) + M2_WIDTH + M2_SPACE
        left = max(left, link_floor + M1_SPACE + VIA // 2 + VIA_END - gs_reach)
        nmos = self.device(ms2.model, ms2.w_um, ms2.l_um, 1, left, min(SMALL_BOTTOM, SMALL_TOP - round(ms2.w_um * 1000)))
        gate = nmos.gates[0]

        # place MS1 without the PCell's well, which the rows' well and a lowered edge replace
        bottom = HV_PMOS_TOP - round(ms1.finger_w_um * 1000) if thick else PMOS_BOTTOM
        pmos = self.device(ms1.model, ms1.w_um, ms1.l_um, ms1.fingers, mid_x(gate) - pmos_offset, bottom,
                           drop=("ThickGateOx", "NWell"))
        gs_n, x_n = nmos.stripes
        gs_p, vdd_p = pmos.stripes[:2]

        # GS down the left side and across to the switch gates, VDD up to the rail
        # Run GS up through the landing of MS1's GS strap, because a GS line that stops just under
        # the wider landing leaves a Metal1 notch (M1.b).
        gs_left, gs_right = min(gs_n.left, gs_p.left), max(gs_n.right, gs_p.right)
        gs_top = GS_STRAP_Y + VIA // 2 + VIA_END if ms1.fingers > 1 else max(gs_p.top, self.gs_line[1])
        self.add("Metal1", box(gs_left, gs_n.bottom, gs_right, gs_top))
        self.add("Metal1", box(mid_x(self.lower.gates[0]) - CONT // 2 - M1_OVER_CONT_END, self.gs_line[0], gs_right, self.gs_line[1]))
        for stripe in pmos.stripes[1::2]:
            self.add("Metal1", box(stripe.left, stripe.bottom, stripe.right, ROW))

        # X crosses the middle rail in poly, between the switch and the well tie
        tie_left = max(well_left + NWELL_OVER_TIE, self.thick[0] + TGO_TO_ACTIV)
        link = min(tie_left - POLY_TO_ACTIV - LINK_HALF, gs_left - M1_SPACE - VIA // 2 - VIA_END)
        if link - LINK_HALF < self.lower.gates[-1].right + POLY_SPACE:
            raise LayoutError(f"{self.params.cell}: no room for the X link beside the switch")
        reach = VIA // 2 + VIA_END
        # keep the X line a Metal2 space below MS1's GS strap where long MS fingers raise it
        low_cut = min(self.gs_line[0] - M1_SPACE - LANDING // 2, GS_STRAP_Y - M2_WIDTH // 2 - M2_SPACE - reach)
        high_cut = ROW + RAIL_HALF + M1_SPACE + LANDING // 2
        self.add("GatPoly", box(link - LINK_HALF, low_cut - LINK_HALF, link + LINK_HALF, high_cut + LINK_HALF))
        for y in (low_cut, high_cut):
            self.add("Cont", square(link, y, CONT))
            self.add("Via1", square(link, y, VIA))
            # grow each landing away from the rail to the least Metal1 area
            low, high = y - LANDING // 2, y + LANDING // 2
            low, high = (low, high + LINK_LANDING_GROWTH) if y > ROW else (low - LINK_LANDING_GROWTH, high)
            self.add("Metal1", box(link - VIA // 2 - VIA_END, low, link + VIA // 2 + VIA_END, high))

        # X on Metal2 from MD1 down to the link, and from the link to the MS2 source
        riser, x = self.x_riser, mid_x(x_n)
        self.add("Metal2", box(riser - M2_WIDTH // 2, high_cut - reach, riser + M2_WIDTH // 2, self.riser_top))
        self.add("Metal2", box(min(link, riser) - M2_WIDTH // 2, high_cut - reach, max(link, riser) + M2_WIDTH // 2, high_cut + reach))
        self.add("Metal2", box(link - M2_WIDTH // 2, low_cut - reach, x + M2_WIDTH // 2, low_cut + reach))
        self.via_pad(x, nmos.activ.bottom, nmos.activ.top, upward=False)
        self.add("Metal2", box(x - M2_WIDTH // 2, nmos.activ.bottom - 40, x + M2_WIDTH // 2, low_cut + reach))

        # SLEEP contact to the right of the gate
        # join the two gates across their wider extent, which leaves no notch under a longer MS1 gate
        upper = pmos.gates[0]
        join = box(min(gate.left, upper.left), gate.top, max(gate.right, upper.right), upper.bottom)
        self.add("GatPoly", join)
        pad_y = sum(SLEEP_PAD) // 2
        cut_x = max(gate.left + POLY_OVER_CONT + CONT // 2 + 20, gs_right + M1_SPACE + CONT // 2)
        self.add("GatPoly", box(gate.left, pad_y - 150, cut_x + CONT // 2 + POLY_OVER_CONT, pad_y + 150))
        self.add("Cont", square(cut_x, pad_y, CONT))
        # reach past the X riser by a whole Metal2 track and a Via1 landing, or the router finds no access point
        access = x + M2_WIDTH // 2 + M2_SPACE + M2_PITCH + LANDING_LONG
        sleep_pin = box(cut_x - CONT // 2, SLEEP_PAD[0], max(x_n.right + 100, vdd_p.right + 100, access), SLEEP_PAD[1])
        self.add("Metal1", sleep_pin)
        self.pin("SLEEP", "Metal1", sleep_pin)

        # further MS1 fingers: gates down to a poly bar under the SLEEP pin, GS stripes on a Metal2 strap
        if ms1.fingers > 1:
            self.add("GatPoly", box(gate.left, pad_y - 150, pmos.gates[-1].right, pad_y + 150))
            for finger in pmos.gates[1:]:
                self.add("GatPoly", box(finger.left, pad_y - 150, finger.right, finger.bottom))

            # fill the gap between a longer MS2 gate's join and the second gate where it is under the poly space
            second = pmos.gates[1]
            if second.left - join.right < POLY_SPACE:
                self.add("GatPoly", box(join.right, pad_y - 150, second.left, second.bottom))
            self.gs_strap(mid(gs_left, gs_right), pmos.stripes[2::2])

        self.pmos = pmos
        self.well_left = well_left
        self.tie_left = tie_left
        self.well_drop = None
        right = max(nmos.activ.right + ACTIV_SPACE // 2, self.thick[1] + TGO_SPACE // 2, sleep_pin.right + M1_SPACE // 2,
                    pmos.activ.right + PSD_OVER_ACTIV - SIDE_OVERHANG)

        # thick oxide over an hv MS1, merged with the switch's, which is closer than TGO.e
        if thick:
            oxide = box(self.thick[0], pmos.activ.bottom - TGO_OVER_GATE, pmos.activ.right + TGO_OVER_ACTIV, pmos.activ.top + TGO_OVER_GATE)
            self.add("ThickGateOx", oxide)
            right = max(right, oxide.right + TGO_SPACE // 2)

        # lower the well under a wide hv finger, and past its right end only as far as NW.c1 needs
        # round the corner, so that it stays half the NW.b space inside the cell side
        rise = pmos.activ.bottom - NWELL_LOW
        if thick and rise < NWELL_OVER_HV_P:
            corner = -(-math.ceil(math.sqrt(NWELL_OVER_HV_P ** 2 - rise ** 2)) // GRID) * GRID
            self.well_drop = box(well_left, pmos.activ.bottom - NWELL_OVER_HV_P, pmos.activ.right + corner, NWELL_LOW)
            right = max(right, self.well_drop.right + NWELL_SPACE // 2)
        self.width = -(-right // SITE) * SITE

    def gs_strap(self, first, stripes):
        """Join the GS line (at x = first) and MS1's further GS stripes on a Metal2 strap under the VDD rail."""
        y = GS_STRAP_Y
        for stripe in stripes:
            self.add("Metal1", box(stripe.left, stripe.bottom, stripe.right, y))
        columns = [first] + [mid_x(stripe) for stripe in stripes]
        for x in columns:
            self.add("Metal1", box(x - LANDING_SHORT // 2, y - VIA // 2 - VIA_END, x + LANDING_SHORT // 2, y + VIA // 2 + VIA_END))
            self.add("Via1", square(x, y, VIA))
        self.add("Metal2", box(columns[0] - VIA // 2 - VIA_END, y - M2_WIDTH // 2, columns[-1] + VIA // 2 + VIA_END, y + M2_WIDTH // 2))

    # rails, taps, wells, implants and pins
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

        # well tie under VDD, only inside the well and clear of the thick oxide
        tie_left = self.tie_left
        self.add("Activ", box(tie_left, ROW - TAP_HALF, width, ROW + TAP_HALF))
        for x in range(TAP_OFFSET, width - CONT, TAP_PITCH):
            if x - 70 >= tie_left:
                self.add("Cont", box(x, ROW - CONT // 2, x + CONT, ROW + CONT // 2))

        well = box(self.well_left, NWELL_LOW, width + NWELL_OVERHANG, HEIGHT - NWELL_LOW)
        if (db.Region(self.invp.activ.enlarged(NWELL_OVER_HV_P, NWELL_OVER_HV_P)) - db.Region(well)).count():
            raise LayoutError(f"{self.params.cell}: the well does not enclose the inverter PMOS by {NWELL_OVER_HV_P / 1000:g} um")
        self.add("NWell", well)
        if self.well_drop is not None:
            self.add("NWell", self.well_drop)
        self.add("pSD", box(self.pmos.activ.left - PSD_OVER_ACTIV, PSD_BAND[0], width + SIDE_OVERHANG, PSD_BAND[1]))

        self.add("prBoundary", box(0, 0, width, HEIGHT))
        self.pin("VSS", "Metal1", box(0, -RAIL_HALF, width, RAIL_HALF))
        self.pin("VSS", "Metal1", box(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF))
        self.pin("VDD", "Metal1", box(0, ROW - RAIL_HALF, width, ROW + RAIL_HALF))
        for x in self.vvss_columns:
            for device in (self.lower, self.upper):
                self.add("Metal2.pin", box(x - M2_WIDTH // 2, device.activ.bottom, x + M2_WIDTH // 2, device.activ.top))
        self.layer("Metal2.text").insert(db.Text("VVSS", db.Trans(self.vvss_columns[0], mid_y(self.lower.activ))))

    def draw(self):
        self.draw_switch()
        self.draw_drowsy()
        self.draw_sleep()
        self.draw_rows()
        for name in ("Metal1", "Metal2", "GatPoly", "Activ", "pSD", "NWell", "ThickGateOx", "Cont", "Via1"):
            merged = db.Region(self.layer(name)).merged()
            self.layer(name).clear()
            self.layer(name).insert(merged)
        self.check_rail_bands()
        self.check_pin_access()
        return self

    def check_rail_bands(self):
        """Fail where Metal2 comes near a rail, on which the block's power grid stacks its vias."""
        metal = db.Region(self.layer("Metal2"))
        for y in (0, ROW, HEIGHT):
            band = db.Region(box(-1000, y - RAIL_KEEPOUT, self.width + 1000, y + RAIL_KEEPOUT))
            inside = metal & band
            if not inside.is_empty():
                where = inside.bbox()
                raise LayoutError(f"{self.params.cell}: Metal2 at ({where.left / 1000:g}, {where.bottom / 1000:g}) "
                                  f"lies within {RAIL_KEEPOUT / 1000:g} um of the rail at y = {y / 1000:g} um")

    def check_pin_access(self):
        """Fail where a Metal1 input pin offers no Via1 landing that every Metal2 track position reaches."""
        metal2 = db.Region(self.layer("Metal2"))

        # centres of a Via1 whose Metal1 landing lies inside the pin and whose vertical Metal2 pad clears all Metal2
        clear = metal2.sized(M2_SPACE + PAD_SHORT // 2, M2_SPACE + LANDING_LONG // 2, 2)
        for name in ("SLEEP", "DROWSY"):
            pin = db.Region(self.pins[name])
            centres = pin.sized(-(LANDING_LONG // 2), -(LANDING_SHORT // 2), 2) + pin.sized(-(LANDING_SHORT // 2), -(LANDING_LONG // 2), 2)
            free = centres - clear
            if not any(polygon.bbox().width() >= M2_PITCH for polygon in free.each()):
                raise LayoutError(f"{self.params.cell}: the {name} pin has no Via1 landing clear of Metal2 "
                                  f"across a whole {M2_PITCH / 1000:g} um Metal2 track pitch")


def build(params, gds):
    with run_folder(gds):
        footer = Footer(params).draw()
        write_gds(footer.layout, gds)
    return footer


def main():
    parser = argparse.ArgumentParser(description="draw the tri-modal footer")
    parser.add_argument("params")
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        params = parameters.load(args.params)
        footer = build(params, args.gds)
    except (parameters.ParamError, LayoutError) as error:
        print(f"footer_layout: {error}", file=sys.stderr)
        return 1
    print(f"footer_layout: wrote {args.gds}: {params.cell}, {footer.width / 1000:g} um by {HEIGHT / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
