# Cells

Every cell is a hand-placed Magic layout on the kit's technology file (`cells/CELL/CELL.mag`) with a hand-written CDL schematic beside it (`cells/CELL/CELL.cdl`). The devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um.

## Drawn cells

| cell | function | devices (W in um) | width |
| --- | --- | --- | --- |
| `hb_inv_1` | Y = !A | NMOS 0.68, PMOS 1.10 | 3 sites, 1.44 um |
| `hb_tie` | HI = 1, LO = 0 | NMOS 0.68 (drain LO, gate HI), PMOS 1.10 (drain HI, gate LO) | 4 sites, 1.92 um |
| `hb_tap` | NWell and substrate ties | none | 2 sites, 0.96 um |
| `hb_fill_1` | filler | none | 1 site, 0.48 um |
| `hb_xor_xnor2_1` | Z = A ^ B, ZN = !(A ^ B) | 14 devices, below | 13 sites, 6.24 um |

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

The cell is the feedback XOR-XNOR combination gate of the thesis ("64 x 64 Bit Multiplier Using Pass Logic", Section 5.3 and Appendix) with a restoring inverter on each output, so no pass node reaches a pin, and an inverter on each input, so no pin reaches a pass node.

| device | type | gate | between | W (um) |
| --- | --- | --- | --- | --- |
| MNA, MPA | inverter to A_N | A | | 0.68, 1.10 |
| MNB, MPB | inverter to B_N | B | | 0.68, 1.10 |
| MP1, MP2 | PMOS pass | A_N, B_N | XOR and B_N, XOR and A_N | 0.80 |
| MN3, MN4 | NMOS pass | A_N, B_N | XNOR and B_N, XNOR and A_N | 0.68 |
| MN5 | NMOS feedback | XNOR | XOR and VSS | 0.42 |
| MP6 | PMOS feedback | XOR | XNOR and VDD | 0.68 |
| MN7, MP7 | inverter to Z | XNOR | | 0.42, 0.68 |
| MN8, MP8 | inverter to ZN | XOR | | 0.42, 0.68 |

XOR and XNOR of A_N and B_N equal those of A and B. The pass pairs pass A_N and B_N where that gives a strong level: the PMOS pair drives XOR high when the inputs differ, and the NMOS pair drives XNOR low. When the inputs are equal the PMOS pair can only pull XOR down to a threshold above VSS, and the NMOS pair can only pull XNOR up to a threshold below VDD. The feedback devices finish both edges: MP6 pulls XNOR to VDD once XOR is low enough, and MN5 then pulls XOR to VSS. The slowest change is the one that must start this loop from a node left a threshold short of its rail. At ss and -40 C the PMOS threshold with body effect is about half of the 1.08 V supply, so MP6 starts with barely more than a threshold of gate drive. The port and pin order is A, B, Z, ZN, VDD, VSS, and the description names the internal nodes XOR and XNOR as probes.

### Why the inputs are buffered

The first layout (commit 9e1d550) had no input inverters: A and B fed the pass pairs directly, and its feedback devices were wide (MN5 0.68 um, MP6 1.10 um) to be fast in the cold. `make comparison` at commit 3203e90 drove the static input of each arc from an extracted `hb_inv_1` (`doc/cells.md` at commit 396c60e). With one cell on the inverter the worst arc was 80.8 ps slower than from an ideal source (+88.8%, B to Z rising at ss, 0.0186 ns and 0.001 pF). With three or four cells on one inverter the output failed in every case: when the pass device between a node and the static pin turns on, the feedback device on that node pulls the pin through it, and three of them held the pin at 0.34 V against the inverter at tt. The Liberty cannot show this, because signoff and the characteriser drive every pin from an ideal source. A cell that fails on a shared driver cannot be used in a block, so each input now has its own inverter inside the cell, and the pins load a driver with gate charge only (3.0 fF at tt, against 14.4 fF for a pin of the first layout).

The fight is now between the input inverter and the feedback device it meets through a pass device, and the feedback devices are sized to lose it with margin.

### Sizing

The devices were sized on the schematic with `scripts/char/sizing_study.tcl`, which runs every single-input change of A and B with a 0.1 ns input and 10 fF on each output and reports the slowest change. It runs at the library's corners and at the skewed corners of the domino configuration, where a ratioed fight is hardest, and it runs each sizing again with the input inverters at half width ("weak" below), which shows whether the inverters win with a margin of two. The run `tclsh scripts/char/sizing_study.tcl signoff/huddle_booth.limits.toml signoff/huddle_booth_domino.limits.toml cells/hb_xor_xnor2_1/hb_xor_xnor2_1.cdl /tmp/sizing` at commit 3f9ed1a printed the slowest change at each corner:

| corner | first sizing | first sizing, weak | wide feedback | wide feedback, weak | as drawn | as drawn, weak |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 553 ps | 569 ps | 379 ps | fails | 427 ps | 445 ps |
| ss, 1.08 V, 125 C | 1,074 ps | 1,101 ps | 686 ps | fails | 779 ps | 803 ps |
| ss, 1.08 V, -40 C | 8,285 ps | 8,349 ps | 3,657 ps | fails | 4,393 ps | 4,412 ps |
| fs, 1.32 V, 125 C | 335 ps | 350 ps | 335 ps | fails | 275 ps | 372 ps |
| sf, 1.08 V, -40 C | 2,372 ps | 2,404 ps | 1,476 ps | fails | 1,775 ps | 1,786 ps |
| ff, 1.32 V, 125 C | 213 ps | 227 ps | 469 ps | fails | 189 ps | 403 ps |

The first sizing is that of finding 2 (PMOS pass 0.5 um, NMOS pass 0.3 um, feedback NMOS 0.15 um, feedback PMOS 0.3 um), and the wide feedback is that of the first layout. The wide feedback is the fastest in the cold, but with half-width input inverters it fails at every corner, so its inverters win by less than a factor of two. The drawn feedback devices give that margin at every corner and cost 20% at ss and -40 C against the wide ones. The first sizing is nearly twice as slow again in the cold. The pass devices were sized on the first layout's schematic over the single-finger widths that the bands hold, and kept.

### Layout

The cell is thirteen sites wide (6.24 um) and uses Metal1 only. From left to right it holds the inverter to Z, the feedback pair, two routing columns, the input inverter of B, the pass pairs, the input inverter of A and the inverter to ZN. The input inverters share their outputs with the outer diffusions of the pass pairs and their supplies with the neighbouring devices. MP6 and MN5 share one poly column, cut in the gap between the bands: the upper gate is tied by a GatPoly strip to the XOR contacts, the lower gate by a strip to the gate of the inverter to Z. XOR leaves the pass pairs on Metal1 track 5 in both directions, which passes the VDD contacts on track 6. XNOR leaves them on track 1, climbs to track 2 beside the input inverter of B to pass its VSS contact, and climbs to track 5 in the first routing column. A_N and B_N cross each other in the pass pairs on tracks 4 and 2. The inverter to ZN takes XOR through a gate contact below its PMOS. The p-diffusion stays 0.18 um inside the cell edges, because Magic grows pSD 0.18 um around it and the cell must not put pSD into a neighbour such as `hb_tap`. The pin access points are in `doc/template.md`.

### Timing and power

From the committed Liberty files, made at commit d6bdb7b. Delays are from the input at 50% to the output at 50%, the slowest side state at each point.

| corner | A, B capacitance | leakage, mean | A to Z at 0.0966 ns and 23.4 fF, rise and fall | A to ZN at the same point, rise and fall | worst delay in the tables |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 3.02, 2.96 fF | 287 pW | 275 ps, 570 ps | 579 ps, 290 ps | 2.32 ns |
| ss, 1.08 V, 125 C | 2.90, 2.84 fF | 1,645 pW | 414 ps, 1,065 ps | 1,078 ps, 446 ps | 3.28 ns |
| ss, 1.08 V, -40 C | 2.90, 2.84 fF | 9.29 pW | 404 ps, 6,017 ps | 5,667 ps, 437 ps | 8.00 ns |

The worst delay is A to Z rising at tt and A to ZN falling at ss, both at 2.5074 ns and 0.3 pF. At ss and -40 C it is B to Z falling at 0.0186 ns and 0.3 pF, and every fall of Z and rise of ZN at that corner carries the 6 ns of the feedback loop. B gives the same figures as A within 3%. The kit's sg13g2_xor2_1 has 5.7 fF on A and leaks 185 pW at tt. `doc/comparison.md` sets energy and delay beside the kit's cells.

The rails bench (`benches/rails.sp`) holds each of the four input vectors 50 ns, entering each from every other one, and reads XOR and XNOR 1 ns before the next change against the rail that the inputs call for. `signoff sim signoff/huddle_booth.toml rails` at commit 9430b49 printed `hb_xor_xnor2_1_pct` = 0.0030 at tt, 0.0014 at ss and 0.0014 at ss -40 C, against the limit of 5% of VDD. For a copy of the cell with the feedback NMOS MN5 removed the bench prints over 50% at tt, because nothing then pulls XOR down at A = B = 1, and a test in `tests/rails.test` holds it to that.

### Driver effect

<!-- driver effect of hb_xor_xnor2_1: generated by scripts/compare.tcl, do not edit by hand -->
Figures from `tclsh scripts/compare.tcl -jobs 8 signoff/huddle_booth.limits.toml build/compare doc/comparison.md doc/cells.md` at commit `3f9ed1a`.

No input of `hb_xor_xnor2_1` feeds pass-device diffusion in its extracted netlist: each pin reaches only gates, so a real driver sees the gate load that the Liberty's pin capacitance gives, and there is no driver effect to measure.
<!-- end of the driver effect of hb_xor_xnor2_1 -->

## hb_booth_enc_1

The encoder is the MUX-AND encoder of the thesis ("64 x 64 Bit Multiplier Using Pass Logic", Section 4.5) for the Booth group (B2, B1, B0) = (y(2i+1), y(2i), y(2i-1)). It gives NEG = B2, SHIFT = !(B1 ^ B0) and ZERO = !(B2 ^ B1) & SHIFT, the thesis's Neg, SFT and W. The recoded digit is zero for 000 and 111, where ZERO is 1, and the row's correction bit is NEG & !ZERO, because NEG is 1 for 111 as well.

| device | type | gate | between | W (um) |
| --- | --- | --- | --- | --- |
| MNB2, MPB2 | inverter to B2_N | B2 | | 0.42, 0.68 |
| MNB0, MPB0 | inverter to B0_N | B0 | | 0.42, 0.68 |
| MNB1, MPB1 | inverter to B1_N | B1 | | 0.68, 1.10 |
| MNT, MPT | inverter to B1_T | B1_N | | 0.68, 1.10 |
| MNS1, MPS1 | transmission gate, on for B0 = 0 | B0_N, B0 | SHIFT_N and B1_T | 0.42, 0.68 |
| MNS2, MPS2 | transmission gate, on for B0 = 1 | B0, B0_N | SHIFT_N and B1_N | 0.42, 0.68 |
| MNU1, MPU1 | transmission gate, on for B2 = 0 | B2_N, B2 | U_N and B1_T | 0.42, 0.68 |
| MNU2, MPU2 | transmission gate, on for B2 = 1 | B2, B2_N | U_N and B1_N | 0.42, 0.68 |
| MNN, MPN | inverter to NEG | B2_N | | 0.68, 1.10 |
| MNH, MPH | inverter to SHIFT | SHIFT_N | | 0.68, 1.10 |
| MNZ1, MNZ2, MPZ1, MPZ2 | NOR2 to ZERO | SHIFT_N, U_N | | 0.42, 1.10 in series |

Two transmission-gate multiplexers form the two XORs: SHIFT_N = B0 ? B1_N : B1_T is B1 ^ B0, and U_N = B2 ? B1_N : B1_T is B2 ^ B1, the complement of the thesis's U. The AND of the thesis (W = U & SFT) is the NOR of the two XOR nodes. Both multiplexers pass the same two restored levels of B1, so every pass node is driven through an open transmission gate to a full rail in every input state, and no node is held by feedback. B0 and B2 only switch gates, and B1 reaches the pass network through its own two inverters, so every pin loads its driver with gate charge alone. The outputs are restored by two inverters and a NOR gate, and each is sized like `hb_inv_1` (the NOR's series PMOS at the full band width). The port order is B2, B1, B0, NEG, SHIFT, ZERO, VDD, VSS, and the description names SHIFT_N and U_N as probes.

The thesis's encoder builds the two XORs from its feedback XOR-XNOR gate and counts 16 transistors. Ours has 24. Six go to the input inverters of B2 and B0, which the multiplexers need as select complements anyway, four to the two levels of B1, and the rest restore the outputs. We did not use the feedback gate here: the encoder's outputs fan out to a whole row of selectors, and in `hb_xor_xnor2_1` the same loop costs 4 ns at ss and -40 C.

### Layout

The cell is 23 sites wide (11.04 um) and uses Metal1 only. From west to east it holds the B0 inverter, the SHIFT_N multiplexer, the inverters to B1_T and B1_N with a shared supply column, the U_N multiplexer, the B2 and NEG inverters, and the NOR with the SHIFT inverter. Each multiplexer is drawn like the selector's, with its PMOS half one column off its NMOS half, and the U_N multiplexer is the mirror image of the other. The drain of B1_T shares diffusion with the SHIFT_N multiplexer and that of B1_N with the U_N multiplexer. B0 and B2 reach the shared gate column of their multiplexer through a poly branch between the bands, and their complements reach the split gates through a poly lane along the top. B1_N runs on track 1, B1_T and SHIFT_N at the height of the PMOS contacts, and U_N on track 1 into the gap at the NOR. The pair of B1 inverters has three wires to let through, which sets its width. The pin access points are in `doc/template.md`. The kit has no Booth encoder, and the kit cells that Yosys and ABC map the same function onto (sg13g2_xnor2_1, sg13g2_nand3_1, sg13g2_o21ai_1 and sg13g2_or2_1, with NEG as a wire) are just as wide, 11.04 um, in 41.73 um2 against our 32.46 um2 (0.78, `make kit-mapping`).

### Driver effect

<!-- driver effect of hb_booth_enc_1: generated by scripts/compare.tcl, do not edit by hand -->
Figures from `tclsh scripts/compare.tcl -effect hb_booth_enc_1 -jobs 8 signoff/huddle_booth.limits.toml build/effect/hb_booth_enc_1 doc/cells.md` at commit `f7f37b3`.

No input of `hb_booth_enc_1` feeds pass-device diffusion in its extracted netlist: each pin reaches only gates, so a real driver sees the gate load that the Liberty's pin capacitance gives, and there is no driver effect to measure.
<!-- end of the driver effect of hb_booth_enc_1 -->

