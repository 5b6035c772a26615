Design review findings
======================

This is the project's table of the findings in the design review of the
architecture: the twelve of the first review below, the five cases of the
second reading after them, and the five findings of the third reading at the
end. Each row gives the failing case, its severity, the fix and the test or
run in this repository that covers it. Where the covering test belongs to a
later step, the row says so and names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 35 22 18

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The domino selector is not monotone in its pins
     - high
     - With the old function PP = CLK & !ZERO & ((SHIFT ? XL : X) ^ NEG),
       CLK = 1, ZERO = 0, SHIFT = 0, NEG = 1 and X = 0 give PP = 1 and the
       dynamic node discharges. X may then rise under ``precharge = "!CLK"``
       and the function wants PP = 0, which a footed gate cannot give before
       CLK falls (a rising ZERO fails in all 8 states).
     - X, XL, NEG and SHIFT come with their complements as pins, ADD
       replaces ZERO, and the pairs are declared ``legal``, which makes the
       function positive-unate in all its pins.
     - Later. Signoff logic and arcs on ``hb_domino_sel_1``, which is not
       drawn yet. Pending row ``review1:finding1``.
   * - 2
     - The feedback XOR-XNOR is slowest in the cold
     - high
     - With a first sizing, A = 0 and B falling, the Z fall took 0.49 ns at
       tt, 1.01 ns at ss 125 C and 8.58 ns at ss -40 C. The feedback gate is
       driven from a node one threshold short of the rail and thresholds
       rise in the cold, so a slow Liberty at 125 C alone would understate
       the cell 8.5 times.
     - A third corner, ``ss_cold`` (ss, 1.08 V, -40 C), is characterised
       and signed off like the others, and the feedback devices are sized
       for it.
     - Now. Signoff logic, liberty, arcs and the spec row
       ``rail_xor_xnor2`` at ``ss_cold`` on ``hb_xor_xnor2_1``, whose
       feedback devices were sized with ``scripts/char/sizing_study.tcl``
       for speed in the cold and for margin over its input inverters: 4.39
       ns as drawn against 8.29 ns with the first sizing at ss -40 C on the
       schematic (``doc/cells.md``).
   * - 3
     - The block GDS would not carry the pSD band
     - high
     - The band was to be added to each cell GDS after Magic, while Magic
       writes the block GDS from the DEF and the .mag files. In the block
       ``hb_fill_1`` would then have no pSD and ``hb_inv_1`` only 0.18 to
       0.30 um around its PMOS.
     - Each .mag carries the band as its ``MASKHINTS_PSD`` property, which
       the kit's Magic output rules write to pSD, and no step edits a GDS
       after Magic.
     - Now by signoff abutment on ``hb_tap``, ``hb_fill_1``, ``hb_tie`` and
       ``hb_inv_1``, judged on the GDS that Magic writes from the .mag with
       the band. The routed block is later, pending row
       ``review1:finding3:routed``.
   * - 4
     - A Via1 cannot land on tracks 1 and 6
     - medium
     - The rail edge is at y = 0.14 um, and a Via1 Metal1 pad (0.21 um tall)
       on track 1 starts at y = 0.315 um, which is 0.175 um from the rail
       against 0.18 um for M1.b (0.135 um with Via1_YX). Track 6 is the
       same against VDD.
     - Pin access is on tracks 2 to 5 only, and tracks 1 and 6 carry
       internal wiring.
     - Now by the template reader's limit test, in which
       ``pin_track_first = 1`` must fail, and by signoff lef. DRC of the
       routed block and the router's pin access report are later, pending
       row ``review1:finding4:routed``.
   * - 5
     - The swapped-encoder fault would change nothing
     - medium
     - Swapping the B2 and B0 labels together with their wiring leaves the
       same circuit, so LVS passes and the recoding bench reads 0
       mismatches. Swapping the labels alone turns group 001 (+1) into
       NEG = 1, SHIFT = 1, ZERO = 0, which is -2.
     - The patch swaps the labels only, and its build remakes the GDS and
       the extraction.
     - Now. The ``[[fault]]`` entries ``encoder_swap_lvs`` and
       ``encoder_swap_recoding`` plant ``tests/faults/encoder_swap.patch``,
       which exchanges the two labels of ``hb_booth_enc_1.mag`` with their
       port numbers and nothing else, and remake the GDS. signoff catches
       the copy in lvs (nets wired differently) and in spec ``recoding``
       (8 mismatches at every corner, as ``tests/recoding.test`` counts by
       hand).
   * - 6
     - The first routed block has no constants
     - medium
     - Bit 0 of each row needs XL = 0 and rows 1 to 3 need a constant 1 at
       bit 2i+10, but ``hb_tie`` was due in step 6. The detailed router
       refuses the constant nets of OpenROAD (DRT-0305).
     - ``hb_tie`` is drawn in the first step with the tap and the filler.
     - Now in part. ``hb_tie`` is drawn and passes signoff drc, lvs, lef
       and abutment. The routed block that uses it is later, pending row
       ``review1:finding6:routed``.
   * - 7
     - The energy comparison missed energy entering through pass inputs
     - medium
     - From ideal sources at 5 fF, a toy TG mux2 drew 18.2 fJ from VDD and
       3.5 fJ from its input (sg13g2_mux2_1 23.3 and 1.5 fJ), and a toy
       feedback XOR-XNOR drew 30.1 and 10.7 fJ (sg13g2_xor2_1 22.6 and
       1.0 fJ). Counting VDD alone flatters the pass-logic cells, and a C·V²
       hand check cannot see the difference.
     - Both cells are driven by the same extracted kit buffer on a
       separately metered supply, energy is driver plus cell, and delay is
       taken from the driver input.
     - Now by ``scripts/compare.tcl`` (``make comparison``), which writes
       ``doc/comparison.md``, and its tests: compare-6.2 holds a load's
       energy to C·V² on both edges, compare-6.3 and compare-6.4 hold the
       energy through a pin and from a static passed input's source to hand
       calculations, and compare-6.5 holds the buffered delay and energy to
       a deck written by hand.
   * - 8
     - Characterisation would take far longer than budgeted
     - high
     - At a fixed 5 ps step on extracted netlists at ss, one run with a rise
       and a fall cost 0.26 s (sg13g2_inv_1) to 2.25 s (sg13g2_mux4_1). The
       compressor alone needs 7,056 runs a corner (144 arc and side-state
       pairs over the 7x7 grid), and the library about 21,400 core-seconds
       a corner, 45 minutes on eight cores.
     - Runs stop after the last output threshold, the largest time step
       scales with the edge, a coarse pass may drop states more than 5%
       fast, and the cost per cell is measured and budgeted.
     - Now in part. The characteriser stops delay runs at the last
       threshold and scales the step with the ramp and the output edge. A
       coarse pass was built and measured, and removed: it was up to 4.9%
       off the fine pass, too much for a 5% discard, and it cost more than
       it saved on every kit cell tried. ``scripts/char/cost_study.tcl`` measures the cost
       per run on the inverter and three kit cells and projects the first
       release in ``doc/ci_budget.md``. The projection is over the budget,
       pending row ``review1:finding8``.
   * - 9
     - Picking the side state at the grid centre gives wrong tables
     - high
     - On the extracted sg13g2_xor2_1, arc A to X, the centre picks B = 0
       for the rise and B = 1 for the fall, and the slowest state flips at
       the grid corners. The centre's state is 361 ps (9.9%) fast at
       2.5074 ns and 0.3 pF on the rise and 71 ps (55%) fast at 0.0186 ns
       and 0.001 pF on the fall.
     - Each table entry is the slowest sensitising state at that grid
       point.
     - Now by the characteriser tests char-1.1 to char-1.3, where two side
       states swap places across the grid, given in both orders. The XOR
       cells that need it are not drawn yet.
   * - 10
     - The CI budget had no two-core figure
     - high
     - The eight-core budget would take 69 to 144 minutes on two cores,
       past the two-core limit, and one KLayout DRC run of the kit's deck
       takes about 33 s for one small cell.
     - Each stage has an eight-core and a two-core budget, CI prints the
       elapsed time of each stage, and measured figures on eight cores and
       on two (``taskset -c 0,1``) are recorded.
     - Now by the stage timing that ``make test`` prints and the measured
       figures in ``doc/ci_budget.md``.
   * - 11
     - The time-step rule could not be met at a usable step
     - medium
     - On the extracted inverter at ss, 0.0186 ns and 0.001 pF, a 5 ps step
       gave a delay 0.3% off a 1 ps run (24.38 against 24.45 ps) but a slew
       1.5% off (14.55 against 14.34 ps). A 1 ps run of sg13g2_mux4_1 took
       eight times as long as a 10 ps run.
     - Delays and slews must agree with a 1 ps run within 1% or 0.5 ps,
       whichever is larger.
     - Now by test char-8.1 (the inverter at 2.5074 ns and 1 fF, both
       edges, against a 1 ps run), by tests char-10.3 and char-11.1 to
       char-11.8 (entries of the XOR-XNOR, the encoder and the selector
       against the slowest of their cases' 1 ps runs) and by
       ``scripts/char/step_study.tcl``, which holds every table entry of
       every cell to the slowest case of 1 ps runs;
       ``doc/characterisation.md`` gives its run.
   * - 12
     - The sign-extension bits were not placed
     - low
     - Row i of 1 to 3 needs !si at bit 2i+9 and the constant 1 at bit
       2i+10, and the other order sums X = 1, Y = 8 to 63496. A bit model
       over all 65536 pairs gave 0 mismatches with row 0 as s0 at bits 9
       and 10 and !s0 at bit 11, and 65536 with !s0 at bit 9.
     - The architecture gives every bit position.
     - Later. The 65536-pair Icarus run and a bit-level model of the matrix
       in the block generator's tests. Pending row ``review1:finding12``.

Checked and found sound
-----------------------

The review found these items sound by its own working. We have not re-run
them here.

- The encoder equations, the zero digits 000 and 111, and the operand -128
  through the bit matrix (X = -128, Y = -128 gives 16384).
- The vertical budget of the template, with NW.c, NW.d, pSD.i and pSD.j
  margins of 0.31 um and mirrored poly end caps 0.18 um apart.
- Detection of the cut-node domino fault (the cut inverter gate settled at
  0.62 V at ss 125 C while Z stayed at 0.04 V with CLK, A and B high).
- The tap pitch (``tapcell -distance 30`` gives 29.8 um in end rows and
  59.5 um in inner rows, and no active lies more than about 15 um from a
  tie against 20 um for LU.a and LU.b).
- A Liberty rebuilt with the work split differently between workers gives
  identical numbers.

Cases from the second review
----------------------------

A second reading of the architecture raised five more cases. They were
argued from the architecture alone and nothing was simulated. Each case
holds for the architecture as written, and we adopt a rule for each.

Case 1. Domino inputs have no setup or hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The domino cells are modelled as plain AND logic with no timing check
against CLK. If a data input falls after CLK has risen, the footed gate
keeps its output at 1 until precharge while the Verilog function falls to 0.
Liberty has delay arcs only, so timing analysis reports nothing, and
signoff's ``precharge = "!CLK"`` only lets inputs rise during evaluate.

:Rule: Each domino data pin has a setup check to CLK rising and a hold
   check to CLK falling in Liberty. The Verilog model keeps a 1 until CLK
   falls, and the block documentation states when X and Y may change.
:Status: Not built yet. ``hb_domino_and2_1`` and ``hb_domino_sel_1`` are
   not drawn.
:Pending row: ``review2:case1``

Case 2. Keepers are not tested at their hardest corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked corners are tt, ss at 125 C and ss at -40 C, all at 1.20 V or
below. A keeper has the most trouble holding with fast NMOS, slow PMOS, a
high supply and heat. The gate has the most trouble evaluating against its
keeper with slow NMOS and fast PMOS in the cold. None of the locked corners
is skewed or fast.

:Rule: The domino hold, keeper and evaluate figures are judged in a second
   signoff configuration, ``signoff/huddle_booth_domino.toml``, at tt,
   fs_hot, sf_cold and ff_hot with mismatch, from the locked
   ``signoff/huddle_booth_domino.limits.toml``.
:Status: The configuration exists and ``make test`` runs it as a stage of
   its own. Its checks are open until the domino cells and their test slice
   are drawn.
:Pending row: ``review2:case2``

Case 3. Select-pin delays leave out the driver of the pass node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a transmission-gate cell, a select edge with a static passed input
charges the pass node through the gate in series with the driver of that
input. An ideal source has no resistance, so the characterised delay leaves
the driver out.

:Rule: First, arcs whose output charges from a passed static input were to
   be characterised with that input driven by an extracted ``hb_inv_1``.
   Finding 18 replaced that rule: such arcs are characterised from ideal
   sources, as signoff simulates them, and the driver effect is measured
   per arc with an extracted ``hb_inv_1`` and given in ``doc/cells.md``. An
   input whose driver effect the block cannot absorb is buffered inside the
   cell.
:Status: The characteriser drives every pin from an ideal source.
   ``make comparison`` measured the driver effect of the first
   ``hb_xor_xnor2_1`` per arc at commit 3203e90: up to 88.8% more delay
   with one cell on an extracted ``hb_inv_1``, and a failed output in every
   case with three or four cells on it, whose feedback devices held the
   static pin between the rails. The cell now buffers both inputs inside
   it, and the same bench finds no input on pass-device diffusion
   (``doc/cells.md``). The first ``hb_booth_sel_1`` passed X, XL and NEG
   into its multiplexer and XOR; ``tclsh scripts/compare.tcl -effect
   hb_booth_sel_1`` at commit 55c3100 found up to 35.6% more delay with one
   cell on the inverter and 137.5% with four, and no failed output. That is
   more than the block can absorb, so the selector buffers all three
   inputs too. ``hb_mux2_1`` is measured when it is drawn.
:Pending row: ``review2:case3``

Case 4. Liberty power misses energy drawn through pass inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When a select pin switches, the pass node charges from the driver of the
passed input and not from the cell VDD. The passed input does not toggle,
so neither the internal power of the switching pin nor the pin capacitance
accounts for that energy. This is the Liberty side of finding 7.

:Rule: First, the energy of passed inputs was to be added to the internal
   power of the switching pin. Finding 19 replaced that rule: internal
   power stays the cell's own supply energy, and the passed-input energy is
   reported in the comparison bench beside driver and cell energy.
:Status: The characteriser takes internal power from the cell's own supply.
   The comparison bench reports the energy that enters through the pins
   beside driver and cell energy (``doc/comparison.md``), and the energy
   that a static passed input's source delivers per arc
   (``doc/cells.md``). ``hb_mux2_1`` is compared when it is drawn, under
   pending row ``release1:comparison:mux2``.

Case 5. Runs that stop at the last threshold cut energy short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A rising output into 0.3 pF at 1.20 V that is stopped at 80% has drawn
about 0.8 CV² (346 fJ), while the full CV² (432 fJ) is subtracted. Internal
energy then reads 86 fJ low and can turn negative, and the charge behind
pin capacitance is cut short in the same way. At 0.001 pF the error is
0.3 fJ, which a one-point hand check at the smallest load cannot see. The
rule below narrows the early stop of finding 8.

We ran the case on the extracted ``hb_inv_1`` at tt with the deck
``tests/cases/early_stop_energy.sp`` (from ``build/sim`` after
``signoff extract``, with the kit's ``.spiceinit`` beside it, at commit
c5ae95b). Into 0.3 pF the supply had given 349 fJ when the output passed
80% and 436 fJ once it had settled, against CV² = 432 fJ. Stopped at the
threshold, internal energy would read -83 fJ.

:Rule: Only delay and slew runs end at the last threshold. Energy and
   charge runs continue until the input ramp, the output and the internal
   nodes have settled, and the hand check is made at the largest load.
:Status: Now by the characteriser: energy and capacitance runs end eight
   output slews past the later of the ramp end and the output's 50% point
   and must then be settled (tests char-8.5 to char-8.7), and test char-9.1
   compares one point at 0.3 pF with a hand-written 1 ps deck, where the
   internal energy was 3.94 fJ against 3.88 fJ.

Findings of the third reading
-----------------------------

A third reading covered the rules above, the domino corners and the first
block, and replaced the first rules of cases 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Title
     - Severity
     - Fix
     - Covered by
   * - 18
     - Driving passed inputs from an inverter would fail signoff's arcs
     - high
     - Characterise with ideal sources and measure the driver effect per
       arc in the comparison bench.
     - The characteriser drives every pin from an ideal source; signoff
       arcs passes on ``hb_inv_1`` and ``hb_xor_xnor2_1`` at every corner.
       The driver effect of the first ``hb_xor_xnor2_1`` was more than a
       block can absorb, so the cell now buffers its inputs (case 3), and
       so does ``hb_booth_sel_1`` after the same measurement of its first
       layout. Signoff arcs passes on both Booth cells at every corner.
       ``hb_mux2_1``, not drawn yet, stays under pending row
       ``review2:case3``.
   * - 19
     - Passed-input energy in internal power would break signoff's energy
       comparison
     - medium
     - Internal power stays the cell's own supply energy.
     - The characteriser's energy runs meter the cell's VDD only; signoff
       arcs compares the energies at every corner. The comparison bench
       reports the passed-input energy in ``doc/comparison.md`` and
       ``doc/cells.md``.
   * - 20
     - CI would not have run the domino configuration
     - high
     - ``make test`` runs both configurations whole, each a timed stage,
       and fails when either fails.
     - ``make test``, with the stage "signoff run, domino corners".
   * - 21
     - The two-core budget did not add up
     - high
     - The two-core column binds; the domino run has a stage of its own;
       energy runs may use a coarser step, chosen against a fine run.
     - ``doc/ci_budget.md``; the energy step against 2 ps runs in
       ``doc/characterisation.md``.
   * - 22
     - The domino slice had no ports
     - medium
     - The slice labels every pin of every instance, and its CDL has the
       same ports.
     - Later. signoff lvs of ``hb_domino_slice``, which is not drawn yet;
       pending rows ``huddle_booth_domino:lvs`` and
       ``release1:bench:domino_corners``.
