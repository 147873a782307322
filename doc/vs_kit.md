# vs_kit: delay and switching energy beside the kit's cells

The bench `vs_kit` (benches/vs_kit.py, a command bench of signoff/ratioweight.toml) puts
each of our row cells and the kit's cell of the same function in one ngspice deck:

| ours | the kit's | output | data arcs |
|---|---|---|---|
| mux2_x1 | sg13g2_mux2_1 | X | A0->X with S = 0, A1->X with S = 1; the data input not selected at 0 and at 1 |
| ebufn_x2 | sg13g2_ebufn_2 | Z | A->Z with TE_B = 0 |

Both cells of a pair are driven by the same ideal input sources, each has its own VDD
source and a 10 fF capacitor on its output. Inputs are straight ramps with a 20-80 %
slew of 60 ps (0-100 % in 100 ps). Each arc has a 2 ns phase: the other inputs settle
first, the data input rises 0.5 ns after the phase starts and falls at 1.25 ns.

- **delay ratio**: the greatest 50 %-to-50 % delay over every arc, rise and fall, of our
  cell, over the same greatest of the kit's cell (the two may come from different arcs).
- **energy ratio**: the energy drawn from VDD (integral of VDD x I(VDD)) over one full
  cycle of the data input, from 0.45 ns to 1.95 ns into its phase, with the 10 fF load
  charged once; the greatest over the arcs, ours over the kit's. Leakage over that window
  is included; the charge the input sources deliver is not.

Each output is checked to be within 10 % of the right rail before the rise, before the
fall and at the end of the window; a run with an ngspice error, a failed measure or more
than 100,000 time points fails, and so does the command (exit 1). The numbers above are
the constants at the top of benches/vs_kit.py.

## Netlists

The [[bench]] entry lists all four cells:

    [[bench]]
    name = "vs_kit"
    command = "python3 benches/vs_kit.py"
    cell = ["mux2_x1", "sg13g2_mux2_1", "ebufn_x2", "sg13g2_ebufn_2"]

For a command bench, $SIGNOFF_NETLIST is one file holding the extracted netlist of each
cell of that list, in order: our cells as sign-off's own extraction of build/gds, the
kit's cells as sign-off extracts them with Magic (the same subcircuits that
`signoff extract signoff/ratioweight.toml sg13g2_mux2_1 sg13g2_ebufn_2` writes to
build/extracted/; compared with `diff` for sg13g2_mux2_1). With `cell = "mux2_x1"` it holds
mux2_x1 alone. The bench therefore reads nothing from build/extracted/, and `make pex` needs
no kit cell. The list form is accepted by `signoff validate` and by the runs below, though
`signoff help spec` shows only `cell = "NAME"`. A cell that is missing from the netlist
fails its pair with `no .subckt CELL in ...`, and the command exits 1.

The run's .spiceinit sets one thread and loads the OSDI files that the kit's
libs.tech/ngspice/.spiceinit names, with $PDK read as ihp-sg13g2; ngspice runs in batch
(`ngspice -b`) with OMP_NUM_THREADS=1 in $SIGNOFF_DIR/CELL/.

## Figures

Commands:

    signoff sim signoff/ratioweight.toml vs_kit --corner typ --out build/signoff/vskit
    signoff sim signoff/ratioweight.toml vs_kit --corner slow --out build/signoff/vskit

as the whole `signoff run signoff/ratioweight.toml` runs them: the figures below are that
run's (build/signoff/ratioweight/spec/vs_kit/CORNER/command.log) on the tree of commit
f076d2f, whose ebufn_x2 has 0.62 um NMOS fingers and whose mux2_x1 has Sb's Metal2 over
the NMOS row (doc/design_review.rst, W5).

| corner | cell | worst delay ps | kit's worst delay ps | delay ratio | energy fJ | kit's energy fJ | energy ratio |
|---|---|---|---|---|---|---|---|
| typ | mux2_x1 | 138.647 | 150.310 | 0.9224 | 27.737 | 31.227 | 0.8882 |
| slow | mux2_x1 | 210.797 | 230.199 | 0.9157 | 22.577 | 25.543 | 0.8839 |
| typ | ebufn_x2 | 119.599 | 103.466 | 1.1559 | 35.621 | 32.739 | 1.0880 |
| slow | ebufn_x2 | 176.339 | 151.129 | 1.1668 | 28.667 | 26.545 | 1.0800 |

Worst arcs: mux2_x1, A0 falling with S = 0 and A1 = 1; sg13g2_mux2_1, A1 falling with S = 1
and A0 = 1 (both corners). Both ebufn cells are slowest on the rising edge of A. The
greatest energy of mux2_x1 is on A0 with A1 = 0, of sg13g2_mux2_1 on A1 with A0 = 1.

The stretch rows (at most 1.0): mux2_x1_delay_vs_kit and mux2_x1_energy_vs_kit are met at
both corners; ebufn_x2_delay_vs_kit and ebufn_x2_energy_vs_kit are missed at both (the
same run: ebufn_x2 1.1668 at slow and 1.0880 at typ, its worst corners).

For scale only: the kit's Liberty (sg13g2_stdcell_typ_1p20V_25C.lib and
slow_1p08V_125C.lib), interpolated bilinearly at 0.06 ns and 0.010 pF, gives the
greatest data delay of sg13g2_mux2_1 as 144.1 ps (typ) and 215.7 ps (slow), and of
sg13g2_ebufn_2 96.5 ps and 142.4 ps; this bench's extracted kit cells come out 4 to 7 %
slower. That reading is not a check of the bench.

## Tests

tests/test_vs_kit.py (34 tests, 2.5 s on one core):

- the parser on tests/cases/vs_kit_ebufn.txt (hand figures: delay ratio 120/110, energy
  ratio 1.2) and on a failed measure (tests/cases/vs_kit_failed_meas.txt), a missing
  measure, garbled, repeated and nan values, an empty or truncated output, an ngspice
  error line, and time points at and just past the limit;
- the worst-of picks with unequal values in both orders (values and rise/fall edges),
  non-positive or nan figures, outputs not at their rail, and the ratio arithmetic;
- the command: missing environment, netlist file, cell, pair or ngspice, and an ngspice
  error, each exits non-zero and prints no ratio;
- against a hand calculation: ideal switch cells (tests/cases/vs_kit_switch_cells.spice),
  ours switching through 4 kOhm on one edge and 2 kOhm on the other, the kit's through
  2 kOhm: delays ln2 x R x 10 fF (27.73 and 13.86 ps) and energies (10 + 5) fF x 1.2^2 =
  21.6 fJ and 10 fF x 1.2^2 = 14.4 fJ, each within 2 %, with the slow edge in either
  order. Measured: 27.73 and 13.87 ps, 21.73 and 14.49 fJ. With a 0.1 ps time step in
  place of 1 ps the switch cells' energy comes to 14.42 fJ; on the extracted mux2 pair a
  0.2 ps step moved no measure by more than 0.01 % (delays, energies);
- the kit's sg13g2_ebufn_2 schematic (libs.ref/sg13g2_stdcell/spice) beside itself,
  ports reordered as ebufn_x2: both ratios 1.000.

Changing the energy to half, the delay measure of a rising output to a falling one, or
the worst pick to the least, each fails tests in this file (each tried once by editing the
bench, which was then restored).
