# Row template

The library sits on its own row, 2.94 um high, which holds seven Metal1 tracks of 0.42 um against the nine tracks of the kit's 3.78 um row. Every number of the row lives in `tech/template.tcl`. Scripts read it through `scripts/template_reader.tcl`, which also rejects a template whose numbers break one of the kit rules the row rests on (for example a Via1 landing on a pin track closer than M1.b to a rail).

## The row in numbers

| item | value |
| --- | --- |
| site | `hb_site`, 0.48 x 2.94 um, CLASS CORE, SYMMETRY Y |
| rails | Metal1, 0.28 um wide, centred on y = 0 (VSS) and y = 2.94 (VDD) |
| horizontal tracks | y = 0.42 k for k = 1 to 6, pins on tracks 2 to 5 only |
| vertical tracks | x = 0.24 + 0.48 j, the site centres |
| NMOS band | y = 0.27 to 0.95 |
| PMOS band | y = 1.57 to 2.67 |
| gate contacts | centred on y = 1.26 (track 3) |
| NWell | full cell width, y = 1.26 to 2.98 |
| pSD band | full cell width, y = 1.26 to 2.98, drawn as the `MASKHINTS_PSD` property of each .mag |
| devices | sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um |
| taps | `hb_tap` at each row end and at a 30 um pitch |

The site LEF `lef/hb_site.lef` is written by `scripts/site.tcl` from the template.

## NWell and pSD above the cell top

The architecture ends the NWell and the pSD band at the cell top and relies on the mirrored row above to enclose the PMOS band. A cell in a row with nothing above it, or in the top row of a block, then has its PMOS active only 0.27 um inside the NWell, under NW.c (0.31 um). The first signoff run on `hb_inv_1` reported exactly this NW.c error, because its DRC places the cell between taps in a single row. Magic also grows the pSD of a PMOS gate by 0.30 um, which reaches y = 2.97 above a gate that ends at the top of the PMOS band.

Both layers therefore run to y = 2.98, 0.04 um past the cell top. In a mirrored pair of rows the overhang lies inside the other row's NWell and pSD band, so nothing changes there. The NWell tie of `hb_tap` sits at y = 2.06 to 2.70, so a pSD band that overhangs from the row above stays 0.20 um away from it.

## Tap

`hb_tap` holds a substrate tie (psubdiff, y = 0.27 to 0.92) and an NWell tie (nsubdiff, y = 2.06 to 2.70), each strapped to its rail in Metal1. Its pSD band covers y = 1.26 to 1.88 only, 0.18 um short of the NWell tie. Magic's ntap and ptap layers are not used, because the kit's Magic rules draw nBuLay under an ntap and the DRC deck then reports the NBL rules in every row.

## Pin access

Each signal pin covers a crossing of a vertical track with a pin track where a Via1_XX landing (0.29 x 0.21 um of Metal1) fits clear of every other shape.

| cell | pin | crossing (x, y) in um |
| --- | --- | --- |
| `hb_inv_1` | A | (0.24, 1.26) |
| `hb_inv_1` | Y | (1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10) |
| `hb_tie` | HI | (0.72, 1.68) |
| `hb_tie` | LO | (1.20, 0.84) |
| `hb_xor_xnor2_1` | A | (5.04, 1.26) |
| `hb_xor_xnor2_1` | B | (2.64, 1.26) |
| `hb_xor_xnor2_1` | Z | (0.24, 1.68) |
| `hb_xor_xnor2_1` | ZN | (6.00, 1.68) |
| `hb_booth_sel_1` | X | (4.56, 1.26) |
| `hb_booth_sel_1` | XL | (3.60, 1.26) |
| `hb_booth_sel_1` | NEG | (4.56, 1.68) |
| `hb_booth_sel_1` | SHIFT | (0.24, 0.84), (0.24, 1.26), (0.24, 1.68) |
| `hb_booth_sel_1` | ZERO | (8.88, 0.84) |
| `hb_booth_sel_1` | PP | (9.84, 1.68), (9.84, 2.10) |
| `hb_booth_enc_1` | B2 | (7.44, 1.26) |
| `hb_booth_enc_1` | B1 | (4.08, 1.26) |
| `hb_booth_enc_1` | B0 | (0.24, 0.84), (0.24, 1.26), (0.24, 1.68) |
| `hb_booth_enc_1` | NEG | (8.40, 1.68) |
| `hb_booth_enc_1` | SHIFT | (10.32, 0.84), (10.32, 1.26), (10.32, 1.68), (10.32, 2.10) |
| `hb_booth_enc_1` | ZERO | (8.88, 1.68), (9.36, 0.84) |

