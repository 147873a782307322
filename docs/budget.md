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

Run: not yet measured.

| stage | what runs | time | cores |
|---|---|---|---|
| install | apt and tool checks, `make deps` | not yet measured | |
| cells | `make cells`: make_cell.py per cell, device report | not yet measured | |
| lef | `make lef` | not yet measured | |
| pex | `make pex` (`signoff extract`) | not yet in `.ci/run` | |
| characterisation | `make lib`, both corners | not yet in `.ci/run` | |
| block | `make block` | not yet in `.ci/run` | |
| pytest | `python3 -m pytest -q tests` (in `make test`) | not yet measured | |
| signoff | `signoff run signoff/ratioweight.toml`, whole (in `make test`) | not yet measured | |
| total | | not yet measured | |
