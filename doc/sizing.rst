Sizing the footer
=================

The sizing loop turns a footer's parameter set into a resolved set that the
build uses. It sizes the main switch MS against the delay that the footer adds
to a bit cell's own operation, then chooses MS1's device and width for wakeup
and deep-sleep leakage. On the sized footer it finds the greatest load that
the bit cell's Q may drive and the most cells that may switch at once on one
footer, and it reports the section's leakage in each mode and its area.

Running the loop
----------------

You run the loop on a parameter set::

    make size
    # or
    .venv/bin/python -m ugmora.size params/ugm_tmfooter_hv_1.toml

It needs the extracted bit cell (``make extract``). The loop writes:

* ``params/resolved/ugm_tmfooter_hv_1.toml``, the resolved set. Its header
  names the generator and the input set. It holds the input set's tables with
  the chosen MS and MS1, and a ``[sized]`` table with what the loop found.
* ``doc/sizing_steps.rst``, the table of MS's steps.
* ``doc/sizing_ms1.rst`` and ``doc/sizing_ms1.csv``, the MS1 sweep, and
  ``doc/sizing_ms1.png``, its plot, which ``scripts/sizing_plot.py`` draws
  from the CSV.
* ``doc/sizing_report.rst``, the sized section's leakage, wakeup and area.

``--ms1 MODEL=W,W`` replaces the fixed list of MS1 widths for one device, and
``--jobs`` sets how many MS1 widths are drawn and measured at once.

The build takes the committed resolved set: ``make`` draws the footer from it,
the characteriser reads Q's load limit from it, and the block generator reads
its largest K. CI does not run the whole loop. It runs the delay_loss, modes
and wakeup benches through signoff at tt and ss, and tests/test_size.py runs
the loop on the two counts 4 and 8 and the MS1 widths 0.75 and 1 um of hv and
0.15 um of lv, and checks that it gives the committed set. After you change
the resolved set, refresh the committed views with ``make views``.

How it chooses
--------------

MS's finger count is bisected over the counts that the generator draws (4 to
32, a multiple of 4). The finger width stays that of the input set (2 um), so
MS's width is the count times 2 um. The loop tries the least count first, then
the greatest, then halves the interval between a failing and a passing count,
at most 5 steps for the 8 counts. Each step draws the footer in a run folder of
its own under build/size/, extracts it with ``signoff extract`` (the
configuration's ``views`` entry points it at that folder), and runs the
delay_loss bench at ss and tt. A count passes when the loss at both corners is
at most the specification's delay_loss limit of 5%, because the row binds at
both. The least passing count is chosen, and the steps table marks a count
"over" when either corner is over the limit. If no count passes, the loop stops
with an error that gives the losses at both ends; it never falls back to the
greatest count.

With MS chosen, the loop sweeps MS1 at ss. For each of sg13_hv_pmos and
sg13_lv_pmos it draws and extracts the footer at every width of a fixed list,
at the device's least L (0.40 and 0.13 um), in the fewest fingers that the
generator's limits accept (an hv finger is at most 0.8 um wide). At each width
it runs the modes and wakeup benches at ss and prints t_wake, t_ready, the
deep-sleep and drowsy leakage, the paper's PDP (I_drowsy x VDD x t_wake,
Section 3.2 of "Design and Application of Multimodal Power Gating Structures")
and the footer's area.

=============  ===================================  ==========
Device         Widths (um)                          L (um)
=============  ===================================  ==========
sg13_hv_pmos   0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 3.0  0.40
sg13_lv_pmos   0.15, 0.3, 0.5, 0.75, 1.0            0.13
=============  ===================================  ==========

For each device the loop takes the narrowest width whose t_wake at ss is at
most 80% of the specification's wakeup limit (4 ns of 5 ns). Of the two
devices it keeps the one whose width so taken leaks less in deep sleep at ss,
and the first listed (hv) where they are equal. A device none of whose widths
wakes in time drops out, and the pages say so. Where neither wakes in time
the loop stops with an error. The paper takes the narrowest width whose PDP
is within 10% of its saturated minimum. Here that rule does not serve,
because the drowsy current hardly moves with MS1, so PDP follows t_wake to
the end of any list while deep-sleep leakage grows with the width (design
review E2). The loop reports the PDP of every width all the same.

On the sized footer (MS and MS1 chosen) the loop measures the delay loss at
both corners again and stops if it is over the limit. It then finds two
limits at each corner and keeps the lesser:

* Q's load limit: the bare capacitance on each written Q (no read stage) at
  which the loss at the D slew floor reaches 5%. It doubles the load from the
  block's Q wire capacitance until the loss is over the limit (at most 8
  doublings), then bisects to 2% (at most 8 halvings), and keeps the last
  passing load, rounded down to 0.01 fF. Both libraries give it as
  ``max_capacitance`` on Q, so the block's 5% late derate on the bit cells
  holds for every load that the timer accepts, with D no faster than the
  floor (design review E1).