## hb_booth_sel_1

The selector gives one bit of a partial product, PP = !ZERO & ((SHIFT ? XL : X) ^ NEG), where X is x(n) and XL is x(n-1). It is the selector of the thesis's MUX-AND design (Section 4.5): a transmission-gate multiplexer, an XOR with NEG, and a NOR output stage, which is static here. Its data inputs are buffered inside the cell, for the reason given below.

| device | type | gate | between | W (um) |
| --- | --- | --- | --- | --- |
| MNA, MPA | inverter to X_N | X | | 0.68, 1.10 |
| MNB, MPB | inverter to XL_N | XL | | 0.68, 1.10 |
| MNS, MPS | inverter to SHIFT_N | SHIFT | | 0.42, 0.68 |
| MNG, MPG | inverter to NEG_N | NEG | | 0.42, 0.68 |
| MNT, MPT | inverter to NEG_T | NEG_N | | 0.42, 0.68 |
| MNX, MPX | transmission gate, on for SHIFT = 0 | SHIFT_N, SHIFT | M_N and X_N | 0.42, 0.68 |
| MNL, MPL | transmission gate, on for SHIFT = 1 | SHIFT, SHIFT_N | M_N and XL_N | 0.42, 0.68 |
| MNP, MPP | transmission gate, on for NEG = 0 | NEG_N, NEG_T | SEL_N and M_N | 0.42, 0.68 |
| MNI, MPI | inverter powered from NEG_N and NEG_T | M_N | SEL_N and NEG_N, SEL_N and NEG_T | 0.42, 0.68 |
| MNZ, MNO, MPZ, MPO | NOR2 to PP | ZERO, SEL_N | | 0.42, 1.10 in series |

M_N is the multiplexer's output, the complement of the selected bit. SEL_N is the XOR of M_N and NEG: for NEG = 0 the transmission gate passes M_N, and for NEG = 1 the pair MNI and MPI, whose sources then sit on NEG_N (0) and NEG_T (1), inverts M_N. With NEG = 0 the pair's sources are reversed and it drives SEL_N weakly toward the level that the open gate passes, so the two never fight. PP is the NOR of ZERO and SEL_N. Every pass node is driven to a full rail through an open transmission gate or a complementary pair in every input state, and every pin drives gates only. The port order is X, XL, NEG, SHIFT, ZERO, PP, VDD, VSS, and the description names M_N and SEL_N as probes.

The thesis counts 13 transistors for its selector, with a transmission-gate NOR and without the select inverters. Ours has 22: the inverters for SHIFT_N and NEG_N, which the multiplexer and the XOR need because the encoder gives one rail of each, the four devices of the static NOR, which restores PP, and six for the input buffers of X, XL and NEG.

### Why the inputs are buffered

The first layout (commit 0e4d737, 16 devices and 16 sites) passed X and XL to the multiplexer's diffusion and NEG to the sources of the XOR's pair. `tclsh scripts/compare.tcl -effect hb_booth_sel_1` at commit 55c3100 drove those pins from an extracted `hb_inv_1` in place of an ideal source (`doc/cells.md` at commit b701889 holds every row). With one cell on the inverter the worst arc was 60.9 ps slower (+35.6%, SHIFT to PP rising at ss and -40 C, 0.0186 ns and 1 fF), and with four cells 235.0 ps (+137.5%). The switching pin itself, driven through the inverter, added up to 52.3 ps (+29.9%, X to PP falling at ss and -40 C) with one cell. No output failed with up to four cells on one inverter, since the multiplexer has no feedback device that fights the driver, but every arc through X, XL or NEG was past what the block can absorb at every corner (5% of the delay or 2 ps). In the block each x bit feeds X of one selector and XL of the next in each of four rows, and NEG feeds a whole row, so the Liberty would have understated those arcs by far more. Each of the three pins now has its own inverter inside the cell, and the multiplexer passes X_N and XL_N. NEG keeps NEG_N for the transmission gate and gets NEG_T, a restored copy of itself, for the pair's sources.

### Driver effect

<!-- driver effect of hb_booth_sel_1: generated by scripts/compare.tcl, do not edit by hand -->
Figures from `tclsh scripts/compare.tcl -effect hb_booth_sel_1 -jobs 3 signoff/huddle_booth.limits.toml /work/scratch/compare2/sel_extracted doc/cells.md` at commit `55c3100`.

X, XL and NEG of `hb_booth_sel_1` feed pass-device diffusion in its extracted netlist. The Liberty drives every pin from an ideal source. Below, an extracted `hb_inv_1` drives the passed pins instead, where they are side inputs of an arc and where they are its switching pin. `PP` carries the load of the row. In the columns for more cells the inverter drives that pin of that many copies of the cell, whose other pins share their sources, up to the 4 inputs that a driver in the block carries.

We count a driver effect as absorbed by the block where the added delay stays within 5% of the ideal-source delay or 2 ps, whichever is larger, which is the tolerance that signoff allows between a Liberty table and its own simulation.

#### Passed side pins

For every arc and sensitising side state the switching pin is an ideal ramp, as in the Liberty. The passed side pins are driven either by ideal DC sources or each by its own extracted `hb_inv_1` whose input is held at the complement. The inverters drive every passed side pin of an arc at once, so a row does not tell which of them causes its effect. The source energy is what the ideal sources of the passed side pins deliver until every node has settled (the integral of V times i), summed over those pins. With one cell on the inverter the worst effect is +60.9 ps on 171.0 ps (+35.6%), on SHIFT to PP rise with X = 1, XL = 0, NEG = 0, ZERO = 0 at ss_cold, 0.0186 ns and 0.001 pF, against a limit of 8.5 ps there. With 4 cells on the inverter it is +235.0 ps on 171.0 ps (+137.5%), on SHIFT to PP rise with X = 1, XL = 0, NEG = 0, ZERO = 0 at ss_cold, 0.0186 ns and 0.001 pF, against a limit of 8.5 ps. The block cannot absorb this driver effect, and X, XL and NEG must be buffered inside the cell.

At tt, 1.20 V, 25 C:

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 94.5 | 106.1 | +11.6 | +12.3 | +23.6 | +35.9 | +48.3 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 261.6 | 273.9 | +12.3 | +4.7 | +25.7 | +40.3 | +55.5 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 586.7 | 600.4 | +13.8 | +2.3 | +27.9 | +42.3 | +57.0 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 124.7 | 125.3 | +0.6 | +0.5 | +0.9 | +1.1 | +1.1 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 256.8 | 257.1 | +0.4 | +0.1 | +0.7 | +0.9 | +1.2 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 507.5 | 507.6 | +0.0 | +0.0 | +0.1 | +0.2 | +0.3 | 0.0 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 98.1 | 97.4 | -0.7 | -0.7 | -1.4 | -2.1 | -2.8 | -1.7 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 229.7 | 229.4 | -0.3 | -0.1 | -0.5 | -0.8 | -1.0 | -1.7 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 500.8 | 500.7 | -0.1 | -0.0 | -0.2 | -0.3 | -0.4 | -1.7 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 91.5 | 92.5 | +1.0 | +1.1 | +2.2 | +3.3 | +4.3 | 1.7 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 255.1 | 256.0 | +0.8 | +0.3 | +1.7 | +2.5 | +3.2 | 1.7 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 589.2 | 589.6 | +0.4 | +0.1 | +0.8 | +1.2 | +1.5 | 1.7 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 94.5 | 106.1 | +11.6 | +12.3 | +23.6 | +35.9 | +48.3 | -0.5 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 261.6 | 273.9 | +12.3 | +4.7 | +25.7 | +40.3 | +55.5 | -0.5 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 586.7 | 600.4 | +13.8 | +2.3 | +27.9 | +42.3 | +57.0 | -0.5 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 124.7 | 125.3 | +0.6 | +0.5 | +1.0 | +1.1 | +1.1 | 0.5 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 256.8 | 257.1 | +0.4 | +0.1 | +0.7 | +0.9 | +1.2 | 0.5 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 507.5 | 507.6 | +0.0 | +0.0 | +0.1 | +0.2 | +0.3 | 0.5 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 98.1 | 97.4 | -0.7 | -0.7 | -1.4 | -2.1 | -2.8 | -2.2 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 229.7 | 229.4 | -0.3 | -0.1 | -0.5 | -0.8 | -1.0 | -2.2 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 500.8 | 500.7 | -0.1 | -0.0 | -0.2 | -0.3 | -0.4 | -2.2 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 91.5 | 92.5 | +1.0 | +1.1 | +2.2 | +3.3 | +4.3 | 2.2 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 255.1 | 256.0 | +0.8 | +0.3 | +1.7 | +2.5 | +3.2 | 2.2 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 589.2 | 589.6 | +0.4 | +0.1 | +0.8 | +1.1 | +1.5 | 2.2 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 96.4 | 108.0 | +11.5 | +12.0 | +23.5 | +35.7 | +48.1 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 261.8 | 274.2 | +12.3 | +4.7 | +25.7 | +40.3 | +55.5 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 586.1 | 599.8 | +13.8 | +2.3 | +27.9 | +42.3 | +56.9 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 120.5 | 121.1 | +0.6 | +0.5 | +0.9 | +1.1 | +1.1 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 254.0 | 254.4 | +0.4 | +0.1 | +0.7 | +1.0 | +1.2 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 505.0 | 505.0 | +0.1 | +0.0 | +0.1 | +0.2 | +0.3 | 0.0 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 100.2 | 99.5 | -0.7 | -0.7 | -1.4 | -2.1 | -2.7 | -1.7 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 230.3 | 230.0 | -0.3 | -0.1 | -0.5 | -0.8 | -1.0 | -1.7 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 500.5 | 500.4 | -0.1 | -0.0 | -0.2 | -0.3 | -0.4 | -1.7 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 86.9 | 88.0 | +1.1 | +1.2 | +2.2 | +3.4 | +4.5 | 1.7 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 252.0 | 252.9 | +0.9 | +0.3 | +1.7 | +2.5 | +3.3 | 1.7 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 587.1 | 587.5 | +0.4 | +0.1 | +0.8 | +1.1 | +1.5 | 1.7 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 96.4 | 108.0 | +11.5 | +12.0 | +23.5 | +35.7 | +48.1 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 261.8 | 274.2 | +12.3 | +4.7 | +25.7 | +40.3 | +55.5 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 586.1 | 599.8 | +13.8 | +2.3 | +27.9 | +42.3 | +56.9 | -0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 120.5 | 121.1 | +0.6 | +0.5 | +0.9 | +1.1 | +1.1 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 254.0 | 254.4 | +0.4 | +0.1 | +0.7 | +1.0 | +1.2 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 505.0 | 505.0 | +0.1 | +0.0 | +0.1 | +0.2 | +0.3 | 0.2 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 100.2 | 99.5 | -0.7 | -0.7 | -1.4 | -2.1 | -2.7 | -1.9 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 230.3 | 230.0 | -0.3 | -0.1 | -0.5 | -0.8 | -1.0 | -1.9 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 500.5 | 500.4 | -0.1 | -0.0 | -0.2 | -0.3 | -0.4 | -1.9 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 86.9 | 88.0 | +1.1 | +1.2 | +2.2 | +3.4 | +4.5 | 1.9 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 252.0 | 252.9 | +0.9 | +0.3 | +1.7 | +2.5 | +3.3 | 1.9 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 587.1 | 587.5 | +0.4 | +0.1 | +0.8 | +1.1 | +1.5 | 1.9 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 68.9 | 73.6 | +4.7 | +6.8 | +8.6 | +12.0 | +14.9 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 235.7 | 242.7 | +7.0 | +3.0 | +13.9 | +20.7 | +27.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 536.6 | 544.3 | +7.7 | +1.4 | +16.3 | +23.5 | +30.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 120.3 | 121.5 | +1.2 | +1.0 | +1.9 | +2.4 | +2.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 253.7 | 254.9 | +1.2 | +0.5 | +2.3 | +3.1 | +3.8 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 494.2 | 494.7 | +0.6 | +0.1 | +1.1 | +1.7 | +2.2 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 69.0 | 73.8 | +4.8 | +7.0 | +8.9 | +12.4 | +15.5 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 235.7 | 242.7 | +7.0 | +3.0 | +14.0 | +20.8 | +27.5 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 536.6 | 544.3 | +7.7 | +1.4 | +16.3 | +23.5 | +30.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 120.3 | 121.6 | +1.2 | +1.0 | +2.1 | +2.6 | +2.8 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 253.7 | 254.9 | +1.2 | +0.5 | +2.3 | +3.2 | +3.9 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 494.2 | 494.7 | +0.5 | +0.1 | +1.1 | +1.7 | +2.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 68.9 | 73.6 | +4.7 | +6.8 | +8.6 | +12.0 | +14.9 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 235.7 | 242.7 | +7.0 | +3.0 | +13.9 | +20.7 | +27.3 | -0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 536.6 | 544.3 | +7.7 | +1.4 | +16.3 | +23.5 | +30.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 120.3 | 121.5 | +1.2 | +1.0 | +1.9 | +2.4 | +2.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 253.7 | 254.9 | +1.2 | +0.5 | +2.3 | +3.1 | +3.8 | -0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 494.2 | 494.7 | +0.6 | +0.1 | +1.1 | +1.7 | +2.2 | -0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 93.5 | 99.1 | +5.6 | +5.9 | +8.8 | +10.8 | +12.0 | 4.9 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 225.0 | 238.2 | +13.2 | +5.8 | +24.2 | +33.7 | +41.7 | 4.2 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 443.8 | 457.5 | +13.7 | +3.1 | +27.2 | +40.5 | +53.2 | 4.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 69.1 | 70.1 | +1.0 | +1.4 | +1.8 | +2.3 | +2.8 | 1.4 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 241.7 | 242.4 | +0.7 | +0.3 | +1.2 | +1.7 | +2.1 | 1.5 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 592.8 | 593.2 | +0.4 | +0.1 | +0.8 | +1.2 | +1.5 | 1.7 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 93.5 | 98.8 | +5.2 | +5.6 | +8.1 | +9.8 | +10.8 | 4.9 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 225.0 | 238.1 | +13.0 | +5.8 | +23.8 | +33.0 | +40.5 | 4.2 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 443.8 | 457.5 | +13.7 | +3.1 | +27.1 | +40.3 | +52.8 | 4.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 69.1 | 70.1 | +1.0 | +1.5 | +1.8 | +2.3 | +2.8 | 1.4 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 241.7 | 242.4 | +0.7 | +0.3 | +1.2 | +1.7 | +2.1 | 1.5 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 592.8 | 593.2 | +0.4 | +0.1 | +0.8 | +1.2 | +1.5 | 1.7 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 69.0 | 73.8 | +4.8 | +7.0 | +8.9 | +12.4 | +15.5 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 235.7 | 242.7 | +7.0 | +3.0 | +14.0 | +20.8 | +27.5 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 536.6 | 544.3 | +7.7 | +1.4 | +16.3 | +23.5 | +30.6 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 120.3 | 121.6 | +1.2 | +1.0 | +2.1 | +2.6 | +2.8 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 253.7 | 254.9 | +1.2 | +0.5 | +2.3 | +3.2 | +3.9 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 494.2 | 494.7 | +0.5 | +0.1 | +1.1 | +1.7 | +2.3 | 0.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 93.5 | 98.8 | +5.2 | +5.6 | +8.2 | +9.8 | +10.8 | 4.9 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 225.0 | 238.1 | +13.0 | +5.8 | +23.8 | +33.0 | +40.5 | 4.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 443.8 | 457.5 | +13.7 | +3.1 | +27.1 | +40.3 | +52.8 | 4.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 69.1 | 70.1 | +1.0 | +1.5 | +1.8 | +2.3 | +2.8 | 1.4 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 241.7 | 242.4 | +0.7 | +0.3 | +1.2 | +1.7 | +2.1 | 1.5 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 592.8 | 593.2 | +0.4 | +0.1 | +0.8 | +1.2 | +1.5 | 1.7 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 93.5 | 99.1 | +5.5 | +5.9 | +8.8 | +10.8 | +12.0 | 4.9 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 225.0 | 238.2 | +13.2 | +5.8 | +24.2 | +33.7 | +41.7 | 4.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 443.8 | 457.5 | +13.7 | +3.1 | +27.2 | +40.5 | +53.2 | 4.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 69.1 | 70.1 | +1.0 | +1.4 | +1.8 | +2.3 | +2.8 | 1.4 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 241.7 | 242.4 | +0.7 | +0.3 | +1.2 | +1.7 | +2.1 | 1.5 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 592.8 | 593.2 | +0.4 | +0.1 | +0.8 | +1.2 | +1.5 | 1.7 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 122.1 | 152.3 | +30.2 | +24.7 | +61.0 | +92.1 | +122.7 | 8.8 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 291.6 | 323.1 | +31.5 | +10.8 | +64.1 | +97.4 | +131.0 | 8.8 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 597.6 | 630.8 | +33.1 | +5.5 | +62.2 | +95.6 | +131.7 | 8.9 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 151.1 | 163.0 | +11.9 | +7.9 | +25.6 | +41.4 | +58.3 | 1.3 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 287.8 | 299.9 | +12.1 | +4.2 | +25.5 | +40.2 | +55.8 | 1.5 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 510.0 | 522.1 | +12.2 | +2.4 | +25.9 | +40.0 | +54.5 | 1.9 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 125.0 | 151.1 | +26.1 | +20.9 | +53.7 | +82.0 | +110.4 | 12.0 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 264.7 | 299.8 | +35.1 | +13.3 | +71.6 | +108.3 | +145.0 | 12.1 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 493.2 | 530.7 | +37.5 | +7.6 | +77.6 | +119.0 | +160.6 | 12.5 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 117.1 | 134.5 | +17.4 | +14.9 | +37.1 | +59.1 | +82.4 | 2.9 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 288.1 | 309.7 | +21.5 | +7.5 | +45.7 | +71.9 | +99.4 | 3.0 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 588.5 | 610.8 | +22.3 | +3.8 | +45.9 | +72.0 | +98.7 | 3.3 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 131.1 | 145.4 | +14.3 | +10.9 | +29.4 | +45.2 | +61.2 | 0.1 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 267.0 | 280.3 | +13.3 | +5.0 | +27.1 | +41.4 | +56.1 | 0.0 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 501.2 | 516.9 | +15.7 | +3.1 | +30.2 | +44.0 | +57.4 | 0.2 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 105.8 | 139.5 | +33.7 | +31.9 | +66.1 | +97.3 | +127.5 | 7.6 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 272.4 | 305.4 | +33.0 | +12.1 | +66.1 | +99.2 | +132.0 | 7.5 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 581.4 | 614.6 | +33.2 | +5.7 | +67.0 | +98.3 | +132.7 | 7.7 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 99.0 | 120.0 | +21.0 | +21.2 | +42.8 | +65.3 | +88.0 | 1.8 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 270.6 | 293.8 | +23.2 | +8.6 | +48.1 | +74.4 | +101.6 | 1.8 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 596.1 | 619.4 | +23.3 | +3.9 | +47.0 | +69.6 | +92.6 | 2.0 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 112.8 | 143.2 | +30.4 | +26.9 | +59.7 | +88.4 | +116.7 | 11.0 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 249.9 | 287.7 | +37.8 | +15.1 | +75.4 | +112.7 | +149.6 | 10.9 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 496.0 | 535.8 | +39.8 | +8.0 | +77.8 | +115.4 | +152.7 | 11.1 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 27.4 | 27.3 | -0.0 | -0.1 | -0.0 | -0.0 | -0.0 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 154.0 | 153.9 | -0.1 | -0.0 | -0.1 | -0.1 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 426.3 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 35.4 | 35.4 | +0.0 | +0.0 | +0.0 | +0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 193.7 | 194.5 | +0.8 | +0.4 | +1.6 | +2.3 | +2.9 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 508.7 | 509.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.7 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 27.4 | 27.3 | -0.0 | -0.1 | -0.0 | -0.0 | -0.0 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 154.0 | 153.9 | -0.1 | -0.0 | -0.1 | -0.1 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 426.3 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 35.4 | 35.4 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 193.7 | 194.5 | +0.8 | +0.4 | +1.6 | +2.3 | +2.9 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 508.7 | 509.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.7 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 27.5 | 27.4 | -0.2 | -0.6 | -0.2 | -0.3 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 154.0 | 154.0 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 426.4 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 35.0 | 35.4 | +0.4 | +1.0 | +0.5 | +0.5 | +0.6 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 192.4 | 193.1 | +0.8 | +0.4 | +1.6 | +2.4 | +3.2 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 507.6 | 508.3 | +0.6 | +0.1 | +1.3 | +2.0 | +2.6 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 27.4 | 27.3 | -0.0 | -0.1 | -0.0 | -0.0 | -0.0 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 154.0 | 153.9 | -0.1 | -0.0 | -0.1 | -0.1 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 426.3 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 35.4 | 35.4 | +0.0 | +0.0 | +0.0 | +0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 193.7 | 194.5 | +0.8 | +0.4 | +1.6 | +2.3 | +2.8 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 508.7 | 509.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.7 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 27.5 | 27.4 | -0.2 | -0.6 | -0.2 | -0.3 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 154.0 | 154.0 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 426.4 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 35.0 | 35.4 | +0.4 | +1.0 | +0.5 | +0.5 | +0.6 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 192.4 | 193.1 | +0.8 | +0.4 | +1.6 | +2.4 | +3.2 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 507.6 | 508.3 | +0.6 | +0.1 | +1.3 | +2.0 | +2.6 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 27.4 | 27.3 | -0.0 | -0.1 | -0.0 | -0.0 | -0.0 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 154.0 | 153.9 | -0.1 | -0.0 | -0.1 | -0.1 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 426.3 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 35.4 | 35.4 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 193.7 | 194.5 | +0.8 | +0.4 | +1.6 | +2.3 | +2.9 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 508.7 | 509.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.7 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 27.5 | 27.4 | -0.2 | -0.6 | -0.2 | -0.3 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 154.0 | 154.0 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 426.4 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 35.0 | 35.4 | +0.4 | +1.0 | +0.5 | +0.5 | +0.6 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 192.4 | 193.1 | +0.8 | +0.4 | +1.6 | +2.4 | +3.2 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 507.6 | 508.3 | +0.6 | +0.1 | +1.3 | +2.0 | +2.6 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 27.5 | 27.4 | -0.2 | -0.6 | -0.2 | -0.3 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 154.0 | 154.0 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 426.4 | 426.3 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 35.0 | 35.4 | +0.4 | +1.0 | +0.5 | +0.5 | +0.6 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 192.4 | 193.1 | +0.8 | +0.4 | +1.6 | +2.4 | +3.2 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 507.6 | 508.3 | +0.6 | +0.1 | +1.3 | +2.0 | +2.6 | -0.0 |

