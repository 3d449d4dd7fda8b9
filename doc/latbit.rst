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
of ihp-sg13g2 as installed. ``python -m ugmora.datasheet`` prints the table
from those files, and tests/test_datasheet.py fails when this page no longer
matches it.

.. datasheet-table-start

==================================  ===============  ================  ===============  ================
Figure                              ugm_latbit_1 tt  sg13g2_dlhq_1 tt  ugm_latbit_1 ss  sg13g2_dlhq_1 ss
==================================  ===============  ================  ===============  ================
Area (um2)                          16.33            30.84             16.33            30.84
D to Q delay, Q rising (ps)         515              444               712              673
D to Q delay, Q falling (ps)        446              388               642              601
Setup of D (ps)                     615              191               633              280
Hold of D (ps)                      -532             -25               -551             -51
Input capacitance of D (fF)         1.40             2.28              1.46             2.13
Leakage, mean of states (pW)        80               369               506              1701
Rise plus fall energy, D to Q (fJ)  18.6             30.3              12.3             23.9
==================================  ===============  ================  ===============  ================

.. datasheet-table-end

The latch bit has about half the kit latch's area and a quarter of its mean
leakage at tt. Its D to Q delay is 16% longer at this load, because its
output inverter is smaller. Its setup is far longer, because the keeper is not
clocked. While a slow enable edge closes the write gate, the gate still has to
overpower the keeper through a half-open transmission gate. The setup at a
0.0186 ns enable and D edge is 50 ps at tt. The hold is negative for the same reason.

Characterisation
----------------

Each figure is measured in ngspice on the netlist that ``signoff extract
signoff/ugmora.toml CELL`` writes (build/extracted/CELL.spice), with the
kit's models of the corner and VVSS held at 0 V. The libraries follow the
kit's conventions, so that both sides of the table are measured alike.

================  ===========================================================
Item              Convention
================  ===========================================================
Units             ns, pF, pW, uA, V, kohm; energy in pJ (V x V x pF)
Delay             50% of the input to 50% of the output
Slew              20% to 80%, driven by a straight ramp
Tables            7 slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF)
Constraints       4 by 4, slews 0.0186, 0.51636, 1.263 and 2.5074 ns
Corners           tt at 1.2 V and 25 C, ss at 1.08 V and 125 C
================  ===========================================================

Setup and hold are searched by bisection over 12 steps in a window of
plus or minus 3 ns. The least passing offset gets a margin of 2 ps plus 2%
toward the safe side. The cell passes when Q ends at the level that the
closing edge should leave. The least pulse width of the enable is found the
same way, over both written levels. A pulse narrower than its ramp is a
triangle of the same slope. Input capacitance is charge over swing at an
input slew of 0.0966 ns, the larger of the two stored levels for each edge.
D's capacitance is taken with the latch closed. While the latch is
transparent, D also charges S and overrides the keeper, so D's
``rise_capacitance_range`` and ``fall_capacitance_range`` run from the closed
figure up to the transparent one (about 9.9 and 7.3 fF at tt), and a timer
that reads ranges uses the larger one for a write.
Leakage comes from an operating point of each of the six states, with the
stored level seeded by ``.nodeset``, and counts the power from VDD.

A whole run of both corners takes about 4 minutes on 2 cores, and prints each
bench as it finishes. Each bench runs in its own folder under
build/characterise/CORNER/BENCH, one ngspice process of one thread that loops
over its points with ``alterparam``.

The characteriser is the project's own, not LibreCell's lctime. PyPI refused
the lctime package here, and its source says that latches are not supported:
it stops with "Characterization of latches is not yet supported". The Liberty
is written through liberty-parser's groups and attributes.

Pins and the enable pair
------------------------

GATE and GATE_N switch together. The latch group's enable is
``GATE & !GATE_N``. Both pins carry the timing arcs, the constraints and
the pulse width of the pair, so OpenSTA times either edge. Both also carry
the pair's internal energy, so a power report that toggles both pins counts
that energy twice.

VVSS is an inout pin of signal class on both cells, in the Liberty, the LEF
view (``DIRECTION INOUT``, ``USE SIGNAL``) and the Verilog models. A block
routes it as a signal net of its own from each footer to its section, with a
non-default rule, the way OpenROAD and signoff's liberty check read any other
net. A ground pin (``pg_pin``, or ``USE GROUND`` in LEF) would make the router
leave the net to the power grid, which ties only nets named VSS. The pin is
inout rather than input on the bit cell and output on the footer, because the
net carries current both ways: the bit cells pull it up with their leakage in
sleep, and the footer sinks it in active mode.

As inout pins, both have a capacitance, taken as the charge over a 0.3 V lift
of VVSS from 0 V. On the latch bit the latch is closed, and the figure is the
larger of the two stored levels. It includes the nodes that follow VVSS
through an open NMOS (Q and S with a stored 0), because the footer charges
them too. On the footer the footer is off (deep sleep), so the figure is the
drains of MS and MD1 and the VVSS wiring.

signoff's arcs check holds VVSS fixed and does not compare the footer, so
these figures are checked against hand calculations from the extracted
netlist and the kit's model parameters (oxide thickness, gate overlap,
junction capacitance). The table gives the tt figures that
tests/test_hand_figures.py printed on lib/ugmora_tt_1p20V_25C.lib.

=============  =========  ========  ==============================================
Pin            Liberty    Hand      Hand calculation
=============  =========  ========  ==============================================
latch VVSS     6.34 fF    7.00 fF   diffusions and wiring of VVSS, Q and S, gates
                                    on Q and S
footer VVSS    11.39 fF   12.25 fF  diffusions and wiring of VVSS
footer SLEEP   1.59 fF    3.06 fF   upper bound: whole gate channels and wiring
footer DROWSY  2.73 fF    2.93 fF   upper bound: whole gate channels and wiring
=============  =========  ========  ==============================================

The VVSS figures must lie within 0.7 to 1.4 of the hand figure, and the
footer's inputs within 0.45 to 1.0 of their bound. The thin-oxide MS1 on
SLEEP gives about half of its oxide capacitance over a swing, so SLEEP sits
near the lower end. A DROWSY figure half as large would still pass.

The footer's cell has its area, the capacitance of SLEEP and DROWSY (with
VVSS held at 0 V), and no timing arc. Its leakage is left out of the Liberty,
because it depends on the section on VVSS. The footer's modes bench measures
it with a section of 32 bit cells.

Verilog models
--------------

cells/CELL/CELL.v is written from the typical library by ``python -m
ugmora.verilog``. The latch bit's model stores D while ``GATE & !GATE_N``
holds and sets its state to X whenever VVSS is not 0. The footer's model
drives VVSS to 0 in active and drowsy modes and to X in deep sleep (second
review S4). A word written before drowsy mode reads back, and a word written
before deep sleep reads X (tests/test_retention_model.py).
