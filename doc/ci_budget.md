# CI time

Every stage of `make test` prints its elapsed time, and `.ci/run` adds its own tool check. The figures below come from two runs of `.ci/run` on fresh clones of commit d399710 on 2026-12-20, with an empty HOME: one on all eight cores of the machine, and one under `taskset -c 0,1 .ci/run` on two. Both ended with exit status 0, "613 passed, 0 failed" and both signoff verdicts OPEN.

| stage | budget, 2 cores | measured, 2 cores | budget, 8 cores | measured, 8 cores |
| --- | --- | --- | --- | --- |
| tool check and install | 1 min | 0.0 s | 1 min | 0.0 s |
| GDS, LEF and site LEF | 1 min | 3.0 s | 1 min | 0.8 s |
| `signoff extract` of every cell | 1 min | 2.6 s | 1 min | 1.3 s |
| characterisation at three corners | 40 min | 1,262.6 s | 10 min | 320.5 s |
| Liberty and Verilog | 1 min | 0.1 s | 1 min | 0.1 s |
| own tests, with `signoff extract` of the kit cells they simulate | 3 min | 183.9 s | 2 min | 75.0 s |
| block: netlist, OpenROAD, GDS, Icarus | 10 min | not built yet | 5 min | not built yet |
| `signoff run` of the library | 45 min | 112.7 s | 18 min | 34.2 s |
| `signoff run` of the domino corners | 6 min | 0.7 s | 2 min | 0.8 s |
| total | 108 min | 1,565.8 s | 41 min | 432.7 s |

The budgets are the architecture's, in which the two-core column binds. The characteriser writes the Liberty files itself, so "Liberty and Verilog" times the Verilog alone. The own tests take 2.2 s and 1.5 s of their row to extract three kit cells for the comparison's tests, a stage of its own in the log. The domino configuration has no cell drawn yet, so its stage only reads its files. The totals are the wall time of `.ci/run`. At commit bbd65ad, before the probe step rule of `doc/characterisation.md`, the same runs took 967.9 s and 283.3 s, with 763.1 s and 189.3 s of characterisation.

The own tests are 3.9 s over their two-core budget. Run alone on two cores after the CI runs, `tests/rails.test` took 148.1 s and `tests/char.test` 24.5 s. The same two files of commit 0547e42, before the 1 ps entry tests of `tests/char.test`, took 138.8 s and 6.9 s on the same build and machine, so the rails test is most of the row and the entry tests add about 18 s. Row `release1:budget:own_tests` in `signoff/pending` stands for the excess.

The rails test runs the rails bench about thirty times, and each run simulates three cells for 650 ns. Run one after another they took 135 s, so `tests/rails.test` starts its runs ahead, as many at once as `nproc` gives, and each test then takes its own run's output.

## Characteriser cost

One ngspice process runs every grid point of one case of an arc. In the eight-core run above (`build/char/cost.txt`), the characterisation of the seven cells cost, for each corner:

| cell | runs | seconds of ngspice | per run |
| --- | --- | --- | --- |
| `hb_inv_1`, delay | 100 (2 tables of 49, and 2 refinement runs) | 1.26 to 1.72 s | 0.013 to 0.017 s |
| `hb_inv_1`, energy | 98 | 0.79 to 1.27 s | 0.008 to 0.013 s |
| `hb_xor_xnor2_1`, delay | 784 to 792 (16 cases of 49, and refinement runs) | 54.8 s (tt), 60.3 s (ss), 123.8 s (ss_cold) | 0.069, 0.077, 0.158 s |
| `hb_xor_xnor2_1`, energy | 395 to 398 | 51.5 to 58.9 s | 0.130 to 0.149 s |
| `hb_booth_enc_1`, delay | 1,772 to 1,784 (36 cases of 49, and refinement runs) | 161.4 s (tt), 169.5 s (ss), 239.4 s (ss_cold) | 0.090, 0.096, 0.135 s |
| `hb_booth_enc_1`, energy | 607 to 608 | 98.3 to 103.4 s | 0.162 to 0.170 s |
| `hb_booth_enc_1`, capacitance and leakage | 4 processes | 1.6 to 2.7 s | |
| `hb_booth_sel_1`, delay | 2,744 to 2,770 (56 cases of 49, and refinement runs) | 244.9 s (tt), 345.3 s (ss), 366.0 s (ss_cold) | 0.088, 0.126, 0.133 s |
| `hb_booth_sel_1`, energy | 490 to 493 | 86.2 to 89.2 s | 0.175 to 0.182 s |
| `hb_booth_sel_1`, capacitance and leakage | 6 processes | 5.8 to 8.9 s | |
| other cells and processes | | under 1 s each | |

That is 878 core-seconds at three corners for `hb_booth_enc_1`, 1,242 for `hb_booth_sel_1`, 413 for `hb_xor_xnor2_1` and about 10 for the other four cells, 2,543 in all, finished in 319.5 s of wall time on eight workers and 1,262.6 s on two. At commit bbd65ad the same cells cost 543, 723 and 222 core-seconds, 1,497 in all. The growth comes from the probes: where a probe's edge is short, the delay runs take at most a quarter of it as their step, and the energy runs keep that step for the whole of their settling time, so the energy runs grew most (the XOR-XNOR's from about 65 to 168 core-seconds). The XOR-XNOR's cold corner costs most, because its feedback loop sets the length of every run there. `hb_inv_1` has no probes, and its runs and tables are as before.

