Routed latch array ugm_latch_array
==================================

The block is a 16-word by 8-bit retention latch array, placed and routed by
OpenROAD-flow-scripts on ihp-sg13g2. It shows that the library's row cells
abut, route and pass the kit's DRC and LVS in a real block, next to kit cells.
Its 128 bit cells are ``ugm_latbit_1``, and four ``ugm_tmfooter_hv_1`` give
them their switched grounds. The decoders, the read multiplexer and the data
drivers are kit cells on VSS and stay powered in every mode.

Ports
-----

==============  =========  ===================================================
Port            Direction  Meaning
==============  =========  ===================================================
CLK             input      write clock
WE              input      write enable, taken at the rising edge of CLK
WA[3:0]         input      write word address, taken at the rising edge
DIN[7:0]        input      write data, taken at the rising edge
RA[3:0]         input      read word address
DOUT[7:0]       output     read data of word RA
SLEEP, DROWSY   input      footer modes, from an always-on power controller
==============  =========  ===================================================

Operation
---------

WE, WA and DIN are captured in flip-flops at the rising edge of CLK. While CLK
is low, the addressed word's GATE is high and its GATE_N low, so its latches
are transparent, and they close at the next rising edge. The read is
combinational: DOUT follows RA and the stored data.

Each section holds two bit slices of all 16 words, so it has N = 32 bit cells
on its own VVSS net, and a word write switches K = 2 of them on each footer.
The footer modes are those of doc/footer.rst. All four sections share SLEEP
and DROWSY.

SLEEP and DROWSY must change only while CLK is high and WE has been low in
the cycle before, so that no word is open when the mode changes. The mode
order of doc/footer.rst holds for all four footers at once. After SLEEP falls,
no write may start until the footers have woken up (the wakeup bench of the
footer gives that time).

In standby (SLEEP high) nothing is read or written. Each word's enable is
ANDed with NOT SLEEP, and each word line has drivers of its own, a
``sg13g2_nor2_2`` for GATE and a ``sg13g2_or2_2`` for GATE_N, both of CLK and
the inverted enable, so every GATE is low and every GATE_N high. Each half of a
bit slice has its own D driver, a ``sg13g2_or2_1`` of the captured data and
SLEEP, so every D sits at VDD in standby and no driver has more than eight
loads. In drowsy mode a stored 0 sits at the VVSS
level (about 0.35 V), not at 0 V, and an always-on gate whose other inputs
enable it would conduct. The first read stage on every Q is therefore a
``sg13g2_nand2_1`` whose other input is the word's read select ANDed with
NOT SLEEP, so it is off in standby. Q drives nothing else.

Every build checks these rules on the routed netlist with
``python -m ugmora.standby``. It evaluates the netlist in three-valued logic
from the kit's and the project's Liberty functions, once in drowsy mode
(SLEEP and DROWSY at 1) and once in deep sleep (SLEEP at 1, DROWSY at 0), with
every other input, flip-flop and bit cell unknown. It fails when a Q has a
load that is not a read stage, when a read stage's other input is not 0, when
a GATE, GATE_N or D is not at its standby level, when a footer's SLEEP or
DROWSY does not follow the block's input, or when a VVSS net joins anything
but one footer and bit cells.

Netlist and floorplan
---------------------

``python -m ugmora.block params/ugm_latch_array.toml`` writes the netlist
``block/ugm_latch_array.v``, the fixed places ``block/places.tcl`` and the die
and core ``block/floorplan.mk``. The bit cells, footers, read stages, word line
drivers and D drivers are instances in the netlist, and the rest of the
periphery (flip-flops, decoders and the read multiplexer) is written as RTL
for Yosys.

The floorplan script places each footer on an even row line and its section
around it. The section's two bit slices are columns of bit cells side by side,
with eight words below the footer and eight above it, so the footer sits in
the middle of its section. The slices are 19 sites apart, and the placer fills
the sites between the bit cells with the read stages and the read
multiplexer. The footers and bit cells are fixed before global placement, so
the detailed placer only moves single-height kit cells. The four footers stand
on row 12, and footer_2 lies under the VDD stripe of the power grid on
TopMetal1.

