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

Each cell also has a hand-written description, `cells/CELL/CELL.tcl`, with its pins and the Liberty function of each output. The characteriser reads it; `doc/characterisation.md` gives its commands.

## Timing and power

The figures below are read from the committed Liberty files, which the characteriser made at commit 19cc0a3 and again, unchanged, at every later commit whose CI passed. Delays are from A at 50% to Y at 50%.

| corner | A capacitance | leakage, mean | delay at 0.0966 ns and 23.4 fF, rise and fall | worst delay in the tables |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 2.89 fF | 55.2 pW | 116 ps, 108 ps | 1.94 ns |
| ss, 1.08 V, 125 C | 2.83 fF | 292 pW | 161 ps, 153 ps | 2.48 ns |
| ss, 1.08 V, -40 C | 2.81 fF | 2.06 pW | 162 ps, 153 ps | 2.58 ns |

The worst delay is the rise at 2.5074 ns and 0.3 pF. The kit's sg13g2_inv_1 has 2.87 fF and 63.0 pW at tt.

`hb_tie` draws 39.2 pW at tt, 8.8 pW at ss and 4.0 pW at ss -40 C, mostly gate leakage of its two devices, which are both on. It has no timing arcs.

## Rules for cells not drawn yet

These rules bind the cells when they are drawn. The cases behind them are in the project's design review.

- Domino cells (`hb_domino_and2_1`, `hb_domino_sel_1`). Every data pin has a setup constraint to CLK rising for its falling edge. A hold constraint to CLK falling is given only if it has a physical basis in the footed gate. The Verilog model holds an output of 1 until CLK falls, as the footed gate does. The block documentation states when X and Y may change relative to CLK. The domino hold, keeper and evaluate figures are also judged at the fs_hot, sf_cold and ff_hot corners in the configuration `signoff/huddle_booth_domino.toml`.
- Cells with an input on transmission-gate diffusion (`hb_mux2_1`, `hb_xor_xnor2_1`, `hb_booth_sel_1`). They are characterised from ideal sources like every other cell, and their internal power is their own supply energy. For each arc that charges an output through a passed input, this note gives the delay with that input driven by an extracted `hb_inv_1` against the ideal source, and the energy that the passed input's source delivers. An input whose driver effect the block cannot absorb is buffered inside the cell.
