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
Figures from `tclsh scripts/compare.tcl -jobs 3 signoff/huddle_booth.limits.toml build/compare doc/comparison.md doc/cells.md` at commit `3203e90`.

Both inputs of `hb_xor_xnor2_1` feed pass-device diffusion. For every arc and sensitising side state the switching pin is an ideal ramp, as in the Liberty, and the static side pin is driven either by an ideal DC source or by an extracted `hb_inv_1` whose input is held at the complement. The other output is unloaded. In the columns for more cells the inverter drives the static pin of that many copies of the cell, whose switching pins share one ramp, up to the 4 inputs that a driver in the block carries. The source energy is what the static pin's ideal source delivers until every node has settled (the integral of V times i). The switching input is not measured this way, because its own driver already sees the pin capacitance that the Liberty gives for the state with the gate on.

We count a driver effect as absorbed by the block where the added delay stays within 5% of the ideal-source delay or 2 ps, whichever is larger, which is the tolerance that signoff allows between a Liberty table and its own simulation. The output does not reach its level before or after the edge ("fails" below) in all 144 cases with 3 cells on the inverter and in all 144 cases with 4 cells on the inverter, because the cells hold the static pin between the rails against the inverter, as in A to Z rise with B = 0 at tt, 0.0186 ns and 0.001 pF, with 3 cells on the inverter (B at 0.34 V). Of these, 24 start from an operating point in which the cells work, but every edge into that state fails, so in the block they start from the failing state. With one cell on the inverter the worst effect is +80.8 ps on 91.0 ps (+88.8%), on B to Z rise with A = 0 at ss, 0.0186 ns and 0.001 pF, against a limit of 4.6 ps there. The block cannot absorb the driver effect, and the passed inputs must be buffered inside the cell.

