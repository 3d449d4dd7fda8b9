Latch bit datasheet
===================

This page gives the timing, power and pin figures of ``ugm_latbit_1`` and the
footer's Liberty view, and compares the latch bit with the kit's
``sg13g2_dlhq_1``. The circuit and the layout are described in
doc/latch.rst and doc/footer.rst.

Against the kit's latch
-----------------------

The table compares the two cells at the kit's middle grid point (input slew
0.3294 ns, load 0.0648 pF). Setup and hold are taken at 0.51636 ns on both
pins, each the larger of its rise and fall constraint. Energy is the rise plus
fall internal energy of the D to Q arc. The ugmora columns are read from
lib/ugmora_tt_1p20V_25C.lib and lib/ugmora_ss_1p08V_125C.lib, written by
``make lib`` (``python -m ugmora.characterise``). The kit's columns are read
from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib
of ihp-sg13g2 as installed. The table below was printed by
``python -m ugmora.datasheet`` on the committed libraries, which signoff's
rebuilt check holds equal to a fresh ``make lib``, and tests/test_datasheet.py
fails when this page no longer matches it.

.. datasheet-table-start

==================================  ===============  ================  ===============  ================
Figure                              ugm_latbit_1 tt  sg13g2_dlhq_1 tt  ugm_latbit_1 ss  sg13g2_dlhq_1 ss
==================================  ===============  ================  ===============  ================
Area (um2)                          16.33            30.84             16.33            30.84
D to Q delay, Q rising (ps)         515              444               712              673
D to Q delay, Q falling (ps)        446              388               642              601
Setup of D (ps)                     631              191               647              280
Hold of D (ps)                      -532             -25               -551             -51
Input capacitance of D (fF)         1.40             2.28              1.45             2.13
Leakage, mean of states (pW)        94               369               560              1701
Rise plus fall energy, D to Q (fJ)  18.2             30.3              12.0             23.9
==================================  ===============  ================  ===============  ================

.. datasheet-table-end

The latch bit has about half the kit latch's area and a quarter of its mean
leakage at tt. Its D to Q delay is 16% longer at this load, because its
output inverter is smaller. Its setup is far longer, because the keeper is not
clocked and the enable has no buffer. While a slow enable edge closes the write
gate, the gate weakens over the whole ramp and has to overpower the keeper
through a half-open transmission gate, so the D to Q delay is pushed out long
before the latch fails to capture. With a 0.0186 ns enable and D edge the setup
is 56 ps at tt, against the kit's 103 ps. With a 2.5074 ns enable it grows to
1.69 ns, where the kit's buffered enable stays at 138 ps. The hold is negative
for the same reason.

Q's load limit
--------------

Q drives at most 0.00909 pF (``max_capacitance`` in both libraries), against
the kit latch's 0.3 pF. The limit is not the cell's own: it is the load at
which the sized footer, with two cells switching at once at the far end of a
32-bit section, slows the write by the specification's 5% (delay_loss), the
derate that a block's constraints put on the bit cells (doc/sizing.rst). It
holds for D slews of 0.25 ns or more, which the block's slow-corner report
checks. The block's read stage and its wire load Q with at most 8.21 fF. The
timer refuses a greater load, so let Q drive one read stage close by. The
delay and power tables keep the kit's whole grid of loads, so that they
compare with the kit's cells point by point, as the table above does at 0.0648
pF, above the limit.

Characterisation
----------------

Each figure is measured in ngspice on the netlist that ``signoff extract
signoff/ugmora.toml CELL`` writes (build/extracted/CELL.spice), with the
kit's models of the corner and VVSS held at 0 V. The libraries take the
kit's units, thresholds, index grids and the conventions below, which were
found by running the characteriser on the kit's own latch (Calibration, below).

===================  ======================================================
Item                 Convention
===================  ======================================================
Units                ns, pF, pW, uA, V, kohm; energy in pJ (V x V x pF)
Delay                50% of the input to 50% of the output
Slew                 20% to 80%, driven by a straight ramp
Tables               7 slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF)
Constraints          4 by 4, slews 0.0186, 0.51636, 1.263 and 2.5074 ns
Corners              tt at 1.2 V and 25 C, ss at 1.08 V and 125 C
Setup                least lead of D whose D to Q delay is at most 27% longer
                     than with early data, and which captures