## Projection for the first release

The drawn cells are too small to project from, so `scripts/char/cost_study.tcl` characterises three kit cells of growing size, extracted by `signoff extract signoff/kit_reference.toml`, at the three corners through the same engine. The run quoted here is `tclsh scripts/char/cost_study.tcl /tmp/cost 8` at commit c7d38ce on 2026-12-19, which took 275 s of wall time and 2,180 core-seconds.

| stand-in | devices | delay runs | per delay run | energy runs | per energy run |
| --- | --- | --- | --- | --- | --- |
| `hb_inv_1` | 2 | 294 | 0.014 s | 294 | 0.011 s |
| sg13g2_xor2_1 | 10 | 1,176 | 0.040 s | 588 | 0.037 s |
| sg13g2_mux2_1 | 12 | 1,764 | 0.050 s | 882 | 0.050 s |
| sg13g2_mux4_1 | 26 | 18,816 | 0.092 s | 1,764 | 0.095 s |

The runs of each planned cell follow from its function: every sensitising case of every arc at 49 points for delay, 49 energy runs for each table, and one process for leakage and one for each input's capacitance. The cost per run is the stand-in's at or just above the cell's device count, scaled in proportion beyond sg13g2_mux4_1. Device counts of cells not drawn yet are estimates (the thesis's count where it gives one, plus restoring inverters).

| cell | devices | delay runs a corner | energy runs a corner | core-seconds, three corners |
| --- | --- | --- | --- | --- |
| `hb_inv_1` | 2 | 98 | 98 | 8 |
| `hb_buf_1` | 4 | 98 | 98 | 24 |
| `hb_mux2_1` | 10 | 588 | 294 | 107 |
| `hb_xor_xnor2_1` | 14, drawn | 784 | 392 | 413, measured |
| `hb_booth_enc_1` | 24, drawn | 1,784 | 608 | 878, measured |
| `hb_booth_sel_1` | 22, drawn | 2,770 | 491 | 1,242, measured |
| `hb_comp42_1` | 40 | 14,112 | 1,274 | 6,635 |
| `hb_domino_and2_1` | 7 | 294 | 294 | 72 |
| `hb_domino_sel_1` | 21 | 3,528 | 588 | 1,217 |
| first release | | | | 10,596 |

The three drawn logic cells carry their cost from the eight-core run above, and all three cost more than their projections from the stand-ins (413 against 181, 878 against 698, and 1,242 against 962 core-seconds). The stand-ins' descriptions have no probes, so their runs keep the output rule alone, while the probes of the drawn cells make their steps finer. A planned cell with probes will also cost more than its row says: the drawn cells cost 1.6 to 1.9 times what they cost with the output rule alone. Cells with the XOR-XNOR's loop, `hb_comp42_1` above all, may also cost more in the cold than the stand-ins say.

The first release projects to 10,596 core-seconds, 177 core-minutes: 22.1 minutes on eight cores against the 10 of the budget, and 88.3 minutes on two against 40. It is over by a factor of 2.2 on both. The issue that asked for the projection set 12 minutes on eight cores; the architecture's later budget, after the finding on the two-core column, sets 10, and we follow the architecture. With the budgets of the other stages, the eight-core total would be about 53 minutes, inside the 60 minutes that CI may take today, but the two-core total would be about 156 minutes, past the 108 of the table above.

`hb_comp42_1` is nearly two thirds of the total. Its three outputs have 288 arc cases a corner, because the sum and C are XOR functions of all five inputs and every state of the other four inputs sensitises them.

## Where the projection is uncertain, and the levers left

- The cost per run holds with the machine loaded: three sg13g2_mux4_1 cases at tt, each run alone, took 0.074 to 0.105 s a run against 0.092 s with eight workers busy. The two-core projection divides the same core-seconds by two. A two-core run of the study was not made.
- The device counts of the planned cells are estimates, and the compressor's dominates.
- The stand-ins have no probes. The planned cells' probes, and how short their edges are, are known only when the cells are drawn.

The levers, in the order we would take them:

1. Side inputs by circuit, not by function. The compressor's CO is the majority of X1, X2 and X3, and its circuit does not see X4 and CI, but the characteriser runs CO's arcs in all four of their states. A description key naming the inputs that an output's circuit sees would cut CO from 48 to 12 cases, about 1,760 runs a corner and 830 core-seconds.
2. One operating point per case. On sg13g2_mux4_1 a transient that ends after 10 ps, mostly its operating point, costs about 14 ms against 74 to 105 ms for a whole delay run, and every run of one case starts from the same state.
3. All cases of an output edge in one process, which saves the 0.12 to 0.15 s of model loading for each case, about 130 core-seconds on the compressor.

Together these would bring the projection to about 9,000 core-seconds, still over the two-core budget. The compressor is then the figure to settle: its characterisation cost is measured when it is drawn, and either its arcs are made cheaper or the architecture's budget for the characterisation stage (section CI) is raised. The row `release1:budget:characterisation` in `signoff/pending` stands until then.
