Design review: findings and what holds them
===========================================

The plan's design review found R1 to R10 in its first round, S1 to S5 in its second (the
STTL gate) and T1 to T4 in its third (cnt73); a second reading of the plan and the
specification found C1 to C4, and the parts built since found W1 to W21. Each row
gives the failing case, its severity, the fix (or the reason for none) and the test or run
that holds the fix, with its status: *in place* (the test or run exists and passes now) or
*open* (it arrives with the part named, and the part's row stands on ``signoff/pending``).

Severity:

- **critical**: the design answers wrong, or cannot pass sign-off, by construction.
- **major**: a figure, margin or budget is missed, or a check would pass a broken design.
- **minor**: a unit or wording; no result changes.

First round (R)
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
   * - R1
     - sttl_sense reset its summing nodes on its own EB; layer 2's EB follows the completion
       enable, so the shared I1 stayed tied to VDD while the plates stepped: every vector
       wrong. I1 also carried five reset switches against one on each I2 (10 to 20 mV of
       injection offset).
     - critical
     - One PMOS reset switch per summing node, all of one size, all gated by the counter's
       RB; sttl_sense has port RB and parameter reset = "both" or "i2"; E and EB are the
       sense enable alone.
     - cnt73_vectors at typ and slow; a test counting reset switches per summing node in the
       extracted netlist (each gate with sttl_gate, then cnt73).
     - in place in sttl_sense (tests/test_sttl_sense.py), in gate2p, gate4p and gate6p as
       extracted (tests/test_gate_checks.py) and in cnt73 as extracted: one PMOS switch on
       I1 and on each of the five I2 nodes, all 0.6 x 0.13 um, gated by RB
       (tests/test_cnt73_nodes.py); cnt73_vectors runs at typ and slow
   * - R2
     - The deepest decision is y0 at v = 0 (I1 = VDD - 7U), not gate 2+ at 5.5U. With U near
       100 mV the pair sits at 0.3 to 0.4 V at 1.08 V, 125 C: y0 slow or wrong at the slow
       corner.
     - major
     - U sized from 7U (60 to 80 mV at 1.08 V); the pair sized for 5 sigma of offset; its gate
       capacitance as ballast.
     - doc/study.md, written by ratioweight/study.py (tests/test_study.py): U, the common mode
       and the margin in mV of every gate at every vector class at typ and slow, from
       minnick.py's table and capnet's extraction (y0 at v = 0 the deepest, 0.6075 V at slow
       for U = 70 mV); en_margin at slow.
     - in place for the capacitor table's part; open: the sense amplifier's offset and
       kickback in the study, en_margin (``brief:study_cnt73``, ``brief:en_margin``)
   * - R3
     - MIM.a, MIM.b, MIM.c, MIM.f and TopMetal1 width and space put the capnets near 190 to
       250 um2 at the smallest MIM, beside rows near 240 um2: the binding 168.6 um2 bar
       (cnt73_area) fails by construction.
     - major
     - capnet's footprint budgeted from tech.py's rule values before drawing; one Metal5
       plate per plate net; gate capacitance as I2 ballast; cnt73's footprint is the larger
       of rows and capnets. The bar is not eased: cnt73_area stays a binding row, on
       ``signoff/pending`` while unmet.
     - tests/test_capnet.py: test_budget_by_hand_shared_network and
       test_budget_by_hand_threshold_network_at_2um (capnet.footprint_budget against hand
       arithmetic), test_drawn_footprint_is_the_budget; doc/study.md section 5 (the
       counter's networks at 1.65 um: 255 um2 with gate-capacitance trims, 1.51 of the bar);
       spec row cnt73_area.
     - in place for capnet; cnt73 is drawn: its five sense amplifiers alone take 453.6 um2,
       and the row stays open at its measured area (``ratioweight:spec:cnt73_area``;
       doc/study.md part 3)
   * - R4
     - ``w=0.74u`` reached sg13g2::sg13_lv_nmos_draw as a string ("can't use non-numeric
       string"); Magic's w is per finger while SG13_dev's is the total.
     - major
     - dev.py turns every value into plain um; w is documented per finger.
     - tests/test_dev.py: test_units_give_one_key_and_one_layout (0.74u, 0.74e-6 and 0.74:
       one key, XOR-empty GDS), test_finger_width_is_w (nf = 2 and 3 on the GDS);
       tests/test_extracted_w.py: test_each_finger_has_the_asked_width (mux2_x1 in
       ``signoff extract``'s netlist, nf = 1).
     - in place; nf = 2 after extraction comes with the first two-finger cell
       (``brief:r4_extracted_nf2``)
   * - R5
     - cap_cmim at w = l = 1.2 um drew MIM with no Vmim (an open top plate), its check clamped
       to 2 um and a Tcl error exited 0: no fallback fired and the cache test passed on a
       broken device.
     - major
     - DEVICE_check runs first and a changed value means a fallback; a Tcl error, a non-zero
       feedback count or a missing expected layer fails the run; only the fallbacks that
       tech.py lists are allowed.
     - tests/test_dev.py: test_cmim_under_2um_falls_back_with_reason,
       test_unlisted_fallback_stops, test_failed_run_stops (Tcl stubs in tests/cases/: a Tcl
       error, a missing layer, feedback, an early exit).
     - in place
   * - R6
     - NMOS Activ from y 0.36 put its gate 0.18 um from the tap's pSD (pSD.j 0.30) and its end
       cap 0.03 um from tap Activ (Gat.d 0.07); PMOS Activ to 3.42 broke pSD.i 0.30.
     - major
     - NMOS gate Activ within y 0.48 to 1.44 um, PMOS within 2.06 to 3.30 um, gate contacts
       between the bands.
     - tests/test_template.py: test_bands_derived_from_rules,
       test_gate_end_caps_clear_tap_activ, test_band_nudged_fails; ``signoff run --only
       drc`` on every cell.
     - in place
   * - R7
     - en_margin as a bisection over 128-vector transients (about 32 passes of 2.8
       core-minutes) with DRC, characterisation and the block: about 93 minutes of CI on
       2 cores against 60.
     - major
     - One real-enable pass per corner for the completion times; bisection on single-cycle
       decks of the four slowest vectors; two confirming passes; a fault's build remakes
       only its own cell.
     - .ci/run prints each stage's time into build/ci-times.txt; doc/budget.md keeps the
       last measured split with its run.
     - in place for the stage times; en_margin's own time comes with cnt73
       (``brief:en_margin``)
   * - R8
     - 5 x 5 setup and hold of seven inputs at two corners with an 8-step bisection: about
       11,000 runs, 6 core-hours of cnt73 characterisation.
     - major
     - The slowest vector per output chosen once per corner; 5 x 5 delay tables on that
       vector; scalar setup and hold; a 10-minute budget of its own.
     - cnt73's characterisation time in doc/budget.md; sign-off's arcs.
     - open: cnt73 characterisation (``brief:cnt73_liberty``)
   * - R9
     - ``precharge = "E"`` lets inputs rise during evaluation; an input rising after layer 1
       latched reaches layer 2 alone (v from 1 to 2 gives 011, neither 001 nor 010).
     - critical
     - No precharge key; an ff group clocked on !E, preset while E is high; hold measured up
       to the layer-2 decision; a 'tool:' row if sign-off cannot judge the preset.
     - A bench case that moves one input between the layer-1 and layer-2 decisions (with
       sttl_gate first, then cnt73).
     - in place for gate 2+: benches/layer1_cases.py at slow (a move after the decision
       changes no output until E rises, a move before the sense enable gives the new answer,
       the hold in doc/study.md part 2); open: cnt73, between its two layers, measured with
       its Liberty's setup and hold (``brief:cnt73_liberty``)
   * - R10
     - The platform's MACRO_PLACE_HALO of 40 um with cut rows stops the followpins short of
       cnt73, whose only supply is its Metal1 rails: routed LVS fails.
     - critical
     - MACRO_PLACE_HALO 0 in x, rows cut exactly at its edges, cnt73 on the row grid.
     - ``signoff run``'s routed check: cnt73's VDD and VSS on the grid's nets.
     - open: the block with cnt73 (``brief:block``); the block of row cells passes routed

Also minor in that round: Liberty units were written as mA and uW; they are the kit's
(1ns, 1pF, 1V, 1uA, 1pW). Held by sign-off's liberty check on lib/ratioweight_typ.lib and
lib/ratioweight_slow.lib (ratioweight/char/liberty.py writes them); in place for the row
cells, and cnt73's entries come with cnt73.

Second round: the STTL gate (S)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
   * - S1
     - With the tail off the pair adds about 3 fF to I1, not 15 fF, and its channel charge
       arrives as kickback at the sense enable. In cnt73, I1 carries five pairs, three
       enabled together: at v = 6, 6+'s margin goes from +28 to -148 mV and 8 of 24 layer-1
       decisions are wrong; a single-gate bench passes the same design.
     - critical
     - Every summing node sees the same switched gate charge at each enable (pair-size dummy
       gates on each I2), or the pairs' channels stay on through the plate step; the choice
       is measured.
     - Bench layer1_shared: 2+, 4+ and 6+ on one I1 with the two layer-2 pairs present, all
       128 vectors at typ and slow; then cnt73_vectors.
     - open: measured on the schematics at slow (doc/s1_layer1.md, scripts/s1_layer1.py),
       the tail on RB, as gate2p, gate4p and gate6p are drawn, gives 58 wrong vectors on the
       shared I1, the tail switched at the sense enable 7 (6+ at v = 6); cnt73 switches its
       tails at the sense enable (EB = ESB for layer 1, ENB for layer 2), and the pairs'
       draw on I1 remains its largest error (W18); cnt73_vectors holds it, layer1_shared's
       rows gave way to cnt73's own (``ratioweight:spec:cnt73_function``,
       ``ratioweight:spec:cnt73_margin``)
   * - S2
     - Gate 6+ with C(I1) = 30.1 fF: a scaled threshold asks 0.54 fF, under the smallest MIM;
       at v = 5 (false) I1 - I2 goes from -37 mV at the enable to +23 mV 100 ps later and the
       answer is wrong.
     - critical
     - C(I2) trimmed to C(I1) in every gate, extracted parasitics included; no scaled I2
       capacitors.
     - A test: C(I1) and C(I2) of each gate from the extracted netlist agree within 3%;
       capcount (benches/capcount.py, tests/test_capcount.py; it counts capnet until cnt73
       exists); tests/test_minnick.py: a node one unit short of I1 makes the counter wrong.
     - in place: minnick.py's table trims every I2 to C(I1), capcount (cnt73: 21 devices
       against the bar of 22), and tests/test_gate_checks.py on gate2p, gate4p and gate6p as
       extracted (typ and slow, at both critical common modes); open: cnt73's y1 and y0 about
       5 % off C(I1) (W17, ``brief:cnt73_s2``)
   * - S3
     - margin_mv read at the enable edge: trimmed 6+ at v = 6 reads +34.7 mV there and +25 mV
       at 100 ps; a 27.5 mV row passes on 34.7, and S2's wrong vector reads a healthy 37 mV.
     - major
     - margin_mv is the least signed I1 - I2 from the sense enable until A - B reaches VDD/2,
       at each gate's critical vectors on both sides of its threshold.
     - gate_vectors and layer1_shared print that margin; the margin picker's tests (unequal
       values in both orders, 0.1 mV under the row, a garbled log).
     - in place: gate_vectors and layer1_shared print it, tests/test_sttl_vectors.py holds
       the picker; the rows stand open at their measured figures
       (``ratioweight:spec:gate_vectors_margin``, ``ratioweight:spec:cnt73_margin``)
   * - S4
     - At v = 6 (slow) the pair is in strong inversion and the loads' offsets come back to the
       input: 15 mV on mirror M2 alone flips the answer. Mirrors about 25 mV, latch 19 mV,
       pair 5.5 mV: about 32 mV in all against a 25 to 35 mV margin, about 1 sigma.
     - critical
     - The whole amplifier's input-referred offset budgeted device by device at each
       critical common mode (root sum of squares); sizing meets 5 sigma of it or the miss is
       listed.
     - doc/study.md's offset budget; a bench case planting 5 sigma of the total against the
       answer at the critical vectors at slow.
     - in place: the budget device by device (ratioweight/offset.py, doc/study.md part 2:
       4.6 to 5.3 mV at slow) and the planted case (benches/layer1_cases.py); open: the planted
       case fails on the true side of every threshold (``ratioweight:spec:layer1_s4_wrong``)
   * - S5
     - The draft had ENB low once done: the next stage stays in precharge after completion
       and evaluates with its resets closed during precharge; a model written from the same
       sentence passes logic.
     - critical
     - ENB = NAND(Q, QB), high once done; EN, its inverse, the next stage's enable, falls
       once every watched gate is done.
     - gate_vectors checks EN on every vector.
     - in place: sttl_en1 and sttl_en3 as written (sign-off's logic check at typ and slow);
       gate_vectors judges EN on every vector of the three gates at typ and slow

Third round: cnt73 (T)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
   * - T1
     - A counter fault that changed only the capacitor table (or only the enable chain) made
       the layout differ from cells/cnt73.spice; its build ran ``signoff extract``, which stops
       on such a layout, and sign-off reports a failed build as no catch. Reading
       build/extracted instead would simulate the clean netlist.
     - critical
     - A fault's patch changes layout and schematic together, so that LVS passes and the
       named check must catch it; its build remakes only its cell's GDS; every bench reads
       $SIGNOFF_NETLIST.
     - Sign-off's faults check: capnet_unit_moved (one unit from P1 to P0 in the catalogue's
       weights and in cells/capnet.spice) passes lvs and fails spec:capnet_coupling; the two
       counter faults come with cnt73.
     - in place for capnet; cnt73's two faults (tests/faults/cnt73_unit_moved.patch,
       cnt73_enable_chain.patch) change layout and schematic together and pass LVS, and
       cnt73_vectors refuses build/extracted (tests/test_cnt73.py); open: neither can be
       caught while cnt73_function fails without it (W19,
       ``ratioweight:faults:cnt73_unit_moved``, ``ratioweight:faults:cnt73_enable_chain``)
   * - T2
     - en_margin's bracket, falling back to bisection, takes 18 to 54 passes of about 2.8
       core-minutes: 25 to 76 minutes on 2 cores for one bench.
     - major
     - One real pass per corner gives arrivals, ready times and the fixed-chain margins; one
       confirming pass and one bracket pass 5 ps further: three passes a corner.
     - doc/budget.md with the measured pass time and the bench's ``minutes``; en_margin's
       pass count in its log.
     - open: en_margin (``brief:en_margin``); one cnt73_vectors pass of the extracted cnt73
       is timed in doc/budget.md
   * - T3
     - The bracket judged right outputs of a simulation without mismatch: y1 at v = 2 is right
       once 4+'s Q has fallen 0.875 of its step, but a right decision with an offset budget
       of 0.4U needs 0.975, about 35 ps later, so a reported 30 ps margin is -5 ps.
     - major
     - A decision counts as made when its S3 margin is at least the gate's offset budget;
       ready times, the confirming pass and the bracket are judged so.
     - en_margin's confirming and bracket passes; the picker's tests.
     - open: en_margin (``brief:en_margin``)
   * - T4
     - A unit per capnet from its smallest device makes y0's unit twice I1's: its negative
       weights step 4U, and y0 reads 1 at v = 0, 2 and 4. The sub-unit needs at least the
       smallest MIM, so Cu is about 4.3 fF and every summing node needs 58 to 77 fF.
     - major
     - One Cu for every capnet, at least two of the smallest MIM; I1 and every I2 ballasted
       to one capacitance.
     - tests/test_capnet.py: test_smallest_mim_and_unit_by_hand (1.65 um, the least unit
       whose half is a 1.15 um MIM); tests/test_minnick.py: check_table at any unit and
       ballast, and a node left unequal fails; doc/study.md section 2 (40.2 fF of ballast a
       node at slow); later a test that every capnet of cnt73 has the one unit.
     - in place for capnet, the table and cnt73: every MIM of the extracted cnt73 is the
       1.65 um unit or its half, and minnick's check passes on its drawn capacitances over the
       node capacitances measured at slow (tests/test_cnt73_nodes.py); on the networks with
       each node brought to one capacitance (tests/test_cnt73.py)

