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
no write may start until the footers have woken up. The footer's wakeup bench
(doc/footer.rst, Benches) leaves out the block's own sequence, which makes the
wake later and the rush higher, and the block's wake time is not measured yet
(brief:loop:sizing:wake_sequence on the open list).

In standby (SLEEP high) nothing is read or written. The periphery holds the
bit cells' inputs and the read selects at these levels:

==========  ======  ======  =====  ===========
Mode        GATE    GATE_N  D      Read select
==========  ======  ======  =====  ===========
Drowsy      0       1       1      0
Deep sleep  1       1       1      0
==========  ======  ======  =====  ===========

Each word's enable is ANDed with NOT SLEEP. Each word line has drivers of its
own, a ``sg13g2_a21oi_2`` for GATE and a ``sg13g2_or2_2`` for GATE_N, so CLK
reaches no other gate. The GATE driver takes CLK and ``awake`` on its AND
inputs and the inverted enable ANDed with ``awake`` on B1, where ``awake`` is
NOT (SLEEP AND NOT DROWSY) and is low in deep sleep only. GATE is therefore the
NOR of CLK and the inverted enable in active and drowsy modes, and high in
deep sleep. GATE_N is the OR of CLK and the inverted enable, which is high in
both standby modes.

GATE must never follow SLEEP alone. It rises only after DROWSY has fallen,
because a drowsy section whose word lines are high has its VVSS lifted to
0.63 V and draws 9.6 uA at tt. In deep sleep the data is lost anyway, and with
GATE, GATE_N and D all high no thin-oxide gate of the write path has a field
across it. Left low, GATE would make every write NMOS tunnel (19.5 pA a section).
These levels do not write the cell, because only the write NMOS is on and it
cannot overpower the keeper while VVSS is low. A cell that wakes from deep
sleep holds an unknown value until it is written.

The word lines reach every section, so all four sections must be in the same
mode, and they share SLEEP and DROWSY. A block whose sections take modes of
their own would need word lines for each mode group.

Each half of a bit slice has its own D driver, a ``sg13g2_or2_1`` of the
captured data and SLEEP, so every D sits at VDD in standby and no driver has
more than eight loads. In drowsy mode a stored 0 sits at the VVSS level (about
0.35 V), not at 0 V, and an always-on gate whose other inputs enable it would
conduct. The first read stage on every Q is therefore a ``sg13g2_nand2_1``
whose other input is the word's read select ANDed with NOT SLEEP, so it is off
in standby. Q drives nothing else.

Standby check
-------------

Every build checks these rules on the routed netlist with
``python -m ugmora.standby``. It evaluates the netlist in three-valued logic
from the kit's and the project's Liberty functions, with every input,
flip-flop and bit cell unknown (X) except SLEEP, DROWSY and, in some states,
CLK. It evaluates the states below in this order, and prints each as it
starts. SLEEP and DROWSY never change together, so a change has exactly one of
them at X.

=======================================  =====  ======  ===  ====  ======  ===  ===========
State                                    SLEEP  DROWSY  CLK  GATE  GATE_N  D    Read select
=======================================  =====  ======  ===  ====  ======  ===  ===========
drowsy                                   1      1       X    0     1       1    0
deep sleep                               1      0       X    1     1       1    0
drowsy to deep sleep and back            1      X       X    any   1       1    0
active, CLK high                         0      X       1    0     1       any  any
active to drowsy and back, CLK high      X      1       1    0     1       any  any
active to deep sleep and back, CLK high  X      0       1    any   1       any  any
active to drowsy and back                X      1       X    any   any     any  any
active to deep sleep and back            X      0       X    any   any     any  any
=======================================  =====  ======  ===  ====  ======  ===  ===========

The modes change only while CLK is high, and a high CLK closes every word line
in active mode whatever the flip-flops hold. The active state and the SLEEP
changes are therefore evaluated with CLK at 1, and every word line must stay
closed there. GATE may be X only where it rises into deep sleep, that is while
DROWSY falls under SLEEP and while SLEEP changes with DROWSY low. A static
hazard on SLEEP in the word-line path shows as GATE at X in the change between
active and drowsy modes, although both modes have the right levels. The SLEEP
changes are evaluated again with CLK at X, for the footer pins alone. In every
state each footer's SLEEP and DROWSY must equal the block's inputs, X included.
Active mode with CLK low is not evaluated, because an addressed word line is
then open by design.

The clock port is CLK. You can name another with ``--clock``, and a netlist
without that input stops the check with an error.

The check fails when a Q has a load that is not a read stage, when a read
stage's other input is not 0, when a GATE, GATE_N or D is not at its level in
a mode or change, when a footer's SLEEP or DROWSY does not follow the block's
input, or when a VVSS net joins anything but one footer and bit cells. A gate
loop that stays X although all its inputs are known (a ring, or a latch built
from gates) stops the check with an error. A loop that is fed an X from outside, such as SLEEP in a
change, is left at X.

