Design review
=============

The plan was reviewed before any design work, and it is reviewed again each
time a change alters it. Each review looks for failing cases, worked through
with numbers. This page keeps every case that held, how severe it is, what
was done about it, and the test or run that covers it. A row whose test does
not exist yet names the part that brings it, and that part stands on the open
list ``signoff/pending``.

Review of the plan
------------------

Stand-in figures come from schematic netlists (32 cross-coupled sg13_lv
inverter pairs on an hv footer), not from the project's cells.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A drowsy operating point seeded only by ``.nodeset`` on the storage
       nodes lands on the latch's balance point at the sf corner (both nodes
       at 0.96 V, VVSS at 563 mV instead of 364 mV), and flips with MS width.
       Retention, Theorem 1 and critical charge would then be false.
     - serious
     - Two-step settle: an operating point with the node that stores 1 held
       at VDD by a source, then one without the source seeded with the whole
       first solution. Nodes closer than half of (VDD - VVSS) are undecided,
       and an undecided result fails the bench.
     - The modes and wakeup benches settle every state in two steps
       (doc/footer.rst, Benches), and tests/test_bench.py fails the sf
       balance point of this finding as undecided. The retention bench,
       still open, takes the same settling.
   * - P2
     - MS sized on a read of the latch bit sees only leakage on VVSS, so the
       bisection returns the smallest MS, and a write's Q fall then slows from
       about 15 ps to about 120 ps at ss.
     - serious
     - MS is sized on each cell's own footer-loaded operation: the latch
       bit's D-to-Q write, the register-file bit's RBL discharge.
     - The delay_loss bench (doc/sizing.rst) runs the latch bit's D-to-Q
       write, and signoff judges its row at tt and ss. With the sized footer
       the loss is 4.33% at ss and 4.05% at tt. tests/test_delay_loss.py
       compares its Q fall loss at ss with a hand model.
   * - P3
     - A signal that reaches every cell of a section switches all N cells on
       one footer. A CAM search with 32 compare stacks on VVSS takes 452 ps
       against 151 ps, and 5% would need about 500 hv fingers.
     - serious
     - No column line switches a stage whose sources are on VVSS. The latch
       bit has no input inverter on D, the CAM compare stack has its sources
       on VSS, and sections are sized for the K cells that switch together.
     - The latch bit has no input inverter (cells/ugm_latbit_1). The
       delay_loss bench switches K = 2 cells, the block's, and
       ``python -m ugmora.size`` finds the largest K (2 at ss and tt), which the
       block generator enforces (tests/test_block.py). The CAM bench comes
       with brief:cell:ugm_cambit_1.
   * - P4
     - Critical charge over every node, value, mode, cell and corner is
       3,840 transients and 70 to 270 min with full sections, against a
       20 min sign-off slot. One cell alone shifts drowsy VVSS by 90 to
       180 mV.
     - serious
     - Struck cell, footer and the other N - 1 cells as one instance with
       m = N - 1, checked once against N explicit instances. Bracket and
       bisect to 2% in at most 10 steps in one ngspice process.
     - CI time of each landing, qcrit bench. Brought by the proofs
       (brief:proof:qcrit).
   * - P5
     - An lv-long footer keeps its data in deep sleep (VVSS 395 mV at tt),
       its drowsy VVSS sits below 5% of VDD, and the MD1/MD2 swap on it
       exchanges two retaining modes.
     - serious
     - Deep-sleep loss is measured from both starting states. The loss row
       binds the hv footer only. Ready latency is 0 where VVSS starts below
       5% of VDD. The fault is planted in the hv footer and must also fail
       Theorem 1.
     - Retention bench on both footers, fault entries. Brought by the proofs,
       the lv footer and the fault (brief:proof:sleep_lost,
       brief:cell:ugm_tmfooter_lv_1, brief:fault:md_crosswire).
   * - P6
     - The VVSS wire of a 32-cell section (261 um to the far cell) adds 75 to
       100 ohm against an R(MS) of 115 to 380 ohm, so the far cell loses 6 to
       9%.
     - serious
     - The footer sits in the middle of its section, and the section's VVSS
       wire with its vias is in every delay-loss bench.
     - The delay_loss bench puts the section's VVSS wire between the footer
       and the written cells: the routed block's greatest resistance to a
       far bit (274.1 ohm) as 8 RC sections, and the 26 ohm poly link
       (doc/sizing.rst). tests/test_delay_loss.py fails a bench run without
       the wire against the hand model.
   * - P7
     - The fault's build redraws and then extracts, and extraction refuses a
       layout that does not match its schematic, so a crash counts as no
       catch.
     - minor
     - ``make layout`` draws GDS and LEF only and is the fault's build.
     - ``make layout`` exists and does not extract (Makefile). The fault
       entry itself is brought by brief:fault:md_crosswire.
   * - P8
     - The hv width penalty was quoted at tt (6.6 times). At ss 1.08 V 125 C
       it is 9.2 times a minimum-L lv footer and 5.2 times an lv footer at
       L = 0.3 um.
     - minor
     - Ratios are quoted at ss 125 C.
     - Device study (brief:study:footer_devices).

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, with no
simulation. Every part they touch is not built yet, so each rule below is
carried to the part that brings it, and each case stands on the open list
under that part.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Open row
   * - S1
     - Drowsy mode with GATE_N = 1 and D parked at 0 V. If the latch bit
       makes its own enable with an inverter whose NMOS source is on VVSS,
       the write gate's NMOS sees about 364 mV on its gate and 0 V on D. At
       about 90 mV a decade its leakage rises by some four decades, and a
       32-cell section leaks about 2 uA instead of about 1 nA.
     - serious
     - An internal enable inverter has its NMOS source on VSS, never VVSS.
       The always-on periphery holds D at VDD through every standby mode,
       and the leakage and retention benches drive D at VDD.
     - brief:cell:ugm_latbit_1:enable_on_vss
   * - S2
     - The retention_mismatch row simulated as one measured cell plus one
       instance with m = 31 takes one mismatch draw for 31 cells, so 30
       samples test 30 cells. A defect that loses 1% of cells passes with
       probability 0.74.
     - serious
     - For retention_mismatch every one of the N cells is its own instance
       with its own mismatch draw, and drowsy_held is 1 only if every cell
       holds both values.
     - brief:corners:ff_sf_fs:retention_mismatch_per_cell
   * - S3
     - The default section (N = 32, K = 1) is sized and signed off at K = 1,
       while the routed block puts two bit slices on each footer, so a word
       write switches two cells through one MS and the loss nears 10%.
     - serious
     - The default parameter set and the delay_loss bench use K = 2. Each
       footer's datasheet states the largest K it is sized for, and the
       block build fails when a section exceeds it.
     - None. The default set and the delay_loss bench use K = 2, the
       resolved set holds the largest K (2), doc/footer.rst (Sections it
       serves) states it, and ``python -m ugmora.block`` refuses a section
       with more bit slices (tests/test_block.py,
       test_section_within_the_footers_k).
   * - S4
     - The bit cells' Verilog, generated from Liberty alone, keeps its data
       through deep sleep, so a controller that lowers DROWSY by mistake or
       skips the reload passes gate-level simulation and fails in silicon.
     - serious
     - The footer's model drives VVSS to 0 in active and drowsy modes and to
       X in deep sleep. Each bit cell's model sets its state to X whenever
       VVSS is not 0.
     - brief:proof:sleep_lost:verilog_vvss

