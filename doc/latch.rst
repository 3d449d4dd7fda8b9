Latch-array bit ugm_latbit_1
============================

The latch bit stores one bit of a latch array and keeps it while the footer
holds its switched ground VVSS a few hundred millivolts above VSS in drowsy
mode. It is a transparent latch with a static output. Its storage loop and its
output stage have their NMOS sources on VVSS, so that a footer can cut or clamp
them. No stage on VVSS sees D or the enable on a gate, and the cell holds no
device that stays powered when the footer is off. The cell is single-height
and sits in the kit's 3.78 um rows beside kit cells.

Ports
-----

======  =========  ========================================================
Port    Direction  Meaning
======  =========  ========================================================
D       input      write data
GATE    input      1 transparent (Q follows D), 0 opaque (Q holds)
GATE_N  input      the complement of GATE
Q       output     stored value, static
VVSS    inout      switched ground from a footer (signal class)
VDD     supply     top rail (power)
VSS     supply     bottom rail (ground), substrate tap only
======  =========  ========================================================

GATE and GATE_N are a complementary pair and must switch together. The
periphery makes the pair once for each word, on VSS, so GATE is a true 0 V in
drowsy mode. With GATE low and GATE_N high the write gate is off whatever
VVSS does. In deep sleep, where the data is given up, the periphery raises
GATE as well, so GATE, GATE_N and D are all at VDD and no thin-oxide gate of
the write path has a field across it. The pair is declared to signoff with
``legal = "GATE ^ GATE_N"``, which holds in both active states of the write
enable. Both high is a standby level only. With both high only the write NMOS
is on, which overpowers the keeper with D low but not with D high, so the
Verilog model turns a stored 1 into X when D is low and keeps its state when D
is high.

Circuit
-------

D enters through the write transmission gate into the storage node S. The
forward inverter drives SN from S, and a weak keeper feeds SN back to S. The
keeper is an inverter whose NMOS and PMOS are each two devices in series. The output inverter drives Q from SN, so Q equals S. While the write gate
is open it overrides the keeper. While it is closed the keeper alone holds S.

======  ============  =======  =======  ======  =================
Device  Model         Drain    Gate     Source  Size (W / L, um)
======  ============  =======  =======  ======  =================
WN      sg13_lv_nmos  S        GATE     D       0.40 / 0.13
WP      sg13_lv_pmos  S        GATE_N   D       0.80 / 0.13
FN      sg13_lv_nmos  SN       S        VVSS    0.40 / 0.13
FP      sg13_lv_pmos  SN       S        VDD     0.55 / 0.13
KN1     sg13_lv_nmos  S        SN       KN1     0.15 / 0.13
KN2     sg13_lv_nmos  KN1      SN       VVSS    0.15 / 0.13
KP1     sg13_lv_pmos  S        SN       KP1     0.15 / 0.13
KP2     sg13_lv_pmos  KP1      SN       VDD     0.15 / 0.13
ON      sg13_lv_nmos  Q        SN       VVSS    0.55 / 0.13
OP      sg13_lv_pmos  Q        SN       VDD     0.80 / 0.13
======  ============  =======  =======  ======  =================

All NMOS bodies are on VSS and all PMOS bodies on VDD. The sizes come from
params/ugm_latbit_1.toml, and cells/ugm_latbit_1/ugm_latbit_1.spice is written
from that file by ``python -m ugmora.schematic``.

The keeper is not clocked, so no PMOS in the cell takes an enable on its gate.
A clocked keeper would need a PMOS on GATE, which is low through every standby
mode, and that thin-oxide device would tunnel through its gate all the time.
A write is therefore ratioed. Writing a 1 over a stored 0 is the hard case,
because the keeper NMOS pulls S towards VVSS while the write gate pulls it up.
The two-device keeper stacks and the write PMOS's width of 0.80 um set that
ratio (design review L1). A stack is used rather than a long channel, because
an sg13_lv device longer than the least length leaks more. In the review's
leakage run a keeper of 0.60 um length raised the section's ungated leakage
by about two thirds.

Using the cell in a block
-------------------------

These rules belong to the block around the cell:

* Drive GATE and GATE_N from always-on cells on VSS. Hold GATE low, GATE_N
  high and D at VDD in drowsy mode. In deep sleep hold all three at VDD, and
  raise GATE only after DROWSY has fallen.
* Hold a word line high only when every section it reaches is in deep sleep.
  A drowsy section whose word lines are high lifts its VVSS from 0.32 to
  0.63 V and draws 9.6 uA at tt, about 5,000 times its drowsy figure
  (design review E3, tests/test_bench_figures.py).
* Load Q in standby only with a gate that stays off when Q is at the drowsy
  VVSS level, such as a NAND2 whose other input is held low.
* Write at most K cells on one footer at once, where K is the number that the
  footer was sized for. A write of 1 over a stored 0 briefly fights the keeper
  NMOS, whose source is on VVSS.

Layout
------

The cell is 4.32 um wide (9 CoreSite sites) and 3.78 um high, so its area is
16.33 um2 (figure ugm_latbit_1.area_um2 of ``signoff run
signoff/ugmora.toml``), against 30.84 um2 for the kit's sg13g2_dlhq_1. It is
drawn with klayout.db by ugmora/latch_layout.py from shapes of the kit's
layers, not from PCells, because the four gate columns share their diffusion
and the keeper is narrower than the regions beside it.