### tt, 1.20 V, 25 C

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A to Z | rise | B = 0 | 0.0186 | 0.001 | 59.4 | 108.1 | +48.7 | +82.0 | +379.2 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.0966 | 0.0234 | 209.4 | 264.5 | +55.1 | +26.3 | +388.4 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.3294 | 0.0648 | 526.9 | 606.2 | +79.3 | +15.0 | +419.3 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0186 | 0.001 | 318.1 | 324.6 | +6.5 | +2.0 | +7.7 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0966 | 0.0234 | 404.1 | 404.7 | +0.6 | +0.1 | +0.2 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.3294 | 0.0648 | 589.0 | 588.2 | -0.8 | -0.1 | -1.6 | fails | fails | 0.0 |
| A to Z | fall | B = 1 | 0.0186 | 0.001 | 258.7 | 257.8 | -0.9 | -0.3 | -13.1 | fails | fails | -1.5 |
| A to Z | fall | B = 1 | 0.0966 | 0.0234 | 383.6 | 381.7 | -1.9 | -0.5 | -7.0 | fails | fails | -2.8 |
| A to Z | fall | B = 1 | 0.3294 | 0.0648 | 576.7 | 574.5 | -2.2 | -0.4 | -4.5 | fails | fails | -3.3 |
| A to Z | rise | B = 1 | 0.0186 | 0.001 | 59.7 | 102.9 | +43.2 | +72.4 | +171.2 | fails | fails | 14.8 |
| A to Z | rise | B = 1 | 0.0966 | 0.0234 | 211.0 | 256.7 | +45.7 | +21.7 | +169.3 | fails | fails | 17.1 |
| A to Z | rise | B = 1 | 0.3294 | 0.0648 | 537.7 | 602.4 | +64.7 | +12.0 | +198.6 | fails | fails | 24.9 |
| B to Z | rise | A = 0 | 0.0186 | 0.001 | 59.7 | 109.6 | +49.9 | +83.5 | +386.0 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.0966 | 0.0234 | 209.7 | 265.8 | +56.1 | +26.8 | +393.3 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.3294 | 0.0648 | 527.2 | 607.6 | +80.4 | +15.2 | +425.7 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0186 | 0.001 | 324.1 | 330.3 | +6.3 | +1.9 | +7.3 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0966 | 0.0234 | 408.5 | 408.9 | +0.4 | +0.1 | -0.1 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.3294 | 0.0648 | 593.9 | 592.9 | -1.0 | -0.2 | -2.0 | fails | fails | 0.0 |
| B to Z | fall | A = 1 | 0.0186 | 0.001 | 256.6 | 254.2 | -2.4 | -1.0 | -16.2 | fails | fails | -1.4 |
| B to Z | fall | A = 1 | 0.0966 | 0.0234 | 378.2 | 375.6 | -2.6 | -0.7 | -8.2 | fails | fails | -2.7 |
| B to Z | fall | A = 1 | 0.3294 | 0.0648 | 569.1 | 567.0 | -2.1 | -0.4 | -4.2 | fails | fails | -3.1 |
| B to Z | rise | A = 1 | 0.0186 | 0.001 | 59.4 | 101.5 | +42.1 | +70.9 | +166.9 | fails | fails | 14.5 |
| B to Z | rise | A = 1 | 0.0966 | 0.0234 | 210.7 | 255.5 | +44.8 | +21.2 | +165.3 | fails | fails | 16.9 |
| B to Z | rise | A = 1 | 0.3294 | 0.0648 | 537.4 | 601.0 | +63.6 | +11.8 | +195.0 | fails | fails | 24.6 |
| A to ZN | fall | B = 0 | 0.0186 | 0.001 | 74.8 | 118.6 | +43.8 | +58.6 | +368.3 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.0966 | 0.0234 | 216.4 | 263.1 | +46.7 | +21.6 | +368.6 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.3294 | 0.0648 | 520.3 | 585.4 | +65.0 | +12.5 | +395.2 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0186 | 0.001 | 247.7 | 251.7 | +4.0 | +1.6 | +4.2 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0966 | 0.0234 | 383.8 | 383.6 | -0.2 | -0.1 | -1.4 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.3294 | 0.0648 | 588.9 | 587.7 | -1.2 | -0.2 | -2.4 | fails | fails | 0.0 |
| A to ZN | rise | B = 1 | 0.0186 | 0.001 | 330.5 | 331.0 | +0.5 | +0.2 | -7.9 | fails | fails | -1.5 |
| A to ZN | rise | B = 1 | 0.0966 | 0.0234 | 424.9 | 424.6 | -0.3 | -0.1 | -3.5 | fails | fails | -2.7 |
| A to ZN | rise | B = 1 | 0.3294 | 0.0648 | 638.9 | 637.5 | -1.4 | -0.2 | -2.9 | fails | fails | -3.3 |
| A to ZN | fall | B = 1 | 0.0186 | 0.001 | 75.4 | 130.2 | +54.8 | +72.7 | +192.8 | fails | fails | 14.8 |
| A to ZN | fall | B = 1 | 0.0966 | 0.0234 | 217.7 | 282.7 | +64.9 | +29.8 | +209.4 | fails | fails | 17.3 |
| A to ZN | fall | B = 1 | 0.3294 | 0.0648 | 518.4 | 607.6 | +89.2 | +17.2 | +245.8 | fails | fails | 24.7 |
| B to ZN | fall | A = 0 | 0.0186 | 0.001 | 75.1 | 119.9 | +44.9 | +59.8 | +374.9 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.0966 | 0.0234 | 216.5 | 264.2 | +47.6 | +22.0 | +375.1 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.3294 | 0.0648 | 520.4 | 586.2 | +65.8 | +12.7 | +401.3 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0186 | 0.001 | 249.9 | 253.2 | +3.3 | +1.3 | +2.9 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0966 | 0.0234 | 387.4 | 386.9 | -0.5 | -0.1 | -2.0 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.3294 | 0.0648 | 592.6 | 591.0 | -1.6 | -0.3 | -3.0 | fails | fails | 0.0 |
| B to ZN | rise | A = 1 | 0.0186 | 0.001 | 328.2 | 327.5 | -0.7 | -0.2 | -9.6 | fails | fails | -1.3 |
| B to ZN | rise | A = 1 | 0.0966 | 0.0234 | 419.9 | 419.2 | -0.8 | -0.2 | -4.2 | fails | fails | -2.5 |
| B to ZN | rise | A = 1 | 0.3294 | 0.0648 | 633.1 | 631.7 | -1.4 | -0.2 | -2.9 | fails | fails | -3.0 |
| B to ZN | fall | A = 1 | 0.0186 | 0.001 | 75.1 | 128.6 | +53.4 | +71.1 | +187.9 | fails | fails | 14.5 |
| B to ZN | fall | A = 1 | 0.0966 | 0.0234 | 217.6 | 281.2 | +63.6 | +29.2 | +204.7 | fails | fails | 17.0 |
| B to ZN | fall | A = 1 | 0.3294 | 0.0648 | 518.3 | 606.3 | +88.0 | +17.0 | +241.4 | fails | fails | 24.4 |

