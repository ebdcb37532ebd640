# Build, test and characterisation entry points
BUILD ?= build
CORNER ?= typ
CORNERS ?= typ slow fast
JOBS ?= $(shell nproc)
KIT = ihp-sg13g2
# the cell library's fixed sample that CI rebuilds: delay, slew and capacitance arcs at typ
SAMPLE_CELLS = sg13g2_buf_8,sg13g2_dlhq_1,sg13g2_lgcp_1
PACKAGES = cmake ninja-build g++ libgtest-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev \
           libfmt-dev libssl-dev libeigen3-dev time
RUNS = --runs $(BUILD)/runs --cache $(BUILD)/cache

.PHONY: setup build test cells library sample signoff clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(PACKAGES)

build:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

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

clean:
	rm -rf $(BUILD)
