# ratioweight-cells

A Python package of KLayout PCells for IHP SG13G2 (the kit in `$PDK_ROOT/ihp-sg13g2`).
Magic's sg13g2 device generators draw every transistor and MIM capacitor; the package's
own klayout.db code places and wires them. The anchor is the self-timed threshold logic
(STTL) gate and the shared-capacitor Minnick (7,3) parallel counter of "A Compact (m,n)
Parallel Counter Circuit Based on Self-Timed Threshold Logic" (Celinski et al.), with the
multiplexers and tri-state drivers that steer the counter's inputs and put its outputs on
a column bus. The goal is least area; every figure is measured on SG13G2.

## Set-up

    make            # every cell, its views, Liberty, the routed block, then `signoff run` whole
    make test       # pytest, then `signoff run` whole (what .ci/run calls after make block)

Each installs what it needs first (`make deps`: `pip install -e '.[test]'` into
`python3`, which must be Python 3.11 or newer with the klayout module). Magic, KLayout,
ngspice, Netgen, Yosys, OpenROAD, OpenSTA, OpenROAD-flow-scripts (`FLOW_HOME`) and the kit
are expected on the machine. Sign-off's routed check reads the block that `make block`
leaves in `build/block/`; `make test` does not remake it.

`signoff` is a tool the project needs and does not ship: on this machine it is
`/usr/local/bin/signoff`. The project runs no DRC, LVS or extraction of its own; `make
drc lvs pex` call `signoff`. Its last line decides: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Usage

    python -m ratioweight.dev sg13_lv_nmos w=0.74u l=0.13u nf=2
    klayout -zz -r scripts/make_cell.py -rd cell=mux2_x1 -rd out=build/
    make drc lvs pex

`python -m ratioweight.dev DEVICE key=value...` draws one device with Magic's generator
(w is the width of one finger, in um) and caches its GDS under `build/devices/`.
`scripts/make_cell.py` builds one catalogue cell into `build/gds/CELL.gds`.

From Python, inside KLayout or with the klayout module (parameters are strings), with the
project root on the path (`PYTHONPATH` for python3 and `$PYTHON_EXE`, `KLAYOUT_PYTHONPATH`
for `klayout -zz`; `make deps` installs it into python3):

    import ratioweight                       # registers the PCell library "ratioweight"
    ratioweight.create_cell(ly, "mux2", {"drive": "1"})
    ratioweight.create_cell(ly, "capnet", {"weights": "5.5,1.5", "unit": "1.65"})

