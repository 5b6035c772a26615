# Characterisation

The characteriser in `scripts/char/` is Tcl that drives ngspice in batch mode on the netlists that `signoff extract` writes to `build/extracted/`, the same netlists that signoff simulates again. It reads the corners (process, VDD, temperature and Liberty file) from the locked `signoff/huddle_booth.limits.toml`, so the Liberty files and signoff cannot disagree on a corner. `make` runs it for every cell at every corner and writes `build/lib/`; `make views` copies the Liberty files into `lib/`, and signoff's rebuilt check holds the committed files to the rebuilt ones.

```
tclsh scripts/char/characterise.tcl -jobs 8 signoff/huddle_booth.limits.toml build/lib build/char hb_tap hb_fill_1 hb_tie hb_inv_1
```

| file | contents |
| --- | --- |
| `cell.tcl` | cell descriptions, Liberty functions, input states and arcs |
| `limits.tcl` | the corner reader for the locked limits file |
| `engine.tcl` | decks, the ngspice output reader, the worker pool, state picks, Liberty data |
| `liberty.tcl` | the Liberty writer and a reader for Liberty files |
| `characterise.tcl` | the command |
| `step_study.tcl`, `cost_study.tcl` | the step and cost studies quoted below and in `doc/ci_budget.md` |
| `sizing_study.tcl` | the sizing study of `hb_xor_xnor2_1`, quoted in `doc/cells.md` |

## Cell descriptions

Each cell has a hand-written `cells/CELL/CELL.tcl` beside its layout and schematic:

```
pin A input
pin Y output -function "!A"
```

| command | meaning |
| --- | --- |
| `pin NAME input` | an input pin |
| `pin NAME output -function EXPR` | an output and its Liberty function |
| `role tap` or `role filler` | a cell with no logic pins |
| `probe NODE ...` | internal nodes, named as in the extracted netlist, whose edges every delay run must resolve and that every energy and charge run must see settled |
| `precharge EXPR` | the precharge condition of a domino cell |

The pins must be ports of the extracted netlist, and the netlist's port order is used. A description with a duplicate pin, an output without a function, a function naming a pin that is not an input, or any line that does not parse fails the build.

## Conventions

The Liberty files follow the kit's conventions, so that both libraries time alike in OpenSTA.

| item | value |
| --- | --- |
| units | ns, pF, pJ for internal energy, pW for leakage, V |
| delay thresholds | 50% of VDD on input and output |
| slew thresholds | 20% and 80% of VDD |
| input slew (index_1) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns |
| output load (index_2) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| input waveform | a straight ramp whose 20% to 80% time is the table's slew, from an ideal source |
| side inputs | ideal DC sources at VSS or VDD |
| other outputs | unloaded |

## Arcs and side states

The arcs come from the functions. For an output and an input, each state of the other inputs of the cell in which a change of that input changes the output is a sensitising side state, and it gives one case for each input edge. An input outside the output's function still sets internal nodes, so it is part of the side state. The timing sense is positive or negative unate where every side state agrees, and non-unate otherwise.

Every case runs at every grid point, and each table entry is the slowest case at that point, by delay. The transition and internal energy of the entry come from the same case. ngspice prints six digits, so two cases can tie exactly. The tie goes to the case listed first, never to the one whose run finished first, so that the tables do not depend on the load on the machine. Before that rule, one energy entry of `hb_xor_xnor2_1` moved by 20% between two builds of the same commit.

A coarse pass that drops cases more than 5% faster than the slowest was built and measured on three kit cells, and taken out again. At a quarter ramp and a quarter output edge per step, its delays were up to 4.9% off the fine ones, and the error was not shared between the cases at a point. On sg13g2_xor2_1 at ss, 1.263 ns and 0.18 pF, two cases were 0.5% apart coarse and 5% apart fine. A 5% discard on such figures is not sound. The pass also cost more than it saved: a coarse run costs about 0.55 of a fine one, and it dropped 37% of the case-points on sg13g2_xor2_1, 14% on sg13g2_mux2_1 and about a third on sg13g2_mux4_1. The stand-ins of the cost study (`tclsh scripts/char/cost_study.tcl /tmp/cost 8`, 2026-12-19) took 3,695 core-seconds with it, at commit f6b3561, and 2,740 without, at commit 711888e. The case-point shares come from the same cells run alone at ss.

## Runs