### ss, 1.08 V, 125 C

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A to Z | rise | B = 0 | 0.0186 | 0.001 | 90.4 | 169.3 | +78.9 | +87.2 | +571.0 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.0966 | 0.0234 | 299.7 | 383.8 | +84.2 | +28.1 | +577.1 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.3294 | 0.0648 | 730.1 | 830.3 | +100.2 | +13.7 | +587.3 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0186 | 0.001 | 631.9 | 644.4 | +12.6 | +2.0 | +14.9 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0966 | 0.0234 | 767.2 | 771.6 | +4.5 | +0.6 | +5.4 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.3294 | 0.0648 | 1037.6 | 1036.8 | -0.9 | -0.1 | -2.1 | fails | fails | 0.0 |
| A to Z | fall | B = 1 | 0.0186 | 0.001 | 530.8 | 533.8 | +3.0 | +0.6 | -9.8 | fails | fails | -0.9 |
| A to Z | fall | B = 1 | 0.0966 | 0.0234 | 719.9 | 720.1 | +0.2 | +0.0 | -7.7 | fails | fails | -1.9 |
| A to Z | fall | B = 1 | 0.3294 | 0.0648 | 1004.2 | 1001.2 | -3.1 | -0.3 | -7.5 | fails | fails | -2.5 |
| A to Z | rise | B = 1 | 0.0186 | 0.001 | 90.9 | 160.1 | +69.3 | +76.3 | +255.5 | fails | fails | 11.7 |
| A to Z | rise | B = 1 | 0.0966 | 0.0234 | 301.1 | 369.1 | +68.0 | +22.6 | +245.7 | fails | fails | 12.8 |
| A to Z | rise | B = 1 | 0.3294 | 0.0648 | 733.9 | 819.0 | +85.1 | +11.6 | +265.4 | fails | fails | 16.4 |
| B to Z | rise | A = 0 | 0.0186 | 0.001 | 91.0 | 171.8 | +80.8 | +88.8 | +581.6 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.0966 | 0.0234 | 300.0 | 386.1 | +86.0 | +28.7 | +586.9 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.3294 | 0.0648 | 730.4 | 832.6 | +102.1 | +14.0 | +597.9 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0186 | 0.001 | 645.2 | 657.4 | +12.2 | +1.9 | +14.1 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0966 | 0.0234 | 776.9 | 781.0 | +4.1 | +0.5 | +4.6 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.3294 | 0.0648 | 1047.1 | 1046.0 | -1.2 | -0.1 | -2.7 | fails | fails | 0.0 |
| B to Z | fall | A = 1 | 0.0186 | 0.001 | 528.1 | 529.0 | +1.0 | +0.2 | -13.7 | fails | fails | -0.8 |
| B to Z | fall | A = 1 | 0.0966 | 0.0234 | 712.1 | 710.5 | -1.7 | -0.2 | -11.0 | fails | fails | -1.8 |
| B to Z | fall | A = 1 | 0.3294 | 0.0648 | 992.0 | 988.6 | -3.3 | -0.3 | -8.0 | fails | fails | -2.3 |
| B to Z | rise | A = 1 | 0.0186 | 0.001 | 90.3 | 157.9 | +67.6 | +74.8 | +249.3 | fails | fails | 11.4 |
| B to Z | rise | A = 1 | 0.0966 | 0.0234 | 300.7 | 367.1 | +66.4 | +22.1 | +239.8 | fails | fails | 12.6 |
| B to Z | rise | A = 1 | 0.3294 | 0.0648 | 733.6 | 817.0 | +83.4 | +11.4 | +259.9 | fails | fails | 16.1 |
| A to ZN | fall | B = 0 | 0.0186 | 0.001 | 113.8 | 185.0 | +71.3 | +62.6 | +553.8 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.0966 | 0.0234 | 319.7 | 391.1 | +71.4 | +22.3 | +545.3 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.3294 | 0.0648 | 739.0 | 824.3 | +85.3 | +11.5 | +555.2 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0186 | 0.001 | 491.4 | 498.6 | +7.3 | +1.5 | +8.0 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0966 | 0.0234 | 716.1 | 719.0 | +3.0 | +0.4 | +2.4 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.3294 | 0.0648 | 998.7 | 996.8 | -1.9 | -0.2 | -4.2 | fails | fails | 0.0 |
| A to ZN | rise | B = 1 | 0.0186 | 0.001 | 638.0 | 641.2 | +3.1 | +0.5 | -8.9 | fails | fails | -0.8 |
| A to ZN | rise | B = 1 | 0.0966 | 0.0234 | 780.4 | 782.7 | +2.3 | +0.3 | -2.8 | fails | fails | -1.8 |
| A to ZN | rise | B = 1 | 0.3294 | 0.0648 | 1078.4 | 1077.2 | -1.2 | -0.1 | -3.6 | fails | fails | -2.3 |
| A to ZN | fall | B = 1 | 0.0186 | 0.001 | 114.8 | 202.4 | +87.6 | +76.3 | +290.1 | fails | fails | 11.7 |
| A to ZN | fall | B = 1 | 0.0966 | 0.0234 | 321.1 | 418.7 | +97.6 | +30.4 | +306.4 | fails | fails | 12.7 |
| A to ZN | fall | B = 1 | 0.3294 | 0.0648 | 741.3 | 854.3 | +113.0 | +15.2 | +327.8 | fails | fails | 16.4 |
| B to ZN | fall | A = 0 | 0.0186 | 0.001 | 114.3 | 187.3 | +73.0 | +63.8 | +563.9 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.0966 | 0.0234 | 319.9 | 392.8 | +72.9 | +22.8 | +555.7 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.3294 | 0.0648 | 739.2 | 826.2 | +87.0 | +11.8 | +564.9 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0186 | 0.001 | 496.2 | 502.4 | +6.2 | +1.2 | +6.0 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0966 | 0.0234 | 724.5 | 727.0 | +2.5 | +0.3 | +1.4 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.3294 | 0.0648 | 1005.1 | 1002.8 | -2.3 | -0.2 | -5.0 | fails | fails | 0.0 |
| B to ZN | rise | A = 1 | 0.0186 | 0.001 | 634.8 | 636.0 | +1.2 | +0.2 | -12.0 | fails | fails | -0.7 |
| B to ZN | rise | A = 1 | 0.0966 | 0.0234 | 773.0 | 773.8 | +0.8 | +0.1 | -5.2 | fails | fails | -1.6 |
| B to ZN | rise | A = 1 | 0.3294 | 0.0648 | 1067.6 | 1066.0 | -1.6 | -0.2 | -4.5 | fails | fails | -2.2 |
| B to ZN | fall | A = 1 | 0.0186 | 0.001 | 114.4 | 199.7 | +85.4 | +74.7 | +283.0 | fails | fails | 11.4 |
| B to ZN | fall | A = 1 | 0.0966 | 0.0234 | 320.9 | 416.4 | +95.5 | +29.8 | +299.3 | fails | fails | 12.5 |
| B to ZN | fall | A = 1 | 0.3294 | 0.0648 | 741.0 | 851.8 | +110.8 | +14.9 | +321.4 | fails | fails | 16.2 |