Hold                 least delay of D after the closing edge that leaves Q
                     at its old level
Pulse width          least 50% width of a pulse that reaches the rail and
                     writes, so never less than the ramp time (slew / 0.6)
Input capacitance    charge up to the input's 50% point over half the swing,
                     at slew 0.3294 ns; the range spans every slew
Input energy         energy from VDD for an input's edge that leaves Q as it
                     is, booked on that input pin and left out of its output
                     arcs
Leakage              power of every source (supply and inputs) at the
                     operating point of each of the six states
===================  ======================================================

Setup is searched by bisection over 12 steps, between D 3 ns after the
closing edge and early data. Early data settles before GATE starts to fall:
D's 50% point lies half of each ramp plus 1 ns ahead of GATE's. A run passes
when Q ends at the new level and crosses 50% no more than 27% later after D's
50% point than with early data. The share was chosen on the kit's latch:
``python -m ugmora.characterise.calibrate --shares 0.2 0.25 0.27 0.3``
printed the errors of its setup tables (rise and fall, 4 by 4, tt) against
the kit's below, and 27% gives the least worst error. Below 25% the setup
with fast data under a slow enable grows far past the kit's.

=====  ======  ===================  ==========
Share  Points  Median of size (ps)  Worst (ps)
=====  ======  ===================  ==========
0.2    32      3.1                  +122
0.25   32      4.1                  +33
0.27   32      4.2                  -22
0.3    32      4.7                  -25
=====  ======  ===================  ==========

Hold is searched the same way in a window of plus or minus 3 ns, and passes
when Q keeps its old level. The closing edge moves no output, so hold has no
delay to push out, and the capture rule fits the kit's hold tables within
9 ps. Each least passing offset gets a margin of 2 ps plus 2% toward the safe
side.

The least pulse width of the enable is found over both written levels. The
pulse ramps to the rail and back at its slew with a flat top between, and the
flat top is bisected. Where a pulse with no flat top writes already, the width
is the ramp time, as in the kit's tables.

Input capacitance is the charge that the input's source delivers from the
start of its ramp to its 50% point, divided by half the swing, the larger of
the two stored levels for each edge. The figure is taken at the kit's middle
slew (0.3294 ns), and ``rise_capacitance_range`` and
``fall_capacitance_range`` run from the least to the greatest figure over the
7 slews. D's capacitance is taken with the latch closed. While the latch is
transparent, D also charges S and overrides the keeper, so the top of D's
ranges is the transparent figure (about 13.6 and 8.6 fF at tt), and a timer
that reads ranges uses it for a write.

An input's own energy is the energy from VDD, less leakage, while the input
switches and Q stays: D with the latch closed, and the enable pair with D
equal to Q. Only the supply counts, as in Liberty's internal power, and the
inputs' drivers are left to the pins' capacitance. D's pin carries the energy for
each stored level under a ``when`` condition and, with no condition, the
greater of the two, as the kit's pins do. The enable pair's energy is booked
on GATE alone (next section). Each output arc carries the energy of its edge
less its input's own energy at the same slew. A rising Q takes its load's CV2
from VDD as well, and that is left out of the arc too.

The latch bit has no input stage, so its inputs' own energy is small and can
be negative. Charge that D's driver pushes through the write gate returns to
VDD, so an enable cycle with D and Q at 1 books -0.135 fJ at tt, and each of
D's edges books 0.4 to 0.8 fJ of displaced charge, one edge positive and the
other negative. Counting the held inputs' drivers too would bring the enable
cycle to zero, but would book displaced charge in the inputs' energies that
the output arcs, measured from VDD as the kit measures them, leave out.

Leakage comes from an operating point of each of the six states, with the
stored level seeded by ``.nodeset``. It counts the power of every source, VDD
and the held inputs alike, because a thin-oxide gate held high draws its
tunnelling current from the input's driver.

A whole run of both corners takes about 2 minutes on 6 cores, and prints each
bench as it finishes. Each bench runs in its own folder under
build/characterise/CORNER/BENCH, one ngspice process of one thread that loops
over its points with ``alterparam``.