| run | what it measures | how long it runs |
| --- | --- | --- |
| delay | the 50% to 50% delay and the 20% to 80% output slew at each grid point | until the output has passed its last threshold and the input its 50% point |
| energy | internal energy at each grid point, for the case that set the delay | until the output and every probe have settled |
| capacitance | charge over swing of each input, rising and falling, in every side state, at 0.0966 ns into an unloaded output | until every output and probe has settled |
| leakage | static power of every input state | an operating point |

One ngspice process loads the models once and runs all the grid points of one case in its `.control` block, changing the ramp and the load with `alter`. It runs with one thread (`num_threads=1`, `OMP_NUM_THREADS=1`). The command starts as many workers as it is given (`nproc` from `make`), each with its own run folder under `build/char/`, and a job's deck does not depend on which worker runs it or what ran before it.

Internal energy is the energy drawn from VDD, less the leakage of the state before the input's 50% point and of the state after it (from the leakage run), and less VDD times the charge that entered the load where the output rises. The load's charge is integrated on the same time points as the supply's, not taken as C·VDD², so that the step error of the two integrals cancels. The settled end value of a node is never read from the run's last time point alone, because ngspice closes a run with a very short step whose currents are noise. A node has settled when it moved less than 0.1% of VDD over the last tenth of the run. An energy run that has not settled runs again, eight output slews longer each time, and fails after three runs.

A capacitance run ends 1 ns after the input ramp and runs again twice as long until it has settled, at most five runs (16 ns). The feedback XOR-XNOR needs the fourth run at ss and -40 C, where its slowest change takes about 6 ns.

A cell with two outputs (`hb_xor_xnor2_1`) has a table for each output, measured with that output loaded and the other one open, and every run watches both outputs and the probes. Each output's internal power then holds the whole supply energy of the change. The kit's typical Liberty does the same for Q and Q_N of sg13g2_dfrbp_1, whose CLK tables both start at about 0.030 pJ, and signoff's arcs check passed the energy of both outputs of `hb_xor_xnor2_1`. A power tool that adds the internal power of both outputs counts that energy twice, so a block that uses only one output is estimated high.

Pin capacitance is the largest over the side states and both edges, which for an input on transmission-gate diffusion is the state with the gate on. Leakage is the power of the supply and of every input source, because an input held high feeds gate leakage into the cell, and the cell's leakage is the mean over its input states.

Every pin is driven from an ideal source and internal power is the cell's own supply energy, as signoff measures both when it simulates again. What a real driver changes on an arc that charges its output through a passed input, and the energy that such an input's source delivers, are measured in the comparison bench and given per cell in `doc/cells.md`.

## Time step

The largest time step of a delay run is a tenth of the input ramp, or less where an edge is short. Two rules set it. The output's 20% to 80% slew must span ten steps, because that slew is itself a table entry. Each probe of the description must have an edge of four steps, where a probe's edge is the 20% to 80% time of a straight ramp at the steepest slope that the probe shows in the run (0.6 VDD over the largest difference quotient between neighbouring time points). A probe that does not move sets no limit. A point that breaks either rule runs again with the largest step that both allow, divided by 1.25, at most five runs in all, and fails after that. The margin of 1.25 is needed because a measured edge shortens as the step does. The points of a case run row by row in one deck, and the step that the edges allowed one row up at the same load is the forecast: the first step of a point is the smaller of a tenth of the ramp and that step over 1.25. The forecast cut the inverter's delay runs from 171 to 100 a corner. ngspice's own error control does not shorten the step on these OSDI models (`trtol` from 1 to 7 changed nothing), so the step must come from the waveforms.