Input A of the inverter is contacted at x = 0.24 rather than above its gate, because a landing on the gate column would lie 0.165 um from the output strap. The output straps of `hb_xor_xnor2_1` lie between vertical tracks, so each carries a short Metal1 tab on track 4 out to the nearest track at the cell edge, and each input's gate contact carries a short bar on track 3 out to the nearest track beside it.

In `hb_booth_sel_1` the inverters of X and XL share their source and sit east of the multiplexer, and the drain of the XL inverter is the diffusion of MNL. Their gate contacts lie between the strap of XL_N and the strap of X_N, where only the vertical track at x = 3.60 um is free. XL lands there on track 3. The gate of the X inverter is carried in GatPoly under the X_N strap to a contact beside the NEG inverter, and X lands on track 3 at x = 4.56 um. NEG lands on track 4 above it, on a bar from the gate contact of the NEG inverter. SHIFT is contacted on the west side of the select inverter and carries a bar over tracks 2 to 4 at the cell edge, ZERO lands on the gate contact of the NOR input, and PP on the output strap at the east edge.

In `hb_booth_enc_1` the B0 inverter sits at the west edge, and B0 is contacted on its west side with a bar over tracks 2 to 4, as SHIFT is in the selector. B1 and B2 land on short bars on track 3 beside the gate contacts of their inverters. NEG lands on a tab on track 4 from the drain of the NEG inverter, and ZERO on the output of the NOR, on track 2 at its NMOS drain and on track 4 where the strap turns west to the PMOS drain. SHIFT lands on a bar over tracks 2 to 5 at the east edge.

## Cell areas

The widths come from the LEF abstracts, measured on the committed views with

```
awk '/^(MACRO|SITE)/ {m = $2} /^ *SIZE/ {printf "%-14s %5.2f x %4.2f um %7.4f um2\n", m, $2, $4, $2 * $4}' \
    lef/*.lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
```

| cell | size (um) | area (um2) | kit cell | size (um) | area (um2) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| `hb_inv_1` | 1.44 x 2.94 | 4.2336 | sg13g2_inv_1 | 1.44 x 3.78 | 5.4432 | 0.78 |
| `hb_tie` | 1.92 x 2.94 | 5.6448 | sg13g2_tiehi + sg13g2_tielo | 2 x 1.92 x 3.78 | 14.5152 | 0.39 |
| `hb_fill_1` | 0.48 x 2.94 | 1.4112 | sg13g2_fill_1 | 0.48 x 3.78 | 1.8144 | 0.78 |
| `hb_tap` | 0.96 x 2.94 | 2.8224 | none (the kit ties the wells in every cell) | | | |
| `hb_xor_xnor2_1` | 6.24 x 2.94 | 18.3456 | sg13g2_xor2_1 + sg13g2_xnor2_1 | 2 x 3.84 x 3.78 | 29.0304 | 0.63 |
| `hb_booth_sel_1` | 10.08 x 2.94 | 29.6352 | sg13g2_mux2_1 + sg13g2_a21oi_1 + sg13g2_o21ai_1 + sg13g2_inv_1 | (4.80 + 2 x 2.40 + 1.44) x 3.78 | 41.7312 | 0.71 |
| `hb_booth_enc_1` | 11.04 x 2.94 | 32.4576 | sg13g2_xnor2_1 + sg13g2_nand3_1 + sg13g2_o21ai_1 + sg13g2_or2_1 | (3.84 + 3 x 2.40) x 3.78 | 41.7312 | 0.78 |

signoff's lvs check reports the same areas from the layouts (`hb_inv_1.area_um2` = 4.2336 and so on), a second measurement of the same figures. The selector with its buffered inputs takes twenty-one sites (10.08 um, 29.6352 um2). Its row was measured at commit a7f5827, where `signoff run signoff/huddle_booth.toml --only drc,abutment,lvs,pex,lef,original` reports `hb_booth_sel_1.area_um2` = 29.635. The encoder takes 23 sites (11.04 um, 32.4576 um2), and the same command reports `hb_booth_enc_1.area_um2` = 32.458 at commit 54e42ba.