The generator refuses, with a message that names the limit:

- a footer on an odd row, or on a row that leaves too few rows above or below
  it for its section,
- a section of more bit cells than the footer serves (32),
- a section of more bit slices than the cells that may switch at once on its
  footer, the largest K in the footer's resolved set
  (params/resolved/ugm_tmfooter_hv_1.toml, ``--footer-params``),
- a column that is not a whole number of sites, or a section that reaches out
  of the core, or two sections that overlap,
- a bit-slice pitch narrower than the bit cell.

The floorplan script in OpenROAD checks again that each footer's row has its
VSS rail at the lower edge and that the bit cell is as wide as the places
assume. After the power grid, ``check_power_grid`` runs on VDD and VSS, and the
build stops when no footer stands under a VDD stripe.

Flow
----

``make block`` runs the flow in ``build/block/`` with the configuration
``block/config.mk`` and prints each stage as it starts. It reads the
committed LEF and typical Liberty of the library and the built GDS. The
hooks are:

======================  =====================================================
Script                  What it does
======================  =====================================================
block/dont_touch.tcl    connects the supplies, then marks the bit cells,
                        footers and read stages, and every net on their pins,
                        dont_touch
block/floorplan.tcl     places and fixes the footers and bit cells
block/pdn_check.tcl     ``check_power_grid`` on VDD and VSS, and the footer
                        under a VDD stripe
block/vvss_rule.tcl     routes each VVSS net on the non-default rule
                        ``vvss_2w2s``
======================  =====================================================

Each VVSS net is routed on signal tracks from Metal2 to Metal5 with twice the
least width and twice the least spacing, and never on a rail. The router
tapers each branch to the default width where it meets a pin. The constraints
in ``block/constraint.sdc`` set a 10 ns clock with 2 ns of input and output
delay, and derate the bit cells' delays by 5% late, the specification's
delay_loss limit, because the bit cells are characterised with VVSS at 0 V.
VVSS has no timing arc and is left untimed.

Two settings work round limits of the flow as installed. OpenROAD stops
with RSZ-3006 when timing-driven global placement or the resizer tries to
buffer a net whose loads are dont_touch, so global placement is
wirelength-driven and every net on a bit cell or footer is dont_touch as
well. Clock tree synthesis traces CLK through the word line drivers to the
latch enables and stops with ODB-0370 when it tries to buffer them or balance
their latency, so it builds the tree from CLK alone (``-clk_nets CLK``).
CLK reaches only the flip-flops and the 32 word line drivers, which the tree
drives, and each driver has eight latch enables. Every placed kit cell keeps
one free site on each side, which leaves the detailed router room at the
pins.

ORFS times the block with the typical libraries. ``block/timing_ss.tcl``
times the routed block again with the kit's and the project's ss libraries
and the block's parasitics, and the build stops on a negative setup or hold
slack, or on any slew, capacitance or fanout violation there. It also stops
when a bit cell's D slew in the max analysis is under the floor that the
footer is sized for (0.25 ns, ``d_slew_min_ns`` of the footer's resolved set,
doc/sizing.rst). The check of
the word line drivers' clock gating that OpenSTA infers pairs the launch
with the previous cycle's clock edge, so it does not measure the race between
the address and the driver's clock edge (design review A3).

Figures
-------

The figures below come from ``make block JOBS=2`` on the commit that added
this page (build/block/flow.log, build/block/timing_ss.rpt and
build/block/vvss.txt). A run on more cores can route a few wires
differently.

==================================  ==========================================
Figure                              Value
==================================  ==========================================
Die                                 140.64 x 136.08 um
Core                                100.32 x 98.28 um (209 sites by 26 rows)
Instances                           474 (128 bit cells, 4 footers, 342 kit
                                    cells), and fill