The unit tests also map the netlist that the generator writes to kit cells
with Yosys and run the same check on it. They repeat this with two planted
faults. tests/faults/word_lines_high_in_drowsy.patch derives ``awake`` from
SLEEP alone, and the check must fail it with GATE at 1 in drowsy mode and at X
as SLEEP changes into drowsy. tests/faults/word_lines_high_in_active.patch
derives ``awake`` from DROWSY alone, which holds every GATE high in active
mode while DROWSY is low, and the check must fail it in the active state
alone.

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
the middle of its section. The slices are 19 sites apart. Each read stage is
fixed in its bit cell's row, two sites to the right of it, because detailed
placement pads every cell by one site on each side. The placer fills the other
sites between the bit cells with the read multiplexer. The footers, bit cells
and read stages are fixed before global placement, so the detailed placer only
moves the other kit cells.

The read stages are fixed so that every Q wire stays short. When the placer
was free to move them, it put some of them 30 um from their bit cells, and one
Q net reached 10.85 fF at ss, over the bit cell's max_capacitance of 9.09 fF. The four footers stand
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
- a bit-slice pitch narrower than the bit cell, or too narrow for the bit
  cell, two free sites and the read stage,
- a ``mode_groups`` other than 1, because every word line reaches every
  section.

The floorplan script in OpenROAD checks again that each footer's row has its
VSS rail at the lower edge and that the bit cell and the read stage are as
wide as the places assume. After the power grid, ``check_power_grid`` runs on
VDD and VSS, and the build stops when no footer stands under a VDD stripe.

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
block/floorplan.tcl     places and fixes the footers, bit cells and read
                        stages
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

The figures below come from ``make block JOBS=6`` on the commit that brought
the sized footer with its thick-oxide MS1 and the deep-sleep word lines
(build/block/flow.log, build/block/timing_ss.rpt and build/block/vvss.txt).
A run on other cores can route a few wires differently.

==================================  ==========================================
Figure                              Value
==================================  ==========================================
Die                                 140.64 x 136.08 um
Core                                100.32 x 98.28 um (209 sites by 26 rows)
Instances                           496 (128 bit cells, 4 footers, 364 kit
                                    cells), and fill
Cell area                           6,218 um2, 63% of the core
Worst setup slack, ss               1.187 ns (10 ns clock)
Worst hold slack, ss                0.554 ns
Worst setup slack, tt (ORFS)        1.86 ns
Slew, capacitance and fanout, ss    no violation
Least D slew of a bit cell, ss      0.290 ns (floor 0.25 ns)
Footers and sections                4, each of 32 bit cells (N = 32, K = 2)
Flow time                           297 s on 6 cores, 184 s of it detailed
                                    routing
==================================  ==========================================

The 128 bit cells and four footers take 2,351 um2. The same 128 bits as the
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
vvss_0  32         150.8      71.0       bit_w15_b1    193.9              795.6       372.8       0.469      18.22       5.276         0.1208
vvss_1  32         143.6      63.0       bit_w10_b3    134.1              852.1       396.5       0.465      18.50       5.934         0.1288
vvss_2  32         140.9      58.3       bit_w15_b5    114.5              750.3       349.8       0.466      17.47       5.323         0.1239
vvss_3  32         144.9      62.8       bit_w7_b7     177.1              832.2       387.7       0.466      18.90       5.745         0.1305
======  =========  =========  =========  ============  =================  ==========  ==========  =========  ==========  ============  ===========

The bit cell farthest from its footer in resistance is the top word of a
slice in two sections and a word inside the slice in the other two, whose
routed tree reaches it last. That resistance is 115 to 194 ohm in the
extraction, and about 0.47 of that at the typical values, 53 to 91 ohm. The
plan estimated 75 to 103 ohm of wire and cuts for the far cell of a section
laid out as a row. The router tapers each branch to the default 0.2 um width
where it meets a pin (the "Narrow um" column, 41 to 47% of each net), and
every via has a single cut.

The extraction is about 2.2 times the hand calculation on every net. OpenRCX's
ihp-sg13g2 rules give each via 20 ohm, the specification's largest value,
and give Metal2 to Metal5 0.44 ohm/um at any width, which is right at the
least width of 0.2 um but twice too high at the VVSS rule's 0.4 um. Most of
each net's resistance is in its vias. This disagreement stands as a listed
miss in tests/test_block.py and on the open list
(brief:loop:sizing:vvss_wire_r). The delay-loss bench takes 274.1 ohm to the
far bits, the extraction's greatest resistance to a far bit on the route
before the read stages were fixed beside their bit cells, which bounds every
later route, and the greatest capacitance per um of either route, 0.1335 fF/um
(doc/sizing.rst). tests/test_block.py fails a route that exceeds either.

Sign-off
--------

``signoff run signoff/ugmora.toml`` runs its routed check on
``6_final.odb`` and ``6_final.gds``: both row cells are used as now drawn, the
kit's KLayout deck finds no violation in the whole block, and the block's
LVS matches (3,452 devices). The check does not cover timing, antennas or
density. The block's slow-corner report above stands in for timing, and
antennas and density are not checked.
