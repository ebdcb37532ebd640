# Build, test and characterisation entry points
BUILD ?= build
CORNER ?= typ
JOBS ?= $(shell nproc)
PACKAGES = cmake ninja-build g++ libgtest-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev \
           libfmt-dev libssl-dev libeigen3-dev time

.PHONY: setup build test cells signoff clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(PACKAGES)

build:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

test: build
	ctest --test-dir $(BUILD) -j $(JOBS) --output-on-failure

cells: build
	$(BUILD)/cibank cells --kit ihp-sg13g2 --corner $(CORNER) --pending signoff/pending \
	    --out $(BUILD)/lib --report $(BUILD)/report --runs $(BUILD)/runs --cache $(BUILD)/cache

signoff: cells
	signoff run signoff/cells.toml

clean:
	rm -rf $(BUILD)
