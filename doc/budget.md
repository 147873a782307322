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

Run: `.ci/run` on a clean clone of commit b9e99bb with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from
`build/ci-times.txt` and the log's `time` lines. Twelve cells in the library (mux2_x1,
ebufn_x2, capnet, the six STTL leaf cells and gate2p, gate4p, gate6p) and the colbus block.
Exit 0, `SIGNOFF OPEN`, in 2146 s (35 min 46 s) of the 60-minute limit.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 14 s | 2 |
| cells | `make cells`: make_cell.py per cell, device report | 55 s | 2 |
| lef | `make lef` | 11 s | 2 |
| lib | `make lib`: `signoff extract`, characterisation of mux2_x1 and ebufn_x2 at typ and slow (the STTL cells have no Liberty), Liberty, Verilog | 68 s | 2 |
| block | `make block`: Yosys, OpenROAD-flow-scripts with NUM_CORES 2, OpenSTA at typ and slow | 102 s | 2 |
| pytest | `python3 -m pytest -q tests`, 1153 tests (in `make test`) | 359 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole, faults included (in `make test`) | 1522 s | 2 |
| total | `.ci/run`, wall | 2146 s | 2 |

Inside sign-off's 1522 s (its groups run side by side, so they overlap): logic 958 s (the
gates' cycles about their thresholds at typ and slow), spec 1224 s (the benches
gate_vectors, layer1_shared and layer1_cases, the last at slow alone), arcs 304 s, faults
296 s. gate_vectors and layer1_shared run at a 50 ps largest time step (review row W15): at
5 ps one gate's 129 cycles took about 480 s a corner on a loaded 8-core host, at 50 ps 65 s,
with every class margin within 0.05 mV.

The counter's benches (cnt73_vectors, en_margin and its faults) are not in this run; the
plan's estimate of about 15 cnt73-sized passes stands to be measured against the time left,
about 24 minutes.

The run before, of commit 1d1435e (three cells, no STTL cell), took 407 s: pytest 116 s
with 794 tests, signoff 88 s.