`ratioweight.create_cell` raises ValueError for an unknown PCell, an unknown parameter, a
drive that is not drawn (today mux2 draws drive "1", ebufn drive "2") or capnet weights
or a unit that capnet cannot draw. KLayout's own `ly.create_cell("mux2", "ratioweight",
{...})` works too, but turns such an error into an empty cell and a printed ERROR line; its
PCell dialog offers only the drawn drives.

capnet is a weighted network of cap_cmim on one floating top node T (TopMetal1), plates
P0.. on Metal5: `weights` "a,b,c..." in units (whole units or halves), `unit` the side of
the unit MIM in um (1.65, the least whose half is a drawable MIM, by default). Each MIM
comes from the device cache, Magic's generator at 2 um and up. `ratioweight.minnick`
derives the (7,3) and (15,4) Minnick counters and their capacitor tables; the library's
capnet is the (7,3) counter's shared input network.

The self-timed threshold gate ("A Compact (m,n) Parallel Counter Circuit Based on
Self-Timed Threshold Logic", Celinski et al., section 3) comes as leaf cells and blocks, each
LEF CLASS BLOCK: sttl_sense and sttl_sense_i2 (the sense amplifier, PCell sttl_sense with
reset = "both" or "i2"), sttl_drv (plate driver P = X | R), sttl_en1 and sttl_en3
(completion, PCell sttl_en with gates = "1" or "3"), sttl_phase (RB, R and the sense
enable from E), and gate2p, gate4p, gate6p (PCell sttl_gate: weights "1,1,1,1,1,1,1",
threshold 2, 4, 6; ports X0..X6 E Q QB EN). They have no Liberty; their Verilog models are
hand-written in cells/models/.

    ratioweight.create_cell(ly, "sttl_gate", {"weights": "1,1,1,1,1,1,1", "threshold": "4"})

cnt73 (PCell cnt73; parameters sites and rows, "0" for the least outline that holds it) is
the shared-capacitor (7,3) counter: ports X0..X6, E,
Y0, Y1, Y2 (Y2 Y1 Y0 = the number of ones on X0..X6, sampled as E falls; all 1 while E is
high), a LEF CLASS BLOCK on the row grid with pins on Metal2 at its edge. Its circuit, nets
and capacitor networks are in ratioweight/counter73.py and cells/cnt73.spice; its model is
cells/models/cnt73.v. The bench cnt73_vectors judges it on all 128 vectors at typ and slow;
it does not count right yet, and its area is over the binding row: signoff/pending gives the
figures, doc/study.md part 3 where they come from. It has no Liberty yet.

    ratioweight.create_cell(ly, "cnt73", {"sites": "0", "rows": "3"})

LEF abstracts (`python -m ratioweight.lef`, `make lef`) carry the kit's antenna statements,
measured on the layout: `ANTENNAGATEAREA` (GatPoly over Activ on the pin's net, under
`ANTENNAMODEL OXIDE1`) and `ANTENNADIFFAREA` (Activ outside GatPoly on the net), in um2,
one line for each layer of the pin's port, only where not zero; supply pins get none, as in
the kit's LEF. The net is traced through Cont and Via1 ... TopVia1, and two labels on one
net stop the writer as a short.

| target | does |
|---|---|
| `make` | deps, cells, lef, lib, block, then signoff |
| `make deps` | `pip install -e '.[test]'` into `$(PYTHON)` |
| `make cells` | `build/gds/CELL.gds` for every cell of `python -m ratioweight.catalogue`, in parallel (`JOBS`), then `build/devices/report.json` |
| `make lef` | `build/lef/CELL.lef`; `make lef-commit` copies them to `lef/` |
| `make drc`, `make lvs` | `signoff run signoff/ratioweight.toml --only drc,abutment` / `--only lvs` |
| `make pex` | `signoff extract signoff/ratioweight.toml`: `build/extracted/CELL.spice` |
| `make lib` | `signoff extract`, then ngspice characterisation of the cells with logic (not capnet) at `CORNERS` (`build/char/CORNER/CELL.json`), `build/lib/ratioweight_CORNER.lib`, and the Verilog models with specify delays from the `VERILOG_CORNER` library (`build/verilog/CELL.v`); `make lib-commit` copies them to `lib/` and `cells/` |
| `make block` | the colbus block from the row cells' views in `build/` (run `make cells lef lib` first; a missing view stops it before the flow): Yosys elaborates `block/colbus.v`, OpenROAD-flow-scripts places and routes it (`build/block/`), OpenSTA times it at each corner; `build/block/block.md`, which `make block-commit` copies to `doc/block.md` |
| `make signoff` | `signoff run signoff/ratioweight.toml`, whole |
| `make study` | doc/study.md from `python -m ratioweight.study`: minnick.py's table, and from the last `signoff run` (in `build/signoff/`) the capnet_coupling, gate_vectors, layer1_shared, layer1_cases, cnt73_vectors, capcount and kitmap73 figures, the gates' extracted netlists, cnt73's floorplan and GDS, and the sense amplifier's offset budget (`python -m ratioweight.offset`, kept in `build/study/`); `STUDY_RUN=COMMIT` names the run's commit |
| `make test` | pytest, then `signoff run` whole |
| `make clean` | removes `build/` |

Variables, each with its default at the top of the Makefile: `PYTHON`, `KLAYOUT`,
`SIGNOFF`, `CONFIG`, `SIGNOFF_FLAGS`, `BUILD`, `CORNERS`, `VERILOG_CORNER`, `JOBS`,
`FLOW_HOME` (OpenROAD-flow-scripts' flow/ folder, /opt/orfs/flow), `KIT_LIB_typ` and
`KIT_LIB_slow` (the kit's standard-cell Liberty beside ours in the block's timing).

## Folders

    ratioweight/      the package: tech.py, template.py, dev.py, pcells/ (mux, tristate, capnet,
                      sttl_sense, sttl_drv, sttl_en, sttl_phase, sttl_gate), catalogue.py,
                      lef.py, minnick.py (the Minnick counters and their capacitor tables),
                      sttl_vectors.py (the gates' vector benches), sttl_checks.py (reset
                      switches and node capacitance of an extracted gate), offset.py (the
                      sense amplifier's offset budget), study.py and study_gate.py
                      (doc/study.md), char/ (ngspice characterisation, Liberty and Verilog)
    scripts/          make_cell.py (the KLayout entry), make_lef.py, s1_layer1.py (doc/s1_layer1.md),
                      cnt73_probe.py (schematic probes of cnt73, doc/study.md part 3)
    cells/            schematics (CELL.spice, by hand) and Verilog models (CELL.v, generated
                      by ratioweight/char/verilog.py from the typ Liberty; none for capnet;
                      cells/models/ holds the STTL cells' hand-written models)
    lib/              committed Liberty, ratioweight_typ.lib and ratioweight_slow.lib (the
                      cells with logic)
    benches/          sign-off's command benches: vs_kit.py, capnet_coupling.py (each plate's
                      coupling to T against its weight), capcount.py (MIM devices merged by
                      net pair, drawn units), gate_vectors.py (all 128 vectors through each
                      gate), layer1_shared.py (the counter's layer 1 on one I1), layer1_cases.py
                      (planted offset, input hold), cnt73_vectors.py (all 128 vectors on
                      cnt73, each output bit against the count), kitmap73.py (the (7,3)
                      popcount that Yosys maps to the kit's cells, benches/kitmap73/, and its
                      delay in ngspice on the kit's extracted cells); drive.py (output
                      current beside the kit's cell)
    lef/              committed LEF abstracts, compared by sign-off with build/lef/
    block/            the colbus block: colbus.v (structural), colbus.sdc, config.mk for
                      OpenROAD-flow-scripts, make_tracks.tcl, pdn.tcl, keep.tcl, and the
                      Yosys, OpenSTA and OpenROAD scripts of `make block`
    signoff/          ratioweight.toml, the locked ratioweight.limits.toml, pending
    tests/            pytest; tests/cases (inputs we wrote), tests/fixtures (files taken from
                      elsewhere; none yet), tests/faults (planted bugs for sign-off's faults)
    doc/              template.md, cells.md, study.md (generated), block.md, budget.md,
                      vs_kit.md, design_review.rst
    .ci/run           CI: install, cells, lef, lib, block, then `make test`, each stage timed
    build/            everything built; never committed

`doc/design_review.rst` is the design review's table: each finding's failing case,
severity, fix and the test or run that holds it (R1 to R10, S1 to S5, T1 to T4, C1 to C4,
W1 to W21).
