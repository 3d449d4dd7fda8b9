# ugmora

ugmora is a library of retention-capable storage cells for IHP SG13G2. Its
centre is the tri-modal footer `ugm_tmfooter_hv_1`, a double-height power
switch with active, deep-sleep and drowsy modes that gives a row section of bit
cells a switched ground (VVSS). The latch-array bit `ugm_latbit_1` runs on that
ground, and the register-file and CAM bit cells follow. A Python package turns
each parameter set into a schematic, a layout and a LEF view, and the kit's own
tools extract and check them.

| Cell | Size | Description |
|---|---|---|
| `ugm_tmfooter_hv_1` | 8.64 x 7.56 um, 65.32 um2, two rows | tri-modal footer, doc/footer.rst |
| `ugm_latbit_1` | 4.32 x 3.78 um, 16.33 um2 | latch-array bit on VVSS, doc/latch.rst |

## Building

You need two commands. Both do all set-up on a fresh machine, including the
Python environment in `.venv` with the pinned packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | builds the library from the default parameter sets in `params/` (the footer from the sizing loop's resolved set in `params/resolved/`): schematic, layout (GDS), LEF and the extracted netlist, all under `build/` |
| `make test` | builds the library and the routed block, runs the unit tests, then runs `signoff run signoff/ugmora.toml` whole, and fails when sign-off fails |

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws GDS and LEF only, with no extraction |
| `make extract` | writes `build/extracted/CELL.spice` with `signoff extract` |
| `make lib` | characterises the extracted cells at tt and ss into `build/lib/` |
| `make verilog` | writes the Verilog models from `lib/ugmora_tt_1p20V_25C.lib` into `build/verilog/` |
| `make bench` | runs the footer's section benches `modes`, `wakeup` and `delay_loss` at tt and ss on the extracted netlists and prints their figures (doc/footer.rst, Benches; doc/sizing.rst) |
| `make size` | runs the sizing loop on `params/ugm_tmfooter_hv_1.toml` and writes the resolved set `params/resolved/ugm_tmfooter_hv_1.toml`, the pages `doc/sizing_*.rst`, the sweep `doc/sizing_ms1.csv` and its plot `doc/sizing_ms1.png` (doc/sizing.rst) |
| `make views` | copies the rebuilt LEF and Liberty over the committed ones and writes `cells/CELL/CELL.v` from them |
| `make pictures` | draws `doc/footer.png` and `doc/latch.png` from the built GDS with `scripts/cell_picture.py` |
| `make block` | places and routes the latch array `ugm_latch_array` with OpenROAD-flow-scripts under `build/block/`, then checks its standby levels and writes its slow-corner timing and VVSS reports (doc/block.rst) |
| `make unit` | runs the unit tests alone |

## Tools

The project needs these tools on the path, with `PDK_ROOT` pointing at the
folder that holds `ihp-sg13g2`:

| Tool | Used for |
|---|---|
| `python3` (3.11 or newer) | the package and its tests, in `.venv` |
| KLayout's Python module (`klayout` from PyPI, pinned) | drawing the footer with the kit's SG13_dev PCells, and the bit cells |
| Magic | the LEF view (`lef write`), and extraction inside signoff |
| ngspice | characterisation, with the kit's models and OSDI files |
| Icarus Verilog (`iverilog`, `vvp`) | the test of the Verilog models through drowsy and deep sleep |
| OpenROAD-flow-scripts (`FLOW_HOME`), with `openroad` and `yosys` | the routed block |
| `signoff` | sign-off of the whole library |

`signoff` is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failure stands on the open list `signoff/pending`, which CI prints. The files
`signoff/ugmora.limits.toml` and `signoff/pending` are locked copies of the
specification. You may drop or narrow rows of the open list as work lands.
You may add a row whose reason starts with `tool:`, or a row that narrows a
locked one to a case that was found and is not built yet, each with its
reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `ugmora/` | the Python package: parameter reader, schematic writer, PCell placement, layout generators, LEF writer, characteriser, section benches, sizing loop, Verilog writer, datasheet table |
| `tech/` | the lclayout technology file for SG13G2 |
| `scripts/` | Magic Tcl scripts, and the KLayout scripts that draw the pictures of the cells and of the routed block |
| `params/` | parameter sets of the cells and of the routed block; `params/resolved/` holds the sizing loop's resolved sets, which the build uses |
| `block/` | the routed block: flow configuration, constraints, OpenROAD scripts, and the netlist and fixed places that `python -m ugmora.block` writes |
| `cells/CELL/` | committed views: `CELL.spice` (generated from the parameters, never from the layout), `CELL.lef` and `CELL.v` |
| `lib/` | committed Liberty, one library a corner |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | cell descriptions and the design review |

GDS, extraction output and logs are built under `build/` and never committed.

## Bit-cell layout

The bit cells were planned to come from LibreCell's lclayout, and
`tech/sg13g2_lclayout.py` is its technology file for SG13G2. The latch bit
`ugm_latbit_1` is drawn with klayout.db instead (`ugmora/latch_layout.py`),
for these reasons:

- lclayout 0.0.18 runs only with KLayout 0.29, while the footer generator
  needs the pinned KLayout 0.30.12 for the kit's PCells, so it needs an
  environment of its own.
- Its result is not repeatable. With `PYTHONHASHSEED` fixed, placement and
  routing still change from run to run, and one of two runs on the first
  schematic ended with its Metal1 area fixer UNSAT. The committed LEF must
  equal the rebuilt one.
- Its technology has no pSD band, no tap strips and no well template. Its
  layout of the latch bit had 55 errors in the kit's DRC deck (pSD, latch-up,
  GatPoly space and off-grid Metal1), which a klayout.db pass would have to
  redraw.
