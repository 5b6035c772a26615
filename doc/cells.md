# Cells

Every cell is a hand-placed Magic layout on the kit's technology file (`cells/CELL/CELL.mag`) with a hand-written CDL schematic beside it (`cells/CELL/CELL.cdl`). The devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um.

## Drawn cells

| cell | function | devices (W in um) | width |
| --- | --- | --- | --- |
| `hb_inv_1` | Y = !A | NMOS 0.68, PMOS 1.10 | 3 sites, 1.44 um |
| `hb_tie` | HI = 1, LO = 0 | NMOS 0.68 (drain LO, gate HI), PMOS 1.10 (drain HI, gate LO) | 4 sites, 1.92 um |
| `hb_tap` | NWell and substrate ties | none | 2 sites, 0.96 um |
| `hb_fill_1` | filler | none | 1 site, 0.48 um |
| `hb_xor_xnor2_1` | Z = A ^ B, ZN = !(A ^ B) | 10 devices, below | 11 sites, 5.28 um |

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

## hb_xor_xnor2_1

The cell is the feedback XOR-XNOR combination gate of the thesis ("64 x 64 Bit Multiplier Using Pass Logic", Section 5.3 and Appendix) with a restoring inverter on each output, so no pass node reaches a pin.

| device | type | gate | between | W (um) |
| --- | --- | --- | --- | --- |
| MP1, MP2 | PMOS pass | A, B | XOR and B, XOR and A | 0.80 |
| MN3, MN4 | NMOS pass | A, B | XNOR and B, XNOR and A | 0.68 |
| MN5 | NMOS feedback | XNOR | XOR and VSS | 0.68 |
| MP6 | PMOS feedback | XOR | XNOR and VDD | 1.10 |
| MN7, MP7 | inverter to Z | XNOR | | 0.42, 0.68 |
| MN8, MP8 | inverter to ZN | XOR | | 0.42, 0.68 |

The pass pairs pass the inputs where that gives a strong level: the PMOS pair drives XOR high when A and B differ, and the NMOS pair drives XNOR low. When A = B the PMOS pair can only pull XOR down to a threshold above VSS, and the NMOS pair can only pull XNOR up to a threshold below VDD. The feedback devices finish both edges: MP6 pulls XNOR to VDD once XOR is low enough, and MN5 then pulls XOR to VSS. The slowest change is the one that must start this loop from a node left a threshold short of its rail, A or B falling to A = B = 0 or rising to A = B = 1. At ss and -40 C the PMOS threshold with body effect is about half of the 1.08 V supply, so MP6 starts with barely more than a threshold of gate drive. The port and pin order is A, B, Z, ZN, VDD, VSS, and the description names the internal nodes XOR and XNOR as probes.

### Sizing

The devices were sized on the schematic with `scripts/char/sizing_study.tcl`, which runs every single-input change of A and B at each corner with a 0.1 ns input and 10 fF on each output and reports the slowest change. The widths of the pass and feedback devices were swept over the single-finger sizes that the bands hold, and each wider feedback device also loads the node that drives the other one, so the gain flattens out. The widths above were the fastest at -40 C of that sweep with one finger per device. The study's run on the committed schematic (`tclsh scripts/char/sizing_study.tcl signoff/huddle_booth.limits.toml cells/hb_xor_xnor2_1/hb_xor_xnor2_1.cdl /tmp/sizing`, commit 1e3e46c) gives:

| corner | first sizing of the design review | as drawn |
| --- | --- | --- |
| tt, 1.20 V, 25 C | 492 ps | 312 ps |
| ss, 1.08 V, 125 C | 981 ps | 587 ps |
| ss, 1.08 V, -40 C | 7,954 ps | 3,400 ps |

The first sizing is that of finding 2 (PMOS pass 0.5 um, NMOS pass 0.3 um, feedback NMOS 0.15 um, feedback PMOS 0.3 um) with the output inverters as drawn. In both the slowest change is A falling to A = B = 0 (Z falling), and the cold corner stays 5.8 times slower than ss at 125 C as drawn. The price is input load: the wide feedback devices fight the pass pair at the start of every change, and that charge comes from the input. A's charge over swing is 14.4 fF at tt in the Liberty, against 5.7 fF for A of the kit's sg13g2_xor2_1.

