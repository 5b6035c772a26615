# Eight-track study

This folder holds an eight-track variant of the row template and the library's inverter and XOR-XNOR drawn on it. It tests whether the library's seven-track row (2.94 um) gives smaller cells than a row one track taller. It is not part of the library: nothing in the library's Makefile, tests or signoff configurations reads it, and its cells carry the prefix `hb8_`.

## Template

`template.tcl` uses the names of `tech/template.tcl` and passes the same reader, `scripts/template_reader.tcl`. The row is 3.36 um high and holds eight Metal1 tracks of 0.42 um. The rails, the rule for pin tracks and the widths of the NMOS and PMOS bands are those of the seven-track row, so the extra track widens the gap between the bands from 0.62 to 1.04 um. In that gap Cnt.e allows gate-contact centres anywhere from y = 1.17 to 1.77, and the cells use two heights, y = 1.26 (track 3) and y = 1.74. NWell and pSD start midway between the bands.

## Cells

| cell | drawn as |
| --- | --- |
| `hb8_tap` | `hb_tap`, with the NWell tie moved up with the PMOS band (y = 2.48 to 3.12) |
| `hb8_inv_1` | `hb_inv_1`, with the PMOS band moved up |
| `hb8_xor_xnor2_1` | the devices of `hb_xor_xnor2_1` in the seven-track cell's order, routed for eight tracks |
| `hb8_xor_xnor2_1_seven_routing` | the same devices and order with the seven-track cell's routing |

The CDL files are copies of the library's schematics with the subcircuit renamed, so every device keeps its W and L.

In `hb8_xor_xnor2_1` the inverter to Z, the feedback pair (MP6 above MN5 on one poly column, cut in the gap), the pass pairs and the inverter to ZN lie from left to right. The cell uses Metal1 and GatPoly only.

- XOR leaves the PMOS pass pair along the top of the cell (y = 2.82 to 2.98) and XNOR leaves the NMOS pass pair along the bottom (y = 0.33 to 0.49). Both turn into the gap in the one column between the feedback pair and the pass pairs, XOR down to a contact at y = 1.74 and XNOR up to a contact at y = 1.26. That column is the only place where the cell is wider than its diffusion needs.
- XNOR runs on in GatPoly at y = 1.26, under the XOR Metal1 of the feedback pair, to MN5 and to the gate of the inverter to Z. It climbs in Metal1 at the supply contact column and reaches the MP6 drain along the bottom of the PMOS band. XOR meets the MN5 drain in Metal1 and the gate of MP6 through the contact at y = 1.74.
- XOR reaches the gate of the inverter to ZN through a contact above that inverter's PMOS, on the wire along the top of the cell. The PMOS is 0.68 um wide and sits at the bottom of its band, which leaves room for the contact under Cnt.e.
- The inputs cross inside the pass pairs, B at y = 1.26 and A at y = 1.74. Each gate contact is shifted 0.085 um toward the middle diffusion to keep M1.b to the strap of the other input.
- The PMOS at each side of the cell sits low in its band (top at y = 2.71 on the Z side and 2.67 on the ZN side). Magic grows pSD 0.18 um around p-diffusion, so the pSD of these devices crosses the cell side, by 0.075 um on the Z side. Kept low, it stays 0.43 um from the pSD overhang of the row above and forms no notch with it (pSD.b). `hb_xor_xnor2_1` instead keeps its p-diffusion 0.18 um inside the cell edges.

`hb8_xor_xnor2_1_seven_routing` keeps the routing of the seven-track cell: two Metal1 columns beside the pass pairs, XNOR up and XOR down, and a third column from XOR down to the gate of the inverter to ZN.

Each signal pin covers a crossing of a vertical track with a pin track where a Via1 landing (0.29 x 0.21 um of Metal1) fits clear of every other shape.

| cell | pin | crossing (x, y) in um |
| --- | --- | --- |
| `hb8_inv_1` | A | (0.24, 1.26) |
| `hb8_inv_1` | Y | (1.20, 0.84) to (1.20, 2.52), every pin track |
| `hb8_xor_xnor2_1` | A | (2.64, 1.68) |
| `hb8_xor_xnor2_1` | B | (2.16, 1.26) |
| `hb8_xor_xnor2_1` | Z | (0.24, 1.26) |
| `hb8_xor_xnor2_1` | ZN | (3.60, 1.26) |

## Build and checks

From the worktree root:

```
make -f study/eight_tracks/Makefile signoff
```

The signoff configuration of the study is written by the Makefile into `build/eight_tracks/`, because it serves these drawn checks only and the library's `make test` runs every configuration of the repository whole. CI does not run the study. This builds the GDS and the LEF of every study cell with the library's `scripts/gds.tcl` and `scripts/lef.tcl`, and the site LEF with `scripts/site.tcl`, into `build/eight_tracks/`. It then runs `signoff run build/eight_tracks/eight_tracks.toml --only drc,abutment,lvs`. The Magic scripts read `tech/template.tcl` and `cells/CELL/CELL.mag` from the folder they run in, so the Makefile runs them in `build/eight_tracks/stage`, which links this folder's template and cells under those names. The widths and areas, with the runs that measured them, are in `doc/template.md`.