.. image:: latch.png
   :width: 560

The picture shows the default cell, drawn from its GDS by
``scripts/cell_picture.py`` (``make pictures``), in the colours of the
footer's picture.

The diffusion runs, left to right and alike in both rows, as Q, output gate,
supply, break, SN, forward gate, supply, keeper gate, S, write gate, D. Every
horizontal wire then crosses poly only. The write gate is drawn as two poly
pieces, each with an arm that passes under the D strap to its pin pad, so
GATE and GATE_N need no metal across D.

=========  ================================================================
Pin        Shape
=========  ================================================================
D          vertical Metal1 strap, 0.21 um wide, x = 3.27 to 3.48 um
Q          vertical Metal1 strap, 0.21 um wide, x = 0.19 to 0.40 um
GATE       Metal1 pad, 0.30 by 0.30 um, x = 3.69 um, y = 1.195 um
GATE_N     Metal1 pad, 0.30 by 0.30 um, x = 3.69 um, y = 2.11 um
VVSS       horizontal Metal1 track, y = 0.44 to 0.65 um, x = 0.24 to 4.08 um
VDD, VSS   0.44 um Metal1 rails on the top and bottom edges
=========  ================================================================

Every signal pin takes a Via1 with its Metal1 enclosure. The VVSS track runs
just above the VSS rail, 0.22 um from it (rule M1.e for a line beside a wide
rail), and stops 0.24 um short of both sides, so two cells in a row never join
their VVSS through abutment. The block connects each cell's track to its
footer's VVSS net on Metal2. A Via1 on the track puts its Metal2 0.255 um from
the Metal2 pad that the block's power grid places on the VSS rail.

The substrate tap under VSS and the well tap under VDD span the cell as in the
kit's cells. VVSS reaches only the sources of the forward, keeper and output
NMOS devices and never a tap.

Sizes the generator draws
-------------------------

Every drawn coordinate stays on the kit's 5 nm grid whatever the sizes. A
gate contact centred on a gate of an odd number of grid steps is placed on the
grid step just below the middle, so no size is refused for its half falling
between steps. A contact column stands 0.11 um from the poly beside it (Cnt.f).
Where that gate's diffusion ends below the column's contact rows, the
column's diffusion steps down 0.07 um from the poly (Gat.d) and the column
stands 0.14 um off instead, so the contacts keep their 0.07 um of Activ
(Cnt.c).

The parameter reader (ugmora/params.py) refuses a size outside these limits,
and the generator refuses another model or a stage whose NMOS and PMOS lengths
differ, each with a message that names the key and the limit. The least sizes
are the kit's.

=================  ==========  =============  ==================================
Parameter          Least       Greatest       Set by
=================  ==========  =============  ==================================
NMOS W             0.15 um     0.63 um        NW.d, 0.31 um to the well
PMOS W             0.15 um     0.975 um       a third row of PMOS contacts
                                              leaves no room for the gate
                                              contacts
L of a stage       0.13 um     1.0 um         the longest drawn clean, the same
                                              for its NMOS and PMOS
Keeper stack       1           4
=================  ==========  =============  ==================================

Every device is an sg13_lv_nmos or sg13_lv_pmos, because the cell has no thick
oxide.

The widest NMOS of the four stages plus the widest PMOS may be at most
1.445 um. The two rows of gate contacts between the
devices need the rest of the 3.78 um row, and a wider pair is refused with "no
room for two rows of gate contacts". With the default NMOS sizes (widest
0.55 um) the widest PMOS may be 0.895 um.

Sign-off
--------

The cell is listed in signoff/ugmora.toml with VVSS biased to 0 V. The drc,
lvs, pex, lef, original, abutment and rebuilt checks of ``signoff run
signoff/ugmora.toml`` pass for it, and so do its logic, liberty and arcs
checks at tt and ss on the libraries in lib/. The timing and power figures,
and how they are measured, are in doc/latbit.rst.

The drc, lvs and abutment checks of signoff were also run on parameter sets
across the whole range of the table above, drawn by ``python -m ugmora.draw``
and judged one run folder each on 2026-12-20 with the generators of commit
8b9a685. The footer's page (doc/footer.rst, Parameter draws) describes the
tool.

* The draw with the seed 20261220, made before these limits were written,
  holds 9 latch sets in tests/fixtures/draw_20261220/. Eight now pass.
  latch-00 (widest NMOS 0.585 um, widest PMOS 0.865 um) is refused under the
  joint limit of 1.445 um.
* The draw with the seed 15 holds 10 latch sets drawn inside the limits, 9 at
  a limit and 24 one step past a limit (two for each of 12 limits) in
  tests/cases/draw_15/. All 19 inside the limits pass, and all 24 past a limit
  are refused with a message naming it. latch-wp_um-greatest-at was written
  again when the joint limit lost a floor of 0.37 um on the NMOS, which no set
  inside the PMOS limit could reach. It was judged again on its own, with the
  joint set beside it, and both passed.

lclayout
--------

The bit cells were planned to come from LibreCell's lclayout. The technology
file tech/sg13g2_lclayout.py is written for SG13G2 and tested against the
kit's rules, and the page "lclayout trial of ugm_latbit_1" records what
lclayout did with this cell. The library uses the klayout.db layout, for the
reasons given in the README.
