# Build, test and characterisation entry points
BUILD ?= build
CORNER ?= typ
CORNERS ?= typ slow fast
JOBS ?= $(shell nproc)
KIT = ihp-sg13g2
# the cell library's fixed sample that CI rebuilds: delay, slew and capacitance arcs at typ
SAMPLE_CELLS = sg13g2_buf_8,sg13g2_dlhq_1,sg13g2_lgcp_1
PACKAGES = cmake ninja-build g++ ccache libgtest-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev \
           libfmt-dev libssl-dev libeigen3-dev time python3-matplotlib
RUNS = --runs $(BUILD)/runs --cache $(BUILD)/cache
# the cases of the plan, each with the seed it was generated with
CASES = rb2x2 rb4x2 rb8x3 rb16x4 rb32x5
SEED = 1
CASE_LIBRARY = lib/sg13g2_cibank_typ.lib
# matplotlib comes from Debian's python3-matplotlib, for the system's Python
PLOT_PYTHON = /usr/bin/python3
# The compiler cache lives in the build folder and keys on paths relative to the project, so that a
# fault's copy of the project, which signoff makes with the build folder, compiles from it
export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR = $(CURDIR)
export CCACHE_NOHASHDIR = true
comma = ,
empty =
space = $(empty) $(empty)

# the macro of CI's case at the typical corner
MACRO_CASE = rb4x2
MACRO_CORNER = typ

.PHONY: setup build tool test cells library library-cell sample signoff cases case-check wires macro macro-library macro-sample macro-sample-library macro-signoff bus-order reference reference-listed clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(PACKAGES)

build:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

