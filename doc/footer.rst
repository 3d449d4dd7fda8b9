Tri-modal footer ugm_tmfooter_hv_1
==================================

The footer gives a row section of bit cells its switched ground, VVSS, and
has three modes: active, deep sleep and drowsy. It is the multimodal switch of
"Design and Application of Multimodal Power Gating Structures" (Section 2.1,
Figure 1), re-sized for IHP SG13G2. The main switch MS and the drowsy devices
are thick-oxide sg13_hv_nmos devices driven at the 1.2 V core supply, because
SG13G2 has no high-Vt MOS and the hv device leaks far less for its
on-resistance than a longer sg13_lv_nmos.

Ports
-----

=========  =========  ====================================================
Port       Direction  Meaning
=========  =========  ====================================================
SLEEP      input      0 active, 1 sleep or drowsy
DROWSY     input      with SLEEP = 1: 0 deep sleep, 1 drowsy
VVSS       inout      switched ground of the bit cells (signal class)
VDD        supply     middle rail (power)
VSS        supply     bottom and top rails (ground)
=========  =========  ====================================================

Modes
-----

==========  ======  ======  ============================  ==========
Mode        SLEEP   DROWSY  VVSS                          Storage
==========  ======  ======  ============================  ==========
Active      0       X       IR drop of MS only            kept
Deep sleep  1       0       floats toward VDD             lost
Drowsy      1       1       clamped by MD1 feedback       kept
==========  ======  ======  ============================  ==========

You enter drowsy mode by raising DROWSY before SLEEP, and leave it by lowering
SLEEP. Deep sleep is entered from drowsy mode by lowering DROWSY. This order
keeps the switch from passing through deep sleep by accident.

Circuit
-------

The gate node GS of MS is driven by MS1 (pull-up while SLEEP is low) and, while
SLEEP is high, passed through MS2 to node X. X goes to VVSS through MD1 in
drowsy mode, which closes the feedback loop that clamps VVSS, and to VSS
through MD2 in deep sleep, which turns MS fully off. The drowsy inverter makes
DROWSY_N for MD2 and is always on.

======  ==============  ========  ========  ======  =================================
Device  Model           Drain     Gate      Source  First-cut size (W / L, um)
======  ==============  ========  ========  ======  =================================
MS      sg13_hv_nmos    VVSS      GS        VSS     16 / 0.45, 8 fingers of 2 um
MS1     sg13_lv_pmos    GS        SLEEP     VDD     1 / 0.13
MS2     sg13_lv_nmos    GS        SLEEP     X       0.15 / 0.13
MD1     sg13_hv_nmos    X         DROWSY    VVSS    0.3 / 0.45
MD2     sg13_hv_nmos    X         DROWSY_N  VSS     0.3 / 0.45
INVN    sg13_hv_nmos    DROWSY_N  DROWSY    VSS     0.3 / 0.45
INVP    sg13_hv_pmos    DROWSY_N  DROWSY    VDD     0.3 / 0.40
======  ==============  ========  ========  ======  =================================

All NMOS bodies are on VSS and all PMOS bodies on VDD. MD1 and MD2 take one
width, because Theorem 1 of the paper (Section 2.2) assumes W(MD1) = W(MD2).
The sizes are first-cut values from params/ugm_tmfooter_hv_1.toml, which the
sizing loop will replace.

Placing the footer
------------------

The cell is 8.16 um wide (17 CoreSite sites) and 7.56 um high, two kit rows.
Its area is 61.69 um2 (figure ugm_tmfooter_hv_1.area_um2 of
``signoff run signoff/ugmora.toml``).

The rails are VSS at the bottom and top edges and VDD in the middle. In an
OpenROAD floorplan the first row is R0, so VSS lies on the even row lines.
You must place the footer with its lower edge on an even row line (rows 0, 2,
4 and so on). Any orientation is legal there, because the rails are symmetric.
On an odd row line the footer's rails meet the other net's rails and VDD is
shorted to VSS. Note that ``detailed_placement`` and ``check_placement`` do not
catch this, so the block flow must place the footers itself, fixed on even
rows, and run ``check_power_grid`` on VDD and VSS after the power grid is
made.

The rail order was chosen over the plan's (VDD outside, VSS in the middle)
because a footer with VSS outside can sit on the first row of a block, each
half of MS lies next to its own VSS rail so that every source stripe drops
straight onto a rail, and the NWell of both rows meets in the middle as in
two abutted kit rows.

No Metal2 comes within 0.355 um of any rail centre. The block's power grid
(ORFS ihp-sg13g2 ``pdn.tcl``) joins the Metal1 rails to the TopMetal1
stripes with stacked vias whose Metal2 pad is 0.29 um tall and centred on the
rail, and it does not avoid a cell's own Metal2. The generator checks this
band on every build.

Layout
------

MS is split into two halves, one in the NMOS band of each row, with drains at
both ends. Each drain is lifted to a Metal2 line, and the lines of each row are
joined by a Metal2 strap. These lines are the VVSS pin. The two halves' VVSS
are joined by a contacted poly link at the left edge, under the VDD rail.