- It cannot reserve a VVSS track, so VVSS became an ordinary small pin.
- At its 0.96 um gate pitch the latch bit came out 6.72 by 3.78 um
  (25.40 um2), against the drawn cell's 16.33 um2 and over the 20 um2 goal.

The page "lclayout trial of ugm_latbit_1" (doc/lclayout.rst) records what
lclayout did with the latch bit, and
`python -m ugmora.lclayout_trial` repeats that run in an environment of its
own (`.venv-lclayout`).

## Parameter limits

Each generator draws every parameter set inside the limits that doc/footer.rst
and doc/latch.rst give (Sizes the generator draws), with every coordinate on
the kit's 5 nm grid. The parameter reader refuses a size past a limit and the
generator a model it does not draw, each naming the key and the limit.
`python -m ugmora.draw random --seed N --out DIR` writes sets drawn across the
limits and just past each one, and `python -m ugmora.draw judge DIR/*.toml`
draws each in a run folder of its own and runs signoff's drc, lvs and
abutment checks on it (doc/footer.rst, Parameter draws).

## LEF

The LEF view is written by Magic's `lef write` from the built GDS
(`scripts/lef.tcl`, driven by `ugmora/lef.py`). It carries SITE CoreSite and
the cell's true size, so the footer's LEF is 7.56 um high. The writer refuses
a layout and pin table that do not match (a pin without a label in the layout,
a labelled port the table leaves out) or a cell without prBoundary, and it
stops when Magic fails or writes no file. It does not judge the LEF it writes. That is signoff's `lef`
check (size, site, rails, each pin on its own net's metal, all other metal
under OBS), and signoff's `rebuilt` check compares the committed LEF with the
rebuilt one. After a layout change, run `make views` and commit the new LEF.

Every generator run draws in a temporary folder of its own, made beside its
GDS and removed when it ends. The kit's PCell library writes preprocessed
modules to fixed names in the temporary folder, so two runs that shared one
folder could delete each other's files. You can therefore run `make -j` and
several generator runs at once.