The kit has no Booth cells, so the Booth rows compare with the kit cells that Yosys and ABC map the same function onto (`make kit-mapping`, which maps `scripts/kit_mapping.v` onto the kit's typical Liberty with Yosys 0.69). NEG is a wire there, so the kit's encoder has no cell for it.

The inverter keeps the kit's width. Source contact, gate and drain contact need 0.81 um of active, and with 0.105 um to each cell side for Act.b between neighbours two sites (0.96 um) are too narrow. `hb_tie` gives both constants in the width of one kit tie cell. Its NMOS and PMOS gates each need their own contact on the gate-contact line, and the two poly pads must keep Gat.b between them and the other gate, which sets four sites.

## Seven or eight tracks

The seven-track row is kept only if its cells are smaller than an eight-track draw of the same cells. We drew `hb_inv_1` and `hb_xor_xnor2_1` on an eight-track template (3.36 um, with this row's rails, pin-track rule and band widths) with the devices of the library's schematics, each as narrow as we could route it. The XOR-XNOR is the buffered cell, with its input inverters and fourteen devices. The template, the cells and their build are in `study/eight_tracks/`, whose README describes them.

| cell | row | size (um) | area (um2) | measured by |
| --- | --- | --- | --- | --- |
| `hb_inv_1` | seven tracks | 1.44 x 2.94 | 4.2336 | library run |
| `hb8_inv_1` | eight tracks | 1.44 x 3.36 | 4.8384 | study run |
| sg13g2_inv_1 | kit, nine tracks | 1.44 x 3.78 | 5.4432 | kit LEF |
| `hb_xor_xnor2_1` | seven tracks | 6.24 x 2.94 | 18.3456 | library run |
| `hb8_xor_xnor2_1` | eight tracks | 4.80 x 3.36 | 16.1280 | study run |
| sg13g2_xor2_1 and sg13g2_xnor2_1 | kit, nine tracks | 2 x 3.84 x 3.78 | 29.0304 | kit LEF |

Both runs were made at commit 1a26e5a, which holds main at c1299d4 with the thirteen-site `hb_xor_xnor2_1` of bfca884, and every size comes from the awk command above.

- Library run: `make layout`, then `signoff run signoff/huddle_booth.toml --only drc,abutment,lvs`. It passed drc, abutment and lvs, and reported `hb_inv_1.area_um2` = 4.2336 and `hb_xor_xnor2_1.area_um2` = 18.346. The sizes are those of `lef/*.lef`.
- Study run: `make -f study/eight_tracks/Makefile signoff`, which builds the study's GDS and LEF and runs `signoff run build/eight_tracks/eight_tracks.toml --only drc,abutment,lvs`. It passed drc, abutment and lvs for every study cell (14 devices and 6 ports match in `hb8_xor_xnor2_1`), and reported `hb8_inv_1.area_um2` = 4.8384 and `hb8_xor_xnor2_1.area_um2` = 16.128. The sizes are those of `build/eight_tracks/lef/*.lef`.

Eight tracks gives the smaller XOR-XNOR: ten sites against thirteen, 12.1% less area. Seven tracks gives the smaller inverter, by 12.5% at the same width. Neither height wins both cells, so the row height stays reopened.

The inverter is three sites at either height, because its width is set along the row by contact, gate and contact with Act.b to the neighbours.

Each band of the XOR-XNOR holds seven gates in two chains, nine contacted diffusions at a pitch of 0.51 um, which needs 4.38 um. The middle diffusion of each pass pair lies between the straps of A_N and B_N, and beyond each strap lies the supply contact of an input inverter, so XNOR and XOR can only leave inside their own band, past the contact of a strap and then past a supply contact. At eight tracks the gap between the bands is 1.04 um and the ten-site cell routes as follows:

- XNOR runs under the B_N contact along the bottom of the cell and rises in one Metal1 column beside the B inverter. This column adds 0.17 um to the NMOS band.
- XOR runs through the middle of the PMOS band, over the B_N contact at the bottom of the band and under the VDD contact of the B inverter at its top, and needs no column. It enters the gate of MP6 through a contact above that PMOS, and the gate carries it in GatPoly along the top of the cell to the inverter to ZN.
- The inputs cross inside the pass pairs with gate contacts at y = 1.26 and 1.74, 0.48 um apart, so that the wire of each input passes over the contact of the other.

With 0.105 um of n-diffusion and 0.18 um of p-diffusion to each cell side, the NMOS band needs 4.76 um and the PMOS band 4.77 um, which fits ten sites (4.80 um). The PMOS band spends 0.03 um to keep the tall diffusion under the VDD contact of the B inverter at Gat.d from the gate of the inverter to Z. Where both bands are full, the seven-track gap of 0.62 um admits gate-contact centres from y = 1.17 to 1.35 only, so the crossing does not carry over as drawn. We did not draw a seven-track version of the ten-site arrangement, so whether another seven-track arrangement needs fewer than thirteen sites is open.

Two points weigh on the decision:

- Both XOR-XNOR cells keep all p-diffusion 0.18 um inside the cell edges, so the pSD that Magic grows stays in the cell at either height and the areas compare under the same rule.
- Only these two cells were compared. The pass-logic cells not drawn yet may favour either height.
