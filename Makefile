PY = .venv/bin/python
BASE_PYTHON ?= python3.11
CONFIG = signoff/sg13g2_sbd.toml
TYPICAL_LIB = build/lib/sg13g2_sbd_tt_1p20V_25C.lib
SLOW_LIB = build/lib/sg13g2_sbd_ss_1p08V_125C.lib
KIT_LIB = $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib
BLOCK = build/block
ROUTED = $(BLOCK)/results/ihp-sg13g2/sbd_adder12/base
JOBS ?=  # decks at a time, the cores this process may use when empty
CELLS = $(shell $(PY) -c 'import tomllib; print(" ".join(tomllib.load(open("cells/library.toml", "rb"))))' 2>/dev/null)

# The machine's own PDK names another kit, and the kit's ngspice .spiceinit reads this one.
export PDK = ihp-sg13g2

.NOTPARALLEL:
.PHONY: setup environment kit flow cells extract lib datasheets views block update compare test netlist timing signoff check clean

# PYTHON ENVIRONMENT
setup: .venv/installed

.venv/installed: requirements.txt
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
		|| { echo "$(BASE_PYTHON) is not Python 3.11; name one with BASE_PYTHON=..." >&2; exit 1; }
	$(BASE_PYTHON) -m venv .venv
	$(PY) -m pip install --no-input -r requirements.txt
	touch $@

environment:
	@test -f .venv/installed || { echo "no Python environment in .venv; run 'make setup' first" >&2; exit 1; }

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no kit $(PDK) under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD-flow-scripts Makefile in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; }

# VIEWS
cells: environment kit
	$(PY) -m sbd.build --out build

extract: kit
	signoff extract $(CONFIG)

lib: environment kit
	$(PY) -m sbd.characterise --config $(CONFIG) --out build/lib $(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))
	$(PY) -m sbd.verilog --lib $(TYPICAL_LIB) --out build/verilog

datasheets: environment
	$(PY) -m sbd.datasheet --lib tt=$(TYPICAL_LIB) --lib ss=$(SLOW_LIB) --kit-root $(PDK_ROOT) --out build/datasheets $(CELLS)

views: environment cells extract lib datasheets

# BLOCK
# One 'make finish' from a clean folder, because the flow's separate targets restart from synthesis here.
block: environment kit flow
	@for view in $(TYPICAL_LIB) $(foreach cell,$(CELLS),build/lef/$(cell).lef build/gds/$(cell).gds); do \
		test -f $$view || { echo "no $$view; run 'make views' first" >&2; exit 1; }; \
	done
	rm -rf $(BLOCK)
	$(PY) -m sbd.block --lef build/lef --out $(BLOCK)/sbd_adder12.v
	$(MAKE) -C $(BLOCK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		FLOW_FILES=$(CURDIR)/flow VIEWS=$(CURDIR)/build BLOCK_NETLIST=$(CURDIR)/$(BLOCK)/sbd_adder12.v \
		TRACKS=$(CURDIR)/flow/tracks.tcl finish

update:
	mkdir -p lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	@for model in build/verilog/*.v; do \
		test -e $$model || { echo "no Verilog models in build/verilog" >&2; exit 1; }; \
		cell=$$(basename $$model .v); \
		test -d cells/$$cell || { echo "$$model has no folder cells/$$cell" >&2; exit 1; }; \
		echo "cp $$model cells/$$cell/"; \
		cp $$model cells/$$cell/ || exit 1; \
	done
	@for sheet in build/datasheets/*.rst; do \
		test -e $$sheet || { echo "no datasheets in build/datasheets" >&2; exit 1; }; \
		cell=$$(basename $$sheet .rst); \
		echo "cp $$sheet cells/$$cell/datasheet.rst"; \
		cp $$sheet cells/$$cell/datasheet.rst || exit 1; \
	done

# STUDIES
# The kit comparison runs on the schematics and rewrites its section of each datasheet.
compare: environment kit
	$(PY) -m benches.kit_compare --work build/kit_compare --write-datasheets

# CHECKS
test: environment
	$(PY) -m pytest -q tests

netlist: environment
	$(PY) -m sbd.netlist --generated $(BLOCK)/sbd_adder12.v --routed $(ROUTED)/6_final.v

timing: environment kit
	$(PY) -m sbd.sta --netlist $(ROUTED)/6_final.v --spef $(ROUTED)/6_final.spef --sdc $(ROUTED)/6_final.sdc \
		--top sbd_adder12 --work $(BLOCK)/sta \
		--corner tt=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib,$(TYPICAL_LIB) \
		--corner ss=$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib,$(SLOW_LIB)

signoff: kit
	signoff run $(CONFIG)

# Sign-off runs even after a failed test, and the pending list is printed either way.
check: environment
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory netlist || status=1; \
	$(MAKE) --no-print-directory timing || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
