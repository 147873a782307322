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

Run: `.ci/run` on a clean clone of commit 2535917 with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from
`build/ci-times.txt`. One cell (mux2_x1) in the library.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 10 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 6 s | 2 |
| lef | `make lef` | 2 s | 2 |
| pex | `signoff extract` | inside `signoff run` | 2 |
| characterisation | `make lib`, both corners | not yet in `.ci/run` | |
| block | `make block` | not yet in `.ci/run` | |
| pytest | `python3 -m pytest -q tests`, 230 tests (in `make test`) | 52 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole (in `make test`) | 31 s | 2 |
| total | `.ci/run`, wall | 111 s | 2 |

Of sign-off's 31 s, abutment took 30 s, drc 23 s and logic 20 s, run side by side; the
rest is under 2 s each.
