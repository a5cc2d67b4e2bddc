# sg13g2_sbd

`sg13g2_sbd` is a small standard-cell library for IHP SG13G2. It rebuilds the semi-bundled delay (SBD) wrapper and the domino datapath of Yang and Brunvand, "Using Dynamic Domino Circuits in Self-Timed Systems" (GLSVLSI 2003), as cells that abut `sg13g2_stdcell` on its 3.78 um row and run at 1.2 V on thin-oxide devices. Every cell is drawn by a `klayout.db` script from one rule table and characterised with ngspice on its own extracted netlist at the typical and slow corners. The paper's example block, a 12-bit self-timed adder of ADD3 and INC3 stages, is planned and not built. Our main concern is that each matched delay tracks the logic it stands in for.

The library so far contains the row template, the rule table, the dense drawing helpers, `sbd_pc_1` (SBD_PC generalized C-element, 10 sites) and `sbd_mdelay4_1` (MDelay, a four-stage fast-reset chain, 21 sites). Both are wired in Metal1 and poly only. A study compares each with the same function built from kit cells, and each datasheet gives the ratios. Everything else of the plan stands on the pending list.

`cells/library.toml` names the layout script of each cell. A parameterised cell has one script for all its sizes, kept in a folder without the size in its name. `cells/sbd_mdelay/layout.py` draws every `sbd_mdelay<N>_1`, with N taken from the cell's `stages` entry in `cells/library.toml`, so `cells/sbd_mdelay4_1/` holds no layout script.

## Getting started

```
make setup views
make check
```

`make setup views` makes the Python environment and builds the library views in `build/` (GDS, LEF, extracted netlists, Liberty, Verilog and datasheet tables). `make check` runs the tests and sign-off. Every target that runs Python stops with a request to run `make setup` first when there is no environment yet.

Two tests, marked `views`, simulate the extracted netlists in `build/` and fail until `make views` has been run. CI runs the tests after the views, and `pytest -m "not views"` leaves the two out on a tree without `build/`.

The test command, which CI (`.ci/run`) runs exactly, is `make setup views check`.

| target | what it does |
|---|---|
| `setup` | Python 3.11 venv in `.venv` with the packages of `requirements.txt` (`BASE_PYTHON=...` picks the interpreter) |
| `cells` | runs every layout script, writes `build/gds/` and `build/lef/` |
| `extract` | `signoff extract signoff/sg13g2_sbd.toml`, writes `build/extracted/` |
| `lib` | characterises the extracted netlists into `build/lib/`, then writes the Verilog specify values into `build/verilog/` (`JOBS=N` runs at most N decks at a time, by default as many as the cores the process may use) |
| `datasheets` | fills the tables of each `cells/<cell>/datasheet.rst` from the Liberty files into `build/datasheets/`, with each corner's conditions and each pin's limits |
| `views` | `cells`, `extract`, `lib` and `datasheets` in that order |
| `update` | copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones |
| `compare` | the kit comparison study at schematic level, which rewrites its section of each datasheet (not run in CI) |
| `test` | pytest on `tests/` |
| `signoff` | `signoff run signoff/sg13g2_sbd.toml` |
| `check` | `test`, then `signoff`, then prints the pending list |
| `clean` | removes `build/` |

The Makefile sets `PDK=ihp-sg13g2`, because the kit's ngspice `.spiceinit` reads it and the machine's own value names another kit. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the `sbd` package, tests and layout scripts, in `.venv` |
| KLayout 0.30 | `klayout.db` layout scripts (PyPI `klayout`) |
| ngspice 45 | characterisation and benches, with the kit's models |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| OpenROAD, OpenSTA (`sta`), Yosys | the place and route of the block, which is planned and not built (`.ci/run` already requires them) |
| Icarus Verilog | the Verilog models |
| `signoff` | sign-off of the library |
| IHP SG13G2 kit | models, `sg13g2_stdcell`, DRC and LVS decks, under `$PDK_ROOT` |

PyPI packages come from `requirements.txt`, with exact versions. The other tools are preinstalled on the machine, and `.ci/run` stops with the names of any that are missing.

## Sign-off

Sign-off is `signoff run signoff/sg13g2_sbd.toml` (`make signoff`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not signed off. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero and fail CI.

The specification's part of the configuration, `signoff/sg13g2_sbd.limits.toml` (kind, kit, corners and the binding rows), is a copy of the locked file and is never edited here. `signoff/sg13g2_sbd.toml` includes it and adds each corner's Liberty, the benches, our own rows and the faults, and `signoff run` compares the copy with the lock. A locked row whose bench is not built yet stands on the pending list as `sg13g2_sbd:spec:ROW`.

The pending list is `signoff/pending`, one row a line: a key, two or more spaces, and the reason. Keys of signoff's own items start with `sg13g2_sbd:`, and rows for parts of the plan that are not built yet start with `brief:`. A row is removed when its item passes, and no release is cut while a row stands. CI prints the list at the end of every run, whatever happened before.

## Repository layout

| path | contents |
|---|---|
| `cells/<cell>/` | CDL netlist, layout script, Verilog model, Liberty description and datasheet of one cell |
| `tech/rules.toml` | the rule table, each value with the kit rule it comes from |
| `sbd/` | our Python package: rule reader, drawing helpers, LEF writer, characteriser, Liberty reader, Verilog specify writer, datasheet writer |
| `benches/` | our own ngspice benches (`signoff` runs `mdelay_edges` over both corners) and the scripts of the studies |
| `signoff/` | the sign-off configuration and the pending list |
| `lef/`, `lib/` | committed LEF and Liberty, compared with the rebuilt ones at sign-off |
| `doc/` | the row template, the design review table and studies |
| `tests/cases/` | test inputs that we write |
| `tests/fixtures/` | test inputs taken from elsewhere |
| `tests/faults/` | deliberate test bugs, as patches that sign-off plants in a copy |

`build/` holds everything that is built and is never committed, nor are GDS, SPEF, DEF, logs or waveforms.
