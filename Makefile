PYTHON ?= python3
MIXVTH = $(PYTHON) -m mixvth.cli
LIB ?= mv272
BUILD = build
LIBRARIES = mv272

.PHONY: all rules gds lef verilog views update-views summary test signoff check clean

# MAIN JOB
all:
	@for lib in $(LIBRARIES); do $(MAKE) --no-print-directory views LIB=$$lib || exit 1; done
	@$(MAKE) --no-print-directory summary

rules: $(BUILD)/rules.json

$(BUILD)/rules.json:
	$(MIXVTH) rules --out $@

gds: rules
	$(MIXVTH) generate --lib $(LIB) --out $(BUILD)/$(LIB)/gds

lef: gds
	$(MIXVTH) views lef --lib $(LIB) --gds $(BUILD)/$(LIB)/gds --out $(BUILD)/$(LIB)/lef

verilog:
	$(MIXVTH) views verilog --lib $(LIB) --out $(BUILD)/$(LIB)/verilog

views: lef verilog

# Committed views are copies of the built ones; signoff's rebuilt check holds them equal.
update-views: views
	mkdir -p lef/$(LIB) cells/verilog/$(LIB)
	cp $(BUILD)/$(LIB)/lef/*.lef lef/$(LIB)/
	cp $(BUILD)/$(LIB)/verilog/*.v cells/verilog/$(LIB)/

summary:
	@$(MIXVTH) summary $(LIBRARIES)

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for lib in $(LIBRARIES); do signoff run signoff/$$lib.toml || exit 1; done

check:
	@tools/stage "unit tests" $(MAKE) --no-print-directory test
	@tools/stage "generation and views" $(MAKE) --no-print-directory all
	@tools/stage "signoff run" $(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
