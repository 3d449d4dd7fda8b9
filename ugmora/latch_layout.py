"""Latch-bit layout"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from ugmora import params as parameters
from ugmora.devices import LAYERS, run_folder, snap, write_gds

# row template, nm, measured from the kit's sg13g2_stdcell rows
ROW = 3780
SITE = 480
RAIL_HALF = 220
TAP_HALF = 150
TAP_PSD_HALF = 180
TAP_PITCH = 480
TAP_OFFSET = 160
SIDE_OVERHANG = 70
NWELL = (1750, 4170)
NWELL_OVERHANG = 240
PSD_BAND = (1760, 3600)

# kit layout rules used in placing, nm
CONT = 160
ACTIV_OVER_CONT = 70          # Cnt.c
POLY_OVER_CONT = 70           # Cnt.d
POLY_CONT_TO_ACTIV = 140      # Cnt.e
ACTIV_CONT_TO_POLY = 110      # Cnt.f
CONT_SPACE = 180              # Cnt.b
ACTIV_SPACE = 210             # Act.b
POLY_END = 180                # Gat.c
POLY_TO_ACTIV = 70            # Gat.d
POLY_SPACE = 180              # Gat.b
ARM = 130                     # Gat.a
M1_SPACE = 180                # M1.b
M1_END = 50                   # M1.c1
NWELL_TO_N = 310              # NW.d
PSD_TO_N = 180                # pSD.d

# the cell's own choices
EDGE = 170                    # first Activ edge from the cell side
NMOS_BOTTOM = 810
PMOS_TOP = 3195
TRACK = (440, 650)            # VVSS track on Metal1, clear of the wide VSS rail by M1.e
TRACK_FROM_SIDE = 240
PAD = CONT + 2 * POLY_OVER_CONT
STRAP = 210                   # D and Q straps take a Via1 with its Metal1 enclosure
PIN = 300                     # GATE and GATE_N pads, square, at least M1.d in area
SIDE_SPACE = 90               # half of M1.b and Gat.b to the next cell
LINE = CONT + 2 * M1_END      # a Metal1 line that ends flush with its contact
CONTACT_SHIFT = 100           # gate contacts step off the gate, away from the strap beside it
LINE_STEP = 500               # the S line above the SN line, so that their pads clear by Gat.b
NARROW = CONT + 2 * ACTIV_OVER_CONT


DRAWN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class LayoutError(ValueError):
    pass


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def nm(value_um):
    return round(value_um * 1000)


def contact_rows(height):
    return max(1, (height - 2 * ACTIV_OVER_CONT + CONT_SPACE) // (CONT + CONT_SPACE))


def contact_reach(height):
    """Height of diffusion, from the rail side, that encloses a region's contact rows."""
    rows = contact_rows(height)
    return 2 * ACTIV_OVER_CONT + rows * CONT + (rows - 1) * CONT_SPACE