### Layout

The cell is eleven sites wide (5.28 um) and uses Metal1 only. From left to right it holds the inverter to Z, the feedback pair, the pass pairs and the inverter to ZN. MP6 and MN5 share one poly column, cut in the gap between the bands: the upper gate is tied by a GatPoly strip to the XOR contacts, the lower gate by a strip to the gate of the inverter to Z. XOR runs on Metal1 track 6 and XNOR on tracks 1 and 5, and the inputs cross each other in the pass pairs on tracks 2 (B) and 4 (A). The p-diffusion stays 0.18 um inside the cell edges, because Magic grows pSD 0.18 um around it and the cell must not put pSD into a neighbour such as `hb_tap`. The pin access points are in `doc/template.md`.

### Timing and power

From the committed Liberty files, made at commit 3f7ad45. Delays are from the input at 50% to the output at 50%, the slowest side state at each point.

| corner | A, B capacitance | leakage, mean | A to Z at 0.0966 ns and 23.4 fF, rise and fall | A to ZN at the same point, rise and fall | worst delay in the tables |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 14.4, 14.3 fF | 198 pW | 211 ps, 404 ps | 425 ps, 218 ps | 2.81 ns |
| ss, 1.08 V, 125 C | 13.5, 13.4 fF | 1,180 pW | 301 ps, 767 ps | 780 ps, 321 ps | 3.62 ns |
| ss, 1.08 V, -40 C | 12.8, 12.8 fF | 6.09 pW | 295 ps, 4,147 ps | 3,943 ps, 314 ps | 6.20 ns |

The worst delay is A to Z rising at tt and B to ZN falling at ss, both at 2.5074 ns and 0.3 pF. At ss and -40 C it is B to Z falling at 0.0186 ns and 0.3 pF, and every fall of Z and rise of ZN at that corner carries the 4 ns of the feedback loop. B gives the same figures as A within 2%. The kit's sg13g2_xor2_1 leaks 185 pW at tt.

The rails bench (`benches/rails.sp`) holds each of the four input vectors 50 ns, entering each from every other one, and reads XOR and XNOR 1 ns before the next change against the rail that the inputs call for. `signoff sim signoff/huddle_booth.toml rails` at commit 413a87e printed `hb_xor_xnor2_1_pct` = 0.0057 at tt, 0.0014 at ss and 0.0012 at ss -40 C, against the limit of 5% of VDD. For a copy of the cell with the feedback NMOS MN5 removed the bench prints over 50% at tt, because nothing then pulls XOR down at A = B = 1, and a test in `tests/rails.test` holds it to that.

## Rules for cells not drawn yet

These rules bind the cells when they are drawn. The cases behind them are in the project's design review.

- Domino cells (`hb_domino_and2_1`, `hb_domino_sel_1`). Every data pin has a setup constraint to CLK rising for its falling edge. A hold constraint to CLK falling is given only if it has a physical basis in the footed gate. The Verilog model holds an output of 1 until CLK falls, as the footed gate does. The block documentation states when X and Y may change relative to CLK. The domino hold, keeper and evaluate figures are also judged at the fs_hot, sf_cold and ff_hot corners in the configuration `signoff/huddle_booth_domino.toml`.
- Cells with an input on transmission-gate diffusion (`hb_mux2_1`, `hb_booth_sel_1`, and `hb_xor_xnor2_1` above). They are characterised from ideal sources like every other cell, and their internal power is their own supply energy. For each arc that charges an output through a passed input, this note gives the delay with that input driven by an extracted `hb_inv_1` against the ideal source, and the energy that the passed input's source delivers. An input whose driver effect the block cannot absorb is buffered inside the cell.

## Driver effect of passed inputs

<!-- driver effect: generated by scripts/compare.tcl, do not edit by hand -->
Figures from `tclsh scripts/compare.tcl -jobs 8 signoff/huddle_booth.limits.toml build/compare doc/comparison.md doc/cells.md` at commit `3f9ed1a`.

No input of `hb_xor_xnor2_1` feeds pass-device diffusion in its extracted netlist: each pin reaches only gates, so a real driver sees the gate load that the Liberty's pin capacitance gives, and there is no driver effect to measure.
<!-- end of driver effect -->