### ss_cold, 1.08 V, -40 C

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A to Z | rise | B = 0 | 0.0186 | 0.001 | 86.8 | 155.6 | +68.8 | +79.3 | +289.4 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.0966 | 0.0234 | 293.4 | 365.6 | +72.2 | +24.6 | +290.4 | fails | fails | 0.0 |
| A to Z | rise | B = 0 | 0.3294 | 0.0648 | 720.8 | 800.7 | +79.9 | +11.1 | +303.9 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0186 | 0.001 | 4189.9 | 4272.4 | +82.5 | +2.0 | +122.5 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.0966 | 0.0234 | 4146.6 | 4190.4 | +43.9 | +1.1 | +73.0 | fails | fails | 0.0 |
| A to Z | fall | B = 0 | 0.3294 | 0.0648 | 4215.2 | 4217.7 | +2.5 | +0.1 | +3.5 | fails | fails | 0.0 |
| A to Z | fall | B = 1 | 0.0186 | 0.001 | 3760.1 | 3815.6 | +55.5 | +1.5 | +49.4 | fails | fails | -1.0 |
| A to Z | fall | B = 1 | 0.0966 | 0.0234 | 3631.2 | 3679.2 | +48.0 | +1.3 | +56.9 | fails | fails | -1.8 |
| A to Z | fall | B = 1 | 0.3294 | 0.0648 | 3713.1 | 3719.6 | +6.5 | +0.2 | +7.8 | fails | fails | -2.3 |
| A to Z | rise | B = 1 | 0.0186 | 0.001 | 87.0 | 152.6 | +65.6 | +75.5 | +226.8 | fails | fails | 11.4 |
| A to Z | rise | B = 1 | 0.0966 | 0.0234 | 294.5 | 358.3 | +63.8 | +21.6 | +214.1 | fails | fails | 12.3 |
| A to Z | rise | B = 1 | 0.3294 | 0.0648 | 724.6 | 801.3 | +76.7 | +10.6 | +232.6 | fails | fails | 15.2 |
| B to Z | rise | A = 0 | 0.0186 | 0.001 | 87.3 | 157.9 | +70.6 | +80.9 | +295.5 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.0966 | 0.0234 | 293.7 | 367.6 | +73.9 | +25.2 | +297.0 | fails | fails | 0.0 |
| B to Z | rise | A = 0 | 0.3294 | 0.0648 | 721.1 | 802.9 | +81.8 | +11.3 | +309.9 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0186 | 0.001 | 4287.6 | 4369.6 | +82.0 | +1.9 | +121.1 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.0966 | 0.0234 | 4225.3 | 4268.0 | +42.7 | +1.0 | +70.1 | fails | fails | 0.0 |
| B to Z | fall | A = 0 | 0.3294 | 0.0648 | 4277.7 | 4279.0 | +1.3 | +0.0 | +1.2 | fails | fails | 0.0 |
| B to Z | fall | A = 1 | 0.0186 | 0.001 | 3750.4 | 3800.0 | +49.5 | +1.3 | +31.3 | fails | fails | -0.8 |
| B to Z | fall | A = 1 | 0.0966 | 0.0234 | 3605.9 | 3640.7 | +34.8 | +1.0 | +26.9 | fails | fails | -1.6 |
| B to Z | fall | A = 1 | 0.3294 | 0.0648 | 3648.2 | 3648.0 | -0.3 | -0.0 | -7.1 | fails | fails | -2.1 |
| B to Z | rise | A = 1 | 0.0186 | 0.001 | 86.5 | 150.4 | +63.8 | +73.8 | +221.0 | fails | fails | 11.2 |
| B to Z | rise | A = 1 | 0.0966 | 0.0234 | 294.2 | 356.4 | +62.1 | +21.1 | +208.7 | fails | fails | 12.1 |
| B to Z | rise | A = 1 | 0.3294 | 0.0648 | 724.2 | 799.1 | +74.9 | +10.3 | +227.8 | fails | fails | 15.0 |
| A to ZN | fall | B = 0 | 0.0186 | 0.001 | 113.8 | 176.0 | +62.2 | +54.6 | +274.0 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.0966 | 0.0234 | 312.8 | 374.9 | +62.1 | +19.8 | +265.9 | fails | fails | 0.0 |
| A to ZN | fall | B = 0 | 0.3294 | 0.0648 | 726.1 | 790.6 | +64.5 | +8.9 | +275.0 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0186 | 0.001 | 4049.6 | 4131.9 | +82.3 | +2.0 | +122.6 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.0966 | 0.0234 | 3943.5 | 3986.8 | +43.3 | +1.1 | +71.6 | fails | fails | 0.0 |
| A to ZN | rise | B = 0 | 0.3294 | 0.0648 | 3999.7 | 4000.9 | +1.2 | +0.0 | +0.8 | fails | fails | 0.0 |
| A to ZN | rise | B = 1 | 0.0186 | 0.001 | 3907.2 | 3963.1 | +55.8 | +1.4 | +50.2 | fails | fails | -0.9 |
| A to ZN | rise | B = 1 | 0.0966 | 0.0234 | 3874.7 | 3925.7 | +51.0 | +1.3 | +64.3 | fails | fails | -1.7 |
| A to ZN | rise | B = 1 | 0.3294 | 0.0648 | 3998.5 | 4010.5 | +12.0 | +0.3 | +16.6 | fails | fails | -2.1 |
| A to ZN | fall | B = 1 | 0.0186 | 0.001 | 114.6 | 201.3 | +86.7 | +75.7 | +267.6 | fails | fails | 11.4 |
| A to ZN | fall | B = 1 | 0.0966 | 0.0234 | 314.1 | 408.6 | +94.6 | +30.1 | +277.4 | fails | fails | 12.2 |
| A to ZN | fall | B = 1 | 0.3294 | 0.0648 | 729.2 | 830.8 | +101.6 | +13.9 | +292.8 | fails | fails | 15.2 |
| B to ZN | fall | A = 0 | 0.0186 | 0.001 | 114.3 | 178.0 | +63.8 | +55.8 | +279.7 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.0966 | 0.0234 | 313.0 | 376.5 | +63.5 | +20.3 | +271.8 | fails | fails | 0.0 |
| B to ZN | fall | A = 0 | 0.3294 | 0.0648 | 726.4 | 792.4 | +66.0 | +9.1 | +280.0 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0186 | 0.001 | 4146.5 | 4228.2 | +81.7 | +2.0 | +121.1 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.0966 | 0.0234 | 4021.9 | 4064.0 | +42.1 | +1.0 | +68.7 | fails | fails | 0.0 |
| B to ZN | rise | A = 0 | 0.3294 | 0.0648 | 4061.1 | 4061.1 | -0.0 | -0.0 | -1.7 | fails | fails | 0.0 |
| B to ZN | rise | A = 1 | 0.0186 | 0.001 | 3897.3 | 3947.1 | +49.9 | +1.3 | +32.7 | fails | fails | -0.8 |
| B to ZN | rise | A = 1 | 0.0966 | 0.0234 | 3850.0 | 3888.7 | +38.8 | +1.0 | +37.4 | fails | fails | -1.5 |
| B to ZN | rise | A = 1 | 0.3294 | 0.0648 | 3935.5 | 3940.2 | +4.7 | +0.1 | +2.6 | fails | fails | -2.0 |
| B to ZN | fall | A = 1 | 0.0186 | 0.001 | 114.2 | 198.6 | +84.4 | +73.9 | +260.8 | fails | fails | 11.1 |
| B to ZN | fall | A = 1 | 0.0966 | 0.0234 | 313.9 | 406.4 | +92.5 | +29.5 | +270.9 | fails | fails | 12.0 |
| B to ZN | fall | A = 1 | 0.3294 | 0.0648 | 728.9 | 828.1 | +99.2 | +13.6 | +286.7 | fails | fails | 15.0 |
<!-- end of driver effect -->
