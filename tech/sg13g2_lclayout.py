"""SG13G2 technology for lclayout"""

# lclayout layer names
l_ndiffusion = "ndiffusion"
l_pdiffusion = "pdiffusion"
l_nwell = "nwell"
l_pwell = "pwell"
l_nplus = "nplus"
l_pplus = "pplus"
l_poly = "poly"
l_ndiff_contact = "ndiff_contact"
l_pdiff_contact = "pdiff_contact"
l_poly_contact = "poly_contact"
l_metal1 = "metal1"
l_metal1_label = "metal1_label"
l_metal1_pin = "metal1_pin"
l_via1 = "via1"
l_metal2 = "metal2"
l_metal2_label = "metal2_label"
l_metal2_pin = "metal2_pin"
l_abutment_box = "abutment_box"

# lengths in nm
db_unit = 1e-9
transistor_channel_width_sizing = 1.0

# kit GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

# There is no drawn PWell in a standard cell, so lclayout's pwell is not written.
# Taps are drawn Activ, and a p tap also gets pSD.
output_map = {
    l_nwell: NWELL,
    l_ndiffusion: ACTIV,
    l_pdiffusion: [ACTIV, PSD],
    l_nplus: ACTIV,
    l_pplus: [ACTIV, PSD],
    l_poly: GATPOLY,
    l_ndiff_contact: CONT,
    l_pdiff_contact: CONT,
    l_poly_contact: CONT,
    l_metal1: METAL1,
    l_metal1_label: METAL1_TEXT,
    l_metal1_pin: METAL1_PIN,
    l_via1: VIA1,
    l_metal2: METAL2,
    l_metal2_label: METAL2_TEXT,
    l_metal2_pin: METAL2_PIN,
    l_abutment_box: PR_BOUNDARY,
}

# LEF layer names
lef_layers = {
    l_metal1: "Metal1",
    l_metal1_pin: "Metal1",
    l_metal2: "Metal2",
    l_metal2_pin: "Metal2",
    l_via1: "Via1",
}

# Route inside the cell on GatPoly and Metal1 only, as the kit's cells do, and
# leave Metal2 to the block router.
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}

# row template, measured from the kit's cells
unit_cell_height = 3780
power_rail_width = 440
pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# A contacted gate needs Gat.a + 2 x Cnt.f + Cnt.a = 510 nm, more than the 480 nm site.
# The gate pitch is therefore two sites, and cells come out in whole pairs of sites.
unit_cell_width = 960

# routing grid, columns on the site pitch
routing_grid_pitch_x = 480
grid_offset_x = 480

# One Metal1 track runs inside each rail, for the router finds supply terminals
# only at grid points inside the rail. The seven tracks between them are 450 nm
# apart and keep a contact pad M1.b clear of both rails.
routing_grid_pitch_y = 450
grid_offset_y = 540
grid_ys = [0] + [grid_offset_y + track * routing_grid_pitch_y for track in range(7)] \
    + [unit_cell_height]

# lclayout adds a routing line at the outer Activ edge of a 150 nm wide device.
# Activ therefore starts 540 nm from the outline, on the first Metal1 track,
# where a wire keeps M1.e (220 nm) from the rail.
transistor_offset_y = 540

# gates
gate_extension = 180  # Gat.c
minimum_gate_width_nfet = 150  # Act.a
minimum_gate_width_pfet = 150  # Act.a

# wires
minimum_pin_width = 160  # M1.a
wire_width = {
    l_poly: 130,  # Gat.a
    l_metal1: 160,  # M1.a
    l_metal2: 200,  # M2.a
}
wire_width_horizontal = dict(wire_width)

minimum_width = {
    l_poly: 130,  # Gat.a
    l_metal1: 160,  # M1.a
    l_metal2: 200,  # M2.a
}

# contacts and vias, fixed size
via_size = {
    l_ndiff_contact: 160,  # Cnt.a
    l_pdiff_contact: 160,  # Cnt.a
    l_poly_contact: 160,  # Cnt.a
    l_via1: 190,  # V1.a
}