Review of the footer's rail order and floorplan
-----------------------------------------------

The footer was drawn with VSS on its outer rails and VDD in the middle, the
reverse of the plan's order. A reviewer who saw only the requirements and this
change built blocks with OpenROAD around the first layout (9.60 um wide) and
ran signoff on them. The layout now in the repository (8.16 um wide) was
drawn after these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A footer placed with its lower edge on an odd row line meets the other
       net's rails, so VDD is shorted to VSS. ``detailed_placement`` moved
       footers started at y = 13.0, 20.0 and 26.6 um to odd rows without a
       word, ``check_placement`` passed, and only the final LVS of the block
       found the short.
     - serious
     - doc/footer.rst states the even-row rule. The block places its footers
       fixed on even rows and runs ``check_power_grid`` on VDD and VSS after
       the power grid.
     - The block's floorplan script refuses a footer on an odd row and
       checks that each footer's row starts with VSS at its lower edge, and
       ``check_power_grid`` runs on VDD and VSS after the power grid
       (block/floorplan.tcl, block/pdn_check.tcl, tests/test_block.py).
       signoff's routed check runs DRC and LVS on the whole block.
   * - R2
     - Kit cells whose NWell reaches up to 0.30 um past their edge
       (sg13g2_dlhq_1, sg13g2_slgcp_1, sg13g2_o21ai_1, sg13g2_nor2b_1 and
       sg13g2_nor2b_2) broke NW.d1 beside the MS active area, which started
       0.86 um from the edge. signoff's three default neighbours do not
       include them.
     - serious
     - The MS active area starts 0.92 um from the edge, and
       ``library.abuts`` lists these cells beside the default three.
     - abutment check (with MS 0.06 um nearer the edge it fails with 16 of
       NW.d1), tests/test_footer_layout.py reads the widest overhang of every
       kit cell.
   * - R3
     - The power grid's stacked vias put a 1.84 by 0.29 um Metal2 pad on
       every rail crossing, and the VVSS lines and the GS link crossed the
       VDD rail on Metal2. A footer column under a VDD stripe had VDD
       shorted to VVSS and GS in all six footers. Routing reported no
       violation.
     - serious
     - No Metal2 crosses or comes within 0.355 um of a rail. The MS gates
       cross the middle rail in poly, and the two halves' VVSS and the node
       X each cross it in a contacted poly link.
     - The generator's rail-band check and tests/test_footer_layout.py.
       The routed block puts footer_2 under the VDD stripe on TopMetal1, its
       power-grid check fails the build when no footer stands under one,
       and signoff's routed LVS shows no short.
   * - R4
     - The generator's positions fitted only the first-cut sizes. MS at 12 or
       20 um in 8 fingers, MS1 at 2 um and MD at 0.5 um failed DRC or LVS.
     - minor
     - Positions are derived from the PCells' geometry, and a size the
       generator cannot draw raises a LayoutError that names the limit.
     - tests/test_footer_layout.py (each limit and a case just past it), and
       the signoff runs on six parameter sets listed in doc/footer.rst.
   * - R5
     - The reason first given for the rail order leaned on the way signoff's
       abutment check lays kit cells. In a block, a footer with VDD outside
       would simply sit on odd rows.
     - minor
     - doc/footer.rst gives the reasons that hold in a block and the
       placement rules.
     - doc/footer.rst.

