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
| `hb_booth_enc_1` | NEG = B2, SHIFT = !(B1 ^ B0), ZERO = !(B2 ^ B1) & SHIFT | 24 devices, below | 23 sites, 11.04 um |
| `hb_booth_sel_1` | PP = !ZERO & ((SHIFT ? XL : X) ^ NEG) | 22 devices, below | 21 sites, 10.08 um |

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

From the committed Liberty files, made at commit c1f4a2e. Delays are from the input at 50% to the output at 50%, the slowest side state at each point.

| corner | A, B capacitance | leakage, mean | A to Z at 0.0966 ns and 23.4 fF, rise and fall | A to ZN at the same point, rise and fall | worst delay in the tables |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 3.02, 2.96 fF | 287 pW | 275 ps, 571 ps | 579 ps, 290 ps | 2.40 ns |
| ss, 1.08 V, 125 C | 2.90, 2.84 fF | 1,645 pW | 414 ps, 1,065 ps | 1,079 ps, 446 ps | 3.35 ns |
| ss, 1.08 V, -40 C | 2.90, 2.84 fF | 9.29 pW | 404 ps, 6,017 ps | 5,671 ps, 438 ps | 8.06 ns |

The worst delay is A to Z rising at tt and at ss 125 C, and B to Z falling at ss -40 C, all at 2.5074 ns and 0.3 pF. Every fall of Z and rise of ZN at ss -40 C carries the 6 ns of the feedback loop. B gives the same figures as A within 3%. The kit's sg13g2_xor2_1 has 5.7 fF on A and leaks 185 pW at tt. `doc/comparison.md` sets energy and delay beside the kit's cells.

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

### Timing and power

The figures are read from the Liberty files that the characteriser made at commit c1f4a2e.

| corner | B2, B1, B0 capacitance | leakage, mean | B2 to NEG at 0.0966 ns and 23.4 fF, rise and fall | B1 to ZERO, the same | worst delay in the tables |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 4.54, 2.98, 4.25 fF | 458 pW | 164 ps, 163 ps | 367 ps, 271 ps | 2.54 ns |
| ss, 1.08 V, 125 C | 4.38, 2.87, 4.07 fF | 2,715 pW | 240 ps, 240 ps | 570 ps, 419 ps | 3.85 ns |
| ss, 1.08 V, -40 C | 4.38, 2.88, 4.08 fF | 15.6 pW | 240 ps, 243 ps | 579 ps, 431 ps | 4.08 ns |

The worst delay at every corner is B1 to ZERO rising at 2.5074 ns and 0.3 pF, through the two input inverters of B1, a multiplexer and the NOR's series PMOS. The cold costs the encoder 2% to 6% against ss at 125 C, because no node waits on a threshold. B2 and B0 carry more capacitance than B1 because each also drives the gates of two transmission gates.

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

The first layout (commit 0e4d737, 16 devices and 16 sites) passed X and XL to the multiplexer's diffusion and NEG to the sources of the XOR's pair. `tclsh scripts/compare.tcl -effect hb_booth_sel_1` at commit 55c3100 drove those pins from an extracted `hb_inv_1` in place of an ideal source (`doc/cells.md` at commit b701889 holds every row). With one cell on the inverter the worst arc was 60.9 ps slower (+35.6%, SHIFT to PP rising at ss and -40 C, 0.0186 ns and 1 fF), and with four cells 235.0 ps (+137.5%). The switching pin itself, driven through the inverter, added up to 52.3 ps (+29.9%, X to PP falling at ss and -40 C) with one cell. The ideal sources of the passed pins delivered from -2.2 to 12.5 fJ per edge at tt where they were side pins, and from -5.6 to 12.3 fJ where the pin itself switched, energy that the Liberty's internal power leaves out. No output failed with up to four cells on one inverter, since the multiplexer has no feedback device that fights the driver, but every arc through X, XL or NEG was past what the block can absorb at every corner (5% of the delay or 2 ps). In the block each x bit feeds X of one selector and XL of the next in each of four rows, and NEG feeds a whole row, so the Liberty would have understated those arcs by far more. Each of the three pins now has its own inverter inside the cell, and the multiplexer passes X_N and XL_N. NEG keeps NEG_N for the transmission gate and gets NEG_T, a restored copy of itself, for the pair's sources.

### Layout

The cell is 21 sites wide (10.08 um) and uses Metal1 only. From west to east it holds the SHIFT inverter, the multiplexer, the inverters of XL and X with a shared source, the NEG inverter, the XOR's transmission gate and pair, the NEG_T inverter and the NOR. The multiplexer's PMOS half sits one column west of its NMOS half, so the straps of X_N and XL_N step sideways between the bands and never cross, and the drain of the XL inverter is the diffusion of MNL. X_N runs on track 1 under the multiplexer's NMOS contacts, M_N above the PMOS contacts, SEL_N on track 3 to the NOR, and NEG_N reaches the transmission gate as a GatPoly lane under the M_N strap. NEG_T reaches the pair through a GatPoly jumper of about 0.8 um, which carries the pair's source current. No arrangement was found at 20 sites: the NEG inverter needs a stepped PMOS for M_N to pass over it, and the X and XL inverters need room for their pin landings. The pin access points are in `doc/template.md`. The kit cells that Yosys and ABC map the same function onto (sg13g2_mux2_1, sg13g2_a21oi_1, sg13g2_o21ai_1 and sg13g2_inv_1) take 41.73 um2 against our 29.64 um2 (0.71, `make kit-mapping`).

### Timing and power

The figures are read from the same Liberty files as the encoder's.

