# Eight-track study

This folder holds an eight-track variant of the row template and the library's inverter and XOR-XNOR drawn on it. It tests whether the library's seven-track row (2.94 um) gives smaller cells than a row one track taller. It is not part of the library: nothing in the library's Makefile, tests or signoff configurations reads it, and its cells carry the prefix `hb8_`.

## Template

`template.tcl` uses the names of `tech/template.tcl` and holds the row's numbers only. The Makefile appends the kit rules of `tech/template.tcl` when it stages the template, so each rule is given once, and the staged file passes the same reader, `scripts/template_reader.tcl`. The row is 3.36 um high and holds eight Metal1 tracks of 0.42 um. The rails, the rule for pin tracks and the widths of the NMOS and PMOS bands are those of the seven-track row, so the extra track widens the gap between the bands from 0.62 to 1.04 um. In that gap Cnt.e allows gate-contact centres anywhere from y = 1.17 to 1.77, and the XOR-XNOR crosses its inputs with contacts at y = 1.26 (track 3) and 1.74. NWell and pSD start midway between the bands.

## Cells

| cell | drawn as |
| --- | --- |
| `hb8_tap` | `hb_tap`, with the NWell tie moved up with the PMOS band (y = 2.48 to 3.12) |
| `hb8_inv_1` | `hb_inv_1`, with the PMOS band moved up |
| `hb8_xor_xnor2_1` | the fourteen devices of the buffered `hb_xor_xnor2_1`, in two chains in each band, routed for eight tracks |

The CDL files are copies of the library's schematics with the subcircuit renamed, so every device keeps its W and L.

In `hb8_xor_xnor2_1` the A inverter, the pass pairs, the B inverter and the inverter to Z form one chain, and the feedback pair (MP6 above MN5, cut in the gap) and the inverter to ZN form the other, from left to right. The cell uses Metal1 and GatPoly only.

- The inputs cross inside the pass pairs. B_N reaches the gate of MN4 and MP2 at y = 1.26 and A_N the gate of MN3 and MP1 at y = 1.74, so that the wire of each passes over the contact of the other. Each contact sits on a poly pad shifted toward the middle diffusion to keep M1.b to the strap of the other input.
- XNOR leaves the NMOS pass pair along the bottom of the cell (y = 0.32 to 0.48), under the B_N contact at the top of its diffusion, and rises in a Metal1 column over the gate of MNB. That column is the only place where the NMOS band is wider than its diffusion needs (0.17 um). XNOR turns along the top of the band to a contact at y = 0.91 above the short NMOS of the inverter to Z.
- The gate of the inverter to Z carries XNOR on in GatPoly at y = 0.76 to 0.89, above the short NMOS devices and under the Z strap, to MN5 and to a contact beside MN5. There XNOR climbs in Metal1 and reaches the MP6 drain along the bottom of the PMOS band.
- XOR leaves the PMOS pass pair through the middle of the PMOS band (y = 2.45 to 2.61), over the B_N contact at the bottom of the band and under the VDD contact of the B inverter at its top. It enters the gate of MP6 through a contact above that PMOS, which is 0.68 um wide and sits at the bottom of its band. That gate carries XOR in GatPoly along the top of the cell (y = 3.03 to 3.16) to the inverter to ZN, and down into the gap to a contact at y = 1.70, where Metal1 descends to the MN5 drain.
- The p-diffusion keeps 0.18 um inside the cell edges, as in `hb_xor_xnor2_1`, and the n-diffusion 0.105 um. Only the NMOS band carries the XNOR column, so the NMOS and PMOS gates of a device are offset by up to 0.105 um and joined by a jog in their poly.

Each signal pin covers a crossing of a vertical track with a pin track where a Via1 landing (0.29 x 0.21 um of Metal1) fits clear of every other shape.

| cell | pin | crossing (x, y) in um |
| --- | --- | --- |
| `hb8_inv_1` | A | (0.24, 1.26) |
| `hb8_inv_1` | Y | (1.20, 0.84) to (1.20, 2.52), every pin track |
| `hb8_xor_xnor2_1` | A | (0.24, 1.26) |
| `hb8_xor_xnor2_1` | B | (2.64, 1.68) |
| `hb8_xor_xnor2_1` | Z | (3.12, 1.68) |
| `hb8_xor_xnor2_1` | ZN | (4.56, 1.26) |

## Build and checks

From the worktree root:

```
make -f study/eight_tracks/Makefile signoff
```

The signoff configuration of the study is written by the Makefile into `build/eight_tracks/`, because it serves these drawn checks only and the library's `make test` runs every configuration of the repository whole. CI does not run the study. This builds the GDS and the LEF of every study cell with the library's `scripts/gds.tcl` and `scripts/lef.tcl`, and the site LEF with `scripts/site.tcl`, into `build/eight_tracks/`. It then runs `signoff run build/eight_tracks/eight_tracks.toml --only drc,abutment,lvs`. The Magic scripts read `tech/template.tcl` and `cells/CELL/CELL.mag` from the folder they run in, so the Makefile runs them in `build/eight_tracks/stage`, which links this folder's template and cells under those names. The widths and areas, with the runs that measured them, are in `doc/template.md`.
