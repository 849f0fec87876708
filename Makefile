PYTHON3 ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
MIXVTH = $(PYTHON) -m mixvth.cli
LIB ?= mv272
BUILD = build
LIBRARIES = mv272 mv12t

# A retargeted library and the library that it is made from
SOURCE_mv12t = mv272
SOURCE = $(SOURCE_$(LIB))

# The rule table is remade when its reader or either kit file changes.
KIT_FILES := $(shell $(PYTHON3) -m mixvth.cli kit)

.PHONY: all env rules gds lef extract liberty verilog views update-views summary pin-access outside kit-compare test test-built test-corner signoff check clean

# MAIN JOB
all: env
	@for lib in $(LIBRARIES); do tools/stage "library $$lib" $(MAKE) --no-print-directory views LIB=$$lib SOURCE_BUILT=1 || exit 1; done
	@$(MAKE) --no-print-directory summary

# The environment lives outside build/, so that make clean leaves it working.
env: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

rules: $(BUILD)/rules.json

$(BUILD)/rules.json: mixvth/rules.py $(KIT_FILES) | env
	$(MIXVTH) rules --out $@

# A retargeted library builds its source's layouts first, unless the caller has
# just built them; regenerating them would clear the source's other views.
ifeq ($(SOURCE),)
gds: rules
	$(MIXVTH) generate --lib $(LIB) --build $(BUILD)
else
gds: rules
ifndef SOURCE_BUILT
	@$(MAKE) --no-print-directory gds LIB=$(SOURCE)
endif
	@tools/stage "retargeting $(LIB)" $(MIXVTH) retarget --from $(SOURCE) --to $(LIB) --build $(BUILD)
endif

lef: gds
	$(MIXVTH) views lef --lib $(LIB) --build $(BUILD)

# Liberty is characterised on the netlists that signoff extract writes.
extract: lef
	signoff extract signoff/$(LIB).toml

liberty: extract
	@tools/stage "characterisation $(LIB)" $(MIXVTH) characterise --lib $(LIB) --build $(BUILD)

ifeq ($(SOURCE),)
verilog: liberty
	$(MIXVTH) views verilog --lib $(LIB) --build $(BUILD)

views: lef verilog
else
# No Liberty yet, so the Verilog has no specify delays.
verilog: lef
	$(MIXVTH) views verilog --lib $(LIB) --build $(BUILD) --no-timing

views: lef verilog
	$(MIXVTH) views site --lib $(LIB) --build $(BUILD)
	$(MIXVTH) views tracks --lib $(LIB) --build $(BUILD)
	@mkdir -p $(BUILD)/$(LIB)/cdl
	@for cdl in cells/src/*.cdl; do \
		$(PYTHON) tools/apply_remap.py $$cdl --from $(SOURCE) --to $(LIB) --out $(BUILD)/$(LIB)/cdl/$$(basename $$cdl) || exit 1; \
	done
endif

# Committed views are copies of the built ones; signoff's rebuilt check holds them equal.
ifeq ($(SOURCE),)
update-views: views
	mkdir -p lef/$(LIB) lib/$(LIB) cells/verilog/$(LIB)
	cp $(BUILD)/$(LIB)/lef/*.lef lef/$(LIB)/
	cp $(BUILD)/$(LIB)/lib/*.lib lib/$(LIB)/
	cp $(BUILD)/$(LIB)/verilog/*.v cells/verilog/$(LIB)/
else
update-views: views
	mkdir -p lef/$(LIB) cells/verilog/$(LIB) cells/mt block/$(LIB)
	cp $(BUILD)/$(LIB)/lef/$(LIB)__*.lef lef/$(LIB)/
	cp $(BUILD)/$(LIB)/site/$(LIB)_site.lef lef/
	cp $(BUILD)/$(LIB)/site/tracks.tcl block/$(LIB)/
	cp $(BUILD)/$(LIB)/verilog/*.v cells/verilog/$(LIB)/
	cp $(BUILD)/$(LIB)/cdl/*.cdl cells/mt/
endif

# OpenROAD's pin access on one row of every cell beside kit cells; the summary is committed.
# These two read what the main job built. Depending on its targets would remake the
# layouts and clear the Liberty and Verilog beside them.
pin-access: env
	@mkdir -p $(BUILD)/pin_access/$(LIB)
	@cd $(BUILD)/pin_access/$(LIB) && CELL_LEF_DIR=../../$(LIB)/lef PIN_ACCESS_RUN=. \
		openroad -exit -no_init -no_splash $(CURDIR)/block/pin_access/pin_access.tcl > openroad.log 2>&1 \
		|| { tail -n 3 openroad.log; exit 1; }
	$(PYTHON) block/pin_access/summary.py --lef $(BUILD)/$(LIB)/lef --dump $(BUILD)/pin_access/$(LIB)/access.txt \
		--out block/pin_access/summary.txt

# A cell from outside the cell table: a copy of AND2_MT with shapes that our sticks
# never draw, retarget as a maintainer would and judged by the drawn checks.
OUTSIDE = $(BUILD)/other_hands

outside: env
	$(PYTHON) tests/cases/retarget/other_hands.py --source $(BUILD)/mv272/gds/mv272__AND2_MT.gds --out $(OUTSIDE)
	$(MIXVTH) retarget $(OUTSIDE)/vendor__AND2_JOG.gds --cdl tests/cases/retarget/vendor__AND2_JOG.cdl --to mv12t --out $(OUTSIDE)/mv12t
	signoff run tests/cases/retarget/other_hands_mv12t.toml --only drc,lvs,abutment,lef,pex,original

# Diffusion, wiring and delay against the kit's cells; an unmet bound must stand in signoff/pending.
KIT_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__ebufn_2

kit-compare: env
	signoff extract signoff/$(LIB).toml $(KIT_CELLS)
	$(MIXVTH) kit-compare --build $(BUILD) --pending signoff/pending

summary: rules
	@$(MIXVTH) summary $(LIBRARIES)

# TESTS AND SIGN-OFF
test: env
	$(PYTHON) -m pytest -q -m "not built" tests

# The corner run alone, which the planted fault hot_run_at_27C must break.
test-corner: env
	$(PYTHON) -m pytest -q tests/test_corner_run.py

# Tests that compare built netlists and views with a second simulation.
test-built: env
	$(PYTHON) -m pytest -q -m built tests

signoff:
	@for lib in $(LIBRARIES); do signoff run signoff/$$lib.toml || exit 1; done

# signoff prints its own check times, and its verdict stays the last line.
check: env
	@tools/stage "unit tests" $(MAKE) --no-print-directory test
	@tools/stage "generation and views" $(MAKE) --no-print-directory all
	@tools/stage "pin access" $(MAKE) --no-print-directory pin-access
	@tools/stage "comparison with the kit" $(MAKE) --no-print-directory kit-compare
	@tools/stage "tests of the built library" $(MAKE) --no-print-directory test-built
	@tools/stage "retargeting a cell from outside the table" $(MAKE) --no-print-directory outside
	@echo "signoff/pending:"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
