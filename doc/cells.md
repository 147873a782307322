# Cells

Figures from `signoff run signoff/ratioweight.toml` (whole) and `python -m ratioweight.area`
on the tree of commit f076d2f; areas are outlines, width x 3.78 um.

| cell | sites | area um2 | kit cell | kit area um2 | ratio | transistors | wiring fF (pex) |
|---|---|---|---|---|---|---|---|
| mux2_x1 | 8 | 14.5152 | sg13g2_mux2_1 | 18.144 | 0.80 | 12 | 5.093 |
| ebufn_x2 | 8 | 14.5152 | sg13g2_ebufn_2 | 18.144 | 0.80 | 12 | 4.469 |

capnet, a leaf cell (row = false) with no kit cell beside it, is 21.39 x 2.85 um, 60.962
um2, seven cap_cmim (its section below, on the tree of commit 4e9d6cb).


## mux2_x1

X = S ? A1 : A0: an inverter on S, two clocked inverters (A0 enabled while S = 0, A1
while S = 1) into n6, and an output inverter. Widths per finger: sg13_lv_nmos 0.60 um,
sg13_lv_pmos 0.96 um, l = 0.13 um, every device from Magic's generator. One diffusion row
of six gates at the 0.51 um contacted pitch in each band; the NMOS row takes the two
branches in the other order, so the select gates are whole columns and the data gates
cross: A1 in GatPoly under the n6 wall, A0 in Metal2 over it. Sb goes to its gate column in
Metal2 over the NMOS row, which leaves the Metal2 tracks above the contact rows open for
the router. Metal2 is therefore in the LEF: A0's pin has a Metal2 port, and Sb's Metal2
is OBS.

Pins and the access points that OpenROAD's pin access chose in tests/test_pin_access.py
(the cell alone, unflipped; x = 0.48 k, y on the 0.42 um track): S (0.96, 1.68), A0 (1.44,
2.10), A1 (2.40, 2.10), X (3.36, 0.84). The test finds an access point on every pin in all
four orientations and beside every row cell.

Antenna statements in lef/mux2_x1.lef, as `make lef-commit` writes them from the layout
(um2): A0 gate 0.2028 on its Metal1 and Metal2 ports ((0.96 + 0.60) x 0.13, XP2 and XN3),
A1 gate 0.2028, S gate 0.4056 (XP0, XN0, XP1, XN1), X diffusion 0.5304 (the end drains of
XP5 and XN5, 0.34 um long: (0.96 + 0.60) x 0.34). tests/test_lef.py checks A0 and X
against that arithmetic and checks that OpenROAD reads the same figures; the same
measurement on the kit's sg13g2_stdcell GDS gives the kit LEF's figure, within its 4
decimals, on every signal pin of every cell (test_antenna_areas_of_every_kit_cell_against_kit_lef).

Sign-off on that run: drc, abutment (with itself and kit cells, every flip), lvs (12
devices, 6 ports), pex, lef, original, logic at typ and slow pass. The spec row
mux2_x1_area is open on signoff/pending as a 'tool:' row: sign-off's spec takes the
bounding box of every layer (18.9648 um2 with NWell and rails), and
`python -m ratioweight.area` stands in with the outline, 14.5152 um2 against 18.144. The
stretch goal of 8 sites (14.5152 um2) is met by the outline. Delay and energy beside the
kit: doc/vs_kit.md.

## ebufn_x2

Z = A while TE_B = 0, high impedance while TE_B = 1: an inverter on TE_B (ten), an
inverter on A (an), and a clocked inverter of an with two fingers, each a series stack
whose enable device sits next to Z (cells/ebufn_x2.spice). Widths per finger:
sg13_lv_nmos 0.62 um, sg13_lv_pmos 0.98 um, l = 0.13 um, every device from Magic's
generator, 12 transistors in one diffusion row of six gates a band:

    PMOS  ten |TE_B| VDD |an| pa |TE_B| Z |TE_B| pb |an| VDD |A| an
    NMOS  ten |TE_B| VSS |an| na |ten | Z |ten | nb |an| VSS |A| an

