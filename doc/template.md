# The row template

Every row cell and every leaf cell of cnt73 is drawn on this template. Its numbers live in
`ratioweight/template.py`; the rule values they derive from live in `ratioweight/tech.py`
(`RULES`). `tests/test_template.py` measures the rails, taps, wells and implants again on
the kit's `sg13g2_stdcell.gds` and `sg13g2_stdcell.lef` (read in place from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/`) and derives the device bands from the
rule values. All lengths in um; origin at the cell's lower left; the cell is a whole number
of 0.48 um sites wide.

## Cross-section in y

Each layer below spans the full cell width; NWell reaches 0.24 past each cell edge, both
pSD boxes 0.07 past each edge.

```
  y (um)
  4.17  - - - - - - - - - - - - - - - - - - - - - - - NWell top
  4.00  ###################################### VDD rail top        Metal1 3.56 .. 4.00
  3.93  +------------------------------------+ well tap Activ top  Activ 3.63 .. 3.93, no pSD
  3.86  |   [C]       [C]       [C]     ...  | tap Cont 0.16 sq, y 3.70 .. 3.86
  3.78  |====== cell top = row height ========|
  3.70  |   [C]       [C]       [C]     ...  |
  3.63  +------------------------------------+ well tap Activ bottom
  3.60  ...................................... pSD top              pSD 1.76 .. 3.60
  3.56  ###################################### VDD rail bottom
  3.30  ---- PMOS band top    = 3.60 - pSD.i 0.30
          PMOS gate Activ: 2.06 .. 3.30
  2.06  ---- PMOS band bottom = 1.75 + NW.c 0.31
          gate-contact zone 1.44 .. 2.06 (between the bands; GatPoly contacts sit here)
  1.76  ...................................... pSD bottom
  1.75  - - - - - - - - - - - - - - - - - - - - - - - NWell bottom      NWell 1.75 .. 4.17
  1.44  ---- NMOS band top    = 1.75 - NW.d 0.31
          NMOS gate Activ: 0.48 .. 1.44
  0.48  ---- NMOS band bottom = 0.18 + pSD.j 0.30
  0.30        GatPoly end cap bottom = 0.48 - Gat.c 0.18; less Gat.d 0.07 = 0.23 >= 0.15
  0.22  ###################################### VSS rail top         Metal1 -0.22 .. 0.22
  0.18  ...................................... tap pSD top          pSD -0.18 .. 0.18
  0.15  +------------------------------------+ substrate tap Activ  Activ -0.15 .. 0.15
  0.08  |   [C]       [C]       [C]     ...  | tap Cont 0.16 sq, y -0.08 .. 0.08
  0.00  |====== cell bottom =================|
 -0.08  |   [C]       [C]       [C]     ...  |
 -0.15  +------------------------------------+
 -0.18  ......................................
 -0.22  ######################################
        x: 0  0.16  0.48 0.64  0.96 1.12         Cont lower-left x = 0.16 + 0.48 k
```

The PMOS end cap clears the well tap the same way: 3.30 + Gat.c 0.18 + Gat.d 0.07 = 3.55,
below the well tap Activ at 3.63. Pins: access points on x = 0.48 k (k >= 1), y tracks of
pitch 0.42.

## Every number in template.py