# the cibank executable alone, in its own CMake folder when TOOL_BUILD names one. A fault copy of
# the project compiles there, because the copied CMake cache names the original source folder,
# and it still finds the clean run's ngspice cache and compiler cache under $(BUILD). The compiler
# cache rewrites paths relative to the compiling folder, so that folder must lie as deep as
# $(BUILD) does (build-fault, not build/fault) for the copy's compiles to hit.
TOOL_BUILD ?= $(BUILD)
tool:
	cmake -S . -B $(TOOL_BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(TOOL_BUILD) -j $(JOBS) --target cibank

test: build
	ctest --test-dir $(BUILD) -j $(JOBS) --output-on-failure

# one corner of the whole cell library, into the build folder
cells: build
	$(BUILD)/cibank cells --kit $(KIT) --corner $(CORNER) --pending signoff/pending \
	    --out $(BUILD)/lib --report $(BUILD)/report $(RUNS)

# the cell library at every corner, written into lib/ where it is committed. Every cell's constraint
# tables are built unless CONSTRAINT_CELLS_<corner> names the cells (an empty value: none); the
# committed libraries name the cells they were built with in their first lines, and signoff/pending
# lists the tables they leave out
library: $(addprefix library-,$(CORNERS))

constraint_option = $(if $(filter undefined,$(origin CONSTRAINT_CELLS_$(1))),,--constraint-cells=$(CONSTRAINT_CELLS_$(1)))

library-%: build
	$(BUILD)/cibank cells --kit $(KIT) --corner $* $(call constraint_option,$*) \
	    --pending signoff/pending --out lib --report $(BUILD)/report $(RUNS)

sample: build
	$(BUILD)/cibank cells --kit $(KIT) --corner typ --cells $(SAMPLE_CELLS) --no-constraints \
	    --pending signoff/pending --out $(BUILD)/sample --report $(BUILD)/sample $(RUNS)

signoff: sample
	signoff run signoff/cells.toml

# every case folder under tests/cases, where they are committed
cases: build
	for name in $(CASES); do \
	    $(BUILD)/cibank gen-case --kit $(KIT) --case $$name --seed $(SEED) --cell-library $(CASE_LIBRARY) \
	        --out tests/cases/$$name || exit 1; \
	done

# One cell of a committed library rebuilt in place at one corner, every table of it, with the other
# cells and the templates kept as they are: make library-cell CELL=sg13g2_lgcp_1 CORNER=slow
library-cell: build
	$(BUILD)/cibank cells --kit $(KIT) --corner $(CORNER) --cells $(CELL) --replace-in lib/sg13g2_cibank_$(CORNER).lib \
	    --pending signoff/pending --out lib --report $(BUILD)/report $(RUNS)

# CI's check that the generator still writes the committed rb4x2
case-check: build
	rm -rf $(BUILD)/cases/rb4x2
	$(BUILD)/cibank gen-case --kit $(KIT) --case rb4x2 --seed $(SEED) --cell-library $(CASE_LIBRARY) \
	    --out $(BUILD)/cases/rb4x2
	diff -r tests/cases/rb4x2 $(BUILD)/cases/rb4x2

# the wire study of every case: doc/wire_study.md and its histograms in doc/wire_study/
wires: build
	$(BUILD)/cibank wires --kit $(KIT) --cases $(subst $(space),$(comma),$(addprefix tests/cases/,$(CASES))) \
	    --cell-library $(CASE_LIBRARY) --json $(BUILD)/wires/wire_study.json --report doc/wire_study.md \
	    --pictures wire_study --revision $$(git rev-parse --short HEAD) $(RUNS)
	$(PLOT_PYTHON) scripts/wire_histograms.py $(BUILD)/wires/wire_study.json doc/wire_study

# The whole macro, every constraint included, into $(BUILD)/macro/, and its Liberty copied into
# lib/ where it is committed; signoff judges the committed file. The per-instance constraint
# bisections of the clock gate, the scan bit, the latches and RESET_B cost more than CI's budget
# holds, so CI builds the fixed sample below.
macro: tool
	$(TOOL_BUILD)/cibank macro --kit $(KIT) --corner $(MACRO_CORNER) --case tests/cases/$(MACRO_CASE) \
	    --cell-library lib/sg13g2_cibank_$(MACRO_CORNER).lib --pending signoff/pending --out $(BUILD)/macro $(RUNS)

macro-library: macro
	cp $(BUILD)/macro/$(MACRO_CASE)_$(MACRO_CORNER).lib lib/$(MACRO_CASE)_$(MACRO_CORNER).lib

# CI's fixed sample of the macro into $(BUILD)/<corner>/, with the flat netlist that signoff
# simulates: every delay, slew, capacitance and pulse width table, and the storage flops' D setup
# and hold. Its committed copy in lib/sample/ is held equal by signoff's [[rebuilt]]. The sample
# keeps the arcs that the pending list leaves out of the macro, so that the tests can hold them to
# the flat netlist.
macro-sample: tool
	$(TOOL_BUILD)/cibank macro --kit $(KIT) --corner $(MACRO_CORNER) --case tests/cases/$(MACRO_CASE) --sample \
	    --cell-library lib/sg13g2_cibank_$(MACRO_CORNER).lib --out $(BUILD)/$(MACRO_CORNER) $(RUNS)

macro-sample-library: macro-sample
	cp $(BUILD)/$(MACRO_CORNER)/$(MACRO_CASE)_$(MACRO_CORNER).lib lib/sample/$(MACRO_CASE)_$(MACRO_CORNER).lib

macro-signoff: macro-sample
	signoff run signoff/$(MACRO_CASE).toml

# OpenSTA and Yosys against the block's bus order, on the macro Liberty that cibank macro writes
bus-order: tool
	$(TOOL_BUILD)/cibank bus-order --case tests/cases/$(MACRO_CASE) --liberty $(BUILD)/$(MACRO_CORNER)/$(MACRO_CASE)_$(MACRO_CORNER).lib

# The reference at every unseen point and every probe point: every bench on the committed macro,
# with the flat netlist written from the case. CI runs its fixed sample and the enable bench at the
# probe points through signoff/rb4x2.toml instead.
REFERENCE_BENCHES = structure,clock,clear,enable,disable,latch,setup,hold,we,se,recovery,removal,address,pulse
REFERENCE = $(TOOL_BUILD)/cibank reference --kit $(KIT) --corner $(MACRO_CORNER) --case tests/cases/$(MACRO_CASE) \
    --cell-library lib/sg13g2_cibank_$(MACRO_CORNER).lib --cache $(BUILD)/cache --benches $(REFERENCE_BENCHES) \
    --probes tests/cases/$(MACRO_CASE)_probes.toml
reference: tool
	$(REFERENCE) --liberty lib/$(MACRO_CASE)_$(MACRO_CORNER).lib --pending signoff/pending --work $(BUILD)/reference --check

# The arcs that signoff/pending leaves out of the macro, measured on CI's committed sample, which
# keeps them: the figures that their rows quote
reference-listed: tool
	$(REFERENCE) --liberty lib/sample/$(MACRO_CASE)_$(MACRO_CORNER).lib --work $(BUILD)/reference-listed \
	    --benches disable,setup,hold --pins Q[0],Q[1],Q[2],Q[3],D[0],D[1],D[2],D[3]

clean:
	rm -rf $(BUILD)