The characteriser is the project's own, not LibreCell's lctime. PyPI refused
the lctime package here, and its source says that latches are not supported:
it stops with "Characterization of latches is not yet supported". The Liberty
is written through liberty-parser's groups and attributes.

Calibration on the kit's latch
------------------------------

``python -m ugmora.characterise.calibrate`` runs every latch bench on the
kit's ``sg13g2_dlhq_1`` at tt and compares the result with the kit's typical
library. It reads the kit's cell netlist in place under PDK_ROOT and puts the
cell behind a wrapper with the latch bit's seven ports (GATE_N and VVSS stay
open, and the storage nodes are the kit's qint and qint_b). The grid keeps the
corners of every table and the middle point of the delay tables: slews 0.0186,
0.3294 and 2.5074 ns, loads 0.001, 0.0648 and 0.3 pF, and constraint slews
0.0186 and 2.5074 ns. A run takes about 40 s on 8 cores, and
tests/test_calibrate.py repeats it.

Each kind of figure has a band that every point must meet: a share of the
kit's figure, or a difference in ps for setup and hold. The bands are tight
enough that doubling or halving any kind, exchanging its rise and fall
tables, or taking it from the other side of the closing edge, from the other
arc or from the other pin fails, and tests/test_calibrate.py plants each of
these in the kit's own figures and in the measured ones. The table was printed by the calibration run
on the kit's netlist with the characteriser of this page.

========================  ======  ======  ======  =====  ======
Figure                    Points  Median  Worst   Band   Result
========================  ======  ======  ======  =====  ======
delay                     36      -2.0%   -8.1%   10%    pass
transition                36      -0.8%   -9.8%   12%    pass
setup                     8       -3 ps   -18 ps  30 ps  pass
hold                      8       +3 ps   +9 ps   20 ps  pass
pulse width               2       -3.8%   -8.5%   10%    pass
capacitance               10      -7.0%   -9.0%   12%    pass
GATE fall capacitance     2       +37.7%  +43.0%  12%    miss
leakage                   6       -5.9%   -6.6%   10%    pass
arc energy                36      -4.8%   -9.6%   10%    pass
input energy              12      -26.7%  -56.8%  15%    miss
D energy, rise plus fall  3       -7.8%   -11.5%  15%    pass
========================  ======  ======  ======  =====  ======

The kit's netlist has no wiring, while the kit's tables were characterised on
an extracted cell, so delays, capacitances and leakage come out a few percent
low. A fit of a constant wiring capacitance to the kit's input figures, run
once on the kit's netlist and not kept in the repository, gave about 0.16 fF
on each input. The two misses are listed in tests/test_calibrate.py:

- The kit's GATE fall capacitance (1.69 fF) equals the low end of its own
  range and lies 25 to 30% below the charge of the pin up to its 50% point. No
  window of the pin's charge, no stored state and no driver edge shape that
  was tried reproduces it. Its top end (2.72 fF) is met within 6%.
- The kit books D's edge energy nearly evenly on its rise and fall
  (3.73 and 3.75 fJ), while the supply gives 1.6 fJ on the rising edge and
  5.0 fJ on the falling one, when D's inverter charges its output. The sum of
  the two edges lies within 12% of the kit's, and is judged as a kind of its
  own. GATE's energy is 12 to 36% under the kit's, the most at the fast slews,
  because its two inverters drive the clock nets, which carry the most wiring
  in the kit's layout.

Two planted cases cannot be told apart and are listed in the same test. A
swap of the rise and fall capacitances of the measured figures stays inside
the band, because the kit's D rise and fall differ by 3% and the schematic's
GATE rise and fall are equal. The sum of D's edge energies cannot tell its
edges apart by construction, so its swap is judged only in the per-edge kind,
which is a miss.

Pins and the enable pair
------------------------

GATE and GATE_N switch together. The latch group's enable is
``GATE & !GATE_N``. Both pins carry the timing arcs, the constraints and the
pulse width of the pair, so OpenSTA times either edge. The pair's own energy
is booked on GATE alone, and GATE_N carries none. OpenSTA splits an output's
internal energy among the related pins that toggle, so a power report that
toggles GATE and GATE_N together counts the pair's energy and Q's arc energy
once each, and a report that toggles GATE_N alone counts Q's arc energy but
none of the pair's. tests/test_power_report.py runs OpenSTA on the typical
library to show this, and on planted copies with the pair's energy on both
pins (counted twice) and with GATE_N's arc energy inflated (seen in the
report).