One case was not confirmed: each footer blocks vertical Metal2 routing over
part of its width. A block at about 30% utilisation still routed with no
violation.

Review of the latch bit
-----------------------

The first latch bit took GATE_N alone and made its own enable with an
inverter in every cell, and its keeper was a single inverter of 0.15 by
0.25 um. A reviewer who saw only the requirements and this change simulated
the extracted cell with ngspice, alone and as 32 cells on the extracted
footer, and measured its pins. The layout now in the repository was drawn
after these findings, and every run named under "Covered by" was repeated on
its extracted netlist. The review's decks are not kept in the repository. The
modes, retention and delay_loss benches take these measurements over when
they land.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Writing a 1 over a stored 0 fights the keeper NMOS, which was about as
       strong as the write gate. With D from an ideal source the cell flipped
       only with D above 1.030 V at fs, -40 C, 1.08 V (a margin of 50 mV).
       With D from a sg13g2_buf_1 the write never completed there: S stayed
       at 0.383 V for 19 ns. Over 100 mismatch samples at that corner the
       margin was 48 mV on average with a standard deviation of 17 mV, and
       one sample did not flip with D at VDD.
     - serious
     - The write PMOS is 0.80 um wide and the keeper is two devices of
       0.15 by 0.13 um in series on each side. A single keeper of 0.60 um
       length gave the same margin, but raised the section's ungated
       leakage from 2.62 to 4.40 nA at tt, 25 C, because a longer sg13_lv
       channel leaks more.
     - The review's DC sweep of D on the extracted cell, 270 cases (tt, ss,
       ff, sf and fs at -40, 25 and 125 C, 1.08, 1.2 and 1.32 V, VVSS at 0,
       0.05 and 0.1 V): least margin 0.228 V for a 1 (fs, -40 C, 1.08 V)
       and 0.308 V for a 0. The review's transient with sg13g2_buf_1
       drivers, 180 cases: every write completes, the slowest D to Q in
       258 ps. The review's mismatch run, 30 samples at fs, -40 C, 1.08 V:
       every sample flips, margin 0.224 V on average with a standard
       deviation of 14.5 mV and 0.196 V at least. signoff's arcs check of
       setup, hold and pulse width comes with the Liberty (ugmora:arcs).
   * - L2
     - The cell's own enable inverter stayed powered in deep sleep, where the
       footer cuts everything else. Its off PMOS and the gate of its on NMOS
       leaked 26.7 pA a cell, so 32 cells in deep sleep drew 0.906 nA
       against 3.69 nA ungated at tt, 25 C, 24.5% against the limit of 1%.
     - serious
     - The cell takes GATE and GATE_N, made once for each word by the
       always-on periphery, so no device in the cell stays powered when the
       footer is off. The plan allows the pair, declared with ``legal``.
     - The review's leakage run repeated: 0.044 nA in deep sleep against
       2.62 nA ungated at tt, 25 C (1.66%), which is the footer's own 42.6 pA.
       That ratio, 0.58 to 3.12% over the corners, belongs to the footer's
       sizing and stays open under the sleep_leakage row of the modes bench
       (ugmora:spec:sleep_leakage, brief:loop:sizing).
   * - L3
     - D and Q were 0.16 um Metal1 straps over their whole length, where a
       Via1 needs 0.21 by 0.29 um of Metal1, so a router would have to add
       metal to reach them.
     - minor
     - D and Q are 0.21 um wide, and GATE and GATE_N are 0.30 um square
       pads.
     - tests/test_latch_layout.py (every signal pin takes a Via1 with its
       enclosure, and a pin 5 nm short of it fails). The routed block
       (ugmora:routed).

These runs of the review were repeated on the final cell and held. No
thin-oxide PMOS has its gate on a net that is low in standby. The footer's
delay loss on the D to Q write, with 32 cells on the extracted footer, a
26 ohm link and K = 1 or 2 cells written at once, is at most 3.98% (a 1
written into two cells at ss, 125 C), against the limit of 5%. The run does
not include the section's VVSS wire, which the delay_loss bench adds.

Drowsy retention held in 627 of 630 operating points (every corner at -40, 25
and 125 C, VDD of 1.08, 1.2 and 1.32 V, VVSS forced from 0.30 to 0.80 V, both
stored values). The three points that lost a stored 0 are at sf, VDD of
1.08 V and VVSS of 0.80 V, at each temperature, where the cell keeps only
0.28 V of swing. The first cell held there. The drowsy VVSS that the footer
set in the review's leakage run was at most 0.392 V, and the retention bench
will judge the cell at the levels the footer sets.