At ss, 1.08 V, 125 C:

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 152.5 | 171.9 | +19.4 | +12.7 | +39.8 | +61.1 | +82.8 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 394.8 | 416.1 | +21.3 | +5.4 | +44.9 | +70.5 | +97.4 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 879.6 | 898.5 | +18.9 | +2.2 | +41.0 | +64.9 | +89.7 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 202.4 | 203.3 | +1.0 | +0.5 | +1.5 | +1.7 | +1.7 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 400.6 | 401.3 | +0.7 | +0.2 | +1.3 | +1.8 | +2.1 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 779.8 | 780.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 0.0 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 161.2 | 160.1 | -1.1 | -0.7 | -2.2 | -3.2 | -4.1 | -1.3 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 357.9 | 357.4 | -0.5 | -0.2 | -1.0 | -1.5 | -1.9 | -1.3 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 744.1 | 743.9 | -0.2 | -0.0 | -0.4 | -0.6 | -0.8 | -1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 151.9 | 153.6 | +1.6 | +1.1 | +3.4 | +5.2 | +7.0 | 1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 390.5 | 392.0 | +1.5 | +0.4 | +3.1 | +4.7 | +6.3 | 1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 870.2 | 871.1 | +0.9 | +0.1 | +1.8 | +2.6 | +3.4 | 1.3 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 152.5 | 171.9 | +19.4 | +12.7 | +39.8 | +61.1 | +82.8 | -0.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 394.8 | 416.1 | +21.3 | +5.4 | +44.9 | +70.5 | +97.4 | -0.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 879.6 | 898.5 | +18.9 | +2.1 | +41.0 | +64.9 | +89.7 | -0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 202.3 | 203.3 | +1.0 | +0.5 | +1.5 | +1.7 | +1.7 | 0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 400.5 | 401.3 | +0.7 | +0.2 | +1.3 | +1.8 | +2.1 | 0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 779.8 | 780.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 0.4 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 161.2 | 160.1 | -1.1 | -0.7 | -2.2 | -3.2 | -4.1 | -1.7 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 357.9 | 357.4 | -0.5 | -0.1 | -1.0 | -1.5 | -1.9 | -1.7 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 744.1 | 743.9 | -0.2 | -0.0 | -0.4 | -0.6 | -0.8 | -1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 151.9 | 153.6 | +1.6 | +1.1 | +3.4 | +5.3 | +7.1 | 1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 390.5 | 392.0 | +1.5 | +0.4 | +3.1 | +4.7 | +6.3 | 1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 870.2 | 871.1 | +0.9 | +0.1 | +1.8 | +2.6 | +3.4 | 1.7 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 156.2 | 175.5 | +19.3 | +12.4 | +39.6 | +60.7 | +82.2 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.9 | 417.2 | +21.2 | +5.4 | +44.8 | +70.4 | +97.3 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 879.2 | 898.0 | +18.8 | +2.1 | +40.8 | +64.7 | +89.5 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 194.9 | 195.9 | +1.0 | +0.5 | +1.4 | +1.6 | +1.6 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.5 | 396.2 | +0.7 | +0.2 | +1.4 | +1.8 | +2.1 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 775.9 | 776.2 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 0.0 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 164.8 | 163.7 | -1.1 | -0.6 | -2.1 | -3.1 | -4.0 | -1.3 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 359.7 | 359.1 | -0.5 | -0.1 | -1.0 | -1.5 | -1.9 | -1.3 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 744.1 | 743.9 | -0.2 | -0.0 | -0.4 | -0.6 | -0.8 | -1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 144.1 | 145.8 | +1.7 | +1.2 | +3.5 | +5.4 | +7.3 | 1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 384.9 | 386.4 | +1.6 | +0.4 | +3.2 | +4.8 | +6.4 | 1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 866.3 | 867.2 | +0.9 | +0.1 | +1.8 | +2.6 | +3.4 | 1.3 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 156.2 | 175.5 | +19.3 | +12.4 | +39.6 | +60.7 | +82.2 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.9 | 417.2 | +21.2 | +5.4 | +44.8 | +70.4 | +97.3 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 879.2 | 898.0 | +18.8 | +2.1 | +40.8 | +64.7 | +89.5 | -0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 194.9 | 195.9 | +1.0 | +0.5 | +1.4 | +1.6 | +1.5 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.5 | 396.2 | +0.7 | +0.2 | +1.4 | +1.8 | +2.1 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 775.9 | 776.2 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 0.2 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 164.8 | 163.7 | -1.1 | -0.6 | -2.1 | -3.1 | -4.0 | -1.5 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 359.7 | 359.1 | -0.5 | -0.1 | -1.0 | -1.5 | -1.9 | -1.5 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 744.1 | 743.9 | -0.2 | -0.0 | -0.4 | -0.6 | -0.8 | -1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 144.1 | 145.8 | +1.7 | +1.2 | +3.5 | +5.4 | +7.3 | 1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 384.9 | 386.4 | +1.6 | +0.4 | +3.2 | +4.8 | +6.4 | 1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 866.3 | 867.2 | +0.9 | +0.1 | +1.8 | +2.6 | +3.5 | 1.5 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 110.4 | 119.0 | +8.6 | +7.8 | +15.9 | +22.2 | +27.6 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 357.4 | 369.7 | +12.3 | +3.4 | +24.7 | +36.9 | +48.9 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 822.1 | 834.1 | +12.0 | +1.5 | +23.9 | +35.8 | +47.8 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 191.6 | 193.4 | +1.8 | +1.0 | +3.0 | +3.7 | +4.1 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 394.5 | 396.8 | +2.3 | +0.6 | +4.2 | +5.6 | +6.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 765.6 | 766.9 | +1.3 | +0.2 | +2.6 | +3.9 | +5.0 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 110.5 | 119.3 | +8.8 | +8.0 | +16.4 | +23.0 | +28.7 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 357.4 | 369.7 | +12.3 | +3.4 | +24.7 | +37.1 | +49.2 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 822.1 | 834.1 | +12.0 | +1.5 | +23.9 | +35.9 | +47.9 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 191.6 | 193.5 | +1.9 | +1.0 | +3.2 | +4.0 | +4.4 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 394.5 | 396.9 | +2.4 | +0.6 | +4.3 | +5.8 | +7.0 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 765.6 | 766.9 | +1.3 | +0.2 | +2.6 | +3.9 | +5.1 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 110.4 | 119.0 | +8.6 | +7.8 | +15.9 | +22.2 | +27.6 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 357.4 | 369.7 | +12.3 | +3.4 | +24.7 | +36.9 | +48.9 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 822.1 | 834.1 | +12.0 | +1.5 | +23.9 | +35.8 | +47.8 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 191.6 | 193.4 | +1.8 | +1.0 | +3.0 | +3.7 | +4.1 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 394.5 | 396.8 | +2.3 | +0.6 | +4.2 | +5.6 | +6.6 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 765.6 | 766.9 | +1.3 | +0.2 | +2.6 | +3.9 | +5.0 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 154.4 | 165.5 | +11.1 | +7.2 | +18.6 | +23.8 | +27.5 | 4.1 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 356.1 | 378.8 | +22.7 | +6.4 | +42.6 | +59.7 | +74.4 | 3.6 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 716.0 | 738.6 | +22.6 | +3.2 | +45.3 | +67.3 | +88.3 | 3.5 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 108.2 | 110.1 | +1.9 | +1.7 | +3.3 | +4.5 | +5.3 | 1.1 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 358.1 | 359.3 | +1.2 | +0.3 | +2.2 | +3.1 | +3.8 | 1.2 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 857.6 | 858.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.6 | 1.2 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 154.4 | 165.1 | +10.7 | +6.9 | +17.6 | +22.2 | +25.5 | 4.1 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 356.1 | 378.7 | +22.5 | +6.3 | +42.0 | +58.6 | +72.7 | 3.6 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 716.1 | 738.6 | +22.6 | +3.1 | +45.2 | +67.0 | +87.8 | 3.5 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 108.2 | 110.2 | +1.9 | +1.8 | +3.4 | +4.5 | +5.3 | 1.1 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 358.1 | 359.3 | +1.2 | +0.3 | +2.2 | +3.1 | +3.8 | 1.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 857.6 | 858.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.6 | 1.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 110.5 | 119.3 | +8.8 | +8.0 | +16.4 | +23.0 | +28.7 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 357.4 | 369.7 | +12.3 | +3.4 | +24.7 | +37.1 | +49.2 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 822.1 | 834.1 | +12.0 | +1.5 | +23.9 | +35.9 | +47.9 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 191.6 | 193.5 | +1.9 | +1.0 | +3.2 | +4.0 | +4.4 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 394.5 | 396.9 | +2.4 | +0.6 | +4.3 | +5.8 | +7.0 | 0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 765.6 | 766.9 | +1.3 | +0.2 | +2.6 | +3.9 | +5.1 | 0.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 154.4 | 165.1 | +10.7 | +6.9 | +17.6 | +22.2 | +25.5 | 4.1 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 356.1 | 378.7 | +22.5 | +6.3 | +42.0 | +58.6 | +72.7 | 3.6 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 716.1 | 738.6 | +22.6 | +3.1 | +45.2 | +67.0 | +87.8 | 3.5 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 108.2 | 110.2 | +1.9 | +1.8 | +3.4 | +4.5 | +5.3 | 1.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 358.1 | 359.3 | +1.2 | +0.3 | +2.2 | +3.1 | +3.8 | 1.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 857.6 | 858.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.6 | 1.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 154.4 | 165.5 | +11.1 | +7.2 | +18.6 | +23.8 | +27.5 | 4.1 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 356.1 | 378.8 | +22.7 | +6.4 | +42.6 | +59.7 | +74.4 | 3.6 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 716.0 | 738.6 | +22.6 | +3.2 | +45.3 | +67.3 | +88.3 | 3.5 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 108.2 | 110.1 | +1.9 | +1.7 | +3.3 | +4.5 | +5.3 | 1.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 358.1 | 359.3 | +1.2 | +0.3 | +2.2 | +3.1 | +3.8 | 1.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 857.6 | 858.4 | +0.7 | +0.1 | +1.4 | +2.0 | +2.6 | 1.2 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 196.9 | 246.3 | +49.4 | +25.1 | +99.9 | +150.8 | +201.1 | 7.1 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 443.5 | 496.0 | +52.5 | +11.8 | +107.3 | +163.5 | +220.2 | 7.1 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 917.1 | 969.6 | +52.5 | +5.7 | +104.3 | +158.0 | +213.7 | 7.8 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 242.4 | 262.5 | +20.1 | +8.3 | +43.9 | +71.4 | +101.0 | 1.1 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 448.9 | 469.7 | +20.8 | +4.6 | +44.9 | +71.8 | +100.5 | 1.2 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 816.1 | 836.8 | +20.7 | +2.5 | +42.4 | +66.3 | +91.7 | 1.5 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 202.8 | 246.0 | +43.1 | +21.3 | +88.6 | +135.3 | +181.9 | 9.7 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 412.5 | 470.1 | +57.7 | +14.0 | +118.0 | +179.3 | +240.4 | 9.8 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 784.9 | 844.8 | +59.9 | +7.6 | +123.6 | +188.8 | +254.5 | 10.2 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 189.9 | 219.9 | +30.0 | +15.8 | +64.5 | +103.5 | +144.4 | 2.3 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 441.1 | 478.5 | +37.3 | +8.5 | +79.9 | +126.7 | +176.1 | 2.4 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 906.4 | 943.9 | +37.5 | +4.1 | +80.5 | +126.3 | +173.8 | 2.8 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 211.1 | 235.7 | +24.6 | +11.7 | +51.0 | +78.4 | +106.4 | 0.2 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 417.3 | 440.0 | +22.7 | +5.4 | +47.3 | +73.3 | +100.0 | 0.0 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 791.3 | 814.6 | +23.3 | +2.9 | +45.7 | +68.1 | +90.8 | 0.0 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 168.3 | 224.5 | +56.2 | +33.4 | +110.3 | +162.4 | +212.9 | 6.2 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 413.5 | 468.8 | +55.3 | +13.4 | +111.4 | +167.5 | +223.0 | 6.1 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 882.7 | 939.0 | +56.3 | +6.4 | +110.1 | +162.0 | +213.9 | 6.3 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 162.2 | 198.6 | +36.3 | +22.4 | +74.2 | +113.4 | +153.2 | 1.5 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 413.6 | 454.5 | +41.0 | +9.9 | +85.2 | +132.0 | +180.2 | 1.4 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 896.2 | 933.8 | +37.6 | +4.2 | +77.3 | +118.7 | +162.2 | 1.4 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 180.4 | 231.5 | +51.1 | +28.4 | +100.5 | +148.8 | +196.0 | 9.0 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 388.0 | 451.0 | +63.1 | +16.3 | +126.3 | +188.9 | +250.5 | 8.9 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 766.2 | 827.9 | +61.7 | +8.1 | +123.3 | +185.9 | +249.4 | 9.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 41.1 | 41.1 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 231.5 | 231.4 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 621.5 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 52.2 | 52.1 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 290.6 | 292.1 | +1.4 | +0.5 | +2.6 | +3.7 | +4.6 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 750.9 | 752.1 | +1.2 | +0.2 | +2.4 | +3.7 | +5.0 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 41.1 | 41.1 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 231.5 | 231.4 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 621.5 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 52.2 | 52.2 | +0.0 | +0.0 | -0.0 | -0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 290.6 | 292.1 | +1.4 | +0.5 | +2.7 | +3.8 | +4.7 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 750.9 | 752.1 | +1.2 | +0.2 | +2.4 | +3.7 | +5.0 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 41.4 | 41.1 | -0.2 | -0.5 | -0.3 | -0.4 | -0.4 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 231.6 | 231.5 | -0.1 | -0.0 | -0.1 | -0.2 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 621.6 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 51.6 | 52.1 | +0.5 | +1.0 | +0.7 | +0.8 | +0.8 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 288.1 | 289.6 | +1.5 | +0.5 | +3.0 | +4.4 | +5.8 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 749.0 | 750.2 | +1.1 | +0.1 | +2.3 | +3.4 | +4.6 | 0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 41.1 | 41.1 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 231.5 | 231.4 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 621.5 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 52.2 | 52.1 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 290.6 | 292.1 | +1.4 | +0.5 | +2.6 | +3.7 | +4.6 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 750.9 | 752.1 | +1.2 | +0.2 | +2.4 | +3.7 | +5.0 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 41.4 | 41.1 | -0.2 | -0.5 | -0.3 | -0.4 | -0.4 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 231.6 | 231.5 | -0.1 | -0.0 | -0.1 | -0.2 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 621.6 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 51.6 | 52.1 | +0.5 | +1.0 | +0.7 | +0.8 | +0.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 288.1 | 289.6 | +1.5 | +0.5 | +3.0 | +4.4 | +5.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 749.0 | 750.2 | +1.1 | +0.1 | +2.3 | +3.4 | +4.6 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 41.1 | 41.1 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 231.5 | 231.4 | -0.1 | -0.0 | -0.1 | -0.2 | -0.2 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 621.5 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 52.2 | 52.2 | +0.0 | +0.0 | -0.0 | -0.0 | -0.0 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 290.6 | 292.1 | +1.4 | +0.5 | +2.7 | +3.8 | +4.7 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 750.9 | 752.1 | +1.2 | +0.2 | +2.4 | +3.7 | +5.0 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 41.4 | 41.1 | -0.2 | -0.5 | -0.3 | -0.4 | -0.4 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 231.6 | 231.5 | -0.1 | -0.0 | -0.1 | -0.2 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 621.6 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 51.6 | 52.1 | +0.5 | +1.0 | +0.7 | +0.8 | +0.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 288.1 | 289.6 | +1.5 | +0.5 | +3.0 | +4.4 | +5.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 749.0 | 750.2 | +1.1 | +0.1 | +2.3 | +3.4 | +4.6 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 41.4 | 41.1 | -0.2 | -0.5 | -0.3 | -0.4 | -0.4 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 231.6 | 231.5 | -0.1 | -0.0 | -0.1 | -0.2 | -0.3 | 0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 621.6 | 621.5 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 51.6 | 52.1 | +0.5 | +1.0 | +0.7 | +0.8 | +0.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 288.1 | 289.6 | +1.5 | +0.5 | +3.0 | +4.4 | +5.8 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 749.0 | 750.2 | +1.1 | +0.1 | +2.3 | +3.4 | +4.6 | 0.0 |