* The largest K: counting up from one cell switching, the last count whose
  loss at the block's Q load and the D slew floor is within 5%, at most the
  16 cells on one side of the footer. The block generator refuses a section
  whose bit slices (K) exceed it (design review S3).

The delay_loss bench
--------------------

``python -m ugmora.bench delay_loss`` runs on the extracted footer and bit
cell, at the corner that signoff sets, or on its own with ``--corner``.
signoff runs it at tt and ss as the ``[[bench]]`` entry ``delay_loss``, and
the spec row delay_loss holds loss_pct to 5%.

The operation is the latch bit's own write: D to Q while the latch is
transparent (GATE high, GATE_N low). K = 2 cells switch at once, as a word
write does in the block, where each section holds two bit slices. They stand
at the far end of the section's VVSS wire, on one side of the footer. The
other 30 cells hold a stored 1 with the enable closed: the 16 on the far side
of the footer at its VVSS pin, and the other 14 spread along the wire, two at
each inner node of the ladder. Each group is one instance with its count as
m. A stored 1 is the worse: with a stored 0 the loss at ss is about 1 point
lower.

D falls and then rises as a straight ramp. A falling D discharges Q through
the output NMOS, and a rising D discharges SN through the storage inverter's
NMOS; both sources are on VVSS. The bench measures the delay from D at 50% to
Q at 50% for each edge, once through the footer and the wire, and once with
the cells' VVSS tied to VSS by a source (the reference, with no footer and no
wire). The loss of an edge is 100 x (delay through the footer / reference
delay - 1).