With the enable pair the drowsy leakage of the section is 53% of its ungated
leakage at tt, 25 C and 70% at ss, 125 C, against the drowsy_leakage limit of
0.7, so the modes bench has little room at ss.

Review of the work that follows the first cells
-----------------------------------------------

These cases concern the work that follows the footer: the LEF repair,
Liberty and Verilog, the routed array, and the footer's modes and wakeup
benches. They were worked through with the requirements, the plan and the
footer's stand-in figures. A row is added here when the part that it touches
lands.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B4
     - signoff's arcs check re-simulates the latch bit's delays and
       constraints, but it holds a biased port fixed, so the latch bit's VVSS
       capacitance is never simulated, and it does not compare a cell that
       has a stated bench, so none of the footer's Liberty is. The footer's
       leakage alone has no stated VVSS load: 41 pA with VVSS at 0 V against
       4.94 nA through it in a real drowsy section.
     - moderate
     - The VVSS capacitance of both cells and the footer's SLEEP and DROWSY
       capacitance are compared with hand calculations from the extracted
       netlist and the kit's model parameters. The footer's leakage is left
       out of its Liberty and is measured by the modes bench with a section
       on VVSS.
     - tests/test_hand_figures.py. The hand bound of DROWSY cannot catch a
       halving of its figure, and that case stands in the test as a listed
       miss (xfail).
   * - C3
     - In drowsy mode a stored 0 sits at VVSS (0.352 V at tt), not at 0 V. A
       selected always-on sg13g2_nand2_1 reading it draws 250 nA at tt and
       384 nA at ss 125 C, and an all-zero selected word draws 2.0 uA, 100
       times the four sections' drowsy leakage. Write enable and clock were
       ungated too, so a write in standby would store the forced D.
     - serious
     - The first read stage on every Q is a dont_touch sg13g2_nand2_1 whose
       other input is the word's read select ANDed with NOT SLEEP. The word
       enables are ANDed with NOT SLEEP, and every D is ORed with SLEEP.
     - ``ugmora.standby`` runs on the routed netlist of every block build
       and fails it when a Q has any other load, a read stage's select is
       not 0, or a GATE, GATE_N or D is not at its standby level with SLEEP
       high and every other input unknown (``make block``,
       tests/test_block.py). tests/test_standby.py plants each of these
       faults in a small netlist. The modes and wakeup benches load each Q
       with a kit sg13g2_nand2_1 whose select is low (doc/footer.rst,
       Benches; tests/test_bench.py checks the section's lines).
   * - D1
     - The undecided rule applied to deep sleep: at tt with an hv MS of
       16 um, VVSS settles at 1.194 V and both storage nodes at 1.199977 V
       (27 nV apart, against a limit of 3 mV), so every modes run fails and
       theorem1 and the leakage rows can never be measured.
     - serious
     - The undecided rule holds in active mode, drowsy mode and the ungated
       reference. Deep sleep reports VVSS, its leakage, and whether the two
       stored values are still told apart (``sleep_told_apart``,
       ``sleep_split_mv``).
     - tests/test_bench.py passes the finding's deep-sleep state as lost and
       fails an undecided drowsy state (the sf balance point of finding 1),
       a flipped active state and an undecided ungated reference, with a
       case just either side of the limit. On the extracted section
       ``signoff run`` gives sleep_told_apart = 0 at tt (VVSS 1190.3 mV,
       nodes 0.77 mV apart) and ss (1032.2 mV, 0.42 mV) and measures every
       modes row.
   * - D5
     - Leakage as the current from VDD alone: with a thick-oxide enable stage
       at tt in deep sleep, VDD gives 90.8 pA while the D driver held at VDD
       gives 96.2 pA, so the ratio reads 3.5% instead of 7.1%.
     - moderate
     - Leakage of a mode is the power of every section source (VDD and the
       drivers of SLEEP, DROWSY, D, GATE and GATE_N) divided by VDD.
     - tests/test_bench.py (the D driver's power is counted). On the
       project's own section at tt the D driver gives 19.5 of 63.2 pA in
       deep sleep and 1.33 of 3.41 nA ungated with a stored 0 (doc/footer.rst,
       Figures).
   * - D2
     - Deep-sleep leakage checked against the footer's off-currents alone: at
       tt the stand-in section draws 512 pA in deep sleep, 470 pA of it gate
       tunnelling of thin-oxide PMOS held low in the bit cells' input stage,
       so the hand check is 12 times low and MS1 cannot close the row.
     - serious
     - The hand check covers the whole section, with every thin-oxide gate
       that deep sleep holds low or high. Where a modes row stays unmet, the
       footer's logic item stays on the open list naming it.
     - tests/test_bench_figures.py: 74.7 pA by hand calculation against
       63.2 pA from the bench at tt (1.18 times). signoff/pending holds the
       logic item and sleep_leakage with their measured values.

Review of the routed block
--------------------------

The routed latch array changed the plan's section from a row of 32 bit cells
with the footer in its middle to two columns of 16 bit cells with the footer
between their halves, and it added flow settings of its own. One reviewer who
had no part in the work got the requirements, the plan and the change, and
worked through the routed block of commit 25a7d72 with OpenSTA at the ss, tt
and fast libraries, the standby and VVSS reports, small netlists and traces
of the DEF and SPEF. The reviewer ran no ngspice, DRC or LVS of its own. Row
A10 was found by the block's first flow run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The VVSS wire to the farthest bit cell is 134 to 289 ohm in the
       extraction, against 115 to 380 ohm that the plan allows MS for the
       whole 5% delay loss, and it differs by 2.2 times between four alike
       sections. 36 to 46% of each net's length is tapered to the default
       0.2 um width near the pins, and every via has one cut. A row section
       would have about 33 ohm at typical values.
     - serious
     - Not fixed here. The VVSS report gives the tapered length of each net,
       and doc/block.rst no longer says that the whole net is double width.
       A routed spine over each slice, or double-cut vias in the rule, and a
       delay-loss bench that takes the worst net, belong to the sizing loop.
     - brief:loop:sizing:vvss_wire_r; the "Narrow um" column of
       ``python -m ugmora.vvss``. The delay_loss bench takes the worst net's
       resistance to its farthest bit, by OpenRCX (doc/sizing.rst).
   * - A2
     - ``block/fastroute.tcl`` was never read by the flow, so the page's
       reason for it (a 30% capacity reduction) was false.
     - moderate
     - The file and its reason are removed.
     - Nothing; the page lists the hook scripts that block/config.mk names.
   * - A3
     - OpenSTA pairs the word-enable gates' clock-gating hold check with the
       previous cycle's launch and reports about 10 ns of slack. The real
       race is on one edge: the address must change after the gate's clock
       input rises. By hand calculation the margin is 0.22 ns with the kit's
       fast library and 0.53 ns at ss.
     - moderate
     - Not fixed. Each word line now has a NOR2 and an OR2 of CLK and the
       word's inverted enable, and OpenSTA still pairs the previous cycle's
       edge: at ss the enable of word 15 arrives 0.885 ns after the rising
       edge and the driver's clock input rises at 0.422 ns, a margin of
       0.46 ns read off build/block/timing_ss.rpt. A same-edge hold
       constraint on the drivers' enable inputs would cover it.
     - Open; no check covers it yet.
   * - A4
     - The constraints take SLEEP as synchronous, 2 ns after the rising edge.
       With CLK stopped low after a write, SLEEP rising closes GATE about
       0.46 ns before D rises at ss, a margin that only placement gives, and
       SLEEP falling reopens the written word before VVSS has settled.
     - moderate
     - doc/block.rst states that SLEEP and DROWSY change only while CLK is
       high with WE low, and that no write starts until the footer has
       woken up.
     - The wakeup bench gives the wake-up time: 1.29 ns at ss from deep
       sleep and 0.82 ns from drowsy mode (doc/footer.rst, Figures).
   * - A5
     - The standby check did not look at the footers. A footer whose SLEEP
       is tied low and whose DROWSY comes from CLK passed.
     - moderate
     - The check runs in drowsy and in deep sleep, requires each footer's
       SLEEP and DROWSY to follow the block's inputs, and requires each VVSS
       net to join one footer and bit cells only.
     - tests/test_standby.py (footer_sleep_tied, footer_drowsy_clk,
       vvss_to_gate, two_footers, vvss_no_footer, no_footer), and the block
       build.
   * - A6
     - The standby check's reader takes the escaped scalar ``\rsel[0]`` and
       the bus bit ``rsel[0]`` as one net, which they are not, so a select
       that only the escaped net carries passes.
     - minor
     - The reader refuses a netlist that declares an escaped name equal to
       a bit of a declared bus.
     - tests/test_standby.py (escaped_alias).
   * - A7
     - Eight D nets had a fanout of 16 against the kit's limit of 8, and the
       resizer could not repair them because they are dont_touch. The
       slow-corner report did not look at slew, capacitance or fanout.
     - minor
     - Each half of a bit slice has its own explicit ``sg13g2_or2_1`` D
       driver. The slow-corner report fails on any slew, capacitance or
       fanout violation.
     - tests/test_block.py (a fanout limit of 4 fails the report), and the
       block build.
   * - A8
     - The block's own parameter set states the largest section, so a set
       with 64 cells a section is accepted, and nothing checks K.
     - moderate
     - Not fixed. The footer's rating comes with the sizing loop.
     - brief:loop:sizing:k_of_block.
   * - A9
     - Nothing enforces the 8 minutes on 2 cores.
     - minor
     - Limits are by count, not by seconds. doc/block.rst gives the time of
       a 2-core run.
     - The CI time of each landing.
   * - A10
     - The footer's SLEEP pad lay under the Metal2 riser of node X, so the
       detailed router found no access point on SLEEP (DRT-0073) and the
       block could not be routed.
     - serious
     - The SLEEP pad reaches past the riser by a whole Metal2 track and a
       Via1 landing, and the generator checks on every build that SLEEP and
       DROWSY each have such a landing.
     - tests/test_footer_layout.py (Metal2 over the landing, and a pad
       5 nm short of a track pitch, each fail), and the block build.
   * - A11
     - With the word enables only skipped in clock tree synthesis
       (``set_cts_config -skip_nets``), a run at a placement density of 0.80
       still stopped with ODB-0370: latency balancing tried to put a delay
       buffer in front of a bit cell's GATE_N.
     - serious
     - Clock tree synthesis builds the tree from CLK alone
       (``-clk_nets CLK``), so it never reaches the word enables.
     - The block build; a 2-core run at density 0.80 with this setting
       finished its clock tree.

Review of the characteriser's conventions
-----------------------------------------

The characteriser was changed to measure setup by push-out, the pulse width
as a full-swing pulse, input capacitance up to the input's 50% point, input
energy on the input pin and leakage from every source, with a calibration on
the kit's ``sg13g2_dlhq_1`` (doc/latbit.rst). One reviewer who had no part in
the change got the requirement and the change and ran its own decks and
scripts on the extracted cells and on the kit's netlist: dense sweeps of D's
lead at four slew pairs on both latches, the calibration run, the planted
changes of the calibration test applied to the measured figures, OpenSTA
power reports with its power debug output, and split power by source in each
leakage state.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The planted changes of the calibration test ran on the kit's own
       figures only. On the measured figures a swap of the rise and fall
       capacitances stays inside its band (worst -10.7%), because the kit's
       D rise and fall differ by 3% and the schematic's GATE rise and fall
       are equal.
     - moderate
     - Every planted change runs on the measured figures as well. The
       capacitance swap on them is a listed miss that fails if it is ever
       caught, so the listing cannot go stale.
     - tests/test_calibrate.py (source kit and measured, NOT_SEPARABLE).
   * - K2
     - The power report test never made Q switch, so a GATE_N to Q arc ten
       times too large passed it.
     - moderate
     - The report toggles Q as well, and the pair's own energy is read with
       Q still. A copy with GATE_N's arc energy ten times GATE's must show.
     - tests/test_power_report.py (inflated_gate_n_arc).
   * - K3
     - OpenSTA adds an input pin's group with no ``when`` to its conditioned
       groups, so it counts an input's own energy about twice, against the
       page's claim that each is counted once.
     - moderate
     - The layout of the groups stays the kit's, and doc/latbit.rst says
       what OpenSTA counts, for the kit's latch as for this one.
     - doc/latbit.rst (Pins and the enable pair).
   * - K4
     - The per-edge input energy is a listed miss, so an input energy twice
       or half as large passed the calibration test.
     - moderate
     - D's rise plus fall energy is a kind of its own with a 15% band
       (-7.8% median, -11.5% worst), with its own planted cases.
     - tests/test_calibrate.py (D energy, rise plus fall).
   * - K5
     - Over an enable cycle with D and Q at 1 the booked energy of the pair
       is negative (-0.135 fJ), because charge from D's driver passes the
       write gate into VDD and only VDD is counted.
     - minor
     - Kept, and stated. Counting the held inputs' drivers brings the cycle
       to -0.0006 fJ but books up to 1.3 fJ of displaced charge on each of
       D's edges, which the output arcs, measured from VDD as the kit's are,
       do not carry.
     - doc/latbit.rst (Characterisation); a run of the passive bench with
       the held drivers counted, not kept.
   * - K6
     - Three figures in the page and the test disagreed with the run: GATE's
       energy error, the kit's GATE energy above the schematic's, and the
       sense of the GATE fall capacitance error.
     - minor
     - Corrected from the calibration run.
     - doc/latbit.rst, tests/test_calibrate.py (MISSES).
   * - K7
     - The lone-gate check of the footer left a folder in /tmp on every run.
     - minor
     - Each deck runs in pytest's own temporary folder.
     - tests/test_hand_figures.py.
   * - K8
     - The plan gives a push-out of about 10 to 20% and a hold agreement of
       3 to 5 ps; the calibration takes 27% and finds hold within 9 ps on
       its grid.
     - minor
     - The plan's share came from a reference delay taken before D had
       settled. doc/latbit.rst gives the share sweep from early data, and
       the plan's paragraph is left for the plan's owner to reword.
     - ``python -m ugmora.characterise.calibrate --shares``; the closing
       note of this change.

Found to hold: the early reference of the setup search is early at every
slew pair, and pass and fail change once along D's lead at each swept pair;
a negative setup comes out within 3 ps of the kit's; the control-language
tests and nesting of the search behave; a pulse with no flat top returns
the ramp time; each output arc subtracts its own input's edge at the same
slew; a grid without the capacitance slew gives the same D figure; and the
lone-gate check fails at half and at twice the footer's figures, and also
when its deck measures nothing.

Review of the standby inputs, MS1 and the sizing loop
-----------------------------------------------------

After the latch bit and its Liberty landed, the plan was changed for the
standby inputs, MS1 and the sizing loop, and one reviewer who had no part in
the change ran decks of its own on the extracted footer and latch bit
("Design review of the plan", Review of the standby inputs, MS1 and the
sizing loop). The sizing loop's first step brought the cover of the first
finding, and its second step the cover of the other three.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The delay-loss bench at the kit's middle grid load (64.8 fF on each
       of two written Q, ss, first-cut footer) loses 12.2%, because the
       output inverter discharges Q through VVSS. With one NAND2 input it
       loses 0.8 to 2.6%. Sized at 64.8 fF MS would grow to 55 to 60 um;
       sized at the small load with no load limit, the block's 5% late
       derate is unsafe for loads that the Liberty still covers.
     - serious
     - MS is sized at the block's Q load (its read stage and wire), and Q's
       max_capacitance in both libraries is the load at which the sized
       footer loses 5%.
     - ``python -m ugmora.size`` finds that load at ss and tt, at the D slew
       floor of 0.25 ns, and keeps the lesser (9.09 fF). The characteriser
       writes it as Q's max_capacitance (tests/test_characterise.py checks
       both committed libraries), and the block's slow-corner report fails
       on any capacitance violation and on a D faster than the floor
       (doc/sizing.rst).
   * - E2
     - The paper's PDP rule on an hv MS1 at ss: t_wake falls from 7.20 ns
       at 0.5 um to 1.48 ns at 16 um while the drowsy current moves 1.3%,
       so PDP follows t_wake and the rule takes the end of any list, where
       deep-sleep leakage is 326 pA against 152 pA at 1 um.
     - moderate
     - For each device the narrowest width whose t_wake at ss is within
       80% of the wakeup limit, PDP reported at every width, and the
       device with the lower deep-sleep leakage at ss kept.
     - tests/test_size.py (the MS1 choice: both orders, the margin just
       inside and just past, a device that never wakes in time, garbled
       figures); the sweep on doc/sizing.rst and doc/sizing_ms1.png.
   * - E3
     - GATE, GATE_N and D all high do not write a stored 0, but a drowsy
       section whose word lines another section's deep sleep holds high
       has its VVSS lifted and draws thousands of times its drowsy
       figure.
     - moderate
     - Word lines are held high only in deep sleep, and only after DROWSY
       has fallen, and sections on one word line share a mode. The block
       generator refuses a parameter set with more than one mode group.
     - tests/test_block.py, test_mapped_netlist_with_word_lines_high_in_drowsy_fails
       (the planted patch tests/faults/word_lines_high_in_drowsy.patch) and
       test_one_mode_group; tests/test_bench_figures.py,
       test_drowsy_with_word_lines_high.
   * - E4
     - Wording: in drowsy mode MS1 has VDD - VVSS across it, not the whole
       supply.
     - minor
     - The plan's wording and doc/footer.rst say so.
     - doc/footer.rst.