Within one input pin, OpenSTA adds the group with no ``when`` condition to
the conditioned groups, each weighted by how often its condition holds. It
therefore counts an input's own energy about twice, once through the
unconditioned group and about once through the conditioned ones. The kit's D
and GATE pins have the same layout of groups, so a report of the kit's latch
counts its input energy the same way.

VVSS is an inout pin of signal class on both cells, in the Liberty, the LEF
view (``DIRECTION INOUT``, ``USE SIGNAL``) and the Verilog models. A block
routes it as a signal net of its own from each footer to its section, with a
non-default rule, the way OpenROAD and signoff's liberty check read any other
net. A ground pin (``pg_pin``, or ``USE GROUND`` in LEF) would make the router
leave the net to the power grid, which ties only nets named VSS. The pin is
inout rather than input on the bit cell and output on the footer, because the
net carries current both ways: the bit cells pull it up with their leakage in
sleep, and the footer sinks it in active mode.

As inout pins, both have a capacitance, taken as the whole charge over a
0.3 V lift of VVSS from 0 V. On the latch bit the latch is closed, and the
figure is the larger of the two stored levels. It includes the nodes that
follow VVSS through an open NMOS (Q and S with a stored 0), because the footer
charges them too. On the footer the footer is off (deep sleep), so the figure
is the drains of MS and MD1 and the VVSS wiring.

signoff's arcs check holds VVSS fixed and does not compare the footer, so
these figures are checked in tests/test_hand_figures.py. The VVSS figures are
compared with hand calculations from the extracted netlist and the kit's model
parameters (oxide thickness, gate overlap, junction capacitance). The
footer's SLEEP and DROWSY are compared with the charge that their gates take
over a full swing, each gate a lone device of the kit's models with its drain
and source at the levels they hold before the rising edge, plus the pin's
extracted wiring. The mean of the rise and fall figures covers the lower half
of the swing on one edge and the upper half on the other, so it matches the
full-swing charge. The table gives the tt figures that
tests/test_hand_figures.py printed on lib/ugmora_tt_1p20V_25C.lib.

=============  =========  ========  ==============================================
Pin            Liberty    Check     Calculation
=============  =========  ========  ==============================================
latch VVSS     6.34 fF    7.00 fF   diffusions and wiring of VVSS, Q and S, gates
                                    on Q and S
footer VVSS    11.43 fF   12.23 fF  diffusions and wiring of VVSS
footer SLEEP   1.74 fF    1.89 fF   lone gates of MS1 and MS2 (1.09 fF) and
                                    wiring (0.81 fF)
footer DROWSY  2.28 fF    2.33 fF   lone gates of MD1 and the drowsy inverter
                                    (1.25 fF) and wiring (1.08 fF)
=============  =========  ========  ==============================================

The VVSS figures must lie within 0.7 to 1.4 of the hand figure, and the
footer's inputs within 0.8 to 1.2 of their check, so that half or twice any
input figure fails. The lone-gate method is itself compared with the oxide and
overlap capacitance of a 10 by 1 um sg13_hv_nmos, whose full-swing charge must
lie between 0.4 and 1.0 of it (0.55 at tt).

The footer's cell has its area, the capacitance of SLEEP and DROWSY (with
VVSS held at 0 V), and no timing arc. Its leakage is left out of the Liberty,
because it depends on the section on VVSS. The footer's modes bench measures
it with a section of 32 bit cells.

Verilog models
--------------

cells/CELL/CELL.v is written from the typical library by ``python -m
ugmora.verilog``. The latch bit's model stores D while ``GATE & !GATE_N``
holds and sets its state to X whenever VVSS is not 0. With GATE and GATE_N
both high it turns a stored 1 into X when D is low, because the write NMOS
alone then overpowers the keeper (doc/latch.rst). The footer's model
drives VVSS to 0 in active and drowsy modes and to X in deep sleep (second
review S4). A word written before drowsy mode reads back, and a word written
before deep sleep reads X (tests/test_retention_model.py).