At ss_cold, 1.08 V, -40 C:

| arc | output | side | slew (ns) | load (pF) | ideal (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 156.8 | 177.0 | +20.2 | +12.9 | +42.0 | +65.0 | +88.7 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 401.8 | 423.1 | +21.2 | +5.3 | +45.1 | +71.1 | +98.5 | 0.0 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 904.3 | 926.7 | +22.5 | +2.5 | +44.9 | +68.3 | +92.8 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 210.5 | 211.4 | +0.9 | +0.4 | +1.4 | +1.7 | +1.8 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 404.6 | 405.2 | +0.6 | +0.1 | +1.1 | +1.5 | +1.8 | 0.0 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 792.8 | 793.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 0.0 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 171.4 | 170.5 | -1.0 | -0.6 | -1.9 | -2.8 | -3.6 | -1.3 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 362.7 | 362.2 | -0.5 | -0.1 | -0.9 | -1.3 | -1.6 | -1.3 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 751.4 | 751.2 | -0.2 | -0.0 | -0.4 | -0.5 | -0.7 | -1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 158.8 | 160.8 | +2.0 | +1.3 | +4.3 | +6.7 | +9.3 | 1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 398.4 | 400.3 | +1.9 | +0.5 | +4.0 | +6.2 | +8.3 | 1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 895.7 | 897.0 | +1.3 | +0.1 | +2.7 | +4.0 | +5.4 | 1.3 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 156.8 | 177.0 | +20.2 | +12.9 | +42.0 | +65.0 | +88.7 | -0.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 401.8 | 423.1 | +21.2 | +5.3 | +45.1 | +71.1 | +98.5 | -0.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 904.3 | 926.7 | +22.5 | +2.5 | +44.9 | +68.3 | +92.8 | -0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 210.4 | 211.4 | +0.9 | +0.4 | +1.4 | +1.7 | +1.8 | 0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 404.6 | 405.2 | +0.6 | +0.1 | +1.1 | +1.5 | +1.8 | 0.4 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 792.8 | 793.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 0.4 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 171.5 | 170.5 | -1.0 | -0.6 | -1.9 | -2.8 | -3.6 | -1.7 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 362.7 | 362.2 | -0.5 | -0.1 | -0.9 | -1.3 | -1.6 | -1.7 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 751.4 | 751.2 | -0.2 | -0.0 | -0.4 | -0.5 | -0.7 | -1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 158.8 | 160.8 | +2.0 | +1.3 | +4.3 | +6.7 | +9.3 | 1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 398.4 | 400.3 | +1.9 | +0.5 | +4.0 | +6.2 | +8.3 | 1.7 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 895.7 | 897.0 | +1.3 | +0.1 | +2.7 | +4.0 | +5.4 | 1.7 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 160.5 | 180.6 | +20.1 | +12.5 | +41.8 | +64.6 | +88.2 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 403.1 | 424.3 | +21.2 | +5.3 | +45.0 | +71.0 | +98.4 | 0.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 904.0 | 926.5 | +22.5 | +2.5 | +44.9 | +68.3 | +92.8 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 202.4 | 203.4 | +0.9 | +0.5 | +1.4 | +1.6 | +1.7 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 399.2 | 399.8 | +0.6 | +0.2 | +1.1 | +1.6 | +1.9 | 0.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 788.7 | 789.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 0.0 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 175.2 | 174.3 | -0.9 | -0.5 | -1.9 | -2.7 | -3.5 | -1.3 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 364.6 | 364.1 | -0.5 | -0.1 | -0.9 | -1.3 | -1.6 | -1.3 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 751.6 | 751.4 | -0.2 | -0.0 | -0.4 | -0.5 | -0.7 | -1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 150.3 | 152.4 | +2.1 | +1.4 | +4.4 | +7.0 | +9.7 | 1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 392.3 | 394.2 | +1.9 | +0.5 | +4.1 | +6.3 | +8.5 | 1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 891.7 | 893.0 | +1.3 | +0.1 | +2.6 | +3.9 | +5.2 | 1.3 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 160.5 | 180.6 | +20.1 | +12.5 | +41.8 | +64.6 | +88.2 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 403.1 | 424.3 | +21.2 | +5.3 | +45.0 | +71.0 | +98.4 | -0.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 904.0 | 926.5 | +22.5 | +2.5 | +44.9 | +68.3 | +92.8 | -0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 202.4 | 203.4 | +0.9 | +0.5 | +1.4 | +1.6 | +1.7 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 399.2 | 399.8 | +0.6 | +0.2 | +1.1 | +1.5 | +1.9 | 0.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 788.7 | 789.1 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 0.2 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 175.2 | 174.3 | -0.9 | -0.5 | -1.9 | -2.7 | -3.5 | -1.5 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 364.6 | 364.1 | -0.5 | -0.1 | -0.9 | -1.3 | -1.6 | -1.5 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 751.6 | 751.4 | -0.2 | -0.0 | -0.4 | -0.5 | -0.7 | -1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 150.3 | 152.4 | +2.1 | +1.4 | +4.4 | +7.0 | +9.7 | 1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 392.3 | 394.2 | +1.9 | +0.5 | +4.1 | +6.3 | +8.5 | 1.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 891.7 | 893.0 | +1.3 | +0.1 | +2.6 | +3.9 | +5.2 | 1.5 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 112.9 | 123.4 | +10.5 | +9.3 | +19.9 | +28.5 | +36.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 361.5 | 373.9 | +12.4 | +3.4 | +25.1 | +37.9 | +50.7 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 846.8 | 858.6 | +11.8 | +1.4 | +23.3 | +34.8 | +46.2 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 197.5 | 199.7 | +2.2 | +1.1 | +4.1 | +5.4 | +6.4 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 395.3 | 397.9 | +2.6 | +0.7 | +5.0 | +7.1 | +8.8 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 773.9 | 775.5 | +1.6 | +0.2 | +3.2 | +4.8 | +6.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 112.9 | 123.6 | +10.6 | +9.4 | +20.4 | +29.2 | +37.4 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 361.5 | 373.9 | +12.4 | +3.4 | +25.1 | +38.0 | +51.0 | 0.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 846.8 | 858.6 | +11.8 | +1.4 | +23.4 | +34.8 | +46.3 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 197.5 | 199.8 | +2.3 | +1.2 | +4.2 | +5.7 | +6.7 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.3 | 397.9 | +2.7 | +0.7 | +5.1 | +7.3 | +9.1 | 0.0 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 773.9 | 775.5 | +1.6 | +0.2 | +3.2 | +4.8 | +6.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 112.9 | 123.4 | +10.5 | +9.3 | +19.9 | +28.5 | +36.3 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 361.5 | 373.9 | +12.4 | +3.4 | +25.1 | +37.9 | +50.7 | 0.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 846.8 | 858.6 | +11.8 | +1.4 | +23.3 | +34.8 | +46.2 | -0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 197.5 | 199.7 | +2.2 | +1.1 | +4.0 | +5.4 | +6.4 | -0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 395.3 | 397.9 | +2.6 | +0.7 | +5.0 | +7.1 | +8.8 | -0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 773.9 | 775.5 | +1.6 | +0.2 | +3.2 | +4.8 | +6.3 | 0.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 167.1 | 184.4 | +17.3 | +10.3 | +30.6 | +41.1 | +49.6 | 4.2 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 365.2 | 393.5 | +28.3 | +7.7 | +54.3 | +77.7 | +98.9 | 3.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 737.8 | 764.9 | +27.1 | +3.7 | +54.4 | +81.6 | +108.0 | 3.6 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 107.9 | 110.2 | +2.3 | +2.2 | +4.3 | +5.8 | +7.0 | 1.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 358.5 | 359.8 | +1.2 | +0.3 | +2.4 | +3.4 | +4.3 | 1.2 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 868.5 | 868.8 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 1.2 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 167.2 | 184.0 | +16.9 | +10.1 | +29.5 | +39.3 | +47.0 | 4.2 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 365.2 | 393.4 | +28.2 | +7.7 | +53.8 | +76.7 | +97.2 | 3.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 737.8 | 764.9 | +27.2 | +3.7 | +54.3 | +81.5 | +107.7 | 3.6 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 107.8 | 110.3 | +2.4 | +2.2 | +4.4 | +5.9 | +7.1 | 1.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 358.5 | 359.8 | +1.3 | +0.4 | +2.4 | +3.5 | +4.4 | 1.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 868.5 | 868.8 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 1.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 112.9 | 123.6 | +10.6 | +9.4 | +20.3 | +29.2 | +37.4 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 361.5 | 373.9 | +12.4 | +3.4 | +25.1 | +38.0 | +51.0 | 0.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 846.8 | 858.6 | +11.8 | +1.4 | +23.4 | +34.8 | +46.3 | -0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 197.5 | 199.8 | +2.3 | +1.2 | +4.2 | +5.7 | +6.7 | -0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 395.3 | 397.9 | +2.7 | +0.7 | +5.1 | +7.3 | +9.1 | -0.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 773.9 | 775.5 | +1.6 | +0.2 | +3.2 | +4.8 | +6.3 | 0.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 167.2 | 184.0 | +16.9 | +10.1 | +29.5 | +39.3 | +47.1 | 4.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 365.2 | 393.4 | +28.2 | +7.7 | +53.8 | +76.7 | +97.2 | 3.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 737.8 | 764.9 | +27.2 | +3.7 | +54.3 | +81.4 | +107.6 | 3.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 107.8 | 110.3 | +2.4 | +2.2 | +4.4 | +5.9 | +7.1 | 1.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 358.5 | 359.8 | +1.3 | +0.4 | +2.4 | +3.5 | +4.4 | 1.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 868.5 | 868.8 | +0.3 | +0.0 | +0.6 | +0.9 | +1.2 | 1.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 167.1 | 184.4 | +17.3 | +10.3 | +30.6 | +41.1 | +49.6 | 4.2 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 365.2 | 393.5 | +28.3 | +7.7 | +54.3 | +77.7 | +98.9 | 3.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 737.8 | 764.9 | +27.1 | +3.7 | +54.4 | +81.6 | +108.0 | 3.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 107.9 | 110.2 | +2.3 | +2.2 | +4.3 | +5.8 | +7.0 | 1.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 358.5 | 359.8 | +1.2 | +0.3 | +2.4 | +3.4 | +4.3 | 1.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 868.5 | 868.8 | +0.3 | +0.0 | +0.6 | +0.9 | +1.1 | 1.2 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 201.7 | 255.9 | +54.2 | +26.9 | +109.8 | +166.3 | +222.4 | 7.1 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 450.7 | 506.9 | +56.2 | +12.5 | +114.9 | +175.1 | +236.1 | 7.1 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 944.9 | 999.4 | +54.6 | +5.8 | +110.2 | +168.5 | +227.0 | 7.6 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 251.9 | 272.8 | +20.9 | +8.3 | +45.5 | +73.9 | +105.1 | 1.1 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 452.4 | 474.0 | +21.6 | +4.8 | +46.7 | +74.9 | +105.6 | 1.2 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 828.5 | 848.3 | +19.8 | +2.4 | +44.0 | +72.0 | +100.0 | 1.3 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 214.1 | 264.1 | +49.9 | +23.3 | +102.2 | +155.9 | +209.3 | 9.6 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 418.0 | 480.9 | +62.9 | +15.0 | +128.6 | +195.7 | +262.8 | 9.7 |
| SHIFT to PP | fall | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 800.9 | 864.7 | +63.7 | +8.0 | +130.2 | +199.1 | +269.1 | 10.0 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 198.2 | 232.1 | +33.8 | +17.1 | +71.7 | +114.3 | +159.6 | 2.3 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 449.5 | 488.7 | +39.2 | +8.7 | +83.3 | +131.9 | +183.6 | 2.4 |
| SHIFT to PP | rise | X = 0, XL = 1, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 938.8 | 978.9 | +40.1 | +4.3 | +82.4 | +127.6 | +176.0 | 2.6 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 217.0 | 242.4 | +25.5 | +11.7 | +53.3 | +82.4 | +112.1 | 0.2 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 418.3 | 441.6 | +23.3 | +5.6 | +49.4 | +77.2 | +105.7 | 0.1 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 801.3 | 823.2 | +21.9 | +2.7 | +43.7 | +66.3 | +91.0 | -0.0 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0186 | 0.001 | 171.0 | 231.8 | +60.9 | +35.6 | +120.5 | +178.6 | +235.0 | 6.2 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.0966 | 0.0234 | 418.4 | 477.4 | +58.9 | +14.1 | +119.1 | +179.3 | +239.0 | 6.0 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 0, ZERO = 0 | 0.3294 | 0.0648 | 909.6 | 966.7 | +57.1 | +6.3 | +111.6 | +166.4 | +223.0 | 6.3 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 166.7 | 207.3 | +40.6 | +24.3 | +82.9 | +126.3 | +170.4 | 1.5 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 418.9 | 462.2 | +43.3 | +10.3 | +89.8 | +138.8 | +189.1 | 1.4 |
| SHIFT to PP | rise | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 917.4 | 958.2 | +40.9 | +4.5 | +82.5 | +126.1 | +171.7 | 1.4 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0186 | 0.001 | 189.3 | 247.7 | +58.4 | +30.9 | +115.6 | +171.4 | +226.1 | 8.9 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.0966 | 0.0234 | 391.0 | 459.6 | +68.6 | +17.6 | +137.9 | +206.5 | +274.2 | 8.8 |
| SHIFT to PP | fall | X = 1, XL = 0, NEG = 1, ZERO = 0 | 0.3294 | 0.0648 | 775.2 | 840.1 | +65.0 | +8.4 | +132.1 | +200.9 | +270.5 | 8.8 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 40.5 | 40.5 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 228.1 | 228.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 53.5 | 53.5 | +0.0 | +0.1 | +0.0 | +0.0 | +0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 296.4 | 298.0 | +1.6 | +0.5 | +3.0 | +4.3 | +5.5 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 774.1 | 775.3 | +1.2 | +0.2 | +2.5 | +3.9 | +5.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 40.5 | 40.5 | -0.0 | -0.1 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 228.1 | 228.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 53.5 | 53.5 | +0.1 | +0.1 | +0.1 | +0.1 | +0.1 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 296.4 | 298.0 | +1.6 | +0.5 | +3.1 | +4.4 | +5.6 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 774.1 | 775.3 | +1.2 | +0.2 | +2.5 | +3.9 | +5.2 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 40.7 | 40.6 | -0.2 | -0.4 | -0.3 | -0.3 | -0.4 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 228.1 | 228.1 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 52.5 | 53.3 | +0.9 | +1.6 | +1.3 | +1.4 | +1.5 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 293.6 | 295.2 | +1.6 | +0.5 | +3.2 | +4.8 | +6.3 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 772.1 | 773.2 | +1.1 | +0.1 | +2.3 | +3.5 | +4.7 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 40.5 | 40.5 | -0.0 | -0.1 | -0.0 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 228.1 | 228.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0186 | 0.001 | 53.5 | 53.5 | +0.0 | +0.1 | +0.0 | +0.0 | +0.0 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.0966 | 0.0234 | 296.4 | 298.0 | +1.6 | +0.5 | +3.0 | +4.3 | +5.5 | 0.0 |
| ZERO to PP | rise | X = 0, XL = 1, NEG = 1, SHIFT = 0 | 0.3294 | 0.0648 | 774.1 | 775.3 | +1.2 | +0.2 | +2.5 | +3.9 | +5.2 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 40.7 | 40.6 | -0.2 | -0.4 | -0.3 | -0.3 | -0.4 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 228.1 | 228.1 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 52.5 | 53.3 | +0.9 | +1.6 | +1.3 | +1.4 | +1.5 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 293.6 | 295.2 | +1.6 | +0.5 | +3.2 | +4.8 | +6.3 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 772.1 | 773.2 | +1.1 | +0.1 | +2.3 | +3.5 | +4.7 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 40.5 | 40.5 | -0.0 | -0.1 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 228.1 | 228.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0186 | 0.001 | 53.5 | 53.5 | +0.1 | +0.1 | +0.1 | +0.1 | +0.1 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.0966 | 0.0234 | 296.4 | 298.0 | +1.6 | +0.5 | +3.1 | +4.4 | +5.6 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 0, NEG = 1, SHIFT = 1 | 0.3294 | 0.0648 | 774.1 | 775.3 | +1.2 | +0.2 | +2.5 | +3.9 | +5.2 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 40.7 | 40.6 | -0.2 | -0.4 | -0.3 | -0.3 | -0.4 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 228.1 | 228.1 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0186 | 0.001 | 52.5 | 53.3 | +0.9 | +1.6 | +1.3 | +1.4 | +1.5 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.0966 | 0.0234 | 293.6 | 295.2 | +1.6 | +0.5 | +3.2 | +4.8 | +6.3 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 0 | 0.3294 | 0.0648 | 772.1 | 773.2 | +1.1 | +0.1 | +2.3 | +3.5 | +4.7 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 40.7 | 40.6 | -0.2 | -0.4 | -0.3 | -0.3 | -0.4 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 228.1 | 228.1 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.0 |
| ZERO to PP | fall | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 619.3 | 619.3 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0186 | 0.001 | 52.5 | 53.3 | +0.9 | +1.6 | +1.3 | +1.4 | +1.5 | 0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.0966 | 0.0234 | 293.6 | 295.2 | +1.6 | +0.5 | +3.2 | +4.8 | +6.3 | -0.0 |
| ZERO to PP | rise | X = 1, XL = 1, NEG = 0, SHIFT = 1 | 0.3294 | 0.0648 | 772.1 | 773.2 | +1.1 | +0.1 | +2.3 | +3.5 | +4.7 | -0.0 |

#### Passed switching pins

For the arcs from X, XL and NEG the switching pin is driven by an extracted `hb_inv_1` whose input is an ideal ramp of the row's slew with the opposite edge, and the side pins are ideal DC sources. The delay runs from the pin's own 50% point, which is the inverter's output, to the output's 50% point. The inverter gives the pin an edge of its own ("pin slew", 20% to 80%, with one cell), and a timing tool reads the Liberty at that slew. The reference is therefore the same case from an ideal ramp of the pin's slew ("ideal, pin's slew"), and every difference is taken against the reference with the same number of cells. The delay from an ideal ramp of the row's slew, which is what the Liberty gives for the row, is shown beside it ("ideal, row's slew"). The source energy is what the ideal ramp of the row's slew delivers into the pin until every node has settled. With one cell on the inverter the worst effect is +52.3 ps on 175.3 ps (+29.9%), on X to PP fall with XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 at ss_cold, 0.0186 ns and 0.001 pF, against a limit of 8.8 ps there. With 3 cells on the inverter it is +94.6 ps on 134.3 ps (+70.4%), on NEG to PP rise with X = 1, XL = 0, SHIFT = 0, ZERO = 0 at ss_cold, 0.0186 ns and 0.001 pF, against a limit of 6.7 ps. The block cannot absorb this driver effect, and X, XL and NEG must be buffered inside the cell.

At tt, 1.20 V, 25 C:

| arc | output | side | slew (ns) | load (pF) | pin slew (ns) | ideal, row's slew (ps) | ideal, pin's slew (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0233 | 94.5 | 96.1 | 113.5 | +17.4 | +18.1 | +23.2 | +21.2 | +18.9 | 7.4 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0380 | 261.6 | 235.6 | 247.0 | +11.4 | +4.8 | +18.8 | +19.8 | +19.3 | 6.2 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0855 | 586.7 | 498.3 | 505.7 | +7.4 | +1.5 | +7.4 | +7.0 | +6.9 | 5.5 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0156 | 124.7 | 124.0 | 136.1 | +12.2 | +9.8 | +19.9 | +21.8 | +19.5 | -1.9 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0317 | 256.8 | 231.5 | 238.6 | +7.0 | +3.0 | +14.4 | +18.9 | +19.8 | -3.3 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0756 | 507.5 | 414.6 | 420.3 | +5.7 | +1.4 | +7.4 | +7.5 | +7.9 | -4.1 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0270 | 98.1 | 100.0 | 125.7 | +25.7 | +25.7 | +35.2 | +32.1 | +26.1 | 12.3 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0405 | 229.7 | 208.4 | 235.5 | +27.1 | +13.0 | +49.4 | +61.3 | +66.2 | 10.4 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0889 | 500.8 | 393.2 | 419.1 | +25.9 | +6.6 | +39.8 | +53.1 | +63.9 | 8.9 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 91.5 | 91.1 | 109.4 | +18.3 | +20.1 | +29.9 | +31.0 | +23.9 | -2.0 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0334 | 255.1 | 232.2 | 247.9 | +15.7 | +6.8 | +32.0 | +43.5 | +47.4 | -3.9 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0791 | 589.2 | 490.6 | 504.9 | +14.3 | +2.9 | +21.3 | +26.9 | +33.2 | -5.6 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0233 | 94.5 | 96.1 | 113.5 | +17.4 | +18.1 | +23.2 | +21.2 | +18.9 | 7.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0380 | 261.6 | 235.6 | 247.0 | +11.4 | +4.8 | +18.8 | +19.8 | +19.3 | 6.2 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0855 | 586.7 | 498.3 | 505.7 | +7.4 | +1.5 | +7.4 | +7.0 | +6.9 | 5.5 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0156 | 124.7 | 124.0 | 136.1 | +12.2 | +9.8 | +19.9 | +21.8 | +19.5 | -1.9 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0317 | 256.8 | 231.5 | 238.6 | +7.0 | +3.0 | +14.4 | +18.9 | +19.8 | -3.3 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0756 | 507.5 | 414.6 | 420.3 | +5.7 | +1.4 | +7.4 | +7.5 | +7.9 | -4.1 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0270 | 98.1 | 100.0 | 125.7 | +25.7 | +25.7 | +35.2 | +32.1 | +26.1 | 12.3 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0405 | 229.7 | 208.4 | 235.5 | +27.1 | +13.0 | +49.4 | +61.4 | +66.2 | 10.4 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0889 | 500.8 | 393.2 | 419.1 | +25.9 | +6.6 | +39.8 | +53.1 | +63.9 | 8.9 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 91.5 | 91.1 | 109.4 | +18.3 | +20.1 | +29.9 | +31.0 | +23.9 | -2.0 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0334 | 255.1 | 232.2 | 247.9 | +15.7 | +6.8 | +32.0 | +43.5 | +47.4 | -3.9 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0791 | 589.2 | 490.6 | 504.9 | +14.3 | +2.9 | +21.3 | +26.9 | +33.2 | -5.6 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0206 | 96.4 | 97.0 | 114.3 | +17.3 | +17.8 | +24.4 | +22.8 | +20.1 | 7.1 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0363 | 261.8 | 236.0 | 247.3 | +11.2 | +4.8 | +19.3 | +20.3 | +20.1 | 5.9 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0825 | 586.1 | 497.3 | 505.1 | +7.8 | +1.6 | +8.2 | +7.4 | +7.2 | 5.2 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0160 | 120.5 | 119.7 | 131.2 | +11.5 | +9.6 | +18.4 | +20.3 | +18.9 | -1.9 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0322 | 254.0 | 228.1 | 234.5 | +6.4 | +2.8 | +13.0 | +17.1 | +18.7 | -3.1 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0764 | 505.0 | 412.0 | 416.9 | +5.0 | +1.2 | +6.5 | +6.9 | +7.4 | -3.9 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0240 | 100.2 | 101.2 | 126.7 | +25.5 | +25.2 | +36.7 | +34.2 | +28.0 | 12.0 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0386 | 230.3 | 209.4 | 236.0 | +26.6 | +12.7 | +49.3 | +61.8 | +67.0 | 10.1 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0858 | 500.5 | 392.6 | 418.7 | +26.1 | +6.6 | +40.0 | +52.5 | +63.2 | 8.6 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0172 | 86.9 | 86.6 | 104.5 | +17.9 | +20.6 | +28.8 | +30.2 | +24.1 | -2.0 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0340 | 252.0 | 228.3 | 243.4 | +15.1 | +6.6 | +30.5 | +41.6 | +46.3 | -3.8 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0798 | 587.1 | 487.6 | 501.3 | +13.7 | +2.8 | +20.3 | +25.5 | +31.8 | -5.4 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0206 | 96.4 | 97.0 | 114.3 | +17.3 | +17.8 | +24.4 | +22.8 | +20.1 | 7.1 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0363 | 261.8 | 236.0 | 247.3 | +11.2 | +4.8 | +19.3 | +20.3 | +20.1 | 5.9 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0825 | 586.1 | 497.3 | 505.1 | +7.8 | +1.6 | +8.2 | +7.4 | +7.2 | 5.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0160 | 120.5 | 119.7 | 131.2 | +11.5 | +9.6 | +18.4 | +20.3 | +18.9 | -1.9 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0322 | 254.0 | 228.1 | 234.5 | +6.4 | +2.8 | +13.0 | +17.1 | +18.7 | -3.1 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0764 | 505.0 | 412.0 | 416.9 | +5.0 | +1.2 | +6.5 | +6.9 | +7.4 | -3.9 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0240 | 100.2 | 101.2 | 126.7 | +25.5 | +25.2 | +36.7 | +34.2 | +28.0 | 12.0 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0386 | 230.3 | 209.4 | 236.0 | +26.6 | +12.7 | +49.3 | +61.8 | +67.0 | 10.1 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0858 | 500.5 | 392.6 | 418.7 | +26.1 | +6.6 | +40.0 | +52.5 | +63.2 | 8.6 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0172 | 86.9 | 86.6 | 104.5 | +17.9 | +20.6 | +28.8 | +30.2 | +24.1 | -2.0 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0340 | 252.0 | 228.3 | 243.4 | +15.1 | +6.6 | +30.5 | +41.6 | +46.3 | -3.8 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0798 | 587.1 | 487.6 | 501.3 | +13.7 | +2.8 | +20.3 | +25.5 | +31.8 | -5.4 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0202 | 68.9 | 69.6 | 75.5 | +6.0 | +8.6 | +8.9 | +9.9 | +8.3 | 3.9 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0379 | 235.7 | 213.1 | 216.0 | +2.9 | +1.4 | +5.3 | +7.0 | +7.0 | 3.7 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0840 | 536.6 | 473.3 | 473.8 | +0.5 | +0.1 | +0.7 | +0.1 | -0.8 | 3.4 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0161 | 120.3 | 119.5 | 123.5 | +4.0 | +3.3 | +6.3 | +8.0 | +9.3 | -2.2 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0324 | 253.7 | 228.6 | 229.3 | +0.7 | +0.3 | +2.3 | +4.4 | +6.8 | -2.4 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0743 | 494.2 | 411.3 | 410.0 | -1.3 | -0.3 | -0.6 | -0.3 | +0.1 | -2.7 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0202 | 69.0 | 69.6 | 75.5 | +6.0 | +8.6 | +8.9 | +9.9 | +8.3 | 3.9 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0379 | 235.7 | 213.1 | 216.0 | +2.9 | +1.4 | +5.3 | +7.0 | +7.0 | 3.7 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0840 | 536.6 | 473.3 | 473.8 | +0.5 | +0.1 | +0.7 | +0.1 | -0.8 | 3.4 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0161 | 120.3 | 119.5 | 123.5 | +4.0 | +3.3 | +6.3 | +8.0 | +9.3 | -2.2 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0324 | 253.7 | 228.6 | 229.3 | +0.7 | +0.3 | +2.3 | +4.4 | +6.8 | -2.4 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0743 | 494.2 | 411.3 | 410.0 | -1.3 | -0.3 | -0.6 | -0.3 | +0.1 | -2.7 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0202 | 68.9 | 69.6 | 75.5 | +6.0 | +8.6 | +8.9 | +9.9 | +8.3 | 3.9 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0379 | 235.7 | 213.1 | 216.0 | +2.9 | +1.4 | +5.3 | +7.0 | +7.0 | 3.7 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0840 | 536.6 | 473.3 | 473.8 | +0.5 | +0.1 | +0.7 | +0.1 | -0.8 | 3.4 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0161 | 120.3 | 119.5 | 123.5 | +4.0 | +3.3 | +6.3 | +8.0 | +9.3 | -2.2 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0324 | 253.7 | 228.6 | 229.3 | +0.7 | +0.3 | +2.3 | +4.4 | +6.8 | -2.4 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0743 | 494.2 | 411.3 | 410.0 | -1.3 | -0.3 | -0.6 | -0.3 | +0.1 | -2.7 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0260 | 93.5 | 95.9 | 102.2 | +6.3 | +6.6 | +7.4 | +6.2 | +3.9 | 3.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0395 | 225.0 | 205.0 | 206.5 | +1.5 | +0.7 | +3.7 | +4.9 | +3.5 | 3.5 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0851 | 443.8 | 387.8 | 384.8 | -3.1 | -0.8 | -4.0 | -4.6 | -5.1 | 3.3 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 69.1 | 68.2 | 86.5 | +18.4 | +27.0 | +34.3 | +19.8 | +22.5 | -2.2 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0348 | 241.7 | 210.5 | 227.2 | +16.7 | +7.9 | +34.0 | +24.8 | +33.5 | -2.9 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0983 | 592.8 | 484.7 | 503.8 | +19.1 | +3.9 | +20.6 | +26.7 | +34.0 | -4.1 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0260 | 93.5 | 95.9 | 102.3 | +6.3 | +6.6 | +7.4 | +6.2 | +3.9 | 3.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0395 | 225.0 | 205.0 | 206.5 | +1.5 | +0.7 | +3.7 | +4.9 | +3.5 | 3.5 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0851 | 443.8 | 387.9 | 384.8 | -3.1 | -0.8 | -4.0 | -4.6 | -5.1 | 3.3 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 69.1 | 68.1 | 86.5 | +18.4 | +27.0 | +34.3 | +19.8 | +22.5 | -2.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0348 | 241.7 | 210.5 | 227.2 | +16.7 | +7.9 | +34.0 | +24.8 | +33.5 | -2.9 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0983 | 592.8 | 484.7 | 503.8 | +19.1 | +3.9 | +20.6 | +26.7 | +34.0 | -4.1 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0202 | 69.0 | 69.6 | 75.5 | +6.0 | +8.6 | +8.9 | +9.9 | +8.3 | 3.9 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0379 | 235.7 | 213.1 | 216.0 | +2.9 | +1.4 | +5.3 | +7.0 | +7.0 | 3.7 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0840 | 536.6 | 473.3 | 473.8 | +0.5 | +0.1 | +0.7 | +0.1 | -0.8 | 3.4 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0161 | 120.3 | 119.5 | 123.5 | +4.0 | +3.3 | +6.3 | +8.0 | +9.3 | -2.2 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0324 | 253.7 | 228.6 | 229.3 | +0.7 | +0.3 | +2.3 | +4.4 | +6.8 | -2.4 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0743 | 494.2 | 411.3 | 410.0 | -1.3 | -0.3 | -0.6 | -0.3 | +0.1 | -2.7 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0260 | 93.5 | 95.9 | 102.3 | +6.3 | +6.6 | +7.4 | +6.2 | +3.9 | 3.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0395 | 225.0 | 205.0 | 206.5 | +1.5 | +0.7 | +3.7 | +4.9 | +3.5 | 3.5 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0851 | 443.8 | 387.9 | 384.8 | -3.1 | -0.8 | -4.0 | -4.6 | -5.1 | 3.3 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 69.1 | 68.1 | 86.5 | +18.4 | +27.0 | +34.3 | +19.8 | +22.5 | -2.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0348 | 241.7 | 210.5 | 227.2 | +16.7 | +7.9 | +34.0 | +24.8 | +33.5 | -2.9 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0983 | 592.8 | 484.7 | 503.8 | +19.1 | +3.9 | +20.6 | +26.7 | +34.0 | -4.1 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0260 | 93.5 | 95.9 | 102.2 | +6.3 | +6.6 | +7.4 | +6.2 | +3.9 | 3.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0395 | 225.0 | 205.0 | 206.5 | +1.5 | +0.7 | +3.7 | +4.9 | +3.5 | 3.5 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0851 | 443.8 | 387.8 | 384.8 | -3.1 | -0.8 | -4.0 | -4.6 | -5.1 | 3.3 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0166 | 69.1 | 68.2 | 86.5 | +18.4 | +27.0 | +34.3 | +19.8 | +22.5 | -2.2 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0348 | 241.7 | 210.5 | 227.2 | +16.7 | +7.9 | +34.0 | +24.8 | +33.5 | -2.9 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0983 | 592.8 | 484.7 | 503.8 | +19.1 | +3.9 | +20.6 | +26.7 | +34.0 | -4.1 |

At ss, 1.08 V, 125 C:

| arc | output | side | slew (ns) | load (pF) | pin slew (ns) | ideal, row's slew (ps) | ideal, pin's slew (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0355 | 152.5 | 158.2 | 188.5 | +30.3 | +19.1 | +43.2 | +42.2 | +38.5 | 6.3 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 394.8 | 371.0 | 395.2 | +24.1 | +6.5 | +42.0 | +43.7 | +40.2 | 5.4 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0959 | 879.6 | 775.3 | 792.9 | +17.5 | +2.3 | +24.4 | +27.7 | +25.6 | 4.7 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 202.4 | 204.1 | 225.1 | +21.0 | +10.3 | +34.3 | +40.2 | +36.8 | -1.3 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 400.6 | 377.4 | 392.0 | +14.6 | +3.9 | +31.5 | +41.6 | +39.9 | -2.3 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0861 | 779.8 | 677.3 | 687.9 | +10.7 | +1.6 | +18.0 | +24.4 | +26.0 | -3.1 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0402 | 161.2 | 165.8 | 210.3 | +44.6 | +26.9 | +65.0 | +64.3 | +56.8 | 10.4 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0460 | 357.9 | 340.6 | 391.1 | +50.5 | +14.8 | +93.1 | +111.5 | +119.0 | 9.0 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0991 | 744.1 | 640.6 | 683.8 | +43.2 | +6.7 | +78.3 | +105.8 | +126.6 | 7.8 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0281 | 151.9 | 153.5 | 185.5 | +31.9 | +20.8 | +52.3 | +58.2 | +48.7 | -1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0380 | 390.5 | 371.4 | 401.9 | +30.5 | +8.2 | +63.6 | +84.4 | +87.8 | -2.6 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0894 | 870.2 | 769.1 | 793.0 | +23.9 | +3.1 | +44.3 | +66.1 | +75.7 | -4.0 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0355 | 152.5 | 158.2 | 188.5 | +30.3 | +19.1 | +43.2 | +42.2 | +38.5 | 6.3 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 394.8 | 371.0 | 395.2 | +24.1 | +6.5 | +42.0 | +43.7 | +40.2 | 5.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0959 | 879.6 | 775.3 | 792.9 | +17.5 | +2.3 | +24.4 | +27.7 | +25.6 | 4.7 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 202.3 | 204.1 | 225.1 | +21.0 | +10.3 | +34.3 | +40.2 | +36.8 | -1.3 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 400.5 | 377.4 | 392.0 | +14.6 | +3.9 | +31.5 | +41.6 | +39.9 | -2.3 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0861 | 779.8 | 677.3 | 687.9 | +10.7 | +1.6 | +18.0 | +24.4 | +26.0 | -3.1 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0402 | 161.2 | 165.8 | 210.3 | +44.6 | +26.9 | +65.1 | +64.3 | +56.8 | 10.4 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0460 | 357.9 | 340.5 | 391.1 | +50.5 | +14.8 | +93.1 | +111.5 | +119.0 | 9.0 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0991 | 744.1 | 640.6 | 683.8 | +43.2 | +6.7 | +78.3 | +105.8 | +126.6 | 7.8 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0281 | 151.9 | 153.5 | 185.4 | +31.9 | +20.8 | +52.3 | +58.2 | +48.7 | -1.3 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0380 | 390.5 | 371.4 | 401.9 | +30.5 | +8.2 | +63.6 | +84.4 | +87.8 | -2.6 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0894 | 870.2 | 769.1 | 793.0 | +23.9 | +3.1 | +44.3 | +66.1 | +75.7 | -4.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0317 | 156.2 | 159.7 | 189.6 | +29.9 | +18.8 | +44.6 | +45.0 | +40.2 | 6.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0403 | 395.9 | 372.6 | 395.7 | +23.1 | +6.2 | +42.0 | +46.0 | +42.2 | 5.1 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0924 | 879.2 | 774.9 | 792.5 | +17.6 | +2.3 | +25.0 | +29.2 | +26.5 | 4.4 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0269 | 194.9 | 197.3 | 217.2 | +19.9 | +10.1 | +32.0 | +37.6 | +35.5 | -1.3 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0366 | 395.5 | 371.2 | 384.8 | +13.6 | +3.7 | +29.0 | +38.7 | +38.4 | -2.2 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0866 | 775.9 | 672.4 | 682.4 | +10.1 | +1.5 | +16.3 | +21.7 | +24.2 | -2.9 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0360 | 164.8 | 167.7 | 211.9 | +44.2 | +26.3 | +66.7 | +67.8 | +59.5 | 10.0 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0432 | 359.7 | 342.6 | 391.7 | +49.0 | +14.3 | +92.6 | +113.3 | +120.2 | 8.8 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0958 | 744.1 | 641.0 | 683.6 | +42.6 | +6.6 | +77.4 | +106.0 | +125.0 | 7.5 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0287 | 144.1 | 146.4 | 177.6 | +31.2 | +21.3 | +50.7 | +56.8 | +48.6 | -1.4 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0386 | 384.9 | 364.6 | 394.2 | +29.6 | +8.1 | +61.1 | +81.7 | +86.2 | -2.6 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0904 | 866.3 | 763.7 | 786.8 | +23.1 | +3.0 | +42.1 | +62.7 | +72.8 | -3.8 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0317 | 156.2 | 159.7 | 189.6 | +29.9 | +18.8 | +44.6 | +45.0 | +40.2 | 6.0 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0403 | 395.9 | 372.6 | 395.7 | +23.1 | +6.2 | +42.0 | +46.0 | +42.2 | 5.1 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0924 | 879.2 | 774.9 | 792.5 | +17.6 | +2.3 | +25.0 | +29.2 | +26.5 | 4.4 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0269 | 194.9 | 197.3 | 217.2 | +19.9 | +10.1 | +32.0 | +37.6 | +35.5 | -1.3 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0366 | 395.5 | 371.2 | 384.8 | +13.6 | +3.7 | +29.0 | +38.7 | +38.4 | -2.2 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0866 | 775.9 | 672.4 | 682.4 | +10.1 | +1.5 | +16.3 | +21.7 | +24.2 | -2.9 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0360 | 164.8 | 167.7 | 211.9 | +44.2 | +26.3 | +66.7 | +67.8 | +59.5 | 10.0 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0432 | 359.7 | 342.6 | 391.7 | +49.0 | +14.3 | +92.6 | +113.3 | +120.2 | 8.8 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0958 | 744.1 | 641.0 | 683.6 | +42.6 | +6.6 | +77.4 | +106.0 | +125.0 | 7.5 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0287 | 144.1 | 146.4 | 177.6 | +31.2 | +21.3 | +50.7 | +56.8 | +48.6 | -1.4 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0386 | 384.9 | 364.6 | 394.2 | +29.6 | +8.1 | +61.1 | +81.7 | +86.2 | -2.6 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0904 | 866.3 | 763.7 | 786.8 | +23.1 | +3.0 | +42.1 | +62.7 | +72.9 | -3.8 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0309 | 110.4 | 115.2 | 124.9 | +9.7 | +8.4 | +15.1 | +18.4 | +19.1 | 3.1 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 357.4 | 334.7 | 340.7 | +6.0 | +1.8 | +12.8 | +18.1 | +20.1 | 3.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0970 | 822.1 | 738.3 | 741.0 | +2.7 | +0.4 | +4.7 | +5.9 | +6.8 | 2.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 191.6 | 194.6 | 201.5 | +6.9 | +3.5 | +10.8 | +14.0 | +16.5 | -1.7 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0376 | 394.5 | 370.0 | 372.4 | +2.3 | +0.6 | +7.6 | +12.8 | +16.5 | -1.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0888 | 765.6 | 672.2 | 671.3 | -0.9 | -0.1 | +0.4 | +1.7 | +3.3 | -2.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0309 | 110.5 | 115.2 | 124.9 | +9.7 | +8.4 | +15.1 | +18.4 | +19.1 | 3.1 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 357.4 | 334.7 | 340.7 | +6.0 | +1.8 | +12.7 | +18.1 | +20.1 | 3.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0970 | 822.1 | 738.3 | 741.0 | +2.7 | +0.4 | +4.7 | +5.9 | +6.8 | 2.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 191.6 | 194.6 | 201.5 | +6.9 | +3.5 | +10.8 | +14.0 | +16.5 | -1.7 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0376 | 394.5 | 370.0 | 372.4 | +2.3 | +0.6 | +7.6 | +12.8 | +16.4 | -1.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0888 | 765.6 | 672.2 | 671.3 | -0.9 | -0.1 | +0.4 | +1.7 | +3.3 | -2.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0309 | 110.4 | 115.2 | 124.9 | +9.7 | +8.4 | +15.1 | +18.4 | +19.1 | 3.1 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 357.4 | 334.7 | 340.7 | +6.0 | +1.8 | +12.8 | +18.1 | +20.1 | 3.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0970 | 822.1 | 738.3 | 741.0 | +2.7 | +0.4 | +4.7 | +5.9 | +6.8 | 2.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 191.6 | 194.6 | 201.5 | +6.9 | +3.5 | +10.8 | +14.0 | +16.5 | -1.7 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0376 | 394.5 | 370.0 | 372.4 | +2.3 | +0.6 | +7.6 | +12.8 | +16.5 | -1.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0888 | 765.6 | 672.2 | 671.3 | -0.9 | -0.1 | +0.4 | +1.7 | +3.3 | -2.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0393 | 154.4 | 161.4 | 171.8 | +10.4 | +6.5 | +13.1 | +13.0 | +10.6 | 3.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0456 | 356.1 | 336.6 | 342.2 | +5.6 | +1.7 | +11.9 | +12.8 | +10.3 | 2.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0972 | 716.0 | 638.0 | 636.5 | -1.5 | -0.2 | -1.1 | -0.5 | -0.1 | 2.6 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0273 | 108.2 | 112.5 | 143.5 | +31.0 | +27.6 | +59.5 | +41.5 | +41.6 | -1.7 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0391 | 358.1 | 328.0 | 357.4 | +29.4 | +9.0 | +63.2 | +53.0 | +62.8 | -2.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.1016 | 857.6 | 741.7 | 772.4 | +30.6 | +4.1 | +46.4 | +44.7 | +51.3 | -2.9 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0393 | 154.4 | 161.4 | 171.8 | +10.4 | +6.4 | +13.1 | +12.9 | +10.6 | 3.0 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0456 | 356.1 | 336.6 | 342.2 | +5.6 | +1.7 | +11.9 | +12.8 | +10.3 | 2.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0972 | 716.1 | 638.0 | 636.5 | -1.5 | -0.2 | -1.1 | -0.5 | -0.1 | 2.6 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0273 | 108.2 | 112.5 | 143.5 | +31.0 | +27.6 | +59.5 | +41.5 | +41.6 | -1.7 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0391 | 358.1 | 328.0 | 357.4 | +29.4 | +9.0 | +63.2 | +53.0 | +62.8 | -2.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.1016 | 857.6 | 741.7 | 772.4 | +30.7 | +4.1 | +46.4 | +44.7 | +51.3 | -2.9 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0309 | 110.5 | 115.2 | 124.9 | +9.7 | +8.4 | +15.1 | +18.4 | +19.1 | 3.1 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0426 | 357.4 | 334.7 | 340.7 | +6.0 | +1.8 | +12.7 | +18.1 | +20.1 | 3.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0970 | 822.1 | 738.3 | 741.0 | +2.7 | +0.4 | +4.7 | +5.9 | +6.8 | 2.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0265 | 191.6 | 194.6 | 201.5 | +6.9 | +3.5 | +10.8 | +14.0 | +16.5 | -1.7 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0376 | 394.5 | 370.0 | 372.4 | +2.3 | +0.6 | +7.6 | +12.8 | +16.4 | -1.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0888 | 765.6 | 672.2 | 671.3 | -0.9 | -0.1 | +0.4 | +1.7 | +3.3 | -2.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0393 | 154.4 | 161.4 | 171.8 | +10.4 | +6.4 | +13.1 | +12.9 | +10.6 | 3.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0456 | 356.1 | 336.6 | 342.2 | +5.6 | +1.7 | +11.9 | +12.8 | +10.3 | 2.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0972 | 716.1 | 638.0 | 636.5 | -1.5 | -0.2 | -1.1 | -0.5 | -0.1 | 2.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0273 | 108.2 | 112.5 | 143.5 | +31.0 | +27.6 | +59.5 | +41.5 | +41.6 | -1.7 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0391 | 358.1 | 328.0 | 357.4 | +29.4 | +9.0 | +63.2 | +53.0 | +62.8 | -2.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.1016 | 857.6 | 741.7 | 772.4 | +30.7 | +4.1 | +46.4 | +44.7 | +51.3 | -2.9 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0393 | 154.4 | 161.4 | 171.8 | +10.4 | +6.5 | +13.1 | +13.0 | +10.6 | 3.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0456 | 356.1 | 336.6 | 342.2 | +5.6 | +1.7 | +11.9 | +12.8 | +10.3 | 2.8 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0972 | 716.0 | 638.0 | 636.5 | -1.5 | -0.2 | -1.1 | -0.5 | -0.1 | 2.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0273 | 108.2 | 112.5 | 143.5 | +31.0 | +27.6 | +59.5 | +41.5 | +41.6 | -1.7 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0391 | 358.1 | 328.0 | 357.4 | +29.4 | +9.0 | +63.2 | +53.0 | +62.8 | -2.0 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.1016 | 857.6 | 741.7 | 772.4 | +30.7 | +4.1 | +46.4 | +44.7 | +51.3 | -2.9 |

At ss_cold, 1.08 V, -40 C:

| arc | output | side | slew (ns) | load (pF) | pin slew (ns) | ideal, row's slew (ps) | ideal, pin's slew (ps) | hb_inv_1 (ps) | difference (ps) | difference (%) | 2 cells, difference (ps) | 3 cells, difference (ps) | 4 cells, difference (ps) | source energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0295 | 156.8 | 161.1 | 196.7 | +35.7 | +22.2 | +58.9 | +73.8 | +69.5 | 6.3 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0339 | 401.8 | 370.2 | 401.1 | +30.9 | +8.3 | +58.3 | +74.8 | +70.5 | 5.4 |
| X to PP | rise | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0765 | 904.3 | 767.8 | 793.9 | +26.1 | +3.4 | +43.6 | +59.5 | +58.7 | 4.9 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0226 | 210.5 | 211.5 | 233.9 | +22.4 | +10.6 | +39.7 | +53.9 | +64.7 | -1.3 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0284 | 404.6 | 373.5 | 390.6 | +17.1 | +4.6 | +38.1 | +55.3 | +66.9 | -2.1 |
| X to PP | fall | XL = 0, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0679 | 792.8 | 656.6 | 670.6 | +13.9 | +2.1 | +26.4 | +40.0 | +54.6 | -2.8 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0331 | 171.4 | 175.3 | 227.6 | +52.3 | +29.9 | +86.9 | +108.6 | +107.8 | 10.2 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0363 | 362.7 | 338.5 | 396.8 | +58.2 | +17.2 | +112.2 | +150.1 | +163.4 | 9.0 |
| X to PP | fall | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0779 | 751.4 | 621.4 | 673.1 | +51.7 | +8.3 | +99.1 | +145.1 | +170.4 | 8.0 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0237 | 158.8 | 159.9 | 196.0 | +36.1 | +22.6 | +64.0 | +84.4 | +97.9 | -1.3 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0299 | 398.4 | 372.4 | 406.4 | +34.1 | +9.1 | +72.0 | +103.5 | +125.7 | -2.5 |
| X to PP | rise | XL = 0, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0700 | 895.7 | 763.9 | 791.7 | +27.8 | +3.6 | +55.4 | +86.7 | +116.1 | -3.6 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0295 | 156.8 | 161.1 | 196.8 | +35.7 | +22.2 | +58.9 | +73.8 | +69.5 | 6.3 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0339 | 401.8 | 370.2 | 401.1 | +30.9 | +8.3 | +58.3 | +74.8 | +70.5 | 5.4 |
| X to PP | rise | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0765 | 904.3 | 767.8 | 793.9 | +26.1 | +3.4 | +43.6 | +59.6 | +58.7 | 4.9 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0226 | 210.4 | 211.5 | 233.9 | +22.4 | +10.6 | +39.7 | +53.9 | +64.7 | -1.3 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0285 | 404.6 | 373.5 | 390.6 | +17.1 | +4.6 | +38.1 | +55.3 | +67.0 | -2.1 |
| X to PP | fall | XL = 1, NEG = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0679 | 792.8 | 656.6 | 670.5 | +14.0 | +2.1 | +26.4 | +40.0 | +54.6 | -2.8 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0331 | 171.5 | 175.3 | 227.6 | +52.3 | +29.9 | +86.9 | +108.6 | +107.8 | 10.2 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0363 | 362.7 | 338.5 | 396.8 | +58.2 | +17.2 | +112.2 | +150.1 | +163.4 | 9.0 |
| X to PP | fall | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0779 | 751.4 | 621.4 | 673.1 | +51.7 | +8.3 | +99.1 | +145.1 | +170.4 | 8.0 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0237 | 158.8 | 159.9 | 196.0 | +36.1 | +22.6 | +64.0 | +84.4 | +97.9 | -1.3 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0299 | 398.4 | 372.4 | 406.4 | +34.1 | +9.1 | +72.0 | +103.5 | +125.7 | -2.5 |
| X to PP | rise | XL = 1, NEG = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0700 | 895.7 | 763.9 | 791.7 | +27.8 | +3.6 | +55.4 | +86.7 | +116.1 | -3.6 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0267 | 160.5 | 163.1 | 197.9 | +34.8 | +21.4 | +58.3 | +74.6 | +74.8 | 6.0 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0322 | 403.1 | 372.4 | 401.5 | +29.2 | +7.8 | +56.5 | +75.2 | +76.0 | 5.2 |
| XL to PP | rise | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0741 | 904.0 | 768.2 | 793.4 | +25.2 | +3.3 | +42.4 | +58.1 | +63.0 | 4.6 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0228 | 202.4 | 203.9 | 225.4 | +21.5 | +10.5 | +37.6 | +50.9 | +60.9 | -1.3 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0288 | 399.2 | 366.4 | 382.6 | +16.2 | +4.4 | +35.8 | +52.1 | +63.0 | -2.0 |
| XL to PP | fall | X = 0, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0684 | 788.7 | 651.2 | 664.5 | +13.2 | +2.0 | +24.5 | +36.5 | +49.9 | -2.7 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0298 | 175.2 | 177.6 | 229.3 | +51.7 | +29.1 | +86.9 | +109.8 | +113.3 | 9.9 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0343 | 364.6 | 341.1 | 397.3 | +56.3 | +16.5 | +110.3 | +150.1 | +167.6 | 8.8 |
| XL to PP | fall | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0756 | 751.6 | 622.7 | 673.0 | +50.4 | +8.1 | +96.8 | +143.2 | +172.0 | 7.7 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0240 | 150.3 | 151.8 | 187.4 | +35.5 | +23.4 | +62.4 | +82.3 | +95.5 | -1.3 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0303 | 392.3 | 364.6 | 397.9 | +33.3 | +9.1 | +69.8 | +100.4 | +122.4 | -2.4 |
| XL to PP | rise | X = 0, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0703 | 891.7 | 757.5 | 784.8 | +27.3 | +3.6 | +53.4 | +82.9 | +111.2 | -3.5 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0267 | 160.5 | 163.1 | 197.9 | +34.8 | +21.4 | +58.3 | +74.6 | +74.8 | 6.0 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0322 | 403.1 | 372.4 | 401.5 | +29.2 | +7.8 | +56.5 | +75.2 | +76.0 | 5.2 |
| XL to PP | rise | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0741 | 904.0 | 768.2 | 793.4 | +25.2 | +3.3 | +42.4 | +58.1 | +63.0 | 4.6 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0228 | 202.4 | 203.9 | 225.4 | +21.5 | +10.5 | +37.6 | +50.9 | +60.9 | -1.3 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0288 | 399.2 | 366.4 | 382.6 | +16.2 | +4.4 | +35.8 | +52.1 | +63.0 | -2.0 |
| XL to PP | fall | X = 1, NEG = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0684 | 788.7 | 651.2 | 664.5 | +13.2 | +2.0 | +24.5 | +36.5 | +49.9 | -2.7 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0298 | 175.2 | 177.6 | 229.3 | +51.7 | +29.1 | +86.9 | +109.8 | +113.3 | 9.9 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0343 | 364.6 | 341.1 | 397.3 | +56.3 | +16.5 | +110.3 | +150.1 | +167.6 | 8.8 |
| XL to PP | fall | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0756 | 751.6 | 622.7 | 673.0 | +50.4 | +8.1 | +96.8 | +143.2 | +172.0 | 7.7 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0240 | 150.3 | 151.8 | 187.4 | +35.5 | +23.4 | +62.4 | +82.3 | +95.5 | -1.3 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0303 | 392.3 | 364.6 | 397.9 | +33.3 | +9.1 | +69.8 | +100.4 | +122.4 | -2.4 |
| XL to PP | rise | X = 1, NEG = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0703 | 891.7 | 757.5 | 784.8 | +27.3 | +3.6 | +53.4 | +82.9 | +111.2 | -3.5 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0283 | 112.9 | 117.3 | 128.7 | +11.4 | +9.7 | +19.0 | +25.3 | +30.0 | 3.2 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 361.5 | 331.6 | 339.5 | +7.9 | +2.4 | +17.3 | +25.2 | +30.7 | 3.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0842 | 846.8 | 731.8 | 736.4 | +4.6 | +0.6 | +8.8 | +12.5 | +16.9 | 2.9 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 197.5 | 200.0 | 207.1 | +7.1 | +3.5 | +11.4 | +15.5 | +19.1 | -1.7 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0311 | 395.3 | 363.7 | 366.6 | +2.9 | +0.8 | +9.3 | +14.9 | +19.3 | -1.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0757 | 773.9 | 651.4 | 650.3 | -1.1 | -0.2 | +0.9 | +2.9 | +6.2 | -2.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0283 | 112.9 | 117.4 | 128.7 | +11.3 | +9.7 | +18.9 | +25.2 | +30.0 | 3.2 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 361.5 | 331.6 | 339.6 | +7.9 | +2.4 | +17.3 | +25.1 | +30.7 | 3.0 |
| NEG to PP | rise | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0842 | 846.8 | 731.9 | 736.5 | +4.6 | +0.6 | +8.8 | +12.5 | +16.9 | 2.9 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 197.5 | 200.0 | 207.0 | +7.1 | +3.5 | +11.4 | +15.5 | +19.1 | -1.7 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0311 | 395.3 | 363.7 | 366.6 | +2.9 | +0.8 | +9.3 | +14.9 | +19.3 | -1.8 |
| NEG to PP | fall | X = 0, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0757 | 773.9 | 651.4 | 650.3 | -1.1 | -0.2 | +0.9 | +2.9 | +6.2 | -2.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0283 | 112.9 | 117.3 | 128.7 | +11.4 | +9.7 | +19.0 | +25.3 | +30.0 | 3.2 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 361.5 | 331.6 | 339.5 | +7.9 | +2.4 | +17.3 | +25.2 | +30.7 | 3.0 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0842 | 846.8 | 731.8 | 736.4 | +4.6 | +0.6 | +8.8 | +12.5 | +16.9 | 2.9 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 197.5 | 200.0 | 207.0 | +7.1 | +3.5 | +11.4 | +15.5 | +19.1 | -1.7 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0311 | 395.3 | 363.7 | 366.6 | +2.9 | +0.8 | +9.3 | +14.9 | +19.3 | -1.8 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0757 | 773.9 | 651.4 | 650.3 | -1.1 | -0.2 | +0.9 | +2.9 | +6.2 | -2.0 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0347 | 167.1 | 174.1 | 185.4 | +11.3 | +6.5 | +15.8 | +18.5 | +19.6 | 2.9 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0384 | 365.2 | 337.9 | 345.4 | +7.4 | +2.2 | +15.3 | +18.4 | +19.3 | 2.6 |
| NEG to PP | fall | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0815 | 737.8 | 625.1 | 625.3 | +0.2 | +0.0 | +2.2 | +5.8 | +9.9 | 2.6 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 107.9 | 110.8 | 142.7 | +31.9 | +28.8 | +64.3 | +94.6 | +70.9 | -1.6 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0315 | 358.5 | 321.6 | 351.6 | +30.0 | +9.3 | +67.0 | +102.8 | +84.5 | -1.9 |
| NEG to PP | rise | X = 0, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0803 | 868.5 | 726.2 | 757.2 | +31.0 | +4.3 | +57.2 | +85.9 | +71.3 | -2.6 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0347 | 167.2 | 174.1 | 185.5 | +11.3 | +6.5 | +15.8 | +18.5 | +19.6 | 2.9 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0384 | 365.2 | 337.9 | 345.4 | +7.4 | +2.2 | +15.3 | +18.4 | +19.3 | 2.6 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0815 | 737.8 | 625.1 | 625.3 | +0.2 | +0.0 | +2.2 | +5.7 | +9.9 | 2.6 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 107.8 | 110.8 | 142.7 | +31.9 | +28.8 | +64.3 | +94.6 | +70.9 | -1.6 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0315 | 358.5 | 321.6 | 351.6 | +30.0 | +9.3 | +67.0 | +102.8 | +84.5 | -1.9 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0803 | 868.5 | 726.2 | 757.2 | +31.0 | +4.3 | +57.2 | +85.9 | +71.3 | -2.6 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0283 | 112.9 | 117.4 | 128.7 | +11.3 | +9.7 | +18.9 | +25.2 | +30.0 | 3.2 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0361 | 361.5 | 331.6 | 339.6 | +7.9 | +2.4 | +17.3 | +25.1 | +30.7 | 3.0 |
| NEG to PP | rise | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0842 | 846.8 | 731.9 | 736.5 | +4.6 | +0.6 | +8.8 | +12.5 | +16.9 | 2.9 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 197.5 | 200.0 | 207.0 | +7.1 | +3.5 | +11.4 | +15.5 | +19.1 | -1.7 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0311 | 395.3 | 363.7 | 366.6 | +2.9 | +0.8 | +9.3 | +14.9 | +19.3 | -1.8 |
| NEG to PP | fall | X = 1, XL = 0, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0757 | 773.9 | 651.4 | 650.3 | -1.1 | -0.2 | +0.9 | +2.9 | +6.2 | -2.0 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0347 | 167.2 | 174.1 | 185.5 | +11.3 | +6.5 | +15.8 | +18.5 | +19.6 | 2.9 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0384 | 365.2 | 337.9 | 345.4 | +7.4 | +2.2 | +15.3 | +18.4 | +19.3 | 2.6 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0815 | 737.8 | 625.1 | 625.3 | +0.2 | +0.0 | +2.2 | +5.7 | +9.9 | 2.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 107.8 | 110.8 | 142.7 | +31.9 | +28.8 | +64.3 | +94.6 | +70.9 | -1.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.0966 | 0.0234 | 0.0315 | 358.5 | 321.6 | 351.6 | +30.0 | +9.3 | +67.0 | +102.8 | +84.5 | -1.9 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 0, ZERO = 0 | 0.3294 | 0.0648 | 0.0803 | 868.5 | 726.2 | 757.2 | +31.0 | +4.3 | +57.2 | +85.9 | +71.3 | -2.6 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0347 | 167.1 | 174.1 | 185.4 | +11.3 | +6.5 | +15.8 | +18.5 | +19.6 | 2.9 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0384 | 365.2 | 337.9 | 345.4 | +7.4 | +2.2 | +15.3 | +18.4 | +19.3 | 2.6 |
| NEG to PP | fall | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0815 | 737.8 | 625.1 | 625.3 | +0.2 | +0.0 | +2.2 | +5.8 | +9.9 | 2.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0186 | 0.001 | 0.0241 | 107.9 | 110.8 | 142.7 | +31.9 | +28.8 | +64.3 | +94.6 | +70.9 | -1.6 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.0966 | 0.0234 | 0.0315 | 358.5 | 321.6 | 351.6 | +30.0 | +9.3 | +67.0 | +102.8 | +84.5 | -1.9 |
| NEG to PP | rise | X = 1, XL = 1, SHIFT = 1, ZERO = 0 | 0.3294 | 0.0648 | 0.0803 | 868.5 | 726.2 | 757.2 | +31.0 | +4.3 | +57.2 | +85.9 | +71.3 | -2.6 |
<!-- end of the driver effect of hb_booth_sel_1 -->

## Recoding

`benches/recoding.sp` drives one `hb_booth_enc_1` into one `hb_booth_sel_1`, whose PP is loaded by an `hb_inv_1`, through all 32 combinations of (B2, B1, B0, X, XL) as a binary count, 5 ns each. It reads every level 0.5 ns before the next change and counts a mismatch wherever PP is not within 10% of VDD of the value that the radix-4 recoding table gives: 0 for the digit 0, X for +1, XL for +2, and their complements for -1 and -2. The digits are those of the thesis's Table 2 (Chapter 2), for the groups 000 to 111 in that table's bit order. The correction bit NEG & !ZERO is checked once for each group against the digit's sign. signoff runs the bench at every corner on the extracted netlists, and the spec rows `recoding` and `correction` hold both counts at 0.

## Rules for cells not drawn yet

These rules bind the cells when they are drawn. The cases behind them are in the project's design review.

- Domino cells (`hb_domino_and2_1`, `hb_domino_sel_1`). Every data pin has a setup constraint to CLK rising for its falling edge. A hold constraint to CLK falling is given only if it has a physical basis in the footed gate. The Verilog model holds an output of 1 until CLK falls, as the footed gate does. The block documentation states when X and Y may change relative to CLK. The domino hold, keeper and evaluate figures are also judged at the fs_hot, sf_cold and ff_hot corners in the configuration `signoff/huddle_booth_domino.toml`.
- Cells with an input on transmission-gate diffusion (`hb_mux2_1`). They are characterised from ideal sources like every other cell, and their internal power is their own supply energy. For each arc that charges an output through a passed input, this note gives the delay with that input driven by an extracted `hb_inv_1` against the ideal source, and the energy that the passed input's source delivers. An input whose driver effect the block cannot absorb is buffered inside the cell, as `hb_xor_xnor2_1` and `hb_booth_sel_1` buffer theirs.