Review of the sizing loop's first step
--------------------------------------

The delay_loss bench, the sizing loop and the load and K limits were reviewed
by one reviewer who had no part in them and got the issue, the plan and the
change at commit 5368779. The reviewer ran the bench with its figures varied,
the routed block through OpenSTA, and the loop's tests on a copy with an
edited input set. The change was then mended as below, and every figure on
doc/sizing.rst comes from the mended loop.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 5% derate held only at the bench's D slew of 0.3294 ns. The
       routed block's D slews at ss reach down to 0.288 ns, where the
       largest load that the timer accepted lost 5.02% at ss, and the
       Liberty bounds D's slew from above only (0.0966 ns lost 5.90%).
     - serious
     - The bench also runs a D slew floor of 0.25 ns and takes the worse,
       the load and K searches run at the floor, and
       ``block/timing_ss.tcl`` fails a bit cell's D faster than the floor
       in the max analysis.
     - delay_loss bench (loss_floor_slew_pct); tests/test_block.py,
       test_slow_corner_report_fails_on_a_fast_d.
   * - R2
     - The hand model was called an upper bound, but its ratio to the bench
       is 0.93 on 32 fingers and 2.92 on 4, and at ss it did not catch a
       hand model without the wire (1.09, inside the band).
     - moderate
     - The claim is gone, and the comparison runs at tt as well as ss.
     - tests/test_delay_loss.py at both corners (doc/sizing.rst, A second
       method).
   * - R3
     - A change to the input set's MS1, MS2, MD or inverter never reached
       the resolved set that the build uses, and the loop's test compared
       only MS and [sized].
     - moderate
     - A test holds the resolved set equal to its input set but for MS's
       fingers and width and [sized], and the short run compares every
       table.
     - tests/test_size.py, test_resolved_set_follows_its_input and
       test_short_run_reproduces_the_resolved_set.
   * - R4
     - All 30 holding cells stood at the wire's middle, though half of the
       section lies beyond the footer. Placed as 16 at the footer and 14
       along the wire, the loss at tt rose from 3.30 to 3.66%.
     - minor
     - The bench places the holding cells so.
     - ugmora/bench/delay.py (holders); tests/test_delay_loss.py,
       test_holders_fill_the_section.
   * - R5
     - The poly link in series with the whole switch counts about 20 ohm
       too much, because even a block that joins one half leaves the
       other half's current alone to cross it.
     - minor, safe side
     - Kept as a bound, and called one.
     - doc/sizing.rst (The delay_loss bench).
   * - R6
     - The documents gave Q's limit as 11.67 fF, the files 0.01166 pF.
     - minor
     - The documents quote the rounded figure of the resolved set.
     - doc/sizing.rst, doc/footer.rst, doc/latbit.rst.
   * - R7
     - The steps table marked a count "over" from ss alone.
     - minor
     - Either corner over the limit marks it.
     - tests/test_size.py, test_steps_table_marks_a_count_over_at_either_corner.
   * - R8
     - ``python -m ugmora.bench delay_loss --explicit`` ran the lumped deck.
     - minor
     - The option is refused for delay_loss.
     - tests/test_delay_loss.py, test_explicit_section_is_refused.
   * - R9
     - The wire's length of 16 bit widths is not the routed section's
       shape, which is two columns.
     - minor
     - The page says that the length only spreads the extracted resistance
       and sets the wire's capacitance.
     - doc/sizing.rst (The delay_loss bench).

