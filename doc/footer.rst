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
Device  Model           Drain     Gate      Source  Size (W / L, um)
======  ==============  ========  ========  ======  =================================
MS      sg13_hv_nmos    VVSS      GS        VSS     16 / 0.45, 8 fingers of 2 um
MS1     sg13_hv_pmos    GS        SLEEP     VDD     1 / 0.40, 2 fingers of 0.5 um
MS2     sg13_lv_nmos    GS        SLEEP     X       0.15 / 0.13
MD1     sg13_hv_nmos    X         DROWSY    VVSS    0.3 / 0.45
MD2     sg13_hv_nmos    X         DROWSY_N  VSS     0.3 / 0.45
INVN    sg13_hv_nmos    DROWSY_N  DROWSY    VSS     0.3 / 0.45
INVP    sg13_hv_pmos    DROWSY_N  DROWSY    VDD     0.3 / 0.40
======  ==============  ========  ========  ======  =================================

All NMOS bodies are on VSS and all PMOS bodies on VDD. MD1 and MD2 take one
width, because Theorem 1 of the paper (Section 2.2) assumes W(MD1) = W(MD2).
The sizes are those of the resolved set params/resolved/ugm_tmfooter_hv_1.toml,
which the sizing loop writes from params/ugm_tmfooter_hv_1.toml (doc/sizing.rst).
The loop kept MS at 8 fingers of 2 um for the delay loss, and chose MS1 as a
thick-oxide sg13_hv_pmos of 1 um, the narrowest that wakes the section within
4 ns at ss, because it leaks less in deep sleep than the narrowest sg13_lv_pmos
that does. MS2, MD1, MD2 and the inverter keep the input set's first-cut sizes.
MS1 has VDD - VVSS across it in drowsy mode and the whole supply in deep sleep.

Sections it serves
------------------

The footer is sized for a section of N = 32 ``ugm_latbit_1`` with its VVSS
wire, of which at most 2 cells switch at once (K), each driving at most 9.09
fF on Q, with D no faster than 0.25 ns. Within these, the footer slows the
bit's write by at most 5% at tt and ss, the specification's delay_loss limit,
and the block's 5% late derate on the bit cells holds. Three cells switching
at once lose 6.49% at ss. The figures come from the resolved set
params/resolved/ugm_tmfooter_hv_1.toml (``[sized]``), and doc/sizing.rst gives
how the loop found them. The bit's Liberty gives Q the load limit as its
``max_capacitance``, and ``python -m ugmora.block`` refuses a block whose
sections have more bit slices than K.

Placing the footer
------------------