The enable columns are split between the bands: a GatPoly bar joins the NMOS halves (ten)
on the lower contact row and another the PMOS halves (TE_B) on the upper row, both under Z's
Metal1. The data columns (an) are joined in Metal2 over Z on the middle row; that Metal2 is
OBS in the LEF. The widths are the largest that leave three Metal1 rows between the bands
with the middle row's Metal1 0.2 um and its Metal2 0.21 um from a Via1 on the 2.10 track,
where the router lands on TE_B and A (ratioweight/pcells/tristate.py gives the arithmetic;
the first drawing, with 0.64 um NMOS, left TE_B and A with no access point:
doc/design_review.rst, W5); the kit's sg13g2_ebufn_2 draws its
output stack with two 0.74 um (NMOS) and 1.12 um (PMOS) fingers in 10 sites.

Drive beside the kit (architecture section 5, within 20 % at typ), from
`python3 benches/drive.py ebufn_x2 sg13g2_ebufn_2 [--corner slow]` on the netlists of
`signoff extract` (the tree of commit f076d2f): with Z held at vdd/2 and TE_B = 0,
ebufn_x2 sources 0.878 and sinks 0.822 of the kit cell's current at typ (0.878 and 0.818
at slow).
tests/test_drive.py holds the 20 % limit at typ and checks the sunk current once against
a second simulation (the slope of a 1 pF load discharging through the cell).

Pins and the access points that OpenROAD's pin access chose in tests/test_pin_access.py
(unflipped): TE_B (0.96, 2.10), A (2.88, 2.10), Z (1.92, 0.84) on the NMOS drain.

Antenna statements in lef/ebufn_x2.lef (um2): A gate 0.208 ((0.98 + 0.62) x 0.13), TE_B
gate 0.4628 (its inverter and the two PMOS enable fingers), Z diffusion 0.608 (the
shared drain of both fingers in each band, 0.38 um long); the kit's sg13g2_ebufn_2 gives
0.2132, 0.5044 and 0.7068.

Sign-off on that run: drc, abutment, lvs (12 devices, 5 ports), pex, lef, original and
logic at typ and slow pass. The spec row ebufn_x2_area is open on signoff/pending as a
'tool:' row for the same reason as mux2_x1_area; `python -m ratioweight.area` stands in
(14.5152 um2 against 18.144). The fault ebufn_polarity (tests/faults/ebufn_polarity.patch)
swaps the enables in layout and schematic alike; lvs still matches and logic fails on it.

## capnet

The (7,3) counter's shared input network (architecture section 7): seven plates P0..P6,
one unit each, on one floating top node T. The weights come from ratioweight/minnick.py
(the I1 network of the capacitor table), never typed in. Every MIM is a cap_cmim of the
device cache: at the library's unit of 1.65 um it is the listed fallback of
ratioweight/devices/ (Magic's generator clamps cap_cmim under 2 um); at 2 um and up it is
Magic's own. 1.65 um is the least unit whose half is a drawable MIM (1.15 um square, MIM.a
1.14 um and MIM.f 1.30 um2 on the 0.01 um step of a centred MIM), so that every capnet of
the counter can share it (review T4): 4.3477 fF by the kit's model at typ.

Each plate is one Metal5 column of its MIMs (MIM.b 0.60 um apart, MIM.c 0.60 um of Metal5
round them, columns M5.e 0.24 um apart), pins on Metal5 labelled in the ring under the
first MIM; T is one TopMetal1 sheet over every MIM and across the whole width, so that the
end plates lie under TopMetal1 as the inner ones do. The PCell takes weights in whole units
or halves (a half is one half-area MIM), an empty plate as a unit square of bare Metal5,
and refuses an empty, negative or garbled weight string (tests/test_capnet.py). Its
footprint budget, `capnet.footprint_budget`, is that arithmetic from tech.py's rule values;
the tests hold every drawing to it: 21.39 x 2.85 um, 60.962 um2 for the library's capnet.

LEF: CLASS BLOCK, pins P0..P6 on Metal5 (INPUT) and T on TopMetal1 (INOUT).