The link adds about 26 ohm between the halves. This is a hand calculation
from the "SG13G2 Process Specification": two contacts at each end at 15 ohm
each (Section 2.14, RCM1NPLY), and 1.6 squares of salicided n+ GatPoly at
7.0 ohm a square (Section 2.7). Where a block connects VVSS to one half only,
the link raises the switch's effective resistance by about 2% at the
first-cut size. That figure takes the switch at about 300 ohm, from the
Ron x W of 4,872 ohm um that "ugmora architecture" (Device choice) gives for
sg13_hv_nmos at L = 0.45 um and tt. Note that the
capacitance-only extraction leaves the link out, so the delay-loss bench must
add it. Every
MS gate runs straight across the middle rail in poly, and a contacted poly bar
over the lower half carries GS to a Metal1 line.

MD1, MD2 and the inverter NMOS share one active area in the upper row
(VVSS, X, VSS, DROWSY_N). Its VVSS end is the diffusion of the last MS drain,
so MD1's source needs no wire. The inverter PMOS stands below the inverter
NMOS on the same poly line. A Metal1 bar joins the MD1 and inverter gates and
is the DROWSY pin. X reaches MS2 through a second poly link beside the switch.

MS1 and MS2 form a thin-oxide column drawn in the style of a kit inverter, with
GS on the left and the SLEEP pin on the right of the gate. The node X rises
on Metal2 right over the gate contact, so the SLEEP pad runs on to the right
past that riser until a Via1 landing fits clear of all Metal2 across a whole
0.42 um Metal2 track pitch. With a shorter pad the detailed router of the
block found no access point on SLEEP (DRT-0073). The generator checks on every
build that SLEEP and DROWSY each offer such a landing.

All thick-oxide devices sit under one ThickGateOx region. Its outer edges are
0.43 um from the outer rails and from the right side, so two footers keep the
0.86 um oxide spacing (TGO.e) when stacked or placed mirrored side by side, and
it stays 0.27 um clear of the substrate ties under the rails (TGO.b). The MS
active area starts 0.92 um from the left side. This keeps the 0.62 um of NW.d1
to the NWell of any kit cell beside it, whose overhang past its edge reaches
0.30 um (sg13g2_dlhq_1 and sg13g2_slgcp_1).

Wells and taps follow the kit's rows: substrate ties (ptap) run under both VSS
rails across the whole cell, and the well tie (ntap) under VDD runs only beside
the thin-oxide column, clear of the thick oxide. VVSS touches only the drains
of MS and the source of MD1, and never the substrate. The two VSS rails are
joined by the level above, as the rails of every row cell are, and the
sign-off configuration lists VSS under ``joined``.

Transistors are the kit's PCells from the SG13_dev library, flattened into the
cell. Their own ThickGateOx shapes are dropped in favour of the one region
above, because a PCell's oxide reaches 0.52 um below its active area and would
come closer than 0.27 um to the substrate tie.

Sizes the generator draws
-------------------------

The generator derives its positions from the PCells' geometry, and it refuses
a parameter set it cannot draw with a ``LayoutError`` that names the limit.

===========================================  ==============================
Limit                                        Value
===========================================  ==============================
MS finger width                              2.11 um at most
MS finger count                              a multiple of 4
MS1 width                                    1.225 um at most (one finger)
MD1, MD2 and inverter NMOS                   one model, width and length
MD1 and MD2 width                            0.3 um at most
Inverter PMOS width                          0.65 um at most
Inverter PMOS length                         0.77 um at most
===========================================  ==============================

The two inverter PMOS limits keep its active area 0.62 um inside the NWell
(NW.c1, thick-oxide PMOS), at the top of the well and at its left edge. A wider
or longer PMOS is refused with "the well does not enclose the inverter PMOS by
0.62 um". Both limits were found by drawing the PMOS in 5 nm steps of width
and 10 nm steps of length, and they are the same for each of the six MS sizes
listed below. With the default MS, a 0.65 by 0.40 um PMOS and a 0.30 by
0.77 um PMOS each passed the drc, lvs and abutment run named below.

These parameter sets were built and passed ``signoff run signoff/ugmora.toml
--only drc,lvs,abutment`` (MS width and fingers, MS1 width, resulting cell
width): 16 um in 8 with 1 um (8.16 um), 8 um in 4 with 0.5 um (6.24 um),
24 um in 12 with 0.15 um (9.60 um), 16.88 um in 8 with 1.225 um (8.16 um),
12 um in 8 with 0.3 um (8.16 um), and 16 um in 16 with 1 um (11.52 um).

Sign-off results
----------------

The table gives what ``signoff run signoff/ugmora.toml`` printed for the drawn
checks of this cell.

==========  ======  ==========================================================
Check       Result  Note
==========  ======  ==========================================================
drc         pass    kit KLayout deck, antenna rules not run
lvs         pass    VSS pieces taken as joined by the level above
pex         pass    capacitance only (parasitics = "c"), 10.01 fF of wiring
lef         pass    signoff's own judgement of the LEF view
original    pass
abutment    pass    with the kit cells named in ``library.abuts``
rebuilt     pass    committed LEF, Liberty and Verilog equal the rebuilt ones
liberty     pass    OpenSTA and Yosys read the footer's cell with no warning
==========  ======  ==========================================================

The footer's logic is judged by its modes bench, which stands on the open
list until it is built, and signoff's arcs check does not compare a cell with
a stated bench. Its Liberty cell has the area, the capacitance of SLEEP and
DROWSY and of VVSS with the footer off, and no timing arc. Those figures are
checked against hand calculations (doc/latbit.rst and
tests/test_hand_figures.py). Its leakage is left out of the Liberty, because
it depends on the section on VVSS.