The cell is 8.64 um wide (18 CoreSite sites) and 7.56 um high, two kit rows.
Its area is 65.32 um2 (figure ugm_tmfooter_hv_1.area_um2 of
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

.. image:: footer.png
   :width: 560

The picture shows the sized footer, 8.64 by 7.56 um, drawn from its GDS by
``scripts/cell_picture.py`` (``make pictures``): Activ in green, GatPoly in
red, Metal1 in blue, Metal2 in orange, contacts in black and Via1 in purple,
with NWell, pSD and ThickGateOx as outlines.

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

MS1 and MS2 form a column drawn in the style of a kit inverter, MS2 below and
MS1 above on one SLEEP gate, with GS on the left and the SLEEP pin on the right
of the gate. The node X rises on Metal2 right over the gate contact, so the
SLEEP pad runs on to the right past that riser until a Via1 landing fits clear
of all Metal2 across a whole 0.42 um Metal2 track pitch. With a shorter pad the
detailed router of the block found no access point on SLEEP (DRT-0073). The
generator checks on every build that SLEEP and DROWSY each offer such a
landing.

MS1 is an sg13_lv_pmos or an sg13_hv_pmos in one to four fingers, which are
added to the right. Its stripes are GS and VDD in turn, starting with GS on the
left, and every VDD stripe runs up to the rail in Metal1. With more than one
finger, the further gates run down to a poly bar under the SLEEP pin, and the
GS stripes are joined through Via1 by a Metal2 strap just below the rail band
of the VDD rail. Where the MS fingers are long, the X line under the strap is
moved down to keep the Metal2 spacing.

An sg13_hv_pmos MS1 needs 0.62 um of NWell round its active area (NW.c1), so
it starts 1.24 um right of MS, where an sg13_lv_pmos starts 0.93 um right of
it. Its ThickGateOx is merged with the region over MS, because a region of its
own would have to stay 0.86 um away (TGO.e). The active area hangs from
3.00 um, the highest top at which the oxide keeps 0.86 um from the oxide of the
drowsy devices above the VDD rail and 0.29 um from the well tie. A finger
longer than 0.63 um comes closer than 0.62 um to the row's well edge at
1.75 um, so the NWell is lowered under MS1 to 0.62 um below its active area,
at most to 1.58 um, which keeps 0.31 um above the tallest MS2 (NW.d). The
lowered edge runs past the right end of MS1 only as far as NW.c1 needs round
the corner (0.43 um for the longest finger), and it stays at least 0.31 um
inside the cell side. Two footers placed side by side then keep the NW.b
spacing, and a kit cell beside the footer keeps NW.d. MS2 stays thin oxide,
at least 0.59 um below the oxide.

An hv finger at L = 0.40 um takes 0.78 um of the cell's width, and an lv
finger at L = 0.13 um takes 0.51 um. With MS at 8 fingers of 2 um and MS1 at
the least L, the cell is as wide as the table gives, in whole 0.48 um sites.

=============  =======  ========================  ================
MS1            Fingers  Finger width (um)         Cell width (um)
=============  =======  ========================  ================
sg13_lv_pmos   1 to 4   0.15 to 1.225             8.16
sg13_hv_pmos   1        0.30 to 0.80              8.16
sg13_hv_pmos   2        0.30 to 0.80              8.64
sg13_hv_pmos   3        0.30 to 0.765             9.12
sg13_hv_pmos   3        0.77 to 0.80              9.60
sg13_hv_pmos   4        0.30 to 0.80              10.08
=============  =======  ========================  ================

All thick-oxide devices sit under one ThickGateOx region. Its outer edges are
0.43 um from the outer rails and from the right side, so two footers keep the
0.86 um oxide spacing (TGO.e) when stacked or placed mirrored side by side, and
it stays 0.27 um clear of the substrate ties under the rails (TGO.b). The MS
active area starts 0.92 um from the left side. This keeps the 0.62 um of NW.d1
to the NWell of any kit cell beside it, whose overhang past its edge reaches
0.30 um (sg13g2_dlhq_1 and sg13g2_slgcp_1).

Wells and taps follow the kit's rows: substrate ties (ptap) run under both VSS
rails across the whole cell, and the well tie (ntap) under VDD runs only beside
the MS1 and MS2 column, clear of the thick oxide. VVSS touches only the drains
of MS and the source of MD1, and never the substrate. The two VSS rails are
joined by the level above, as the rails of every row cell are, and the
sign-off configuration lists VSS under ``joined``.

Transistors are the kit's PCells from the SG13_dev library, flattened into the
cell. Their own ThickGateOx shapes are dropped in favour of the one region
above, because a PCell's oxide reaches 0.52 um below its active area and would
come closer than 0.27 um to the substrate tie.

Sizes the generator draws
-------------------------

Every size is on the kit's 5 nm grid, and every drawn coordinate stays on it
whatever the sizes. A contact or via centred on a gate or stripe of an odd
number of grid steps is placed on the grid step just below the middle, so no
size is refused for its half falling between steps. The kit's sg13_lv PCells
draw no source or drain contacts at a W under 0.3 um that is an odd number of
5 nm steps (0.155, 0.165 and so on). The generator then draws the cut that the
PCell draws at the widths either side, 0.07 um inside the square pad of each
stripe.

The parameter reader (ugmora/params.py) refuses a size outside these limits,
and the generator refuses another model or an inverter NMOS that differs from
[md], each with a message that names the key and the limit. The least sizes
are the kit's.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Set by
   * - MS, one finger
     - sg13_hv_nmos
     - 0.30 to 2.11
     - 0.45 to 1.0
     - a longer finger does not fit one row under its gate bar
   * - MS1, one finger
     - sg13_lv_pmos
     - 0.15 to 1.225
     - 0.13 to 1.0
     - pSD.i under the well tie
   * - MS1, one finger
     - sg13_hv_pmos
     - 0.30 to 0.80
     - 0.40 to 1.0
     - NW.c1 to the lowered well edge, TGO.e under the VDD rail
   * - MS2
     - sg13_lv_nmos
     - 0.15 to 0.79
     - 0.13 to 1.0
     - pSD.j to the substrate tie
   * - MD1 and MD2
     - sg13_hv_nmos
     - 0.30 to 0.36
     - 0.45 to 1.0
     - NW.d1 to the well below them
   * - Inverter NMOS
     - as [md]
     - as [md]
     - as [md]
     - one active area with MD1 and MD2
   * - Inverter PMOS
     - sg13_hv_pmos
     - 0.30 to 0.65
     - 0.40 to 0.77
     - NW.c1 inside the well

MS has 4 to 32 fingers, a multiple of 4, so that each row holds an even number
and both its ends are drains. Its total width is the finger width times the
finger count. MS1 has 1 to 4 fingers of either model (the ``fingers`` key of
[ms1], 1 where it is left out), and its ``w_um`` is the total width in the same
way. An lv finger stands on 2.075 um, and its gate must stay 0.3 um inside the
pSD (pSD.i), which ends at 3.60 um under the well tie. An hv finger hangs from
3.00 um and can reach down to 2.20 um, 0.62 um above the lowest well edge.
The greatest L of 1.0 um for MS, MS1, MS2 and MD is the longest
that was drawn clean, not a rule of the layout. MS2 grows down from 1.27 um, clear of the SLEEP pad, so a
wider MS2 comes within 0.3 um of the pSD over the substrate tie (pSD.j). MD1,
MD2 and the inverter NMOS hang from the top of the last MS drain, so a wider
pair comes within 0.62 um of the well below them (NW.d1). The two inverter
PMOS limits keep its active area 0.62 um inside the NWell (NW.c1, thick-oxide
PMOS), at the top of the well and at its left edge.

Parameter draws
---------------

You can check the generator over its whole range with ``python -m ugmora.draw``.
``random --seed N --count K --out DIR`` writes K footer and K latch sets drawn
evenly on the 5 nm grid inside the limits, one set at each limit, and two sets
one step past each limit (one from the default set, one from a drawn set),
with a list of them in ``draw.toml``. ``judge SETS...`` draws each set in a run
folder of its own under build/draw/ with ``make schematic layout``, copies its
LEF over the committed one and runs ``signoff run signoff/ugmora.toml --only
drc,lvs,abutment``, several at once. A draw is a score and does not run in CI.
tests/test_generator_grid.py draws every set of both draws below in CI and
checks that every vertex lies on the 5 nm grid, and that each set past a limit
is refused with a message naming it.

The draws were judged with ``python -m ugmora.draw judge`` on 2026-12-20, with
the generators of the commit that let MS1 be either model:

* The draw with the seed 20261220, made before these limits were written, is
  kept in tests/fixtures/draw_20261220/ (10 footer and 9 latch sets that
  failed or were refused then). Nine of the footer sets passed drc, lvs and
  abutment with the generators of commit 8b9a685, and footer-03 (MS2 of
  0.995 um) is refused under the MS2 limit of 0.79 um. Its latch sets are
  reported on the latch page. These sets were not judged again.
* The draw with the seed 15 (``random --seed 15 --count 10``), kept in
  tests/cases/draw_15/, holds 40 footer sets inside the limits (10 drawn and
  30 at a limit) and 72 one step past one of 36 limits, the model,
  shared-NMOS and finger-count rules among them, and 19 latch sets inside and
  24 past 12 limits. All 59 sets inside the limits pass drc, lvs and
  abutment, footer-02 and footer-09 after the MS1 gate fill that they showed
  to be needed (an MS2 gate much longer than MS1's left a GatPoly notch,
  Gat.b), and all 96 past a limit are refused with a message naming it.

Besides the draw, the default set, every MS1 that the sizing loop sweeps,
each model at one to four fingers at its least and greatest finger width and
at L = 1.0 um, and sets that join the MS, MS2 and MD limits with MS1's were
judged the same way. With the draw's 59 that makes 101 sets, and all pass.

No set inside the limits fails, so no set is listed as open.

Sign-off results
----------------

The table gives what ``signoff run signoff/ugmora.toml`` printed for the drawn
checks of this cell.

==========  ======  ==========================================================
Check       Result  Note
==========  ======  ==========================================================
drc         pass    kit KLayout deck, antenna rules not run
lvs         pass    VSS pieces taken as joined by the level above
pex         pass    capacitance only (parasitics = "c"), 10.83 fF of wiring
lef         pass    signoff's own judgement of the LEF view
original    pass
abutment    pass    with the kit cells named in ``library.abuts``
rebuilt     pass    committed LEF, Liberty and Verilog equal the rebuilt ones
liberty     pass    OpenSTA and Yosys read the footer's cell with no warning
logic       open    judged by the modes bench, whose sleep_leakage row is
                    missed at ss (Figures, below)
spec        open    theorem1, drowsy_leakage, wakeup, ready_before_wake and
                    delay_loss met at tt and ss, sleep_leakage met at tt
                    and missed at ss
==========  ======  ==========================================================

The footer's logic is judged by its modes bench (next section), and
signoff's arcs check does not compare a cell with a stated bench. Its
Liberty cell has the area, the capacitance of SLEEP and
DROWSY and of VVSS with the footer off, and no timing arc. VVSS is checked
against a hand calculation, and SLEEP and DROWSY against the charge of their
lone gates and their wiring (doc/latbit.rst and tests/test_hand_figures.py). Its leakage is left out of the Liberty, because
it depends on the section on VVSS.

Benches
-------

Two benches measure the footer in a section: the extracted footer with 32
extracted ugm_latbit_1 on its VVSS. signoff runs both at tt and ss through
the ``[[bench]]`` entries of signoff/ugmora.toml, on the netlists of
``signoff extract``. You can run one on its own with
``python -m ugmora.bench modes --corner tt`` (or ``wakeup``, or ``ss``),
which works on build/extracted and keeps its run folders under build/bench,
and ``make bench`` runs both at both corners. Each takes about 6 s (modes) or
11 s (wakeup) a corner on one core. A third bench, ``delay_loss``, measures
how much the footer slows the bit's write; doc/sizing.rst describes it, and
``make bench`` runs it too.

The section is simulated as the measured bit and one instance that stands for
the other 31, in which each device's m and each capacitor are multiplied by
31. Both hold the same value. This form agrees with 32 explicit instances
within 0.02% on every modes figure at tt (tests/test_bench_figures.py). Each
Q drives input A of a kit sg13g2_nand2_1, the block's first read stage,
whose select input B is low. The read stages have a supply of their own.

==========  ======  ==========  ======  =======
Input       Active  Deep sleep  Drowsy  Ungated
==========  ======  ==========  ======  =======
SLEEP       0       1           1       none
DROWSY      0       0           1       none
GATE        0       1           0       0
GATE_N      1       1           1       1
D           1       1           1       1
NAND2 B     0       0           0       0
==========  ======  ==========  ======  =======

The ungated reference is the same section with VVSS tied to VSS and no
footer. The inputs are those that the block's periphery holds (doc/block.rst).
In deep sleep GATE is high as well, so no thin-oxide gate of the write path
has a field across it. In drowsy mode the enable stays closed, because a
drowsy section with its word lines high has its VVSS lifted to 629 mV and
draws 9.63 uA at tt (tests/test_bench_figures.py, on the sized footer).

Each level comes from two operating points. The first holds the node that
stores 1 (S for a stored 1, SN for a stored 0) at VDD with a source, in the
measured bit and in the multiplied one. The second drops that source and is
seeded with a ``.nodeset`` of every circuit node of the first solution. A
``.nodeset`` on the storage nodes alone can land a drowsy section on the
latch's balance point (design review, finding 1). In active mode, drowsy mode
and the ungated reference, a state whose storage nodes end less than half of
VDD - VVSS apart in the stored sense is undecided and fails the bench, as
does an operating point that ngspice finds only by its transient fallback.
Deep sleep on the hv footer loses the data, so there the bench only reports
whether the two values are still told apart (``sleep_told_apart``, 1 or 0)
and the least split (``sleep_split_mv``).

Leakage of a mode is the power that every section source delivers (VDD and
the drivers of SLEEP, DROWSY, D, GATE and GATE_N) divided by VDD. The read
stages' supply and select driver belong to the always-on periphery and are
left out, but what each Q delivers into its read stage is counted. Note that
the D driver's share is large. With a stored 0 at tt it gives 1.33 nA of the
ungated section's 3.41 nA, because a bit storing 0 leaks from D through its
off write devices.

wakeup starts each transient from a settled state, given as ``.ic`` of every
circuit node, and lowers SLEEP with a straight ramp of the kit's middle index
slew (0.3294 ns, 20 to 80%). From deep sleep GATE falls on the same ramp, so
the word lines close with SLEEP, and D stays at VDD. ``t_wake_ns`` runs from
SLEEP at 50% to VVSS at 5% of VDD after deep sleep, and ``t_ready_ns`` the
same after drowsy mode. A drowsy VVSS that already starts below 5% counts as a
ready time of 0. ``rush_peak_ma`` is the peak current in the VSS supply over
either wakeup. VVSS must fall within 40 ns, or the bench fails.

The wakeup figures hold for this SLEEP edge and this sequence only. A slower
SLEEP wakes later, because the hv MS1 conducts only once SLEEP is well below
its 50% point. At ss a SLEEP edge at the max_transition that the footer's
Liberty gives SLEEP (2.5074 ns) fails the wakeup row
(brief:loop:sizing:sleep_edge).

The routed block closes its word lines 0.4 to 1.1 ns after SLEEP and may
lower D to the captured data while they are still open (design review R18-3).
A cell whose write NMOS is still on while its VVSS falls is written as it
wakes, resolves late and holds VVSS up, and the section wakes later than the
bench's figure. At ss, with the word lines closing soon after SLEEP, such a
periphery fails the wakeup row. The block's own wake time is not measured yet
(brief:loop:sizing:wake_sequence), and a block must allow for its periphery's
sequence before its first write.

Both stored values are run, and each figure is the worse of the two: the
lower deep-sleep VVSS, the higher drowsy VVSS, the smaller
sleep_minus_drowsy_mv (taken for each stored value), and the larger leakage,
ratio (taken for each stored value), time and current. wake_minus_ready_ns is
the smaller difference for one stored value.

Figures
~~~~~~~

The table gives what ``signoff run signoff/ugmora.toml`` printed for the
sized footer (params/resolved/ugm_tmfooter_hv_1.toml, MS1 an sg13_hv_pmos of
1 um) on the commit that brought the sizing loop's second step. ss is 1.08 V
at 125 C.

=====================  ========  ========  ================  ===================
Figure                 tt        ss        Limit             Row
=====================  ========  ========  ================  ===================
vvss_active_mv         0.001     0.014
vvss_sleep_mv          1190.4    1032.2
vvss_drowsy_mv         323.4     313.2
sleep_minus_drowsy_mv  867.0     719.0     at least 10       theorem1, met
leak_ungated_na        3.414     23.94
leak_active_na         3.417     23.96
leak_sleep_na          0.00185   0.156
leak_drowsy_na         1.856     16.34
sleep_leak_ratio       0.00099   0.0162    at most 0.01      sleep_leakage, met
                                                             at tt, missed at ss
drowsy_leak_ratio      0.544     0.682     at most 0.7       drowsy_leakage,
                                           (0.5 stretch)     met (stretch
                                                             missed)
sleep_told_apart       0         0
t_wake_ns              2.233     3.967     at most 5         wakeup, met
t_ready_ns             1.378     2.417
wake_minus_ready_ns    0.855     1.550     at least 0        ready_before_wake,
                                                             met
rush_peak_ma           0.294     0.133
=====================  ========  ========  ================  ===================

Deep sleep meets its row at tt and misses it at ss, so the footer's logic
item stands on the open list with it. At tt the section draws 1.85 pA in deep
sleep, against 63.2 pA with the first-cut footer, whose 1 um sg13_lv_pmos MS1
leaked 42 pA and whose write NMOS, with GATE held low, tunnelled 19.5 pA. At
ss it draws 156 pA, mostly MS's off-current and the leakage of the section's
diffusions near VDD, and the ratio of a stored 1, whose ungated section draws
9.66 nA, is 0.0162 (doc/sizing.rst, The sized section).

The wakeup figures hold for the bench's SLEEP edge and sequence alone, and a
slower SLEEP or a periphery that lowers D before its word lines close wakes
later (Benches).

Two figures are compared at tt with a second method in
tests/test_bench_figures.py. The drowsy VVSS of a stored 0 agrees within
0.05 mV with a 120 us transient that enters drowsy mode from the settled
active state, and the ready time and peak current after that transient
agree with the bench's within 0.1%. The deep-sleep leakage is 1.74 pA by
hand calculation over the section (MS1, MS, MD1 and the inverter NMOS off and
MS2's gate high, at per-um currents of single-device operating points that
the same test repeats), 0.94 times the bench's figure. The gate-high figure
of MS2 is taken at its own size of 0.15 by 0.13 um, because gate tunnelling
does not scale with W, and the hand calculation refuses any other MS2.
