# livote library build

SHELL := bash
CELLS := livote_maj3_x1 livote_maj3n_x1 livote_dfr_x1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TYPICAL := typ_1p20V_25C
CONFIG := signoff/livote.toml
export RUSTUP_HOME ?= /root/.rustup
CARGO ?= cargo
PYTHON_EXE ?= python3
LIVOTE := target/release/livote
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/%/livote.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
PICTURES := $(CELLS:%=build/datasheets/%.png)

KIT_GATES := sg13g2_a221oi_1 sg13g2_and2_1 sg13g2_inv_1
KIT_MAJORITY := kit_majority kit_majority_inverting

.PHONY: all gds lef extract libs verilog views datasheets compare compare-flop test cargo-test scripts-test signoff identical clean
.DELETE_ON_ERROR:
.SECONDARY:

all: gds lef libs verilog

$(LIVOTE): $(SOURCES)
	$(CARGO) build --release --locked

# Route each cell
build/gds/%.gds build/lef/%.lef &: cells/%.sticks $(LIVOTE)
	$(LIVOTE) build $< --gds build/gds/$*.gds --lef build/lef/$*.lef

# Extract with signoff, whose netlist is the one the models are judged on
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# Characterise each corner on every core, one ngspice process per table
build/lib/%/livote.lib: $(NETLISTS) $(LIVOTE) $(CELLS:%=cells/%.sticks)
	$(LIVOTE) characterise $(CONFIG) --corner $* --lib $@ --run build/char/$*

$(VERILOG) &: build/lib/$(TYPICAL)/livote.lib
	$(LIVOTE) verilog $(CONFIG) --lib $< --out build/verilog

gds: $(GDS)
lef: $(LEF)
extract: $(NETLISTS)
libs: $(LIBS)
verilog: $(VERILOG)

# Copy the built views into the committed ones; signoff's rebuilt check holds the two equal
views: all
	@mkdir -p lef verilog $(CORNERS:%=lib/%)
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	for corner in $(CORNERS); do cp build/lib/$$corner/livote.lib lib/$$corner/; done

# Kit-gate majorities from the kit's extracted cells, characterised the same way for reports/voters.md
$(KIT_GATES:%=build/extracted/%.spice) &:
	signoff extract $(CONFIG) $(KIT_GATES)

$(KIT_MAJORITY:%=build/extracted/%.spice) &: $(KIT_GATES:%=build/extracted/%.spice) reports/kit_majority/kit_majority.sp
	for name in $(KIT_MAJORITY); do cat $^ > build/extracted/$$name.spice; done

build/kit/%/kit.lib: $(KIT_MAJORITY:%=build/extracted/%.spice) reports/kit_majority/cells.txt $(LIVOTE)
	$(LIVOTE) characterise $(CONFIG) --corner $* --cells reports/kit_majority/cells.txt --lib $@ --run build/char/kit_$*

compare: $(CORNERS:%=build/kit/%/kit.lib) $(LIVOTE)
	$(LIVOTE) compare $(CONFIG) --kit build/kit --out reports/voters.md

# The kit's flip-flop with reset, characterised the same way at the typical corner for reports/dfr.md
build/extracted/sg13g2_dfrbpq_1.spice:
	signoff extract $(CONFIG) sg13g2_dfrbpq_1

build/kit/$(TYPICAL)/flipflop.lib: build/extracted/sg13g2_dfrbpq_1.spice reports/kit_flipflop/cells.txt $(LIVOTE)
	$(LIVOTE) characterise $(CONFIG) --corner $(TYPICAL) --cells reports/kit_flipflop/cells.txt --lib $@ --run build/char/kit_flipflop

# Needs a signoff run first, for the dcu bench's log
compare-flop: build/kit/$(TYPICAL)/flipflop.lib $(LIVOTE)
	$(LIVOTE) compare-flop --ours lib/$(TYPICAL)/livote.lib --kit $< --bench build/signoff/livote/spec/dcu/$(TYPICAL)/command.log --out reports/dfr.md

# Datasheets from the committed Liberty, with the layout rendered into build/
build/datasheets/%.png: build/gds/%.gds klayout/render.py
	@mkdir -p build/datasheets
	$(PYTHON_EXE) klayout/render.py $< $@

datasheets: $(PICTURES) $(LIVOTE)
	@mkdir -p doc/datasheets
	for cell in $(CELLS); do $(LIVOTE) datasheet $(CONFIG) --cell $$cell --out doc/datasheets/$$cell.md; done

cargo-test:
	$(CARGO) test --release --locked

scripts-test: libs
	bash tests/test_measure_template.sh
	bash tests/test_cdl_truth.sh
	bash tests/check_models.sh
	bash tests/test_check_models.sh
	bash tests/test_dcu.sh

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
signoff: all
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: signoff verdict: $$verdict"; exit 1;; esac; \
	exit $$status

# The same characterisation run twice gives the same bytes as the committed Liberty
identical: libs verilog
	for corner in $(CORNERS); do cmp lib/$$corner/livote.lib build/lib/$$corner/livote.lib; done
	for cell in $(CELLS); do cmp verilog/$$cell.v build/verilog/$$cell.v; done

test: cargo-test scripts-test identical signoff

clean:
	rm -rf build target
