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

Run: `.ci/run` on a clean clone of commit 56a3f2b with a copy of shared/ beside it,
`taskset -c 0,1` (2 of the host's 8 cores), empty environment but PATH and PDK_ROOT;
times from `build/ci-times.txt`. One cell (mux2_x1) in the library.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 13 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 8 s | 2 |
| lef | `make lef` | 3 s | 2 |
| pex | `signoff extract` | inside `signoff run` (pex 2 s) | 2 |
| characterisation | `make lib`, both corners | not yet in `.ci/run` | |
| block | `make block` | not yet in `.ci/run` | |
| pytest | `python3 -m pytest -q tests`, 199 tests (in `make test`) | 56 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole (in `make test`) | 43 s | 2 |
| total | `.ci/run`, wall | 135 s | 2 |

Of sign-off's 43 s, drc took 38 s and abutment 42 s (run side by side), logic 27 s; the
rest is under 3 s each. The same commit on all 8 cores: 90 s in all, sign-off 19 s.