Cases from a second reading of the plan (C)
-------------------------------------------

Found by reading the plan and the specification; the parts are not built, so nothing was
simulated for them yet.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
   * - C1
     - Y2 is gate 4+'s Q, which also steps y1's 4-unit capacitor and feeds completion; a load
       on Y2 stretches Q's fall while the layer-2 enable stays fixed, so at v = 2 layer 2
       can latch y1 = 0. No row loads Y2.
     - critical
     - Y0..Y2 buffered from the internal Q that drives capacitors and completion.
     - cnt73_vectors and en_margin with every output at its Liberty maximum load.
     - in place for cnt73_vectors: Y0..Y2 come from buffers (sttl_drv with R on VSS) on the
       gates' Q (tests/test_cnt73.py), each Y at counter73.MAX_LOAD_PF, 20 fF, in every run;
       open: en_margin at that load (``brief:case_y_load``)
   * - C2
     - en_margin against one common enable time hides a fast vector whose own enable
       arrives early: its margin can be under 25 ps while the slowest vector's reads 100 ps.
     - major
     - margin = least over the 128 vectors of (that vector's layer-2 enable arrival) - (its
       own earliest working enable time).
     - A 128-vector pass with each vector's enable at its own arrival minus the margin.
     - open: en_margin (``brief:case_en_margin_per_vector``)
   * - C3
     - Nothing bounds E's high phase: a short precharge leaves I1 more than half a unit from
       VDD after R's step, or R not yet risen, and the next count is wrong while OpenSTA
       passes.
     - major
     - E's minimum high width characterised at both corners on worst-case vector pairs and
       written to Liberty as min_pulse_width_high.
     - The block's timing check of that width; cnt73_vectors run at that width.
     - open: cnt73 Liberty, the block (``brief:case_e_min_high``)
   * - C4
     - The E rise that captures the outputs also presets them; OpenSTA leaves preset and clear
       arcs off by default, so a late capture clock can store the preset 1 unreported.
     - major
     - The block's timing run enables preset/clear arcs and checks hold from E rising
       through Y and the bus to every capture flip-flop.
     - The block's OpenSTA run, which fails when any such path is not reported.
     - open: the block with cnt73 (``brief:case_capture_hold``)

