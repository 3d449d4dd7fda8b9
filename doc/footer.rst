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
VDD        supply     row rail (power)
VSS        supply     row rails (ground)
=========  =========  ====================================================

Modes
-----

====  ==========  ======  ======  ============================  ==========
Mode              SLEEP   DROWSY  VVSS                          Storage
====  ==========  ======  ======  ============================  ==========
1     Active      0       X       IR drop of MS only            kept
2     Deep sleep  1       0       floats toward VDD             lost
3     Drowsy      1       1       clamped by MD1 feedback       kept
====  ==========  ======  ======  ============================  ==========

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

Layout
------

The cell is 9.60 um wide (20 CoreSite sites) and 7.56 um high, two kit rows.
Its area is 72.58 um2, as reported by ``signoff run signoff/ugmora.toml``
(figure ugm_tmfooter_hv_1.area_um2).

The rails are VSS at the bottom and top edges and VDD in the middle, the
reverse of the order first planned. This order was chosen for three reasons:

* A double-height cell whose lower edge sits on a VSS rail can be placed on
  the first row of a block, and it is the order in which signoff's abutment
  check lays kit cells above and below the footer (a kit row, then a flipped
  kit row). With VDD outside, the footer's outer rails would meet the kit
  cells' VSS rails.
* Each half of MS lies next to its own VSS rail, so every source stripe drops
  straight onto a rail and the switch current never crosses the cell.
* The NWell of both rows meets in the middle, as in two abutted kit rows, so
  the PMOS devices share one well with the well tie under VDD.

MS is split into two halves of four fingers, one in the NMOS band of each row.
The drains of the two halves line up, and each drain pair is joined by a
vertical Metal2 line that is the VVSS pin. A Metal2 strap in the lower row
joins these lines and the source of MD1. The gates of each half are joined by
a contacted poly bar, and the two bars are linked on Metal2 over a source.

All thick-oxide devices sit under one ThickGateOx region. Its lower and upper
edges are 0.43 um from the outer rails, so two stacked footers keep the
0.86 um oxide spacing (TGO.e), and it stays 0.27 um clear of the substrate
ties under the rails (TGO.b). MD1 and MD2 share one active area
(VSS, X, VVSS) in the lower row. The drowsy inverter stands above MD1 in the
upper row, on the same vertical poly line, so DROWSY runs in poly from the MD1
gate through both inverter gates. MS1 and MS2 form a thin-oxide column at the
right edge, drawn in the style of a kit inverter.

Wells and taps follow the kit's rows: substrate ties (ptap) run under both VSS
rails across the whole cell, and the well tie (ntap) under VDD runs only in
the thin-oxide column, because a tie inside the thick-oxide region would need
its own oxide spacing. VVSS touches only the drains of MS and the source of
MD1, and never the substrate.

The two VSS rails are joined by the level above (the block's power grid), as
the rails of every row cell are. The sign-off configuration lists VSS under
``joined``.

Transistors are the kit's PCells from the SG13_dev library, flattened into the
cell. Their own ThickGateOx shapes are dropped in favour of the one region
above, because a PCell's oxide reaches 0.52 um below its active area and would
come closer than 0.27 um to the substrate tie.

Sign-off results
----------------

The table gives what ``signoff run signoff/ugmora.toml`` printed for the drawn
checks of this cell.

==========  ======  ==========================================================
Check       Result  Note
==========  ======  ==========================================================
drc         pass    kit KLayout deck, antenna rules not run
lvs         pass    VSS pieces taken as joined by the level above
pex         pass    capacitance only (parasitics = "c")
lef         pass
original    pass
abutment    pass    with sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1
==========  ======  ==========================================================