Sign-off (`signoff run signoff/ratioweight.toml`, whole, on the tree of commit 4e9d6cb):
drc, lvs (7 cap_cmim, 8 ports), pex (wiring 8.324 fF), lef, original pass. capnet has no
logic; the bench capnet_coupling (benches/capnet_coupling.py) stands in for logic and arcs:
it simulates sign-off's extraction of capnet at each corner and gives each plate's coupling
to T, the realised unit, T's node capacitance and sum_error_units, the largest shift of the
weighted sum over all input vectors from the weights, in units. The spec row
capnet_coupling bounds that at 0.025 units (a twentieth of the half-unit margin; the reason
is in doc/study.md, section 4):

| corner | unit_ff | node_ff | sum_error_units | plate_error_pct | P0 .. P6 (fF) |
|---|---|---|---|---|---|
| typ | 4.5590 | 33.5839 | 0.00240 | 0.120 | 4.5535, 4.5609, 4.5612, 4.5612, 4.5612, 4.5612, 4.5535 |
| slow | 4.9692 | 36.4554 | 0.00220 | 0.110 | 4.9637, 4.9711, 4.9715, 4.9715, 4.9715, 4.9715, 4.9637 |

The end plates P0 and P6 couple 0.0077 fF less wiring to T than the inner ones. Against a
hand calculation (the kit's model, 1.5 fF/um2 x 1.65^2 + 0.04 fF/um x 6.6, plus the
extraction's 0.2055 fF of wiring), P0 is 4.5533 fF at typ; tests/test_capnet_coupling.py
holds the bench to it within 0.5 % at typ and slow.

capcount (benches/capcount.py) counts 7 devices and 7 units in capnet; the locked row
cnt73_capacitors reads cnt73's count and stays open until cnt73 is drawn. The fault
capnet_unit_moved (tests/faults/capnet_unit_moved.patch) moves one unit from P1 to P0 in
the catalogue's weights and in the schematic alike; lvs still matches and the coupling row
fails on it (0.9484 at typ, 0.9526 at slow units).

## The STTL gate's leaf cells

Blocks (row = false, LEF CLASS BLOCK) on the row template, which the gate's block places
and wires; none has a kit cell beside it. Their logic is judged by sign-off against the
hand-written models in cells/models/ at typ and slow; they have no Liberty. Figures from
`signoff run signoff/ratioweight.toml --only drc,lvs,lef,original,pex,logic` on the tree of
commit 85a86cc (all passed): the outline (width x 3.78 um), sign-off's area (the box of every
layer, NWell 0.24 um past each side and the rails' halves past the outline included), the
transistors as extracted (one a finger) and the wiring capacitance of the extraction.

| cell | function | sites | outline um2 | sign-off area um2 | transistors | wiring fF (pex) |
|---|---|---|---|---|---|---|
| sttl_drv | P = X \| R (plate driver) | 5 | 9.072 | 12.643 | 6 | 2.330 |
| sttl_en1 | ENB = !(Q0 & QB0), EN = !ENB | 5 | 9.072 | 12.643 | 6 | 2.379 |
| sttl_en3 | EN = !(d0 & d1 & d2), d_k = !(Qk & QBk), ENB = !EN | 14 | 25.402 | 31.608 | 20 | 7.872 |
| sttl_phase | RB = !E, R = E, ES = E (delayed) | 11 | 19.958 | 25.286 | 12 | 5.179 |
| sttl_sense | the sense amplifier, resets on I1 and I2 | 50 | 90.720 | 107.470 | 62 | 26.280 |
| sttl_sense_i2 | the sense amplifier, reset on I2 | 50 | 90.720 | 107.470 | 61 | 25.950 |

sttl_sense is the paper's amplifier ("A Compact (m,n) Parallel Counter Circuit Based on
Self-Timed Threshold Logic", Celinski et al., section 3 and Fig. 2) with an equaliser M7
between SA and SB while E is high, and a reset switch on each summing node it resets, gated
by RB. Sizes (W x L, um; W the total of the fingers): pair M10, M11 6.0 x 0.50 (8 fingers);
tail M12 0.30 x 0.60; diode loads M8, M9 and mirrors M1, M2 8.0 x 0.25 (8 fingers); latch
M3, M4 1.0 x 0.50 (2 fingers); discharge M5, M6 0.30 x 0.13; equaliser M7 0.50 x 0.13;
output inverters 0.50 / 0.84 x 0.13; reset switches 0.60 x 0.13. doc/study.md gives the
reasons (offset budget, headroom at the highest common mode, decision time).

## The STTL gates gate2p, gate4p, gate6p

One self-timed threshold gate each (PCell sttl_gate, weights "1,1,1,1,1,1,1", threshold 2, 4
or 6): sttl_phase makes RB, R and the sense enable ES from E; seven sttl_drv step the input
plates (P = X | R); sttl_sense compares I1 (the input network) with I2 (the threshold
network), its tail enabled by RB and its sense enable ES; sttl_en1 gives EN. The two capnets
each carry 11.5 units (unit 1.65 um, the half 1.15 um): I1 seven input units and 4.5 of ballast
on VSS, I2 the threshold t = 7 - T + 1/2 on R and the rest on VSS, so the nodes carry equal
MIM. Two template rows (79 sites), the capnets at the block's bottom and top edges on
Metal5/TopMetal1 over the rows, VSS shield lines beside the I1 and I2 trunks. Ports X0..X6,
E, Q, QB, EN on Metal2 at the edges; LEF CLASS BLOCK. E must stay high until EN has risen
and low until EN has fallen; gate_vectors holds E high 2 ns and low 3 ns with 2 fF on Q, QB
and EN, at typ and slow. Figures from the whole `signoff run` of commit 5df2d10 (drc, lvs,
pex, lef, original and logic at typ and slow passed): the outline, sign-off's area (the box of
every layer), transistors and MIMs as extracted, and the wiring capacitance of the extraction.

