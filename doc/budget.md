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

Run: `.ci/run` on a clean clone of commit c2ecc18 with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from
`build/ci-times.txt`. Two cells (mux2_x1, ebufn_x2) in the library.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 11 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 7 s | 2 |
| lef | `make lef` | 3 s | 2 |
| lib | `make lib`: `signoff extract`, characterisation of both cells at typ and slow (43.1 s, as `python -m ratioweight.char` prints it), Liberty, Verilog | 49 s | 2 |
| block | `make block` | not yet in `.ci/run` | |
| pytest | `python3 -m pytest -q tests`, 527 tests (in `make test`) | 75 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole, faults included (in `make test`) | 55 s | 2 |
| total | `.ci/run`, wall | 211 s | 2 |

Characterisation of the row cells (mux2_x1, ebufn_x2) at two corners took 43.1 s of its
10-minute budget on 2 cores: 28 ngspice processes, 2 workers. The run before it, on commit
ac7070a, took 51.6 s for the same work.

Of sign-off's 55 s, arcs took 42 s, abutment 38 s, logic 37 s and drc 22 s, run side by
side; the two faults took 12 s; the rest is under 2 s each.
