# cibank

cibank is a C++17 characteriser for the IHP SG13G2 kit. It runs ngspice on the kit's transistor netlists and writes Liberty models whose every number comes from its own runs. Its aim is a register-bank macro built from sg13g2_stdcell cells with the RC trees of its clock and bit-line wires, written as one Liberty macro cell with bused ports per corner, with a Verilog stub, a SPEF of the reduced wire models and a report of how much accuracy Elmore, D2M and pi wire models lose against the full RC network.

The first part is built: the cell library. The six kit cells of the block (sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_dlhq_1 and sg13g2_lgcp_1) are characterised at the typical, slow and fast corners into `lib/sg13g2_cibank_<corner>.lib`. Each grid starts from the kit's index values and is refined by simulated midpoints, and every setup, hold, recovery, removal and pulse width is a bisection in ngspice. The wire side is built as well: `cibank gen-case` writes the cases of the plan into tests/cases/ with the full RC tree of every net, and the moment engine gives each net's Elmore, D2M and ramp two-moment delays, sink slews, pi model and three-pole reduced model, which `make wires` holds to ngspice on every net. The macro is built as well: `cibank macro` composes the rb4x2 block bit by bit from stage runs of the kit cells into its pi loads and from the nets' reduced models, and writes one Liberty macro cell with bused ports at the typical corner, with a Verilog stub and the flat netlist that `signoff` simulates against it ([doc/macro.md](doc/macro.md)). `cibank reference` holds the macro to flat runs of the whole block at the case's unseen points, as benches that `signoff` runs ([doc/reference.md](doc/reference.md)). The method is in [doc/method.md](doc/method.md), the cases and wire models in [doc/wires.md](doc/wires.md) with the study in [doc/wire_study.md](doc/wire_study.md), the design review table in [doc/design_review.rst](doc/design_review.rst), and every part not built yet stands in [signoff/pending](signoff/pending).

## Commands

Set up and run the main job (installs the Debian packages as root, builds `cibank` and composes the whole rb4x2 macro at the typical corner from the committed cell library into `build/macro/`; its first uncached run took about 340 core-minutes, under an hour on 8 cores):

    make setup macro

Pass the tests (builds and runs the unit tests under ctest):

    make test

`make library` builds every table of the six cells at the three corners, the cell library that the macro is composed from. The delay, slew and capacitance arcs took 188 core-minutes over the three corners, and the constraint tables of the four sequential cells at typ more than 19 core-hours (the measured figures are in the Cost section of the characterisation method), so CI does not run it. With `CONSTRAINT_CELLS_slow=sg13g2_lgcp_1` on its command line, `make library` builds at slow the constraint tables of the named cells alone, and with an empty value none. The three libraries are committed, each with the command that made it in its first lines, and the constraint tables they leave out stand in `signoff/pending`. CI rebuilds a fixed sample of them with `make sample` (the delay, slew and capacitance arcs of a few cells at the typical corner, into `build/sample/`), and `make signoff` judges the committed libraries at every corner and holds the sample equal to its committed copy in `lib/sample/`. `make cells CORNER=slow` builds one corner into `build/lib/`. `make cases` writes the five cases into tests/cases/ from seed 1 and prints each case's fault margins, and `make case-check` regenerates rb4x2 into `build/cases/` and compares it with the committed files. `make wires` runs the wire study of every case and writes doc/wire_study.md and its histograms. `make macro` builds the whole rb4x2 macro at typ into `build/macro/` (Liberty, Verilog stub, flat netlist and a JSON of every composed table), and `make macro-library` copies its Liberty to the committed `lib/rb4x2_typ.lib`. Its per-instance constraint bisections cost more than CI's budget holds, so CI runs `make macro-sample`, a fixed sample (every delay, slew, capacitance and pulse width table, and the storage flops' D setup and hold) into `build/typ/` with the flat netlist, whose committed copy is `lib/sample/rb4x2_typ.lib`. `make bus-order` holds the bus order that OpenSTA and Yosys read from the sample to block.toml, and `signoff run signoff/rb4x2.toml` judges the committed macro against the flat netlist, runs the reference benches at CI's fixed sample of the unseen points and the enable bench at the probe points, holds the sample equal to its committed copy and runs the downto fault on the reference's enable row. `make reference` runs every reference bench at every unseen point and at the probe points of tests/cases/rb4x2_probes.toml, and `make reference-listed` measures the arcs that signoff/pending leaves out of the macro on the committed sample, which keeps them. CI runs `.ci/run`, which does all of the above and prints the pending list, the measured core-minutes of each stage and its budget table.

## What it needs

| Tool | Use |
|---|---|
| the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`) | cell netlists, `cornerMOSlv.lib`, the ngspice `.spiceinit` and OSDI modules, the Liberty headers, the cell LEF |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | the read-back of the cases' SPEF in the unit tests, and the macro's bus order |
| Yosys (`yosys`) | the macro's bus order (`read_liberty -lib`) |
| `signoff` | the project's sign-off; `signoff run signoff/cells.toml` judges the cell library and `signoff run signoff/rb4x2.toml` the macro |
| Debian packages | CMake, Ninja, g++, ccache (the fault copies compile through the clean build's compiler cache), GoogleTest, toml++, nlohmann-json, CLI11, fmt, OpenSSL (SHA-256 of the cache key), Eigen and python3-matplotlib (the study's histograms, run by `/usr/bin/python3`), installed by `make setup` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

All packages named in the plan are served by Debian, so none is replaced. Eigen solves the reduced model's eigenproblem.

Wire resistance and capacitance use the technology LEF's single set of values at every corner.

## Layout

| Folder | Contents |
|---|---|
| src/kit | kit paths from `$PDK_ROOT`, corner table, Liberty header reader, technology LEF reader |
| src/block | block description (block.toml), structural netlist (block.v) and the net and pin graph |
| src/rc | SPEF reader and writer, RC trees, moments, realisability check, Elmore, D2M, ramp metric, slews, pi and the three-pole reduced model |
| src/gencase | the case table, floorplan and routes, the two wire writers, unseen points, fault margins, `cibank gen-case` |
| src/reference | the wire study, `cibank wires`, the flat netlist of a block with its reading of wires.sp, and the reference benches of `cibank reference` |
| src/macro | stage runs, per-bit constraint bisections, the macro's axes and the composition of the macro |
| src/views | the macro Liberty writer with its bus order checks, the Verilog stub, `cibank bus-order` |
| src/commands | the commands that join the other modules: `cibank macro`, which composes the block and writes its Liberty, Verilog stub, flat netlist and JSON, and `cibank reference` |
| src/liberty | Liberty syntax tree, parser and writer |
| src/spice | deck templates, runner pool, result cache, measure parser, the tran lines of every deck |
| src/charlib | cell specifications, delay arcs, constraint bisection, grid refinement, cell library writer |
| decks | SPICE deck templates with `{name}` fields |
| bench | the Liberty parse benchmark that CI prints |
| scripts | the wire study's histograms (matplotlib) |
| sta | OpenSTA Tcl: the read-back of a case's wires.spef, run by a unit test, and the macro's bus order |
| yosys | Yosys script of the macro's bus order |
| signoff | sign-off configuration and the pending list |
| lib | the cell library at each corner as `make library` writes it, the CI sample in `lib/sample/`, and the rb4x2 macro at typ |
| tests/unit | GoogleTest unit tests |
| tests/cases | inputs we wrote for the tests, such as the deck that shows the `Timestep too small` abort, and the five cases of `cibank gen-case` |
| tests/fixtures | files taken from elsewhere, with their source named |
| doc | method, cases and wire models, wire study, the macro, design review table |
