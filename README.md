# huddle-booth

huddle-booth is a small standard-cell library for the IHP SG13G2 process on its own seven-track row (2.94 um). It is built around pass-logic Booth circuits (transmission-gate selectors, a feedback XOR-XNOR pair, the MUX-AND encoder and selector, a 4:2 compressor) and footed domino gates, and it is measured against the kit's own sg13g2_stdcell cells.

Every cell is a hand-placed Magic layout with a hand-written CDL schematic and a hand-written description of its pins and functions. Tcl scripts make the GDS and the LEF abstracts from the layouts and the site LEF from the row template in `tech/template.tcl`. The characteriser in `scripts/char/` makes the Liberty files at three corners from the netlists that `signoff extract` writes, and `scripts/verilog.tcl` makes the Verilog models from the typical Liberty.

## Use

On a fresh machine of the project's kind, from the repository root:

```
make          # builds GDS, LEF, extracted netlists, Liberty and Verilog into build/
make test     # runs the project's own tests, then both signoff configurations
```

`make views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`. `make comparison` extracts the kit cells it needs and simulates `hb_xor_xnor2_1` against them, which writes `doc/comparison.md`, and writes the driver-effect sections of `doc/cells.md` for the XOR-XNOR and the Booth cells; it runs outside CI, and the files name the run that made them. `make kit-mapping` prints the kit cells that Yosys and ABC map the Booth encoder and selector functions onto, with their areas. CI runs `.ci/run`, which installs the Debian packages it needs, checks the other tools and calls `make test`.

| corner | process | VDD | temperature | Liberty |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 25 C | `lib/huddle_booth_typ_1p20V_25C.lib` |
| ss | ss | 1.08 V | 125 C | `lib/huddle_booth_slow_1p08V_125C.lib` |
| ss_cold | ss | 1.08 V | -40 C | `lib/huddle_booth_slow_1p08V_m40C.lib` |

## Tools

| tool | used for |
| --- | --- |
| Magic 8.3 | GDS and LEF from the layouts |
| tclsh 8.6 with tcltest | the scripts, the characteriser and the project's own tests |
| ngspice 45 | characterisation |
| OpenSTA (`sta`), Yosys, Icarus Verilog | the Liberty and Verilog tests |
| GNU make | the build |
| `signoff` | sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, models and specification checks |
| KLayout, Netgen, ngspice, OpenROAD (OpenSTA), Yosys | run by `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT` | technology files, device models, the reference cells |

## Sign-off

Sign-off is `signoff run signoff/huddle_booth.toml` for the library and `signoff run signoff/huddle_booth_domino.toml` for the domino cells at their own corners, both run whole by `make test`. The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails stands in `signoff/pending` with its reason. That list also names every cell, bench, fault and block not built yet, and `make test` prints it. `signoff/kit_reference.toml` lists kit cells for `signoff extract` only.

## Contents

| folder | contents |
| --- | --- |
| `tech/` | the row template |
| `cells/CELL/` | layout (.mag), schematic (.cdl) and description (.tcl) of each cell |
| `scripts/` | Magic scripts for GDS and LEF, the site LEF generator, the template reader, the Verilog generator, the comparison with the kit, the Booth functions for the kit mapping, the CI tool check |
| `scripts/char/` | the characteriser, its step and cost studies, and the sizing study of `hb_xor_xnor2_1` |
| `lef/`, `lib/`, `verilog/` | committed LEF abstracts, Liberty files and Verilog models, equal to the rebuilt ones |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | the signoff configurations, the locked specification limits and the pending list |
| `tests/` | the project's own tcltest tests, and in `tests/faults/` the deliberate test bugs that the `[[fault]]` entries plant |
| `doc/` | the template note, the cells, the design review table, characterisation, CI times and the comparison with the kit |
| `study/eight_tracks/` | the eight-track row study behind the row height, outside the library and its build |
