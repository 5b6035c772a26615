# CI time

Every stage of `make test` prints its elapsed time, and `.ci/run` adds its own tool check. The figures below come from two runs of `.ci/run` on fresh clones of commit c5ae95b on 2026-12-19, with an empty HOME: one on all eight cores of the machine, and one under `taskset -c 0,1 .ci/run` on two.

| stage | budget, 8 cores | measured, 8 cores | budget, 2 cores | measured, 2 cores |
| --- | --- | --- | --- | --- |
| tool check and install | 1 min | 0.0 s | 1 min | 0.0 s |
| GDS, LEF and site LEF | 1 min | 0.5 s | 1 min | 1.9 s |
| `signoff extract` of every cell | 1 min | not a stage yet | 1 min | not a stage yet |
| characterisation at three corners | 12 min | not built yet | 40 min | not built yet |
| Liberty and Verilog | 1 min | not built yet | 1 min | not built yet |
| own tests | 2 min | 1.6 s | 3 min | 1.7 s |
| block: netlist, OpenROAD, GDS, Icarus | 5 min | not built yet | 10 min | not built yet |
| `signoff run` | 20 min | 12.2 s | 50 min | 24.7 s |
| total | 43 min | 14.4 s | 107 min | 28.3 s |

Nothing had to be installed on this machine, so the first stage only checked the tools. The own tests include three Magic runs of the GDS script on probe layouts.

Within `signoff run`, the drc and abutment checks (the kit's KLayout deck on each cell between taps and on the abutment array) finish last, after 10 s on eight cores and 24 s on two. The budget of the architecture is far from reached with four cells. The stages still to come (characterisation above all) will set the real figure, and this note will carry their measurements.
