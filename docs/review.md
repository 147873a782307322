# Design review: findings and what holds them

The design review of the plan found ten faults (R1 to R10). Each row names the fault
in a line, the test or run that holds its fix, and whether that test or run is in the
project now ("in place") or arrives with a named part ("coming with ...").

| # | finding | test or run that holds it | status |
|---|---|---|---|
| R1 | Reset switches on the sense enable: layer 2's EB kept the shared I1 tied to VDD while the plates stepped, and I1 carried five switches against one on each I2. Now one PMOS reset switch a summing node, all on the counter's RB. | cnt73_vectors at typ and slow; a test counting reset switches per summing node in the extracted cnt73 | coming with sttl_sense and cnt73 |
| R2 | The deepest common mode is y0 at v = 0 (I1 = VDD - 7U), not gate 2+; U near 100 mV left the pair too low at the slow corner. Now U is sized from 7U and the pair for 5 sigma of offset. | docs/study.md: common mode and margin in mV per gate, y0 at v = 0 and v = 1 at slow; en_margin at slow | coming with sttl_sense and cnt73 |
| R3 | The MIM capacitors take footprint (MIM.b, MIM.c, MIM.f, TopMetal1 width and space), so cnt73's area bar could fail by construction. Now capnet's footprint is budgeted from tech.py before drawing. | a test of the budget function against hand arithmetic; spec row cnt73_area; a pending row while unmet | coming with capnet |
| R4 | `w=0.74u` reached Magic's generator as a string and failed; Magic's w is per finger, SG13_dev's is total. Now dev.py turns values into plain um, w per finger. | tests/test_dev.py: w=0.74u, w=0.74e-6 and w=0.74 give one cache key and equal GDS (XOR empty); the drawn finger width equals w; tests/test_extracted_w.py: each transistor of mux2_x1 in `signoff extract`'s netlist has the asked w per finger | in place |
| R5 | A generator failing at its limit was silent: cap_cmim at 1.2 um drew MIM with no Vmim, and a Tcl error exited 0. Now the check runs first, and a Tcl error, feedback or a missing layer fails the run. | tests/test_dev.py: cap_cmim at 1.2 um falls back with its reason; a stub with a Tcl error fails; a stub with a missing layer fails | in place |
| R6 | Template bands broke Gat.d, pSD.i and pSD.j (NMOS Activ from y 0.36, PMOS to 3.42). Now NMOS gate Activ 0.48 to 1.44 um, PMOS 2.06 to 3.30 um, gate contacts between the bands. | tests/test_template.py: bands derived from rule values, template measured again from the kit; `signoff run --only drc` on every cell | in place |
| R7 | CI over 60 minutes on 2 cores, mostly from a bisection over 128-vector transients. Now one real-enable pass a corner, bisection on the four slowest vectors, faults remake only their own cell. | .ci/run prints each stage's time into build/ci-times.txt; docs/budget.md keeps the last measured split with its run | in place |
| R8 | cnt73 characterisation as 5 x 5 setup and hold of seven inputs at two corners came to about 6 core-hours. Now the slowest vector per output is chosen once per corner, setup and hold are scalars. | cnt73's characterisation time in docs/budget.md (10 min on 2 cores); sign-off's arcs | coming with cnt73 characterisation |
| R9 | `precharge = "E"` lets an input rise during evaluation, which reaches layer 2 alone. Now no precharge key; an ff group clocked on !E, preset while E is high, hold measured to the layer-2 decision. | a bench case moving one input between the layer-1 and layer-2 decisions | coming with sttl_sense and cnt73 |
| R10 | cnt73 unpowered in the block: the platform's 40 um macro halo stops the followpins short of its Metal1 rails. Now MACRO_PLACE_HALO 0 in x, rows cut at its edges, cnt73 on the row grid. | sign-off's routed check: cnt73's VDD and VSS on the grid's nets | coming with the block |

## Cases from the second review of the plan

Four cases found by reading the plan and the specification, all in parts not built yet
(cnt73, sttl_en, en_margin, the block's timing). Nothing was simulated for them here:
each is read against the plan, held for it by that reading, and stands on
signoff/pending as a `brief:` row whose reason carries the rule that the part must keep.

| # | case | rule the part keeps | status |
|---|---|---|---|
| C1 | Y2 is gate 4+'s Q, which also steps y1's 4-unit capacitor and feeds completion; an output load stretches Q's fall while the layer-2 enable after the NAND stays fixed, so at v = 2 layer 2 can latch y1 = 0. No row loads Y2. | Y0..Y2 are buffered from the internal Q that drives capacitors and completion; cnt73_vectors and en_margin run with every output at its Liberty maximum load. | coming with cnt73 (brief:case_y_load) |
| C2 | en_margin against one common enable time hides a fast vector whose own arrival is early: its true margin can be below 25 ps while the slowest vector's reads 100 ps. | margin = least over all 128 vectors of (that vector's real layer-2 enable arrival) - (its own earliest working enable time); confirmed by a 128-vector pass with each vector's enable at its own arrival minus the margin. | coming with en_margin (brief:case_en_margin_per_vector) |
| C3 | Nothing bounds E's high phase: a short precharge leaves I1 over half a unit from VDD after R's step, or R not yet risen, and the next count is wrong while OpenSTA passes. | E's minimum high width is characterised at both corners on worst-case vector pairs, written to Liberty as min_pulse_width_high, checked in the block, and cnt73_vectors runs at that width. | coming with cnt73 Liberty and the block (brief:case_e_min_high) |
| C4 | The E rise that captures the outputs also presets them; OpenSTA leaves preset and clear arcs off by default, so a late capture clock can store the preset 1 unreported. | the block's timing run enables preset/clear arcs and checks hold from E rising through Y rising and the bus to every capture flip-flop, and fails when any such path is not reported. | coming with the block's cnt73 (brief:case_capture_hold) |