| name | value | unit | source | held by (tests/test_template.py) |
|---|---|---|---|---|
| SITE_NAME | "CoreSite" | - | sg13g2_stdcell.lef, SITE CoreSite | test_site_from_lef |
| SITE_W | 0.48 | um | sg13g2_stdcell.lef, CoreSite SIZE | test_site_from_lef |
| ROW_H | 3.78 | um | sg13g2_stdcell.lef, CoreSite SIZE; every sampled MACRO's height | test_site_from_lef, test_kit_cell_matches_template |
| RAIL_HALF | 0.22 | um | kit cells, Metal1 rails | test_kit_cell_matches_template |
| VSS_RAIL | (-0.22, 0.22) | um | kit cells, Metal1 full-width span around y 0 | test_kit_cell_matches_template |
| VDD_RAIL | (3.56, 4.00) | um | kit cells, Metal1 full-width span around y 3.78 | test_kit_cell_matches_template |
| TAP_HALF | 0.15 | um | kit cells, tap Activ | test_kit_cell_matches_template |
| SUB_TAP | (-0.15, 0.15) | um | kit cells, full-width Activ around y 0 | test_kit_cell_matches_template |
| WELL_TAP | (3.63, 3.93) | um | kit cells, full-width Activ around y 3.78, no pSD over it, inside NWell | test_kit_cell_matches_template |
| TAP_PSD | (-0.18, 0.18) | um | kit cells, pSD touching the substrate tap | test_kit_cell_matches_template |
| TAP_CONT_X0 | 0.16 | um | kit cells, lower-left x of the first tap Cont (Cnt.a 0.16 square, centred on each rail) | test_kit_cell_matches_template |
| TAP_CONT_PITCH | 0.48 (SITE_W) | um | kit cells, one tap Cont a site on both rails | test_kit_cell_matches_template |
| NWELL | (1.75, 4.17) | um | kit cells, NWell (one rectangle) | test_kit_cell_matches_template |
| NWELL_OVERHANG | 0.24 | um | kit cells, NWell past each cell edge | test_kit_cell_matches_template |
| PSD_PMOS | (1.76, 3.60) | um | kit cells, pSD not touching the substrate tap (one rectangle) | test_kit_cell_matches_template |
| PSD_OVERHANG | 0.07 | um | kit cells, both pSD boxes past each cell edge | test_kit_cell_matches_template |
| NMOS_BAND | (0.48, 1.44) | um | TAP_PSD top + pSD.j 0.30; NWELL bottom - NW.d 0.31 | test_bands_derived_from_rules, test_band_nudged_fails, test_gate_end_caps_clear_tap_activ |
| PMOS_BAND | (2.06, 3.30) | um | NWELL bottom + NW.c 0.31; PSD_PMOS top - pSD.i 0.30 | test_bands_derived_from_rules, test_band_nudged_fails, test_gate_end_caps_clear_tap_activ |
| PIN_X_PITCH | 0.48 | um | sg13g2_tech.lef, Metal2 PITCH (= SITE_W) | test_pin_grid_from_tech_lef |
| PIN_Y_PITCH | 0.42 | um | sg13g2_tech.lef, Metal1 PITCH | test_pin_grid_from_tech_lef |
| width(sites) | sites x 0.48; 8 sites = 3.84 | um | SITE_W | test_width_and_area, test_width_rejects_non_whole_sites |
| area(sites) | width x 3.78; 8 sites = 14.5152 | um2 | SITE_W, ROW_H | test_width_and_area, test_width_rejects_non_whole_sites |

The gate-contact zone 1.44 .. 2.06 is not a number of its own: it is NMOS_BAND top to
PMOS_BAND bottom. The prBoundary (189/4) of every sampled cell is the cell box, 0 .. width
by 0 .. 3.78, and its width is the LEF SIZE (test_kit_cell_matches_template).

## Kit cells whose numbers it matches

test_kit_cell_matches_template measures nine kit cells. Every item above equals the
template in sg13g2_inv_1, sg13g2_nand2_1, sg13g2_mux2_1, sg13g2_mux2_2, sg13g2_einvn_2 and
sg13g2_einvn_4. Three cells draw some items their own way; the test prints these as notes
and requires every other item to match:

| kit cell | item drawn otherwise | kit value |
|---|---|---|
| sg13g2_ebufn_2 | tap pSD x | 0.30 past each edge |
| sg13g2_mux4_1 | NWell, PMOS pSD | bottom 1.615 and 1.625, not rectangles |
| sg13g2_dfrbp_1 | NWell, PMOS pSD, tap pSD | NWell bottom 1.74, pSD bottom 1.66, pSD x 0.08 past the right edge |

Over the whole library (84 cells, note of test_kit_library_note): site, rails, taps,
prBoundary and the well tap free of pSD hold in all 84; substrate tap Cont in 83, well tap
Cont in 82, tap pSD in 74, NWell in 67, PMOS pSD in 59.

The kit's own gate Activ (test_kit_gate_extents_note, a note): NMOS gates of the nine
cells lie within y 0.54 .. 1.44, except sg13g2_dfrbp_1, whose reach 1.78 (0.34 above the
NMOS band) where its NWell bottom steps up to 2.215. PMOS gates lie within 2.06 .. 3.195,
except sg13g2_mux4_1 (from 1.925, 0.135 below the PMOS band, in its NWell from 1.615) and
sg13g2_dfrbp_1 (from 2.05, 0.01 below, in its NWell from 1.74). Toward the taps, the kit's
gates stop 0.06 above 0.48 and 0.105 below 3.30.

The measurement itself is tested on a cell drawn from the template numbers, which must
measure clean, and on copies with one edge moved 0.005 um, each of which must fail
(test_template_drawn_cell_measures_clean, test_item_nudged_past_template_is_caught).
