# Cells

Every cell is a hand-placed Magic layout on the kit's technology file (`cells/CELL/CELL.mag`) with a hand-written CDL schematic beside it (`cells/CELL/CELL.cdl`). The devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um.

## Drawn cells

| cell | function | devices (W in um) | width |
| --- | --- | --- | --- |
| `hb_inv_1` | Y = !A | NMOS 0.68, PMOS 1.10 | 3 sites, 1.44 um |
| `hb_tie` | HI = 1, LO = 0 | NMOS 0.68 (drain LO, gate HI), PMOS 1.10 (drain HI, gate LO) | 4 sites, 1.92 um |
| `hb_tap` | NWell and substrate ties | none | 2 sites, 0.96 um |
| `hb_fill_1` | filler | none | 1 site, 0.48 um |

The inverter's devices fill the NMOS and PMOS bands with one finger each, a PMOS to NMOS ratio of 1.6 (the kit's sg13g2_inv_1 has 1.12 and 0.74 um, a ratio of 1.5). The pin and port order is A, Y, VDD, VSS.

In `hb_tie` each output is driven by a device whose gate hangs on the other output, so no gate sits on a rail. The state with HI low and LO high has both devices off, and leakage of the off devices and of their drain junctions pulls each output toward its own rail, so the cell has a single stable state. The port order is HI, LO, VDD, VSS.

`hb_tap` and `hb_fill_1` have no logic. signoff judges them with the `supply` bench (`benches/supply.sp`), which prints the current each cell draws from VDD to VSS, and the project's own spec rows `supply_tap` and `supply_fill_1` hold it under 1 nA.

## Rules for cells not drawn yet

These rules come from the second reading of the architecture and bind the cells when they are drawn. The cases behind them are in the project's design review, section "Cases from the second review".

- Domino cells (`hb_domino_and2_1`, `hb_domino_sel_1`). Every data pin has a setup constraint to CLK rising and a hold constraint to CLK falling in Liberty. The Verilog model holds an output of 1 until CLK falls, as the footed gate does. The block documentation states when X and Y may change relative to CLK. The domino hold and logic checks also run at a fast hot corner at raised supply and at both skewed corners, in a configuration of their own beside the locked one.
- Cells with a static input on transmission-gate diffusion (`hb_mux2_1`, `hb_xor_xnor2_1`, `hb_booth_sel_1`). An arc whose output charges from a passed static input is characterised with that input driven by an extracted `hb_inv_1`. An input whose delay still depends strongly on its driver is buffered inside the cell.