Also run by the reviewer and found to hold: the loss moves by under 0.01
point with a 0.1 ps or a 5 ps time step and with 4 to 32 ladder sections; a
stored 0 loses less than a stored 1; the Q wire figure matches the SPEF; and
the block generator refuses a footer set whose largest K is 1.


Review of the standby inputs in the block
-----------------------------------------

The change that holds the bit cells' inputs per mode in the routed block (its
control logic, the standby check, the section benches' inputs and the
Verilog retention bench) was reviewed by one reviewer who had no part in it
and got only the requirements and the change. The reviewer mapped and edited
copies of the routed netlist, ran gate-level and SDF-annotated simulations,
OpenSTA on the routed block and section decks at five corners. The change was
then mended as below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18-1
     - The standby check never evaluated active mode. With ``awake`` made
       from DROWSY alone, every word line is high in active mode with CLK
       high, which loses stored 1s with D low and draws 551 uA a section at
       tt, and the check passed it on the routed and the mapped netlist.
     - serious
     - A state "active, CLK high" (SLEEP 0, DROWSY X, CLK 1) requires GATE
       0 and GATE_N 1.
     - tests/test_block.py,
       test_mapped_netlist_with_word_lines_high_in_active_fails (the planted
       patch tests/faults/word_lines_high_in_active.patch);
       tests/test_standby.py, case awake_from_drowsy.
   * - R18-2
     - While SLEEP changed, the check required nothing of GATE or GATE_N. A
       static hazard on SLEEP in ``awake`` passed, and in an SDF simulation
       at tt it raised all 16 word lines for 0.38 ns as SLEEP rose with
       DROWSY and CLK high.
     - moderate
     - With CLK high, the change between active and drowsy requires GATE 0
       and GATE_N 1, and the change between active and deep sleep GATE_N 1.
     - tests/test_standby.py, case awake_hazard.
   * - R18-3
     - The wakeup bench lowers GATE with SLEEP and holds D at VDD. The
       routed block lowers GATE 0.37 to 0.69 ns after SLEEP at tt and 0.55
       to 1.05 ns at ss, and D may fall to the captured data in between.
       Replayed with those lags on the first-cut footer, t_wake at ss is
       0.85 to 2.55 ns against the bench's 1.40 ns, because the cells
       resolve from deep sleep while their write NMOS is still on.
     - moderate
     - Not built. The footer page states that the bench's figure holds only
       for its own SLEEP edge, with GATE falling with SLEEP and D at VDD, and
       the block page that the block's wake is not measured yet.
     - Open: brief:loop:sizing:wake_sequence on signoff/pending; the
       reviewer's replay run.
   * - R18-4
     - The latch model treated GATE and GATE_N both high as closed, but the
       cell then writes a low D.
     - minor
     - The model turns a stored 1 into X when both are high and D is low.
     - tests/test_retention_model.py, test_both_high_writes_only_a_low_d;
       tests/test_verilog.py, test_one_sided_write_in_the_latch_model.
   * - R18-5
     - The documents quoted the drowsy section with its word lines high at
       0.61 V and 6.8 uA, a figure of the review's footer, not of the
       project's cells.
     - minor
     - The documents quote the bench's figure on the sized footer.
     - tests/test_bench_figures.py, test_drowsy_with_word_lines_high.
   * - R18-6
     - The hand calculation's gate-high figure for MS2 holds at 0.15 um
       only, and read 4.3 times low at 1 um.
     - minor
     - The hand calculation refuses any other MS2 size.
     - tests/test_bench.py, test_hand_calculation_refuses_another_ms2.

Also run by the reviewer and found to hold: the routed control gives the
required levels in both standby modes and every change, with no static
hazard; GATE rises 0.96 to 1.68 ns after DROWSY falls; a write left pending
while the clock stops high waits for CLK; the check fails the planted patch
and five other faulty netlists; the deep-sleep levels do not flip a stored 0
with VVSS low at any corner; and the generator refuses every mode_groups
value but 1.
