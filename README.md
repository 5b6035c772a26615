# huddle-booth

huddle-booth is a small standard-cell library for the IHP SG13G2 process on its own seven-track row (2.94 um). It is built around pass-logic Booth circuits (transmission-gate selectors, a feedback XOR-XNOR pair, the MUX-AND encoder and selector, a 4:2 compressor) and footed domino gates, and it is measured against the kit's own sg13g2_stdcell cells.

Every cell is a hand-placed Magic layout with a hand-written CDL schematic. Tcl scripts make the GDS and the LEF abstracts from the layouts, and the site LEF from the row template in `tech/template.tcl`.

## Use

On a fresh machine of the project's kind, from the repository root:

```
make          # builds the GDS and LEF of every cell and the site LEF into build/
make test     # runs the project's own tests, then signoff on what was just built
```

`make views` copies the rebuilt LEF abstracts into `lef/`. CI runs `.ci/run`, which installs the Debian packages it needs, checks the other tools and calls `make test`.

## Tools

| tool | used for |
| --- | --- |
| Magic 8.3 | GDS and LEF from the layouts |
| tclsh 8.6 with tcltest | the scripts and the project's own tests |
| GNU make | the build |
| `signoff` | sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, models and specification checks |
| KLayout, Netgen, ngspice, OpenROAD (OpenSTA), Yosys | run by `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT` | technology files, device models, the reference cells |

## Sign-off

Sign-off is `signoff run signoff/huddle_booth.toml`, run whole by `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails stands in `signoff/pending` with its reason. That list also names every cell, bench, fault and block not built yet, and `make test` prints it.

## Contents

| folder | contents |
| --- | --- |
| `tech/` | the row template |
| `cells/CELL/` | layout (.mag) and schematic (.cdl) of each cell |
| `scripts/` | Magic scripts for GDS and LEF, the site LEF generator, the template reader, the CI tool check |
| `lef/` | committed LEF abstracts, equal to the rebuilt ones |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | the signoff configuration, the locked specification limits and the pending list |
| `tests/` | the project's own tcltest tests |
| `doc/` | the template note, the cells, the design review table, characterisation rules and CI times |