| corner | X, XL, NEG, SHIFT, ZERO capacitance | leakage, mean | X to PP at 0.0966 ns and 23.4 fF, rise and fall | worst delay in the tables |
| --- | --- | --- | --- | --- |
| tt, 1.20 V, 25 C | 3.12, 3.05, 2.13, 4.45, 2.53 fF | 359 pW | 333 ps, 302 ps | 2.57 ns |
| ss, 1.08 V, 125 C | 2.97, 2.89, 2.05, 4.28, 2.40 fF | 2,170 pW | 516 ps, 476 ps | 3.72 ns |
| ss, 1.08 V, -40 C | 2.98, 2.89, 2.05, 4.28, 2.38 fF | 12.6 pW | 527 ps, 486 ps | 3.94 ns |

The worst delay is ZERO to PP rising at tt and NEG to PP rising at both slow corners, at 2.5074 ns and 0.3 pF, where PP rises through the NOR's two series PMOS. The input buffers cost about 70 ps on X to PP at tt against the first layout (262 ps rising from an ideal source) and cut the capacitance of X from 10.1 to 3.1 fF.

### Driver effect

<!-- driver effect of hb_booth_sel_1: generated by scripts/compare.tcl, do not edit by hand -->
Figures from `tclsh scripts/compare.tcl -effect hb_booth_sel_1 -jobs 2 signoff/huddle_booth.limits.toml build/effect/hb_booth_sel_1 doc/cells.md` at commit `ab00fd8`.

No input of `hb_booth_sel_1` feeds pass-device diffusion in its extracted netlist: each pin reaches only gates, so a real driver sees the gate load that the Liberty's pin capacitance gives, and there is no driver effect to measure.
<!-- end of the driver effect of hb_booth_sel_1 -->

## Transistor counts against the thesis

| cell | thesis (Section 4.5) | ours | devices that the thesis's count leaves out |
| --- | --- | --- | --- |
| `hb_booth_enc_1` | 16 | 24 | input inverters of B2 and B0 (4), both levels of B1 (4), restoring output stages |
| `hb_booth_sel_1` | 13 | 22 | input inverters of X, XL and NEG and the restored copy NEG_T (8), the SHIFT inverter, the static NOR |

The thesis's cells pass their pins straight into pass networks and take the select complements from outside. Ours drive every pass network from restored nodes inside the cell, for the reasons given in each cell's section.

## Recoding

`benches/recoding.sp` drives one `hb_booth_enc_1` into one `hb_booth_sel_1`, whose PP is loaded by an `hb_inv_1`, through all 32 combinations of (B2, B1, B0, X, XL) as a binary count, 5 ns each. It reads every level 0.5 ns before the next change and counts a mismatch wherever PP is not within 10% of VDD of the value that the radix-4 recoding table gives: 0 for the digit 0, X for +1, XL for +2, and their complements for -1 and -2. The digits are those of the thesis's Table 2 (Chapter 2), for the groups 000 to 111 in that table's bit order. The correction bit NEG & !ZERO is checked once for each group against the digit's sign. signoff runs the bench at every corner on the extracted netlists, and the spec rows `recoding` and `correction` hold both counts at 0.

`signoff run signoff/huddle_booth.toml` at commit ab00fd8 printed 0 and 0 at tt, ss and ss -40 C. The same run caught both swapped-encoder faults: with the labels of B2 and B0 exchanged in `hb_booth_enc_1.mag` (`tests/faults/encoder_swap.patch`), lvs finds the nets wired differently, and the bench counts 8 mismatches at every corner, the count that `tests/recoding.test` gives by hand.

The rails bench (`benches/rails.sp`) holds each encoder group and each selector vector twice, 10 ns each, first with the inputs that feed its pass nodes inverted (B1 for the encoder, X and XL for the selector), so that every pass node must cross to its other rail through the devices that the vector opens. These cells have no feedback loop, and 10 ns brings every node within 0.05% of VDD of its rail (with 50 ns holds at commit ab00fd8 the figures were 0.0010% to 0.0020%). The whole signoff run of `.ci/run` at commit bbd65ad printed these distances from the rail, against the limit of 5% of VDD:

| cell | tt | ss, 125 C | ss, -40 C |
| --- | --- | --- | --- |
| `hb_booth_enc_1` (SHIFT_N, U_N) | 0.023% | 0.038% | 0.043% |
| `hb_booth_sel_1` (M_N, SEL_N) | 0.035% | 0.020% | 0.023% |

A copy of the encoder without the PMOS that passes B1_N to SHIFT_N, and one of the selector without the PMOS of X's transmission gate, come out over 15% at tt, because the node then stops a threshold short of VDD, and `tests/rails.test` holds them to that.

## Rules for cells not drawn yet

These rules bind the cells when they are drawn. The cases behind them are in the project's design review.

- Domino cells (`hb_domino_and2_1`, `hb_domino_sel_1`). Every data pin has a setup constraint to CLK rising for its falling edge. A hold constraint to CLK falling is given only if it has a physical basis in the footed gate. The Verilog model holds an output of 1 until CLK falls, as the footed gate does. The block documentation states when X and Y may change relative to CLK. The domino hold, keeper and evaluate figures are also judged at the fs_hot, sf_cold and ff_hot corners in the configuration `signoff/huddle_booth_domino.toml`.
- Cells with an input on transmission-gate diffusion (`hb_mux2_1`). They are characterised from ideal sources like every other cell, and their internal power is their own supply energy. For each arc that charges an output through a passed input, this note gives the delay with that input driven by an extracted `hb_inv_1` against the ideal source, and the energy that the passed input's source delivers. An input whose driver effect the block cannot absorb is buffered inside the cell, as `hb_xor_xnor2_1` and `hb_booth_sel_1` buffer theirs.