Cell area                           5,988 um2, 61% of the core
Worst setup slack, ss               1.188 ns (10 ns clock)
Worst hold slack, ss                0.415 ns
Worst setup slack, tt (ORFS)        1.87 ns
Slew, capacitance and fanout, ss    no violation
Footers and sections                4, each of 32 bit cells (N = 32, K = 2)
Flow time                           213 s on 2 cores, 116 s of it detailed
                                    routing
==================================  ==========================================

The 128 bit cells and four footers take 2,337 um2. The same 128 bits as the
kit's ``sg13g2_dlhq_1`` would take 3,948 um2 (30.84 um2 each, from the kit's
Liberty), and would have no switched ground.

.. image:: block.png
   :width: 600

The picture shows the routed block, drawn by KLayout from its GDS with
``scripts/block_picture.py``: footers in orange, bit cells in blue, kit cells
as outlines, and the Metal2 to Metal5 routing.

VVSS nets
---------

The table gives each VVSS net's routed length, its resistance from the footer
to its farthest bit cell and its total resistance in the block's OpenRCX
parasitics (6_final.spef), the total resistance by hand calculation, and its
capacitance. ``python -m ugmora.vvss`` writes it. The hand calculation takes
the routed length of each layer from the DEF, the rule's width, the count of
each via, the typical sheet resistance of Metal2 to Metal5 (0.088 ohm/sq,
"SG13G2 Process Specification", Section 2.13) and the typical via resistance
of Via1 to Via4 (9 ohm, Section 2.14).

======  =========  =========  =========  ============  =================  ==========  ==========  =========  ==========  ============  ===========
Net     Bit cells  Routed um  Narrow um  Farthest bit  R to farthest ohm  R SPEF ohm  R hand ohm  Hand/SPEF  C total fF  R per um ohm  C per um fF
======  =========  =========  =========  ============  =================  ==========  ==========  =========  ==========  ============  ===========
vvss_0  32         152.2      65.9       bit_w15_b1    274.1              957.1       444.0       0.464      19.16       6.290         0.1259
vvss_1  32         139.2      59.0       bit_w15_b2    236.5              829.1       385.6       0.465      16.84       5.959         0.1210
vvss_2  32         141.8      55.6       bit_w15_b5    194.2              829.8       385.4       0.464      17.63       5.853         0.1243
vvss_3  32         162.8      62.4       bit_w3_b6     172.5              860.8       400.5       0.465      20.51       5.288         0.1260
======  =========  =========  =========  ============  =================  ==========  ==========  =========  ==========  ============  ===========

The bit cell farthest from its footer in resistance is the top word of a
slice in three sections and a word below the footer in vvss_3, whose routed
tree reaches it last. That resistance is 173 to 274 ohm in the extraction,
and about 0.46 of that at the typical values, 80 to 127 ohm. The plan
estimated 75 to 103 ohm of wire and cuts for the far cell of a section laid
out as a row. The router tapers each branch to the default 0.2 um width where
it meets a pin (the "Narrow um" column, 37 to 42% of each net), and every via
has a single cut.

The extraction is about 2.2 times the hand calculation on every net. OpenRCX's
ihp-sg13g2 rules give each via 20 ohm, the specification's largest value,
and give Metal2 to Metal5 0.44 ohm/um at any width, which is right at the
least width of 0.2 um but twice too high at the VVSS rule's 0.4 um. Most of
each net's resistance is in its vias. This disagreement stands as a listed
miss in tests/test_block.py and on the open list
(brief:loop:sizing:vvss_wire_r). The delay-loss bench takes the extraction's
greatest resistance to a far bit, 274.1 ohm, the greater figure
(doc/sizing.rst).

Sign-off
--------

``signoff run signoff/ugmora.toml`` runs its routed check on
``6_final.odb`` and ``6_final.gds``: both row cells are used as now drawn, the
kit's KLayout deck finds no violation in the whole block, and the block's
LVS matches (3,372 devices). The check does not cover timing, antennas or
density. The block's slow-corner report above stands in for timing, and
antennas and density are not checked.