# lclayout has no PWell, so its nwell-pwell gap is zero.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 210,  # Act.b
    (l_pdiffusion, l_pdiffusion): 210,  # Act.b
    (l_ndiffusion, l_pdiffusion): 210,  # Act.b
    (l_nplus, l_pdiffusion): 210,  # Act.b
    (l_pplus, l_ndiffusion): 210,  # Act.b
    (l_nwell, l_ndiffusion): 310,  # NW.d
    (l_nwell, l_pplus): 240,  # NW.f
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): 180,  # Gat.b
    (l_poly, l_ndiffusion): 70,  # Gat.d
    (l_poly, l_pdiffusion): 70,  # Gat.d
    (l_poly, l_ndiff_contact): 110,  # Cnt.f
    (l_poly, l_pdiff_contact): 110,  # Cnt.f
    (l_poly_contact, l_ndiffusion): 140,  # Cnt.e
    (l_poly_contact, l_pdiffusion): 140,  # Cnt.e
    (l_ndiff_contact, l_ndiff_contact): 180,  # Cnt.b
    (l_pdiff_contact, l_pdiff_contact): 180,  # Cnt.b
    (l_poly_contact, l_poly_contact): 180,  # Cnt.b
    (l_ndiff_contact, l_pdiff_contact): 180,  # Cnt.b
    (l_ndiff_contact, l_poly_contact): 180,  # Cnt.b
    (l_pdiff_contact, l_poly_contact): 180,  # Cnt.b
    (l_metal1, l_metal1): 180,  # M1.b
    (l_via1, l_via1): 220,  # V1.b
    (l_metal2, l_metal2): 210,  # M2.b
}

# lclayout draws the same enclosure on all four sides, so the Metal endcap
# values are used throughout.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70,  # Cnt.c
    (l_pdiffusion, l_pdiff_contact): 70,  # Cnt.c
    (l_poly, l_poly_contact): 70,  # Cnt.d
    (l_metal1, l_ndiff_contact): 50,  # M1.c1
    (l_metal1, l_pdiff_contact): 50,  # M1.c1
    (l_metal1, l_poly_contact): 50,  # M1.c1
    (l_metal1, l_via1): 50,  # V1.c1
    (l_metal2, l_via1): 50,  # M2.c1
    (l_nwell, l_pdiffusion): 310,  # NW.c
    (l_nwell, l_nplus): 240,  # NW.e
    (l_nplus, l_ndiff_contact): 70,  # Cnt.c
    (l_pplus, l_pdiff_contact): 90,  # Cnt.g2
}

minimum_notch = {
    l_ndiffusion: 210,  # Act.b
    l_pdiffusion: 210,  # Act.b
    l_poly: 180,  # Gat.b
    l_metal1: 180,  # M1.b
    l_metal2: 210,  # M2.b
    l_nwell: 620,  # NW.b
}

# The area fixer squares a short shape to int(sqrt(area)) + 1 nm a side.
# Metal1 asks for 92500 nm2 so that the side is 305 nm, on the 5 nm grid.
min_area = {
    l_metal1: 92500,  # M1.d
    l_metal2: 144000,  # M2.d
}

# router costs
orientation_change_penalty = 100
weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}


class _CutLayers:
    """lclayout's via graph, with the cut layers as its nodes"""

    def __init__(self, graph):
        self.edges = graph.edges

    def nodes(self):
        return {data["layer"] for _, _, data in self.edges(data=True)}


# Build lclayout's own objects only when lclayout asks for them, so that the
# rule values can be read and tested without lclayout installed.
def __getattr__(name):
    # The area fixer holds the nodes of this graph in place. lclayout's own graph
    # has the metals as nodes, so no Metal1 shape could grow and every fix would be
    # UNSAT. Hand it the contacts and vias instead.
    if name == "via_layers":
        from lclayout.layout.layers import via_layers

        return _CutLayers(via_layers)

    if name == "output_writers":
        from lclayout.writer.gds_writer import GdsWriter
        from lclayout.writer.lef_writer import LefWriter

        return [
            GdsWriter(db_unit=db_unit, output_map=output_map),
            LefWriter(db_unit=1e-6, output_map=lef_layers, obstruction_layers=[l_metal1, l_metal2],
                      site="CoreSite"),
        ]

    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
