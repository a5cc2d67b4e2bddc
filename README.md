# sg13g2_sbd

`sg13g2_sbd` is a small standard-cell library for IHP SG13G2. It rebuilds the semi-bundled delay (SBD) wrapper and the domino datapath of Yang and Brunvand, "Using Dynamic Domino Circuits in Self-Timed Systems" (GLSVLSI 2003), as cells that abut `sg13g2_stdcell` on its 3.78 um row and run at 1.2 V on thin-oxide devices. Every cell is drawn by a `klayout.db` script from one rule table and characterised with ngspice on its own extracted netlist at the typical and slow corners. The paper's example block, a 12-bit self-timed adder of ADD3 and INC3 stages, is generated from the cells that exist and placed and routed beside the kit's cells. Our main concern is that each matched delay tracks the logic it stands in for.

The library so far contains the row template, the rule table, the dense drawing helpers, `sbd_pc_1` (SBD_PC generalized C-element, 10 sites), `sbd_mdelay4_1` (MDelay, a four-stage fast-reset chain, 21 sites) and `sbd_ack_1` (SBD_ACK generalized C-element, 11 sites). All are wired in Metal1 and poly only. A study compares each with the same function built from kit cells, and each datasheet gives the ratios. The routed block so far holds the REQ buffer, SBD_PC and MDelay of each of the adder's four ADD3 wrappers. Everything else of the plan stands on the pending list.

`cells/library.toml` names the layout script of each cell. A parameterised cell has one script for all its sizes, kept in a folder without the size in its name. `cells/sbd_mdelay/layout.py` draws every `sbd_mdelay<N>_1`, with N taken from the cell's `stages` entry in `cells/library.toml`, so `cells/sbd_mdelay4_1/` holds no layout script.

## Getting started

```
make setup views block
make check
```

`make setup views` makes the Python environment and builds the library views in `build/` (GDS, LEF, extracted netlists, Liberty, Verilog and datasheet tables). `make block` generates the adder's netlist and places and routes it in `build/block/`. `make check` runs the tests, the two block checks and sign-off. Every target that runs Python stops with a request to run `make setup` first when there is no environment yet.

Tests marked `views` simulate the extracted netlists in `build/` and fail until `make views` has been run. Tests marked `block` read the routed block and fail until `make block` has been run. CI runs the tests after both, and `pytest -m "not views and not block"` leaves them out on a tree without `build/`.

The test command, which CI (`.ci/run`) runs exactly, is `make setup views block check`.

| target | what it does |
|---|---|
| `setup` | Python 3.11 venv in `.venv` with the packages of `requirements.txt` (`BASE_PYTHON=...` picks the interpreter) |
| `cells` | runs every layout script, writes `build/gds/` and `build/lef/` |
| `extract` | `signoff extract signoff/sg13g2_sbd.toml`, writes `build/extracted/` |
| `lib` | characterises the extracted netlists into `build/lib/`, then writes the Verilog specify values into `build/verilog/` (`JOBS=N` runs at most N decks at a time, by default as many as the cores the process may use) |
| `datasheets` | fills the tables of each `cells/<cell>/datasheet.rst` from the Liberty files into `build/datasheets/`, with each corner's conditions and each pin's limits |
| `views` | `cells`, `extract`, `lib` and `datasheets` in that order |
| `block` | writes the adder's netlist (`sbd/block.py`) and runs OpenROAD-flow-scripts on it from a clean `build/block/` |
| `update` | copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones |
| `compare` | the kit comparison study at schematic level, which rewrites its section of each datasheet (not run in CI) |
| `test` | pytest on `tests/` |
| `netlist` | compares the routed netlist with the generated one, instance by instance (`sbd/netlist.py`) |
| `timing` | the block timing check (`sbd/sta.py`), OpenSTA at tt and ss on the routed SPEF, failing on any `max_transition` or `max_capacitance` violation |
| `signoff` | `signoff run signoff/sg13g2_sbd.toml` |
| `check` | `test`, `netlist`, `timing` and `signoff`, then prints the pending list |
| `clean` | removes `build/` |

The Makefile sets `PDK=ihp-sg13g2`, because the kit's ngspice `.spiceinit` reads it and the machine's own value names another kit. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the `sbd` package, tests and layout scripts, in `.venv` |
| KLayout 0.30 | `klayout.db` layout scripts (PyPI `klayout`) |
| ngspice 45 | characterisation and benches, with the kit's models |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD, Yosys | place and route of the block |
| OpenSTA (`sta`) | the block timing check |
| Icarus Verilog | the Verilog models |
| `signoff` | sign-off of the library |
| IHP SG13G2 kit | models, `sg13g2_stdcell`, DRC and LVS decks, under `$PDK_ROOT` |

