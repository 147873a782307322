# Cells

Figures from `signoff run signoff/ratioweight.toml` and `python -m ratioweight.area` on
commit 56a3f2b (`.ci/run`, 2 cores); areas are outlines, width x 3.78 um.

| cell | sites | area um2 | kit cell | kit area um2 | ratio | transistors | wiring fF (pex) |
|---|---|---|---|---|---|---|---|
| mux2_x1 | 8 | 14.5152 | sg13g2_mux2_1 | 18.144 | 0.80 | 12 | 5.102 |

## mux2_x1

X = S ? A1 : A0: an inverter on S, two clocked inverters (A0 enabled while S = 0, A1
while S = 1) into n6, and an output inverter. Widths per finger: sg13_lv_nmos 0.60 um,
sg13_lv_pmos 0.96 um, l = 0.13 um, every device from Magic's generator. One diffusion row
of six gates at the 0.51 um contacted pitch in each band; the NMOS row takes the two
branches in the other order, so the select gates are whole columns and the data gates
cross: A1 in GatPoly under the n6 wall, A0 in Metal2 over it. Sb goes to its gate column in
Metal2 over the PMOS row. Metal2 is therefore in the LEF: A0's pin has a Metal2 port, and
Sb's Metal2 is OBS.

Pins and their access points (x = 0.48 k, y on the 0.42 um track): S (0.96, 1.68), A0
(1.44, 2.10), A1 (2.40, 2.10), X (3.36, 2.52).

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
kit (vs_kit) wait for the Liberty issue.