@dataclass
class Gate:
    """A gate column, or a stack of gate lines on one net with uncontacted diffusion between them"""
    name: str
    width_n: int
    width_p: int
    length: int
    count: int = 1
    left: int = 0

    @property
    def span(self):
        return self.count * self.length + (self.count - 1) * POLY_SPACE

    @property
    def right(self):
        return self.left + self.span

    @property
    def center(self):
        return snap(self.left + self.span // 2)

    def lines(self):
        return [self.left + index * (self.length + POLY_SPACE) for index in range(self.count)]


class Latch:
    """Gate columns for the output, forward, keeper and write stages"""

    def __init__(self, params):
        self.params = params
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(params.cell)
        stage = {name: getattr(params, name) for name in parameters.LATCH_STAGES}
        for name, inverter in stage.items():
            if (inverter.nmos_model, inverter.pmos_model) != DRAWN_MODELS:
                raise LayoutError(f"{params.cell}: the {name} stage is drawn with {' and '.join(DRAWN_MODELS)} "
                                  f"only, and the cell has no thick oxide")
            if inverter.ln_um != inverter.lp_um:
                raise LayoutError(f"{params.cell}: the {name} stage shares one gate column, "
                                  f"so its NMOS and PMOS need the same L")
        gate = {name: Gate(name, nm(inverter.wn_um), nm(inverter.wp_um), nm(inverter.ln_um))
                for name, inverter in stage.items()}
        gate["keeper"].count = params.keeper.stack
        self.output, self.forward, self.keeper = gate["output"], gate["forward"], gate["keeper"]
        self.write = gate["write"]
        self.gates = [self.output, self.forward, self.keeper, self.write]

    def layer(self, name):
        return self.top.shapes(self.layout.layer(*LAYERS[name]))

    def add(self, name, shape):
        self.layer(name).insert(shape)

    def pin(self, name, shape):
        self.add("Metal1", shape)
        self.add("Metal1.pin", shape)
        center = shape.center()
        self.layer("Metal1.text").insert(db.Text(name, db.Trans(snap(center.x), snap(center.y))))

    # columns left to right
    def place_columns(self):
        # the gates on either side of each contact column
        self.neighbours = {
            "Q": (None, self.output), "OS": (self.output, None),
            "SN": (None, self.forward), "FS": (self.forward, self.keeper),
            "S": (self.keeper, self.write), "D": (self.write, None),
        }

        def gap(gate, name):
            # step the column back from a gate whose diffusion ends below the column's contacts
            left, right = self.neighbours[name]
            for polarity in ("n", "p"):
                reach = contact_reach(self.region_height(left, right, polarity))
                if (gate.width_n if polarity == "n" else gate.width_p) < reach:
                    return POLY_TO_ACTIV + ACTIV_OVER_CONT
            return ACTIV_CONT_TO_POLY

        x = EDGE + ACTIV_OVER_CONT
        self.columns = {}

        def column(name):
            nonlocal x
            self.columns[name] = x + CONT // 2
            x += CONT

        def gate(item, before, after):
            nonlocal x
            x += gap(item, before)
            item.left = x
            x += item.span + gap(item, after)

        def split():
            nonlocal x
            x += 2 * ACTIV_OVER_CONT + ACTIV_SPACE

        column("Q")
        gate(self.output, "Q", "OS")
        column("OS")
        split()
        column("SN")
        gate(self.forward, "SN", "FS")
        column("FS")
        gate(self.keeper, "FS", "S")
        column("S")
        gate(self.write, "S", "D")
        column("D")

        # GATE and GATE_N pads right of D, Cnt.e clear of its diffusion
        x += ACTIV_OVER_CONT + POLY_CONT_TO_ACTIV
        self.pin_left = x
        right = max(x + CONT // 2 + PAD // 2, x + PIN) + SIDE_SPACE
        self.width = -(-right // SITE) * SITE

    # diffusion, one piece per run of columns
    def region_height(self, left, right, polarity):
        widths = [NARROW]
        for gate in (left, right):
            if gate is not None:
                widths.append(gate.width_n if polarity == "n" else gate.width_p)
        return max(widths)

    def span(self, polarity, height):
        if polarity == "n":
            return NMOS_BOTTOM, NMOS_BOTTOM + height
        return PMOS_TOP - height, PMOS_TOP

    def draw_diffusion(self):
        self.contact_rows = {}
        for polarity in ("n", "p"):
            for name, (left, right) in self.neighbours.items():
                x = self.columns[name]
                height = self.region_height(left, right, polarity)
                low, high = self.span(polarity, height)

                # region between the gates, stepped back from a narrower gate
                start = x - CONT // 2 - ACTIV_OVER_CONT if left is None else left.right
                stop = x + CONT // 2 + ACTIV_OVER_CONT if right is None else right.left
                if left is not None and (left.width_n if polarity == "n" else left.width_p) < height:
                    start = left.right + POLY_TO_ACTIV
                if right is not None and (right.width_n if polarity == "n" else right.width_p) < height:
                    stop = right.left - POLY_TO_ACTIV
                self.add("Activ", box(start, low, stop, high))

                # contacts from the rail side inwards
                count = contact_rows(height)
                cuts = []
                for index in range(count):
                    if polarity == "n":
                        bottom = low + ACTIV_OVER_CONT + index * (CONT + CONT_SPACE)
                    else:
                        bottom = high - ACTIV_OVER_CONT - CONT - index * (CONT + CONT_SPACE)
                    cut = box(x - CONT // 2, bottom, x + CONT // 2, bottom + CONT)
                    self.add("Cont", cut)
                    cuts.append(cut)
                self.contact_rows[name, polarity] = (min(cut.bottom for cut in cuts), max(cut.top for cut in cuts))

            # channels
            for gate in self.gates:
                width = gate.width_n if polarity == "n" else gate.width_p
                low, high = self.span(polarity, width)
                self.add("Activ", box(gate.left - POLY_TO_ACTIV, low, gate.right + POLY_TO_ACTIV, high))

        self.n_top = max(NMOS_BOTTOM + self.region_height(gate, None, "n") for gate in self.gates)
        self.p_bottom = min(PMOS_TOP - self.region_height(gate, None, "p") for gate in self.gates)
        if self.n_top > NWELL[0] - NWELL_TO_N or self.n_top > PSD_BAND[0] - PSD_TO_N:
            raise LayoutError(f"{self.params.cell}: an NMOS of {(self.n_top - NMOS_BOTTOM) / 1000:g} um "
                              f"reaches the well (at most {(NWELL[0] - NWELL_TO_N - NMOS_BOTTOM) / 1000:g} um)")

    def metal_span(self, name, polarity):
        low, high = self.contact_rows[name, polarity]
        return low - M1_END, high + M1_END

    def strap(self, name, left=CONT // 2, right=CONT // 2):
        """Vertical Metal1 from the NMOS contacts to the PMOS contacts."""
        x = self.columns[name]
        shape = box(x - left, self.metal_span(name, "n")[0], x + right, self.metal_span(name, "p")[1])
        self.add("Metal1", shape)
        return shape

    def gate_contact(self, gate, y, shift):
        """A contact on a pad beside the gate, and the pad; returns the contact's centre."""
        x = gate.center + shift
        self.add("GatPoly", box(min(gate.left, x - PAD // 2), y - PAD // 2, max(gate.right, x + PAD // 2), y + PAD // 2))
        self.add("Cont", box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))
        return x

    # poly, straps and horizontal wires
    def draw_gates(self):
        low = NMOS_BOTTOM - POLY_END
        high = PMOS_TOP + POLY_END
        for gate in (self.output, self.forward, self.keeper):
            for left in gate.lines():
                self.add("GatPoly", box(left, low, left + gate.length, high))

        # gate-contact rows in the band between the two rows of devices, clear of the supply stubs they cross
        stubs = ("OS", "FS")
        n_stub_top = max(self.metal_span(name, "n")[1] for name in stubs)
        p_stub_bottom = min(self.metal_span(name, "p")[0] for name in stubs)
        sn_y = max(self.n_top + POLY_CONT_TO_ACTIV + CONT // 2, n_stub_top + M1_SPACE + LINE // 2)
        s_y = sn_y + LINE_STEP
        if s_y + CONT // 2 + POLY_CONT_TO_ACTIV > self.p_bottom or s_y + LINE // 2 + M1_SPACE > p_stub_bottom:
            raise LayoutError(f"{self.params.cell}: the NMOS and PMOS leave no room for two rows of gate contacts")

        # SN: the output and keeper gates, from the strap left of the forward gate
        sn = self.strap("SN")
        left = self.gate_contact(self.output, sn_y, CONTACT_SHIFT)
        right = self.gate_contact(self.keeper, sn_y, -CONTACT_SHIFT)
        self.add("Metal1", box(left - CONT // 2, sn_y - LINE // 2, right + CONT // 2, sn_y + LINE // 2))

        # S: the forward gate, from the strap between keeper and write gate
        strap = self.strap("S")
        x = self.gate_contact(self.forward, s_y, CONTACT_SHIFT)
        self.add("Metal1", box(x - CONT // 2, s_y - LINE // 2, strap.right, s_y + LINE // 2))

        # write gate in two pieces, NMOS on GATE and PMOS on GATE_N, each with an arm under D to its pad
        write = self.write
        n_arm = NMOS_BOTTOM + self.region_height(write, None, "n") + POLY_TO_ACTIV
        p_arm = PMOS_TOP - self.region_height(write, None, "p") - POLY_TO_ACTIV
        x = self.pin_left + CONT // 2
        pieces = (("GATE", box(write.left, low, write.right, n_arm + ARM), box(write.left, n_arm, x, n_arm + ARM), n_arm + ARM // 2),
                  ("GATE_N", box(write.left, p_arm - ARM, write.right, high), box(write.left, p_arm - ARM, x, p_arm), p_arm - ARM // 2))
        for name, piece, arm, y in pieces:
            self.add("GatPoly", piece)
            self.add("GatPoly", arm)
            self.add("GatPoly", box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
            self.add("Cont", box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))
            self.pin(name, box(self.pin_left, y - PIN // 2, self.pin_left + PIN, y + PIN // 2))

        # D and Q straps widened away from their neighbours
        wide = STRAP - CONT // 2
        self.pin("D", self.strap("D", left=wide))
        self.pin("Q", self.strap("Q", left=wide))

    # supplies: VDD up to the rail, VVSS down to its track
    def draw_supplies(self):
        for name in ("OS", "FS"):
            x = self.columns[name]
            self.add("Metal1", box(x - CONT // 2, self.metal_span(name, "p")[0], x + CONT // 2, ROW))
            self.add("Metal1", box(x - CONT // 2, TRACK[0], x + CONT // 2, self.metal_span(name, "n")[1]))
        self.pin("VVSS", box(TRACK_FROM_SIDE, TRACK[0], self.width - TRACK_FROM_SIDE, TRACK[1]))

    # rails, taps, well and implant
    def draw_rows(self):
        width = self.width
        self.pin("VSS", box(0, -RAIL_HALF, width, RAIL_HALF))
        self.pin("VDD", box(0, ROW - RAIL_HALF, width, ROW + RAIL_HALF))
        for y in (0, ROW):
            self.add("Activ", box(0, y - TAP_HALF, width, y + TAP_HALF))
            for x in range(TAP_OFFSET, width - CONT, TAP_PITCH):
                self.add("Cont", box(x, y - CONT // 2, x + CONT, y + CONT // 2))
        self.add("pSD", box(-SIDE_OVERHANG, -TAP_PSD_HALF, width + SIDE_OVERHANG, TAP_PSD_HALF))
        self.add("pSD", box(-SIDE_OVERHANG, PSD_BAND[0], width + SIDE_OVERHANG, PSD_BAND[1]))
        self.add("NWell", box(-NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1]))
        self.add("prBoundary", box(0, 0, width, ROW))

    def draw(self):
        self.place_columns()
        self.draw_diffusion()
        self.draw_gates()
        self.draw_supplies()
        self.draw_rows()
        for name in ("Metal1", "GatPoly", "Activ", "pSD", "NWell", "Cont"):
            merged = db.Region(self.layer(name)).merged()
            self.layer(name).clear()
            self.layer(name).insert(merged)
        return self


def build(params, gds):
    with run_folder(gds):
        latch = Latch(params).draw()
        write_gds(latch.layout, gds)
    return latch


def main():
    parser = argparse.ArgumentParser(description="draw the latch-array bit")
    parser.add_argument("params")
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        params = parameters.load_latch(args.params)
        latch = build(params, args.gds)
    except (parameters.ParamError, LayoutError) as error:
        print(f"latch_layout: {error}", file=sys.stderr)
        return 1
    print(f"latch_layout: wrote {args.gds}: {params.cell}, {latch.width / 1000:g} um by {ROW / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
