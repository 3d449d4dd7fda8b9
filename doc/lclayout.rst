lclayout trial of ugm_latbit_1
==============================

LibreCell's lclayout places and routes a transistor netlist into a one-row
standard cell. The latch bit ugm_latbit_1 (ten transistors) was laid out with
it, to see how far a generated cell gets towards the kit's rules. The figures
below are for the present schematic, with the enable pair and the stacked
keeper. The first schematic, with an enable inverter in the cell and a single
keeper, came out 8.64 by 3.78 um (32.66 um2) with 68 errors in the kit's DRC. lclayout
reads the SG13G2 technology from ``tech/sg13g2_lclayout.py``, whose rule values
are taken from the kit's DRC deck and checked by ``tests/test_lclayout_tech.py``.

Setting up
----------

lclayout 0.0.18 works only with KLayout 0.29. KLayout 0.30 stops it in the
notch-filling step, so you install it in its own environment and leave the
project's ``.venv`` (KLayout 0.30.12) alone::

    python3 -m venv .venv-lclayout
    .venv-lclayout/bin/pip install lclayout==0.0.18 klayout==0.29.12

The wheel builds from source in about half a minute and pulls in z3-solver,
pysmt, networkx, numpy, scipy and sympy.

Running
-------

Run the trial with the project's Python::

    PYTHONPATH=. .venv/bin/python -m ugmora.lclayout_trial

It converts ``cells/ugm_latbit_1/ugm_latbit_1.spice`` to M cards with the
models ``nmos`` and ``pmos``, because lclayout takes the device type from the
first letter of the model name. It then runs ``.venv-lclayout/bin/lclayout``
with ``PYTHONHASHSEED=0`` and ``--route-max-iter 100``, and prints the wall
time, lclayout's own CPU time, the files written and the cell size.

