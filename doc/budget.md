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

## Last measured split: over the limit

Run: `.ci/run` on a clean clone of commit 790f207 (the cells, benches and configuration of
2f87874; documents and one test changed), with shared/ beside it, `taskset -c 0,1` (2 of the
host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE. Exit 0, `SIGNOFF OPEN`,
in 4600 s (76 min 40 s), the sum of its stage lines: 17 minutes over the 60-minute limit
(signoff/pending, brief:ci_time).

| stage | time | 2f87874 |
|---|---|---|
| install | 14 s | 11 s |
| cells | 71 s | 45 s |
| lef | 11 s | 7 s |
| lib | 64 s | 43 s |
| block | 116 s | 67 s |
| pytest (1300 passed, 2 listed misses) | 675 s | 404 s |
| signoff, whole | 3634 s | 1725 s |

Inside sign-off's 3634 s (groups overlap): logic 866 s, spec 1348 s, faults 2284 s, arcs
429 s, routed 48 s. Every stage took 1.3 to 2.1 times its time in the run of 2f87874 below, with
the same code. One cnt73_vectors pass (the deck of this run, extracted cnt73 at slow, ngspice
alone on an idle core, `taskset -c 5`) took 340 s against the 216 s of the same pass measured
earlier (below), so this host runs a single simulation about 1.6 times slower; why sign-off
as a whole took 2.1 times was not measured apart. The faults group, with each counter fault
remaking cnt73 and running cnt73_vectors at both corners, is the costliest stage.

## The split of 2f87874

Run: `.ci/run` on a clean clone of commit 2f87874 with shared/ beside it, `taskset -c 0,1`
(2 of the host's 8 cores), empty environment but PATH, PDK_ROOT and PYTHON_EXE; times from the
log's stage lines. Thirteen cells in the library (mux2_x1, ebufn_x2, capnet, the six STTL leaf
cells, gate2p, gate4p, gate6p and cnt73) and the colbus block. Exit 0, `SIGNOFF OPEN`, in
2313 s (38 min 33 s) of the 60-minute limit.

| stage | what runs | time | cores |
|---|---|---|---|
| install | tool checks, `make deps` | 11 s | 2 |
| cells | `make cells`: make_cell.py per cell (cnt73 routed at 97 x 5), device report | 45 s | 2 |
| lef | `make lef` | 7 s | 2 |
| lib | `make lib`: `signoff extract`, characterisation of mux2_x1 and ebufn_x2 at typ and slow, Liberty, Verilog | 43 s | 2 |
| block | `make block`: Yosys, OpenROAD-flow-scripts with NUM_CORES 2, OpenSTA at typ and slow | 67 s | 2 |
| pytest | `python3 -m pytest -q tests`, 1297 passed and 2 listed misses (in `make test`) | 404 s | 2 |
| signoff | `signoff run signoff/ratioweight.toml`, whole, faults included (in `make test`) | 1725 s | 2 |
| total | `.ci/run`, wall | 2313 s | 2 |

Inside sign-off's 1725 s (its groups run side by side, so they overlap): logic 600 s (the
gates' cycles and cnt73's bench), spec 766 s (gate_vectors, cnt73_vectors, layer1_cases,
kitmap73 and the rest), faults 958 s (five faults; each counter fault remakes cnt73's GDS and
runs cnt73_vectors at both corners), arcs 332 s, routed 267 s.

The run of b9e99bb (twelve cells, no cnt73) took 2146 s: pytest 359 s, signoff 1522 s.

## The counter's share (whole run of c267c8b, 8 cores)

`signoff run signoff/ratioweight.toml` whole on commit c267c8b, on this 8-core host with other
work on it: 14 min 3 s wall, 49.1 CPU-minutes (user), `SIGNOFF FAIL` only on rows that now
stand on signoff/pending (the kitmap73 row and the goal were mended after it). The groups, each
wall time (they run side by side): logic 203 s, spec 319 s, faults 522 s, arcs 64 s, abutment
38 s, the drawn checks under 15 s each.

- One cnt73_vectors pass (all 128 vectors of the extracted cnt73, 10 ns a vector, one ngspice
  thread) took 216 s at slow on an idle core at a 100 ps largest step (316 s at 50 ps; review
  T2 wanted it timed as soon as cnt73 was extracted). A whole run makes six: two corners of
  cnt73_vectors and two of each counter fault, each fault after a build of cnt73's GDS alone
  (26 s to about 100 s, by how many routing orders the router tries).
- layer1_shared no longer runs in a whole sign-off run (no row reads it since cnt73_vectors
  judges the counter); it took about 850 CPU-seconds.
- The plan's estimate of 2.8 core-minutes a pass holds at about 3.6; en_margin (three passes a
  corner) is still to come, about 22 core-minutes more at that figure.

On 2 cores the same run is about 49.1 / 1.9 = 26 minutes, by the cores the run of b9e99bb kept
busy (48 CPU-minutes in 1522 s); the clean-clone `.ci/run` below measures it.

The run before, of commit 1d1435e (three cells, no STTL cell), took 407 s: pytest 116 s
with 794 tests, signoff 88 s.