A faster D loses more, because the reference delay shrinks while the VVSS
bump does not. So the bench runs two D slews (20 to 80%): the kit's middle
grid point, 0.3294 ns, and a floor of 0.25 ns. loss_pct is the greatest loss
over both edges and both slews. The floor stands below the least D slew of
the routed block, 0.288 ns at ss in the max analysis, where the 5% late
derate applies. ``block/timing_ss.tcl`` fails a block in which a bit cell's D
is faster than the floor (the resolved set's ``d_slew_min_ns``). Note that
the min analysis sees D slews of about 0.1 ns, from SLEEP edges through the D
drivers while no word is written, and the derate does not apply to it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part of the bench
     - Value
     - Where it comes from
   * - Load on each written Q
     - kit ``sg13g2_nand2_1`` input and 5.49 fF
     - The block's first read stage on every Q, as the kit's transistor
       netlist, and the greatest wire capacitance of the block's 128 Q nets
       in its OpenRCX parasitics (6_final.spef, net q_3[9]) before the read
       stages were fixed beside their bit cells. It bounds the later routes,
       whose greatest Q wire is about 2 fF.
   * - VVSS wire to the far cells
     - 274.1 ohm over 69.12 um, 8 RC sections
     - The greatest resistance from a footer to its farthest bit cell in the
       routed block before the read stages were fixed (vvss_0), spread over
       N/2 = 16 bit widths of 4.32 um. It bounds the later routes (at most
       194 ohm, doc/block.rst, VVSS nets). This is OpenRCX's figure, about
       2.2 times the typical hand calculation, which the bench does not take
       (brief:loop:sizing:vvss_wire_r). The routed section is two columns,
       not a row, so the length serves only to spread this resistance and
       to set the wire's capacitance.
   * - Wire capacitance
     - 0.1335 fF/um
     - The greatest capacitance per routed um of the VVSS nets of both routes
       (vvss_1 of the route with the read stages fixed).
   * - Poly link between the MS halves
     - 26 ohm, in series with the whole switch
     - The hand calculation of doc/footer.rst (Layout). The capacitance-only
       extraction leaves it out. In series with the whole switch it is a
       bound: even where a block joins VVSS to one half, only the other
       half's current crosses it, about 6.5 ohm in effect.

Each transient ends with every Q back at VDD, and the bench fails if a Q
ends more than 10% below it, if a delay is not positive, or if ngspice
reports an error or leaves out a figure.

Besides loss_pct the bench prints the loss at each slew, each edge's loss,
the reference delays at the kit's slew, the peak of VVSS at the far cells and
the wire's resistance.

The steps
---------

The pages below are from ``python -m ugmora.size
params/ugm_tmfooter_hv_1.toml --jobs 5`` on the commit that last changed this
page. It ran in about 10 minutes on 8 cores. Loss is loss_pct at the block's Q
load with K = 2, the worse of the two D slews. footer_share is the footer's
area over that of 32 latch bits (16.33 um2 each). The MS steps are drawn with
the input set's MS1, so their areas are those of an 8.16 um wide cell.

.. include:: sizing_steps.rst

The loop took 4 finger steps and chose 8 fingers (MS 16 um, as the first-cut
set had), the least count within 5% at both corners. Four fingers lose 6.03%
at ss.

The MS1 sweep
-------------

Every width of the list was drawn, extracted and measured at ss (1.08 V,
125 C). Deep sleep is the section's leakage with SLEEP high and DROWSY low,
drowsy the same with both high, each the worse over the stored values. A
width is "slow" when its t_wake is over 4 ns.

.. include:: sizing_ms1.rst

.. image:: sizing_ms1.png
   :width: 700

The plot is drawn by ``scripts/sizing_plot.py`` from ``doc/sizing_ms1.csv``,
both written by the loop. The star is the chosen MS1.

The drowsy current moves by 0.2% over the hv list and 1.6% over the lv list,
so PDP falls with every wider MS1 and would take the end of either list. Deep
sleep grows with the width: 147.6 pA with 0.5 um of hv and 184.9 pA with 3 um,
167.0 pA with 0.15 um of lv and 528.9 pA with 1 um. The narrowest hv MS1 that
wakes within 4 ns is 1 um in 2 fingers (3.967 ns). It leaks 156.2 pA in deep
sleep, 6% less than the narrowest lv MS1 in time, 0.15 um (167.0 pA), so the
loop chose sg13_hv_pmos at 1 um. The second finger widens the cell by one
site to 8.64 um, 65.32 um2. Note that the chosen width wakes within 0.8% of
the 4 ns margin, and that the lv MS1 of 0.15 um keeps the cell at 61.69 um2.

The sized section
-----------------

On the sized footer the delay loss is 4.31% at ss and 4.05% at tt at the D
slew floor (3.70% and 3.66% at the kit's slew). At the floor:

=================================  =======  =======  =========================
Figure                             ss       tt       Kept
=================================  =======  =======  =========================
Q load at which the loss is 5%     9.09 fF  9.78 fF  9.09 fF, Q's
                                                     max_capacitance
Most cells switching at once       2        2        2 (K = 3 loses 6.49% at
                                                     ss and 6.00% at tt)
=================================  =======  =======  =========================

The leakage and area report of the sized section, with the modes and wakeup
benches at tt and ss. pW a bit is the mode's power over the 32 bits of the
section.

.. include:: sizing_report.rst

Deep sleep meets its limit of 0.01 of the ungated section at tt (0.00099) and
misses it at ss (0.0162). Both ratios are taken for each stored value, and at
ss the ungated section with 1 stored draws 9.66 nA against 23.94 nA with 0
stored, so the ratio of the stored 1 is the worse. Over the mean of both
ungated figures (16.80 nA) it would be 0.0093. At ss the deep-sleep paths are
MS's off-current (about 65 pA for 16 um at 1.03 V by a single-device
operating point) and the leakage of the section's diffusions, which sit near
VDD. MS1 adds about 15 pA (1 um of hv, by the same kind of operating point).
The row stays on the open list with these figures
(ugmora:spec:sleep_leakage).

The footer's area is 65.32 um2, so footer_share is 0.125 and misses its goal
of 0.1, which 4 MS fingers with an 8.16 um cell (0.090) would meet. The
section's VVSS wire is the cause: with 32 fingers the loss is still 3.47% at
ss, so the wire and the link alone (300 ohm) give more than half of what 4
fingers lose. The bench takes OpenRCX's resistance, the greater; the typical
hand calculation puts the wire at about 0.46 of it. The goal stands on the
open list with this cause (ugmora:goals:footer_share,
brief:loop:sizing:vvss_wire_r).

A second method
---------------

tests/test_delay_loss.py compares the bench's loss on the Q fall with a hand
model, on the built footer at ss and tt and the kit's D slew. The written
cells' peak ground current in the reference run, through the footer's
on-resistance (an operating point with 100 uA forced into VVSS) and the wire,
lifts their ground at once. Q falls at 0.6 VDD over its 80 to 20% time, so it
crosses 50% later by that lift over the slope. The model leaves out the VVSS
capacitance, which takes part of the current. The test requires the hand
figure to be 1.0 to 1.9 times the bench's. It also checks that the band fails
the bench's figure doubled or halved, a bench run with no wire, and a hand
model with no wire. The test printed these figures on the commit that last
changed this page:

==============================================  ==========  ==========
Figure                                          ss          tt
==============================================  ==========  ==========
Footer on-resistance (ohm)                      642.9       278.6
Peak ground current of the written cells (uA)   174.3       313.7
Q fall time, 80 to 20% (ps)                     74.0        47.4
Hand model (%)                                  5.38        4.41
Bench, Q fall (%)                               3.70        3.66
Hand over bench                                 1.45        1.21
The same, bench doubled and halved              0.73, 2.91  0.60, 2.41
The same, bench with no wire                    2.59        2.87
The same, hand model with no wire               0.99        0.58
==============================================  ==========  ==========

The wire and link are 300.1 ohm at both corners. Every planted case falls
outside the band. Note that the hand model with no wire at ss stands just
under the band's lower end.
