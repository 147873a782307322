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

Run: `.ci/run` on a clean clone of commit f076d2f with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from
`build/ci-times.txt`. Two cells (mux2_x1, ebufn_x2) in the library, and the colbus block.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 12 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 8 s | 2 |
| lef | `make lef` | 4 s | 2 |
| lib | `make lib`: `signoff extract`, characterisation of both cells at typ and slow (46.3 s, as `python -m ratioweight.char` prints it), Liberty, Verilog | 54 s | 2 |
| block | `make block`: Yosys elaboration and checks, OpenROAD-flow-scripts with NUM_CORES 2 (90 s, of which its steps 35 s; peak memory of a step 596 MB), OpenSTA at typ and slow, the size | 93 s | 2 |
| pytest | `python3 -m pytest -q tests`, 584 tests (in `make test`) | 100 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole, faults included (in `make test`) | 90 s | 2 |
| total | `.ci/run`, wall (the sum of the stages) | 372 s | 2 |

Characterisation of the row cells (mux2_x1, ebufn_x2) at two corners took 46.3 s of its
10-minute budget on 2 cores: 28 ngspice processes, 2 workers. The block took 93 s of its
10 minutes; no step of its flow took more than 596 MB of its 8 GB.

Of sign-off's 90 s, routed took 73 s (the block's KLayout DRC and LVS), arcs 73 s, logic
62 s, abutment 59 s, spec 57 s and drc 43 s, run side by side; the two faults took 16 s;
the rest is under 3 s each. The run before it, of commit c2ecc18, had no block: its
sign-off took 55 s.