PyPI packages come from `requirements.txt`, with exact versions. The other tools are preinstalled on the machine, and `.ci/run` stops with the names of any that are missing.

## Block

`sbd/block.py` writes `sbd_adder12`, the adder's flat structural netlist, from the cells of `cells/library.toml` and the kit's cells, and refuses a cell that is not in the library or a pin that is left open. For now it places, in each of the four ADD3 wrappers, a `sg13g2_buf_4` that drives the wrapper's REQ, `sbd_pc_1`, `sbd_mdelay4_1` and `sbd_ack_1`, whose ACK closes the loop back to SBD_PC. SBD_ACK's LACK and PCDONE and each wrapper's PC, CK and ACK are block ports, standing in for the latches, ADD3, MD_PC and the INC3 chain until those are drawn. The buffer is sized for MDelay A's 96.6 ps `max_transition` at ss, because `sg13g2_buf_2` leaves almost nothing to spare on a 20 to 25 fF net.

`make block` runs one `make finish` of OpenROAD-flow-scripts on the `ihp-sg13g2` platform, with the generated netlist as `SYNTH_NETLIST_FILES` and our LEF, Liberty and GDS added. The flow files in `flow/` hold what departs from the platform.

- `keep.tcl` (`POST_SYNTH_TCL`) connects the supplies and then sets every instance and signal net dont_touch. In the other order the dont_touch instances keep their supply pins open. Without dont_touch, placement removes every MDelay, whose Liberty function is a buffer.
- Every cell of our Liberty is `dont_use`, so no resizer or clock tree step can take one of them as a buffer. Clock tree synthesis had taken MDelay as its clock buffer before.
- Port buffering, timing-driven placement and timing repair are off.
- `tracks.tcl` puts the vertical layers on 0.48 um in x and the horizontal ones on 0.42 um in y, as the site and the technology LEF do. The platform's file has the reverse (`doc/studies/tracks.rst`).
- `pdn.tcl` is the platform's grid with TopMetal1 straps on a 10.08 um pitch, because the platform's 75.6 um pitch does not fit the block's 25 um core.
- Row gaps get the kit's fill cells only, because its decap cells break M1.b. No metal fill is drawn, because sign-off's DRC of the routed block passes without it. That check leaves out the density rules, which belong to the chip that takes the block.

The block is then judged three ways. `make netlist` checks that the routed netlist holds exactly the generated instances, `make timing` checks every slew and capacitance limit at tt and ss on the routed SPEF, and sign-off's `routed` check runs the kit's DRC and LVS on the routed GDS.

## Sign-off

Sign-off is `signoff run signoff/sg13g2_sbd.toml` (`make signoff`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not signed off. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero and fail CI.

The specification's part of the configuration, `signoff/sg13g2_sbd.limits.toml` (kind, kit, corners and the binding rows), is a copy of the locked file and is never edited here. `signoff/sg13g2_sbd.toml` includes it and adds each corner's Liberty, the benches, our own rows and the faults, and `signoff run` compares the copy with the lock. A locked row whose bench is not built yet stands on the pending list as `sg13g2_sbd:spec:ROW`.

The pending list is `signoff/pending`, one row a line: a key, two or more spaces, and the reason. Keys of signoff's own items start with `sg13g2_sbd:`, and rows for parts of the plan that are not built yet start with `brief:`. A row is removed when its item passes, and no release is cut while a row stands. CI prints the list at the end of every run, whatever happened before.

## Repository layout

| path | contents |
|---|---|
| `cells/<cell>/` | CDL netlist, layout script, Verilog model, Liberty description and datasheet of one cell |
| `tech/rules.toml` | the rule table, each value with the kit rule it comes from |
| `sbd/` | our Python package: rule reader, drawing helpers, LEF writer, characteriser, Liberty reader, Verilog specify writer, datasheet writer, block generator, netlist compare, block timing check, routed DEF reader |
| `benches/` | our own ngspice benches (`signoff` runs `mdelay_edges` over both corners) and the scripts of the studies |
| `flow/` | the block's flow configuration, constraints, track file, power grid and the script that keeps every instance |
| `signoff/` | the sign-off configuration and the pending list |
| `lef/`, `lib/` | committed LEF and Liberty, compared with the rebuilt ones at sign-off |
| `doc/` | the row template, the design review table and studies |
| `tests/cases/` | test inputs that we write |
| `tests/fixtures/` | test inputs taken from elsewhere |
| `tests/faults/` | deliberate test bugs, as patches that sign-off plants in a copy |

`build/` holds everything that is built and is never committed, nor are GDS, SPEF, DEF, logs or waveforms.