============================================  ==================
File                                          Contents
============================================  ==================
``build/lclayout/ugm_latbit_1.sp``            converted netlist
``build/lclayout/ugm_latbit_1/*.gds``         layout
``build/lclayout/ugm_latbit_1/*.lef``         lclayout's LEF
``build/lclayout/ugm_latbit_1/lclayout.log``  lclayout's log
============================================  ==================

The command exits 1 when lclayout exits non-zero, when the GDS or LEF is
missing, or when the log holds ``UNSAT``, ``failed``, ``ERROR`` or a
traceback. The log has to be read because lclayout exits 0 when its Metal1
area fixer finds no solution.

Technology
----------

The tech module is plain Python with lengths in nm. It imports nothing outside
the standard library. lclayout's GDS and LEF writers are built only when
lclayout asks for ``output_writers``.

==================  ============================  ==========================================
Setting             Value                         Reason
==================  ============================  ==========================================
gate pitch          0.96 um                       a contacted gate needs 0.51 um
                                                  (Gat.a, 2 x Cnt.f, Cnt.a)
routing columns     0.48 um                       the site width
Metal1 tracks       y = 0, 0.54 to 3.24 by 0.45,  one in each rail, seven between them
                    and 3.78 um
Activ to outline    0.54 um                       lclayout adds a routing line at the outer
                                                  Activ edge of a 0.15 um device, and this
                                                  keeps it M1.e clear of the rail
Metal1 least area   0.0925 um2                    the fixer's squares come out 0.305 um,
                                                  on the 5 nm grid (M1.d is 0.09 um2)
routing layers      GatPoly and Metal1            Metal2 is left to the block router
==================  ============================  ==========================================

Two settings work round lclayout itself. Its router finds supply terminals only
at grid points inside a rail, so without a track at y = 0 and y = 3.78 um the
sources are strapped together but never reach the rails. Its area fixer holds
every layer of its via graph in place, and that graph has the metals as nodes,
so no Metal1 shape could grow and every fix came out UNSAT. The tech module
hands the fixer the contact and via layers instead.

The layers are fixed by lclayout: diffusion, NWell, tap implants, GatPoly,
contacts, Metal1, Via1 and Metal2. lclayout has no pSD for transistors, so p
diffusion is written to pSD as drawn, with no enclosure.

Result on ugm_latbit_1
----------------------

=============================  ==============================================
Item                           Result
=============================  ==============================================
lclayout                       0.0.18, KLayout 0.29.12
gate pitch                     0.96 um
run time (one core)            13.3 s wall, 11.7 s lclayout CPU
cell                           6.72 x 3.78 um (14 sites), 25.40 um2
lclayout's own LVS             SUCCESS
=============================  ==============================================

The run time and size are from ``python -m ugmora.lclayout_trial`` as above.
Three runs of it on the present schematic gave the same size and completed.
lclayout is a single Python process. Its LVS labels each shape with the
router's own net names, so a pass is not an independent check.

The result is not repeatable, although ``PYTHONHASHSEED`` is fixed. The
placement and the number of routing iterations change from run to run. Of two
runs of the trial on the first schematic with the present tech module, one
ended with the area fixer UNSAT (command exit 1) and one completed. With an
earlier track grid, four runs of the same netlist took 23, 62 and 67 routing
iterations (19 to 42 s CPU) and one stopped at the 100-iteration limit.

Kit DRC
-------

``signoff`` is not configured for this cell, so the kit's KLayout deck was run
directly on the completed GDS::

    .venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/lclayout/ugm_latbit_1/ugm_latbit_1.gds --topcell=ugm_latbit_1 \
        --run_dir=build/lclayout/drc --no_density

The density rules were switched off because they apply to a whole chip. The
run took 35 s and reported 55 errors, counted by rule from
``build/lclayout/drc/ugm_latbit_1_ugm_latbit_1_full.lyrdb``.

=====================  ======  ===============================================
Rule                   Errors  Cause
=====================  ======  ===============================================
pSD.c                  16      pSD is drawn equal to p Activ, not 0.18 um past it
Cnt.g2                 13      the same, pSD overlaps a contact by 0.07 um, not 0.09 um
pSD.i                  10      the same, PFET gates not enclosed by 0.30 um
pSD.a                  3       narrow pSD over the 0.15 um keeper and contact squares
LU.a                   2       no NWell tie
LU.b                   2       no substrate tie
metal1_drw_Offgrid     4       a Metal1 pad squared by the area fixer, off the grid
metal1_pin_Offgrid     4       the same pad on the pin layer
Gat.b                  1       GatPoly space
=====================  ======  ===============================================

All Metal1 spacing, width and area rules pass.

What the GDS lacks
------------------

The GDS has no well taps. lclayout's tap search keeps off Metal1, so it cannot
use the rails, where the kit puts its taps, and it placed none elsewhere in
this cell.

The only implant is pSD over p diffusion as drawn. NWell is drawn from
y = 1.89 to 3.78 um, the cell wide, and not as the kit's template.

VVSS is an ordinary Metal1 signal pin in the lower half (x = 3.23 to 5.41 um,
y = 0.66 to 1.52 um). There is no VVSS track across the cell, and lclayout
cannot reserve one, because its track grid is shared by all nets.

A klayout.db pass after lclayout would have to

* replace pSD by the kit's band from y = 1.76 to 3.60 um, 0.07 um past each
  side, and add pSD from y = -0.18 to 0.18 um over the substrate tie,
* redraw NWell from y = 1.75 to 4.17 um, 0.24 um past each side,
* draw the taps, Activ from y = -0.15 to 0.15 um and 3.63 to 3.93 um with
  0.16 um contacts to the rails,
* snap the fixer's off-grid Metal1 pad to the 5 nm grid,
* draw a VVSS strap at a fixed height across the cell and join the VVSS pin to
  it, if the row is to carry VVSS by abutment.

The LEF is lclayout's own, with all Metal1 as OBS and an empty Metal2 OBS.
The project's LEF would be written by Magic from the finished GDS, as for the
footer.

What was not run
----------------

No LVS with the kit's deck, no extraction, no ``signoff`` run and no
simulation were done on this layout, and no klayout.db pass was written.
