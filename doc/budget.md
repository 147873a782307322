# CI time budget

`.ci/run` ends within 60 minutes on a 2-core machine, every stage included: install,
cells, pex, characterisation, block, pytest and `signoff run` whole (faults included).
Each stage prints its wall time (`=== stage NAME: N s`), and `make test` prints the
split of pytest and sign-off (`time pytest: N s`, `time signoff: N s`); all of them are
written to `build/ci-times.txt`.

This file keeps the last measured split, with the run that made it (commit, command,
cores of the machine). A time measured on more than 2 cores is marked so; it is not a
2-core figure. When the sum nears 60 minutes, the costliest stage is redesigned before
more cells are added.

## Limits

| what | limit |
|---|---|
| `.ci/run`, whole | 60 min on 2 cores |
| characterisation of the row and leaf cells, two corners | 10 min on 2 cores |
| characterisation of cnt73 | 10 min on 2 cores |
| the block (Yosys, OpenROAD, OpenSTA) | 10 min on 2 cores, under 8 GB |
| memory of any step | under 8 GB |

## Last measured split

Run: `.ci/run` on a clean clone of commit 1d1435e with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from
`build/ci-times.txt`. Three cells (mux2_x1, ebufn_x2 and the leaf capnet) in the library,
and the colbus block.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 15 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 13 s | 2 |
| lef | `make lef` | 7 s | 2 |
| lib | `make lib`: `signoff extract`, characterisation of mux2_x1 and ebufn_x2 at typ and slow (51.5 s, as `python -m ratioweight.char` prints it; capnet has no logic and is not characterised), Liberty, Verilog | 60 s | 2 |
| block | `make block`: Yosys elaboration and checks, OpenROAD-flow-scripts with NUM_CORES 2 (89 s), OpenSTA at typ and slow, the size | 94 s | 2 |
| pytest | `python3 -m pytest -q tests`, 794 tests (in `make test`) | 116 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole, faults included (in `make test`) | 88 s | 2 |
| total | `.ci/run`, wall (the sum of the stages) | 407 s | 2 |

Characterisation of the row cells at two corners took 51.5 s of its 10-minute budget on 2
cores. The block took 94 s of its 10 minutes.

In the 2-core run, sign-off printed 25 s for its three faults (mux_swapped, ebufn_polarity
and capnet_unit_moved). In a whole `signoff run` of commit 4e9d6cb on 8 cores it printed 15 s
for the faults and 25 s for the spec group, with the benches vs_kit, capnet_coupling and
capcount at both corners; those two are not 2-core figures.

The run before, of commit f076d2f (two cells, no capnet), took 372 s: pytest 100 s with 584
tests, signoff 90 s.