| cell | outline um | outline um2 | sign-off area um2 | transistors | cap_cmim | wiring fF (pex) |
|---|---|---|---|---|---|---|
| gate2p | 37.92 x 7.56 | 286.68 | 307.52 | 122 | 24 | 108.20 |
| gate4p | 37.92 x 7.56 | 286.68 | 307.20 | 122 | 24 | 107.39 |
| gate6p | 37.92 x 7.56 | 286.68 | 307.52 | 122 | 24 | 108.09 |

On every vector at typ and slow each gate answers right (gate_vectors, same run); its least
decision margin is 23.2 mV at slow, under the 26.5 mV that 5 sigma of the sense amplifier's
offset asks (doc/study.md part 2; signoff/pending).

## cnt73

The shared-capacitor (7,3) counter as one block (PCell cnt73, ratioweight/pcells/cnt73.py):
the leaves and nets of cells/cnt73.spice, named from ratioweight/counter73.py (sttl_phase;
sttl_drv as ESE = ES | E, layer 1's sense enable; sttl_en1 as ESB = NAND(ESE, ESE); seven plate
drivers; five sense amplifiers; sttl_en3; three sttl_drv as output buffers with R on VSS), and
the six capacitor networks of counter73.networks(): I1 7 units, each I2 the table's 7 units and
its ballast on VSS (8.5 units on 2+, 4+ and 6+, 8 on y1, 7 on y0, set from the extracted netlist
by scripts/cnt73_trim.py; 82.5 units in all, 86 cap_cmim of 1.65 um or 1.15 um for a half). Each
network is one capnet with one Metal5 plate a plate net, its MIMs in columns of at most the
shelf's count (capnet's parameter column); the capnets stand in shelves over the rows, their
TopMetal1 sheets TM1.b (1.64 um) apart and 0.82 um inside the outline. The sense amplifiers'
I1, I2 and RB pins lie between its Metal2 lines, so each is lifted onto a Metal3 pad and
reached on Metal4; each row starts 5 sites right of the one below (2.40 um), so that those
pads stand in different Metal4 columns. The row frame's NWell, pSD and taps end at the sides;
only the edge rails' halves and their taps lie past the outline, below and above. Ports X0..X6,
E, Y0..Y2 on Metal2 at the edges; I1 and I2_G2 .. I2_Y0 labelled on their Metal3 trunks; LEF
CLASS BLOCK.

The floorplan (catalogue parameters sites and rows) is 97 sites x 5 rows, the least width at 5
rows that holds the leaves and capnets (cnt73.floorplan); 145 sites x 3 rows would be a smaller
outline and has not been routed. The versions, each clean in sign-off's drc, lvs, pex, lef and
original (`signoff run signoff/ratioweight.toml --only drc,lvs,pex,lef,original` on each commit,
the last row from the whole run of the commit named):

