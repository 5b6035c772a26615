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
| `hb_xor_xnor2_1` | A | (3.12, 1.68), (3.60, 1.68) |
| `hb_xor_xnor2_1` | B | (2.64, 0.84), (3.12, 0.84) |
| `hb_xor_xnor2_1` | Z | (0.24, 1.68) |
| `hb_xor_xnor2_1` | ZN | (5.04, 1.68) |

Input A of the inverter is contacted at x = 0.24 rather than above its gate, because a landing on the gate column would lie 0.165 um from the output strap. The output straps of `hb_xor_xnor2_1` lie between vertical tracks, so each carries a short Metal1 tab on track 4 out to the nearest track at the cell edge.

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

signoff's lvs check reports the same four areas from the layouts (`hb_inv_1.area_um2` = 4.2336 and so on), a second measurement of the same figures.

The inverter keeps the kit's width. Source contact, gate and drain contact need 0.81 um of active, and with 0.105 um to each cell side for Act.b between neighbours two sites (0.96 um) are too narrow. `hb_tie` gives both constants in the width of one kit tie cell. Its NMOS and PMOS gates each need their own contact on the gate-contact line, and the two poly pads must keep Gat.b between them and the other gate, which sets four sites.

Against the kit the seven-track row saves 22% on every cell of the same width. Whether it beats an eight-track row depends on the denser cells, so the eight-track draw of `hb_inv_1` and `hb_xor_xnor2_1` is made once the XOR-XNOR cell exists (row `release1:template:eight_tracks` in `signoff/pending`).