## Liberty and Verilog

`make lib` runs `python -m ugmora.characterise`, which measures both cells in
ngspice on the netlists of `signoff extract` at every corner of the
specification and writes `build/lib/ugmora_tt_1p20V_25C.lib` and
`build/lib/ugmora_ss_1p08V_125C.lib`. It takes about 4 minutes on 2 cores
(`JOBS=N` sets the number of ngspice runs at once) and prints each bench as
it finishes. The libraries take the kit's units, thresholds and index
grids, and measure setup, pulse width, input capacitance, input energy and
leakage by the kit's conventions: setup by the push-out of the D to Q
delay, a least pulse width that reaches the rail, input capacitance as the
charge up to the input's 50% point, an input's own energy booked on its pin
and left out of the output arcs, and leakage from every source.
doc/latbit.rst (Characterisation) gives each rule.
`python -m ugmora.characterise.calibrate` runs the same benches on the kit's
`sg13g2_dlhq_1` and compares them with the kit's typical library, figure
kind by figure kind, each within a stated band (doc/latbit.rst, Calibration
on the kit's latch). signoff's logic, liberty and arcs checks judge the
libraries against fresh ngspice runs, and its rebuilt check compares the
committed libraries with the rebuilt ones. After a change to a cell, run
`make views` and commit `lib/` and `cells/`.

The characteriser is the project's own. LibreCell's lctime was tried first,
but PyPI refused the package here, and lctime's source stops on a latch
("Characterization of latches is not yet supported"). doc/latbit.rst gives
the method and the figures against the kit's sg13g2_dlhq_1.

## Benches

The footer is judged in a section: the extracted footer with 32 extracted
latch bits on its VVSS. `python -m ugmora.bench modes` measures VVSS and the
section's leakage in each mode against the ungated section (Theorem 1 and
the leakage rows), and `python -m ugmora.bench wakeup` the time VVSS takes
to return to ground after deep sleep and after drowsy mode. signoff runs
both at tt and ss as `[[bench]]` commands, and its logic check passes the
footer only when every binding row of `modes` is met. With `--corner tt`
either runs on its own on `build/extracted`. doc/footer.rst gives the method
and the figures.

## Sizing loop

`python -m ugmora.size params/ugm_tmfooter_hv_1.toml` sizes the footer's
main switch MS: it bisects MS's finger count until the delay that the footer
adds to the latch bit's write (`python -m ugmora.bench delay_loss`, with two
cells switching at the far end of the section's VVSS wire) is within the
specification's 5% at ss and tt. It then sweeps MS1 over fixed widths of
sg13_hv_pmos and sg13_lv_pmos at ss, takes for each device the narrowest
width that wakes the section within 80% of the wakeup limit, and keeps the
device that leaks less in deep sleep. On the sized footer it finds the load
on Q and the number of cells switching at once at which the loss reaches 5%,
writes them with the chosen MS and MS1 into the resolved set, and writes the
leakage and area report and the sweep's plot (matplotlib) under `doc/`. The
Liberty gives Q that load as its `max_capacitance`, and the block generator
refuses a section with more cells switching at once. doc/sizing.rst gives the
method, the steps and the figures.

## Routed block

`make block` builds `ugm_latch_array`, a 16-word by 8-bit latch array of
`ugm_latbit_1` on four `ugm_tmfooter_hv_1`, with its always-on periphery
from the kit, through OpenROAD-flow-scripts on ihp-sg13g2. It reads the
committed LEF and Liberty and the built GDS, and takes about 4 minutes on
2 cores. `python -m ugmora.block params/ugm_latch_array.toml` writes the
netlist, the fixed places of the footers and bit cells and the die size into
`block/`. Commit them after a change to the parameter set; signoff's rebuilt
check compares them with a fresh run. signoff's routed check runs DRC and
LVS on the whole block. doc/block.rst describes the block and its figures.