| commit | floorplan | ballast on the I2 nodes | outline um | sign-off area um2 | wiring fF (pex) |
|---|---|---|---|---|---|
| 3e67f18 | 157 x 3 rows, one MIM column a plate | 6.5 each | 75.36 x 11.34 | 906.29 | 438.93 |
| a1af8e9 | 93 x 5 rows | 6.5 each | 44.64 x 18.90 | 870.93 | 331.13 |
| e10013b | 136 x 3 rows | 6.5 each | 65.28 x 11.34 | 780.10 | 397.89 |
| c267c8b (whole run) | 97 x 5 rows, ESE | 8.5, 8.5, 8.5, 8, 7 | 46.56 x 18.90 | 908.39 | 330.50 |

The measured ballast (design review W17) made the networks 6.5 units larger than e10013b's,
and 136 x 3 no longer holds them. Sign-off's bar cnt73_area is 168.63 um2; the five sense
amplifiers alone take 453.6 um2 of rows (signoff/pending, doc/study.md part 3).

## Liberty

lib/ratioweight_typ.lib (tt, 1.2 V, 25 C) and lib/ratioweight_slow.lib (ss, 1.08 V, 125 C,
res and cap wcs) are written by `make lib` (ratioweight/char/ on the netlists of
`signoff extract`, then ratioweight/char/liberty.py; `make lib-commit` copies them), in the
kit's units and thresholds (delay at 50 %, slew 20-80 %, straight input ramps). Tables
are 5 x 5: input slews 0.0186 to 2.5074 ns (the kit's range), loads 0.001 to 0.3 pF for
mux2_x1 and to 0.6 pF for ebufn_x2 (the kit's max_capacitance of mux2_1 and ebufn_2); the
grids are in ratioweight/char/grids.py. cells/CELL.v are generated from the typ library by
ratioweight/char/verilog.py (specify delays: the middle table entry).

Figures from the libraries of commit f076d2f (`make lib`), beside the kit's Liberty at the
same condition (sg13g2_stdcell_typ_1p20V_25C):

| cell | pin | capacitance pF (typ) | kit cell's pin pF | leakage pW typ / slow | kit typ pW |
|---|---|---|---|---|---|
| mux2_x1 | A0 | 0.00287 | 0.00278 | 204.0 / 982.3 | 246.3 |
| mux2_x1 | A1 | 0.00242 | 0.00288 | | |
| mux2_x1 | S | 0.00468 | 0.00505 | | |
| ebufn_x2 | A | 0.00299 | 0.00262 | 185.3 / 906.5 | 236.4 |
| ebufn_x2 | TE_B | 0.00463 | 0.00638 | | |

Choices the libraries make:
- mux2_x1's S -> X is written as the kit writes it: one arc under `when "!A0&A1"`
  (positive unate), one under `"A0&!A1"` (negative unate), and one with no `when`
  (non_unate) that carries the slower of the two at each point.
- ebufn_x2: three_state "TE_B" on Z, an enable arc (three_state_enable, TE_B falling, Z
  starting at the other rail, as sign-off's arcs decks do) and a disable arc
  (three_state_disable). Sign-off does not simulate disable arcs; ours holds Z at vdd/2 with
  a source and takes the delay from TE_B's 50 % to the driver's current falling under 10 %
  of its start, the transition from 80 % to 20 % of that current (grids.py).
- Negative delays are written where they are real: at the slowest input ramps and the
  smallest load, ebufn_x2's Z passes 50 % before TE_B does on the enable arc. liberty.py
  refuses a delay below the time from the ramp's start to its 50 % point, which no output
  can beat, and any negative slew or capacitance.
- Z's capacitance is measured with the driver off (TE_B = 1).

Sign-off's arcs check re-simulates each table at one grid point and at bends, the pin
capacitances, three leakage states and the energies, and passed 182 of 182 items in the
whole `signoff run` on the tree of commit f076d2f. It notes that it simulates no
three_state_disable entry and not ebufn_x2's TE_B energy; tests/test_char_sim.py compares
each of those with a second simulation (doc/design_review.rst, W3 and W4).
