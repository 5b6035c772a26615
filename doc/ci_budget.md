# CI time

Every stage of `make test` prints its elapsed time, and `.ci/run` adds its own tool check. The figures below come from two runs of `.ci/run` on fresh clones of commit 59f3c56 on 2026-12-19, with an empty HOME: one on all eight cores of the machine, and one under `taskset -c 0,1 .ci/run` on two. Both ended with exit status 0, "517 passed, 0 failed" and both signoff verdicts OPEN.

| stage | budget, 2 cores | measured, 2 cores | budget, 8 cores | measured, 8 cores |
| --- | --- | --- | --- | --- |
| tool check and install | 1 min | 0.0 s | 1 min | 0.0 s |
| GDS, LEF and site LEF | 1 min | 1.2 s | 1 min | 0.6 s |
| `signoff extract` of every cell | 1 min | 1.4 s | 1 min | 0.9 s |
| characterisation at three corners | 40 min | 90.6 s | 10 min | 22.4 s |
| Liberty and Verilog | 1 min | 0.0 s | 1 min | 0.0 s |
| own tests, with `signoff extract` of the kit cells they simulate | 3 min | 25.0 s | 2 min | 18.0 s |
| block: netlist, OpenROAD, GDS, Icarus | 10 min | not built yet | 5 min | not built yet |
| `signoff run` of the library | 45 min | 26.5 s | 18 min | 9.4 s |
| `signoff run` of the domino corners | 6 min | 0.6 s | 2 min | 0.5 s |
| total | 108 min | 145.5 s | 41 min | 52.0 s |

The budgets are the architecture's, in which the two-core column binds. The characteriser writes the Liberty files itself, so "Liberty and Verilog" times the Verilog alone. The own tests take 2.0 s and 1.1 s of their row to extract three kit cells for the comparison's tests, a stage of its own in the log. The domino configuration has no cell drawn yet, so its stage only reads its files. The totals are the wall time of `.ci/run`. At commit 5f6bf87, before `hb_xor_xnor2_1`, the same runs took 40.0 s and 21.3 s.

## Characteriser cost

One ngspice process runs every grid point of one case of an arc. In the eight-core run above (`build/char/cost.txt`), the characterisation of the five cells cost, for each corner:

| cell | runs | seconds of ngspice | per run |
| --- | --- | --- | --- |
| `hb_inv_1`, delay | 100 (2 tables of 49, and 2 refinement runs) | 0.84 to 0.91 s | 0.008 to 0.009 s |
| `hb_inv_1`, energy | 98 | 0.61 to 0.65 s | 0.006 to 0.007 s |
| `hb_inv_1`, capacitance and leakage | 2 processes | 0.29 to 0.34 s | |
| `hb_tie`, `hb_tap`, `hb_fill_1`, leakage | 1 process each | 0.11 to 0.17 s each | |
| `hb_xor_xnor2_1`, delay | 784 to 792 (16 cases of 49, and refinement runs) | 30.4 s (tt), 33.4 s (ss), 49.8 s (ss_cold) | 0.038, 0.043, 0.064 s |
| `hb_xor_xnor2_1`, energy | 396 to 400 | 14.9 to 17.2 s | 0.038 to 0.043 s |
| `hb_xor_xnor2_1`, capacitance and leakage | 3 to 9 processes | 0.6 to 2.8 s | |

That is 167 core-seconds at three corners for `hb_xor_xnor2_1` and about 6 for the other four cells, 173 in all, finished in 22.2 s of wall time on eight workers and 90.5 s on two. The cold corner costs the XOR-XNOR most, because its slowest delay runs wait 6 to 8 ns for the feedback loop and its capacitance runs need four lengths each to settle. The runs of the inverter cost less than at commit 5f6bf87 (0.014 s a delay run then), although its decks did not change. We have not found why. The projection below rests on the cost study's own run.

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
| `hb_xor_xnor2_1` | 12 | 784 | 392 | 181 |
| `hb_booth_enc_1` | 20 | 1,764 | 588 | 698 |
| `hb_booth_sel_1` | 17 | 2,744 | 490 | 962 |
| `hb_comp42_1` | 40 | 14,112 | 1,274 | 6,635 |
| `hb_domino_and2_1` | 7 | 294 | 294 | 72 |
| `hb_domino_sel_1` | 21 | 3,528 | 588 | 1,217 |
| first release | | | | 9,904 |

`hb_xor_xnor2_1` is now drawn, with 14 devices, and measured 167 core-seconds against the 181 projected here for 12 devices. Its cold corner alone took 70 of them (0.064 s a delay run against the stand-in's 0.040 s), because the feedback loop sets the length of every run. Cells with the same loop, `hb_comp42_1` above all, may cost more in the cold than the stand-ins say.

The first release projects to 9,904 core-seconds, 165 core-minutes: 20.6 minutes on eight cores against the 10 of the budget, and 82.5 minutes on two against 40. It is over by a factor of 2.1 on both. The issue that asked for the projection set 12 minutes on eight cores; the architecture's later budget, after the finding on the two-core column, sets 10, and we follow the architecture. Within the whole CI, the eight-core total would be about 52 minutes, inside the 60 minutes that CI may take today, but the two-core total would be about 150 minutes, past the 110.

`hb_comp42_1` is two thirds of the total. Its three outputs have 288 arc cases a corner, because the sum and C are XOR functions of all five inputs and every state of the other four inputs sensitises them.

## Where the projection is uncertain, and the levers left

- The cost per run holds with the machine loaded: three sg13g2_mux4_1 cases at tt, each run alone, took 0.074 to 0.105 s a run against 0.092 s with eight workers busy. The two-core projection divides the same core-seconds by two. A two-core run of the study was not made.
- The device counts of the planned cells are estimates, and the compressor's dominates.

The levers, in the order we would take them:

1. Side inputs by circuit, not by function. The compressor's CO is the majority of X1, X2 and X3, and its circuit does not see X4 and CI, but the characteriser runs CO's arcs in all four of their states. A description key naming the inputs that an output's circuit sees would cut CO from 48 to 12 cases, about 1,760 runs a corner and 830 core-seconds.
2. One operating point per case. On sg13g2_mux4_1 a transient that ends after 10 ps, mostly its operating point, costs about 14 ms against 74 to 105 ms for a whole delay run, and every run of one case starts from the same state.
3. All cases of an output edge in one process, which saves the 0.12 to 0.15 s of model loading for each case, about 130 core-seconds on the compressor.

Together these would bring the projection to about 8,000 core-seconds, still over the two-core budget. The compressor is then the figure to settle: its characterisation cost is measured when it is drawn, and either its arcs are made cheaper or the architecture's budget for the characterisation stage (section CI) is raised. The row `release1:budget:characterisation` in `signoff/pending` stands until then.