The probe rule is needed where a node inside the cell switches much faster than the loaded output. The feedback loop of `hb_xor_xnor2_1` flips XOR and XNOR in 70 to 180 ps, while Z takes 1.6 ns at tt and 2.6 ns at ss -40 C to cross from 20% to 80% into 0.3 pF. A step that resolves Z alone leaves the loop inside one or two steps, and the delay comes out short. The sweeps below (`tclsh scripts/char/step_study.tcl -sweep /tmp/sweep CORNER hb_xor_xnor2_1 A Z fall SLEW_INDEX 6 STEPS` at commit 1c25286, 2026-12-20) ran A to Z falling with B = 1 at fixed steps, the last being the step that the output rule alone allows there (a tenth of Z's slew at tt, a tenth of the ramp at ss -40 C). The figures are the delay's difference from a 1 ps run:

| corner, input slew, load | XOR and XNOR edges at 1 ps | 20 ps | 40 ps | 80 ps | output rule alone |
| --- | --- | --- | --- | --- | --- |
| tt, 2.5074 ns, 0.3 pF | 82 and 99 ps | -0.05% | -0.19% | -1.64% | -0.72% at 164 ps |
| ss -40 C, 1.263 ns, 0.3 pF | 140 and 171 ps | -0.03% | -0.13% | -0.62% | -5.91% at 210 ps |

A quarter of the faster probe edge is about 20 ps at tt and 35 ps at ss -40 C, where the delay is within 0.2% of the 1 ps run. With B = 0 the same sweeps gave -4.35% at 164 ps and -5.02% at 210 ps, and no more than 0.21% at 40 ps.

The energy runs use the largest step that the edges of the point's delay run allowed.

`scripts/char/step_study.tcl` runs every case of every arc again at every table point with a fixed 1 ps step, takes the slowest case at each point as the reference entry, and compares the table's delay and slew with that entry's. It also runs every energy entry again at a fixed 2 ps step, measured to the end of the characteriser's run. The run `tclsh scripts/char/step_study.tcl /tmp/study hb_inv_1 hb_xor_xnor2_1 hb_booth_enc_1 hb_booth_sel_1` with the characteriser and study of commit 1c25286 (2026-12-20, 50 minutes on eight workers) compared every cell at all three corners. No entry was outside the allowance of 1% or 0.5 ps.

| cell | delay and slew entries | largest error, as a share of the allowance | energy entries | largest energy difference from the 2 ps run |
| --- | --- | --- | --- | --- |
| `hb_inv_1` | 588 | 0.283, the rise slew at ss -40 C, 0.6408 ns and 0.108 pF (652.99 against 651.15 ps) | 294 | 0.089 fJ, the rise at tt, 0.174 ns and 0.18 pF (3.96 against 3.87 fJ) |
| `hb_xor_xnor2_1` | 2,352 | 0.550, the slew of A to Z falling at ss -40 C, 1.263 ns and 1 fF (295.31 against 296.94 ps) | 1,176 | 1.32 fJ, B to ZN rising at ss -40 C, 2.5074 ns and 1 fF (12.81 against 11.49 fJ) |
| `hb_booth_enc_1` | 3,528 | 0.351, the slew of B1 to SHIFT rising at tt, 2.5074 ns and 39 fF (210.72 against 209.98 ps) | 1,764 | 0.43 fJ, B1 to ZERO falling at ss -40 C, 1.263 ns and 0.3 pF (23.28 against 23.71 fJ) |
| `hb_booth_sel_1` | 2,940 | 0.299, the slew of SHIFT to PP rising at tt, 1.263 ns and 23.4 fF (225.03 against 224.36 ps) | 1,470 | 0.53 fJ, ZERO to PP rising at tt, 0.174 ns and 0.108 pF (5.60 against 5.07 fJ) |

At 2, 3 and 145 entries of the XOR-XNOR, the encoder and the selector, the 1 ps runs put a different side state slowest than the table did, and at each of them the table's delay and slew still agree with the 1 ps slowest case's. The largest energy difference is 11% of the entry, at the point where ZN of the XOR-XNOR waits near mid-rail while the loop starts (its transition there is 3.6 ns). That lies well inside signoff's factor of 1.35.

Test char-8.1 repeats the delay comparison of `hb_inv_1` at 2.5074 ns and 1 fF on both edges, the point where a slow ramp meets a fast output edge, and test char-9.1 compares one point at 0.3 pF with a deck written by hand. Tests char-10.3 and char-11.1 to char-11.8 hold entries of `hb_xor_xnor2_1`, `hb_booth_enc_1` and `hb_booth_sel_1` to the slowest of their cases' 1 ps runs, where an input edge must start the feedback loop and at the largest error of each cell in the study.

## Failures

An ngspice run fails the build when ngspice exits with an error, when a result line is missing, repeated, garbled or not a number, and when any line of its output or of its messages is not one of a short list of routine ones. A failed measurement, a warning, a "timestep too small" and a convergence failure are all failures, and the deck is kept in its worker's folder. Two messages are routine only in context: a completed dynamic gmin stepping, because the leakage run then checks every output against the function; and "Too many iterations without convergence" right after a stop condition fires and right before "tran simulation interrupted", which ngspice prints in place of "pause requested" when the pause lands on a step retry (the results equal those of the same run without the stop).

## Domino cells

The description takes `precharge`, but the engine does not yet sequence CLK and the data pins, and it has no setup runs. Both come with `hb_domino_and2_1`.