Weaknesses found after the first landing (W)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
   * - W1
     - lef.py found shorts one metal at a time: two labels joined through a via, a contact
       or GatPoly gave a LEF with two pins on one net.
     - major
     - lef.py traces each pin's net as the kit's LVS connects it (GatPoly and Activ through
       Cont, the metals through Via1 ... TopVia1) and stops on two labels of one net.
     - tests/test_lef.py: test_short_through_a_via, test_short_through_gatpoly.
     - in place
   * - W2
     - R4's test after extraction covers nf = 1 only (mux2_x1, ebufn_x2); a two-finger
       device's width per finger is checked on the GDS alone.
     - minor
     - None yet: no cell uses two fingers. The test gains nf = 2 with the first cell that
       does.
     - tests/test_extracted_w.py, extended then.
     - open (``brief:r4_extracted_nf2``)
   * - W3
     - Sign-off's arcs check simulates no three_state_disable entry and not ebufn_x2's TE_B
       input energy, so a wrong disable table or TE_B energy would pass sign-off.
     - major
     - Our own definition (Z held at vdd/2; delay from TE_B's 50 % to the driver's current
       under 10 % of its start; transition 80 % to 20 % of it), each figure checked once
       against an independent deck.
     - tests/test_char_sim.py: test_disable_delay_and_transition_against_meas_deck,
       test_te_b_input_energy_against_meas_integral.
     - in place
   * - W4
     - At fast input ramps the disable definition's last crossing of 10 % of the current
       measures current coupled into Z through TE_B's and ten's gate capacitance, not the
       driver turning off: on the test cell at 0.05 ns both edges read about 0.043 ns, where
       the first crossing of the signed current gives 0.0385 ns (0 to Z) and 0.0070 ns (1 to
       Z). The table errs on the long side; at 0.5 ns the two readings agree.
     - minor
     - None yet: the longer figure is kept, since it bounds the time the driver still
       disturbs the bus. A definition that separates the coupled current would need a
       second, undriven copy of the load to subtract.
     - tests/test_char_sim.py checks the definition as written at 0.05 and 0.5 ns.
     - open (``brief:disable_fast_ramp``)
   * - W5
     - OpenROAD's detailed router found no access point on ebufn_x2's A and TE_B or on
       mux2_x1's A1, in any orientation, so the first routed block stopped at global route
       (DRT-0073). A Via1 on the 2.10 track came 0.17 um from ebufn_x2's middle Metal1 row
       (M1.b 0.18) and its Metal2 0.18 um from the an strap (M2.b 0.21); mux2_x1's A1 via
       sat in a Metal2 pocket between A0's strap and Sb's strap over the PMOS row. The access
       points that doc/cells.md listed had been placed by the template's grid alone.
     - major
     - ebufn_x2: the middle row 0.2 um of Metal1 and 0.21 um of Metal2 below a via on the
       2.10 track, which takes the NMOS width from 0.64 to 0.62 um (sunk current 0.85 to
       0.82 of the kit cell's at typ, within the plan's 20 %). mux2_x1: Sb's Metal2 runs
       over the NMOS row, which leaves the tracks above the contact rows open.
     - tests/test_pin_access.py: OpenROAD's pin access on every row cell alone in four
       orientations and beside every row cell in both flips of a row (it fails on the cells
       of commit e91aac8); sign-off's routed check on the block.
     - in place
   * - W6
     - The flow and the column bus: Yosys's check in the flow's synthesis refuses the two
       three-state drivers of each bus bit; OpenROAD's eliminate_dead_logic keeps one driver
       of such a net and removed the other source's drivers, multiplexers and flip-flops
       (12 instances); an instance kept with set_dont_touch is then skipped by the power
       grid's global_connect, and routed LVS found its VDD and VSS open.
     - major
     - ``make block`` elaborates block/colbus.v with Yosys itself and passes the netlist to the
       flow (SYNTH_NETLIST_FILES); ratioweight/block.py allows two drivers on a net only
       where every one is a three-state output. block/keep.tcl connects the supplies, then
       keeps each three-state instance, before the floorplan.
     - tests/test_block.py (drivers, check report, views); ``make block`` checks the final
       netlist again; sign-off's routed check (DRC and LVS of the block).
     - in place
   * - W7
     - capnet's MIMs were copied from the device cache as a Region that still read the
       closed source layout: the GDS held Metal5 and TopMetal1 but no MIM and no Vmim, and
       sign-off's lvs found 0 cap_cmim against 7.
     - critical
     - capnet copies each device's shapes into a new Region, as place.py does for
       transistors.
     - tests/test_capnet.py: test_one_plate_a_net_and_one_top_node (MIM and Vmim counts,
       T over every MIM); sign-off's lvs (7 cap_cmim).
     - in place
   * - W8
     - capnet's TopMetal1 node first stopped at the MIM edges of the end plates; P0 and P6
       coupled 0.172 fF of wiring to T against 0.213 fF for the inner plates (0.9 % of a
       unit; sum_error_units about 0.012).
     - minor
     - The TopMetal1 sheet spans the whole width: 0.205 against 0.213 fF (0.17 %).
     - capnet_coupling's plate figures and the spec row capnet_coupling (0.025 units).
     - in place
   * - W9
     - make_cell.py named the top cell capnet$1: the PCell variant, named capnet like the
       library cell, took the name first, and make_lef.py found no cell capnet.
     - minor
     - make_cell.py renames the top cell after deleting the variant.
     - tests/test_make_cell.py: test_one_flat_top_cell on every catalogue cell.
     - in place
   * - W10
     - Without an equaliser between SA and SB, the discharge devices M5 and M6 release SA and
       SB at their own thresholds as E falls, while the mirrors already drive them: one sigma
       of M5's threshold moved the decision point by about 13 mV at a 0.61 V common mode and
       150 mV at 0.95 V (slow, schematic, tail conducting from RB).
     - critical
     - An equaliser M7 (SA to SB, gate E) in sttl_sense.
     - ratioweight/offset.py's budget device by device (doc/study.md, part 2): M5, M6 and M7
       under 1 mV each; tests/test_offset.py.
     - in place
   * - W11
     - sttl_sense with its tail M12 at 0.30 x 2.00 um had not decided 5.4 ns after its enable
       at the slow corner with I1 and I2 half a unit apart at the deepest common mode (sign-off's
       logic check, QB at 0.89 V).
     - major
     - M12 at 0.30 x 0.60 um (three times the current); the highest critical common mode keeps
       the pair's headroom (the offset budget at 0.97 V in doc/study.md).
     - sign-off's logic check of sttl_sense and sttl_sense_i2 at typ and slow (levels, legal,
       vectors).
     - in place
   * - W12
     - Reset switches of 0.30 um left a summing node up to 4 mV above VDD at the end of a 2 ns
       precharge after a vector that raised its plates, more on I1 than on I2: an offset that
       depends on the vector before.
     - major
     - MR1, MR2 at 0.60 x 0.13 um (about 1.3 mV left, schematic run at slow).
     - gate_vectors: every vector after the one before it, in binary count (the carries move
       up to seven plates at once).
     - in place
   * - W13
     - The STTL leaf cells have no drive suffix; the characteriser stopped on them, and
       sttl_en3's six inputs took over three minutes at two corners on eight cores, most of the
       10-minute budget on two.
     - minor
     - Leaf cells carry no Liberty (catalogue "liberty": False): sign-off's logic check judges
       them against hand-written models in cells/models/, and its liberty check accepts a
       block with none.
     - sign-off's logic check of every leaf cell at typ and slow.
     - in place
   * - W14
     - ES, routed beside I1's wiring in the first gate layout, coupled 0.715 fF onto I1 and
       0.039 fF onto I2: as the sense enable fell, I1 dropped about 9 mV more than I2, against
       every true decision (gate_vectors at slow: 17.7 mV least margin on true vectors, 33.6
       mV on false).
     - major
     - The capnets at the block's bottom and top edges, VSS shield lines beside the I1 and I2
       trunks, ES routed beyond the shield: es to i1 0.059 fF, to i2 0.031 fF.
     - tests/test_sttl_gate.py (the shield, ES beyond it at thresholds 2 and 6); gate_vectors.
     - in place
   * - W15
     - gate_vectors at a 5 ps largest time step took about 8 minutes a gate and corner, past
       the CI budget with six runs; layer1_shared at 20 ps stopped on an input edge of the
       extracted cells ("timestep too small").
     - major
     - A 50 ps largest step in both benches: every class margin of the extracted gate2p at
       slow lies within 0.05 mV of the 5 ps run, in a seventh of the time.
     - gate_vectors and layer1_shared in every whole sign-off run (a stopped ngspice run fails
       the bench).
     - in place
   * - W16
     - Extracted cnt73 at slow: ES, loaded by three sense amplifiers and its wiring, rose about
       2 ns after E, so the layer-1 outputs and the completion EN held their decision into the
       precharge; layer 2 stayed enabled while the resets closed and Y0, Y1 ended the
       precharge low on most vectors.
     - major
     - Layer 1's sense enable ESE = ES | E (one more sttl_drv): it falls after ES and rises
       with E, so layer 1 and EN return to precharge as E rises; ESB = !ESE.
     - cnt73_vectors: every output bit must be 1 at the end of the precharge.
     - in place
   * - W17
     - The I2 ballast taken from layer1_shared (6.5 units) left every C(I2) of the extracted
       cnt73 3.4 to 4.4 units under C(I1), whose wiring spans all five sense amplifiers. A new
       ballast moves the capnets and with them each I2's wiring by up to about 4 units, so one
       measurement does not settle it.
     - major
     - The ballast of each I2 set from the extracted netlist by scripts/cnt73_trim.py, the
       drawing and the measurement repeated until layer 1's nodes came within half a unit:
       2+, 4+, 6+ within 0.4 units of C(I1); y1 1.0 and y0 1.1 units off (5 %).
     - tests/test_cnt73_nodes.py: every C(I2) within 3 % of C(I1) at typ and slow (a listed
       miss while y1 and y0 are off).
     - open (``brief:cnt73_s2``)
   * - W18
     - cnt73's decisions are biased: on the schematic at slow 93 of 384 output bits are wrong,
       extracted more. The five input pairs on the shared I1 draw charge from it when their
       tails turn on (31 to 99 mV with three tails), each I2 only from its own pair; I1
       steps less per unit than the I2 nodes; I1 has not settled at the end of a 3 ns
       precharge (doc/cnt73_bias.md, its budget by cause).
     - critical
     - Candidates measured on the schematic (doc/cnt73_bias.md, scripts/cnt73_bias.py):
       layer 2 on an input network of its own, each layer's latches released after its
       tails, and trims: 0 wrong bits at slow and typ on all 128 vectors. The trims were
       chosen on those same runs; nothing of it is drawn or extracted yet.
     - cnt73_vectors (spec cnt73_function, cnt73_margin, cnt73_margin_typ).
     - open (``ratioweight:spec:cnt73_function``, ``ratioweight:spec:cnt73_margin``)
   * - W19
     - Sign-off counts a fault as caught only when its check passes without it; while
       cnt73_function fails on the clean counter, neither counter fault can be caught. The
       moved unit's plate columns also do not fit the clean outline of 97 sites.
     - major
     - Both faults stay in the run and on ``signoff/pending`` until cnt73 counts right; the
       moved unit's patch sets 99 sites in the catalogue with the layout and schematic.
     - Sign-off's faults check (cnt73_unit_moved passes LVS at 99 sites, 496 devices).
     - open (``ratioweight:faults:cnt73_unit_moved``, ``ratioweight:faults:cnt73_enable_chain``)
   * - W20
     - cnt73_vectors at a 50 ps largest step took 316 s a corner on one core (extracted, slow);
       with the two counter faults at both corners, six such runs in a whole sign-off run.
     - minor
     - A 100 ps largest step: every gate's least margin within 0.5 mV of the 50 ps run, 185
       wrong bits against 184 (one vector at a tie), in 216 s.
     - The comparison in benches/cnt73_vectors.py (TMAX_PS), extracted cnt73 of 0ee790b.
     - in place
   * - W21
     - doc/study.md's 901 ps hold (layer1_cases' gate 2+) read as gate2p's, whose decision a
       later move at slow still changes; E's timing was undocumented.
     - major
     - The study names the hold's bench; doc/cells.md gives E's timing.
     - tests/test_study_gate.py
     - in place
