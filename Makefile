# livote library build

SHELL := bash
CELLS := livote_maj3_x1 livote_maj3n_x1 livote_dfr_x1 livote_tmrdfr_x1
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

.PHONY: all gds lef extract libs verilog views datasheets compare compare-flop compare-tmr upsets-report step-study step-check slow-ngspice test cargo-test scripts-test fifo-test fifo-tmr-check fifo fifo-report signoff signoff-fifo signoff-compare identical clean
.DELETE_ON_ERROR:
.SECONDARY:

all: gds lef libs verilog

$(LIVOTE): $(SOURCES)
	$(CARGO) build --release --locked

# Route each cell
build/gds/%.gds build/lef/%.lef &: cells/%.sticks $(LIVOTE)
	$(LIVOTE) build $< --gds build/gds/$*.gds --lef build/lef/$*.lef

# A redundant cell is routed from the stick sources of its blocks too, and its schematic instantiates theirs
build/gds/livote_tmrdfr_x1.gds build/lef/livote_tmrdfr_x1.lef: cells/livote_dfr_x1.sticks cells/livote_maj3_x1.sticks
build/extracted/livote_tmrdfr_x1.spice: cells/livote_dfr_x1.cdl cells/livote_maj3_x1.cdl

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
	$(LIVOTE) compare $(CONFIG) --kit build/kit --out reports/voters.md --run "make compare, $$(date '+%-d %B %Y')"

# The kit's flip-flop with reset, characterised the same way at the typical corner for reports/dfr.md
build/extracted/sg13g2_dfrbpq_1.spice:
	signoff extract $(CONFIG) sg13g2_dfrbpq_1

build/kit/$(TYPICAL)/flipflop.lib: build/extracted/sg13g2_dfrbpq_1.spice reports/kit_flipflop/cells.txt $(LIVOTE)
	$(LIVOTE) characterise $(CONFIG) --corner $(TYPICAL) --cells reports/kit_flipflop/cells.txt --lib $@ --run build/char/kit_flipflop

# The dcu bench on the kit's flip-flop at the typical corner, run outside signoff with the same variables
build/kit/dcu/header.spice:
	@mkdir -p $(@D)
	printf '* $(TYPICAL)\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n' > $@

build/kit/dcu/bench.log: build/extracted/sg13g2_dfrbpq_1.spice build/kit/dcu/header.spice $(LIVOTE)
	SIGNOFF_NETLIST=$(abspath $<) SIGNOFF_HEADER=$(abspath build/kit/dcu/header.spice) SIGNOFF_DIR=$(abspath build/kit/dcu) \
	SIGNOFF_CORNER=$(TYPICAL) SIGNOFF_VDD=1.2 LIVOTE_DCU_CELL=sg13g2_dfrbpq_1 $(LIVOTE) dcu > $@.partial
	mv $@.partial $@

# Needs a signoff run first, for the dcu_dfr bench's log
compare-flop: build/kit/$(TYPICAL)/flipflop.lib build/kit/dcu/bench.log $(LIVOTE)
	$(LIVOTE) compare-flop --ours lib/$(TYPICAL)/livote.lib --kit $< --bench build/signoff/livote/spec/dcu_dfr/$(TYPICAL)/command.log --kit-bench build/kit/dcu/bench.log --out reports/dfr.md --run "make compare-flop, $$(date '+%-d %B %Y')"

# Needs a signoff run of the library and build/kit/dcu/bench.log, for the benches' logs
SPEC_LOGS := build/signoff/livote/spec
upsets-report: build/kit/dcu/bench.log $(LIVOTE)
	$(LIVOTE) upsets --dfr $(SPEC_LOGS)/dcu_dfr --tmr $(SPEC_LOGS)/dcu_tmrdfr --spacing $(SPEC_LOGS)/spacing_tmrdfr/$(TYPICAL)/command.log \
	  --kit-bench build/kit/dcu/bench.log --out reports/upsets.md --run "signoff run signoff/livote.toml, $$(date '+%-d %B %Y')"

# Three kit flip-flops and the kit-gate majority, composed and characterised the same way for reports/tmrdfr.md
KIT_TMR_PARTS := sg13g2_dfrbpq_1 sg13g2_and2_1 sg13g2_a221oi_1 sg13g2_inv_1

build/extracted/kit_tmrdfr.spice: $(KIT_TMR_PARTS:%=build/extracted/%.spice) reports/kit_majority/kit_majority.sp reports/kit_tmr/kit_tmrdfr.sp
	cat $^ > $@

build/kit/$(TYPICAL)/tmr.lib: build/extracted/kit_tmrdfr.spice reports/kit_tmr/cells.txt $(LIVOTE)
	$(LIVOTE) characterise $(CONFIG) --corner $(TYPICAL) --cells reports/kit_tmr/cells.txt --lib $@ --run build/char/kit_tmr

compare-tmr: build/kit/$(TYPICAL)/tmr.lib $(LIVOTE)
	$(LIVOTE) compare-tmr --ours lib/$(TYPICAL)/livote.lib --kit $< --out reports/tmrdfr.md --run "make compare-tmr, $$(date '+%-d %B %Y')"

# Table steps against a 1 ps step, at every slew and three loads of each cell at the typical corner
STUDY_POINTS := --loads 0.001,0.0648,0.3

build/study/%/reference.lib: $(NETLISTS) $(LIVOTE) cells/%.sticks
	$(LIVOTE) characterise $(CONFIG) --corner $(TYPICAL) --only $* $(STUDY_POINTS) --steps table=1p --lib $@ --run build/char/study_reference_$*

build/study/%/chosen.lib: $(NETLISTS) $(LIVOTE) cells/%.sticks
	$(LIVOTE) characterise $(CONFIG) --corner $(TYPICAL) --only $* $(STUDY_POINTS) --lib $@ --run build/char/study_chosen_$*

step-study: $(CELLS:%=build/study/%/reference.lib) $(CELLS:%=build/study/%/chosen.lib) $(LIVOTE)
	{ echo "# Table steps against a 1 ps step"; echo; \
	  echo "Each cell at $(TYPICAL) on the kit's seven slews and loads of 0.001, 0.0648 and 0.3 pF, with the library's steps (chosen) beside a 1 ps maximum step (reference): the largest difference of each kind of figure. Made by \`make step-study\`."; \
	  for cell in $(CELLS); do echo; echo "## $$cell"; echo; \
	    for run in reference chosen; do echo "- $$run: $$(grep "^$$cell " build/char/study_$${run}_$$cell/effort.txt | awk '{print $$3 " transients, " $$4 " s of ngspice CPU"}')"; done; echo; \
	    $(LIVOTE) compare-libs build/study/$$cell/reference.lib build/study/$$cell/chosen.lib || exit 1; done; } > reports/steps.md.partial
	mv reports/steps.md.partial reports/steps.md

# Both flip-flops' constraints searched again at a 5 ps step and their pulse widths at 1 ps, beside the built ones
build/steps/%/livote.lib: $(NETLISTS) $(LIVOTE) cells/livote_dfr_x1.sticks cells/livote_tmrdfr_x1.sticks
	$(LIVOTE) characterise $(CONFIG) --corner $* --only livote_dfr_x1,livote_tmrdfr_x1 --steps locate=5p/4p/3p,search=5p/4p/3p,pulse=1p/0.5p --lib $@ --run build/char/steps_$*

# One corner again behind an ngspice that starts about 2 s of CPU late; its Liberty must not change
CORNER ?= fast_1p32V_m40C
slow-ngspice: $(NETLISTS) $(LIVOTE)
	tests/slow_ngspice.sh $(CORNER)

step-check: $(CORNERS:%=build/steps/%/livote.lib) $(LIBS) $(LIVOTE)
	{ echo "# Constraints of the flip-flops at two search steps"; echo; \
	  echo "Each constraint of livote_dfr_x1 and livote_tmrdfr_x1, searched with the library's steps (build/lib) and again with every search run at a 5 ps maximum step (build/steps), side by side at every corner, and each least pulse width, searched at a 5 ps step and again at 1 ps. Each constraint pair must agree within 2 ps or 5% of the smaller value, whichever is greater, and within 5 ps, and each pulse-width pair within 5 ps. Made by \`make step-check\`."; \
	  status=0; for corner in $(CORNERS); do echo; echo "## $$corner"; echo; \
	    $(LIVOTE) compare-libs build/lib/$$corner/livote.lib build/steps/$$corner/livote.lib --list=constraint:0.002/5% --list=constraint:0.005 --list=pulse_width:0.005 2>&1 || status=1; done; \
	  echo; echo "exit status $$status"; } > reports/constraint_steps.md
	tail -n 1 reports/constraint_steps.md
	tail -n 1 reports/constraint_steps.md | grep -q "exit status 0"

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
	bash tests/check_flop.sh
	bash tests/test_check_flop.sh
	bash tests/test_verilog_reset.sh
	bash tests/check_tmr_constraint.sh
	bash tests/test_check_tmr_constraint.sh
	bash tests/check_pin_charge.sh
	bash tests/test_check_pin_charge.sh
	bash tests/check_hold.sh
	bash tests/test_check_hold.sh
	bash tests/test_dcu.sh
	bash tests/test_spacing.sh
	bash tests/test_dcu_tmr.sh

fifo-test:
	bash tests/test_fifo_map.sh
	bash tests/test_fifo_faults.sh
	bash tests/test_fifo_report.sh
	bash tests/test_fifo_tmr.sh

# The kit_tmr FIFO holds three flip-flops for each register of the regular one, in groups of three replicas,
# after synthesis and after the flow
FLOW_HOME ?= /opt/orfs/flow
KIT_TYP_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
fifo-tmr-check: fifo
	python3 flow/tmr_check.py $(KIT_TYP_LIB) --plain build/fifo/regular/synth.v --tripled build/fifo/kit_tmr/synth.v
	python3 flow/tmr_check.py $(KIT_TYP_LIB) --plain build/fifo/regular/final/6_final.v --tripled build/fifo/kit_tmr/final/6_final.v

# The three FIFO variants, the livote one on the committed LEF and Liberty and the GDS built here, placed and
# routed with ORFS side by side
fifo: gds
	$(MAKE) -C flow -j3 fifo-all

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
# run_signoff CONFIG LOG [OPTIONS] [VERDICTS]: takes only the verdicts given, by default PASS and OPEN
define run_signoff
	@mkdir -p build
	signoff run $(1) $(3) | tee build/$(2).log; \
	status=$${PIPESTATUS[0]}; \
	verdict=$$(tail -n 1 build/$(2).log); \
	case "$$verdict" in $(if $(4),$(4),"SIGNOFF PASS"*|"SIGNOFF OPEN"*)) ;; *) echo "make: signoff verdict: $$verdict"; exit 1;; esac; \
	exit $$status
endef
# The library's routed check reads the routed FIFO
signoff: all fifo
	$(call run_signoff,$(CONFIG),signoff)

signoff-fifo: fifo
	$(call run_signoff,signoff/fifo_livote.toml,signoff_fifo)

# The regular and kit_tmr variants are comparisons: their gate-level simulation, timing and layout are judged,
# and a verdict of PARTIAL means that every failure among those is on signoff/pending
COMPARE_ONLY := --only gatesim,timing,layout

signoff-compare: fifo
	$(call run_signoff,signoff/fifo_regular.toml,signoff_fifo_regular,$(COMPARE_ONLY),"SIGNOFF PARTIAL"*)
	$(call run_signoff,signoff/fifo_kit_tmr.toml,signoff_fifo_kit_tmr,$(COMPARE_ONLY),"SIGNOFF PARTIAL"*)

# Needs `make signoff-fifo signoff-compare` first, for the figures of all three variants
FIFO_VARIANTS := regular kit_tmr livote
fifo-report:
	python3 flow/fifo_report.py --run "make fifo, signoff-fifo and signoff-compare, $$(date '+%-d %B %Y')" --out reports/fifo.md \
	  --liberty $(KIT_TYP_LIB) --liberty lib/typ_1p20V_25C/livote.lib \
	  $(foreach v,$(FIFO_VARIANTS),--variant $(v) build/signoff/fifo_$(v)/report.json build/fifo/$(v)/final/6_final.v build/fifo/$(v)/flow.log \
	    build/fifo/$(v)/orfs/logs/ihp-sg13g2/fifo_$(v)/$(v)/5_1_grt.log)

# The same characterisation run twice gives the same bytes as the committed Liberty
identical: libs verilog
	for corner in $(CORNERS); do cmp lib/$$corner/livote.lib build/lib/$$corner/livote.lib; done
	for cell in $(CELLS); do cmp verilog/$$cell.v build/verilog/$$cell.v; done

test: cargo-test scripts-test fifo-test fifo-tmr-check identical signoff signoff-fifo signoff-compare

clean:
	rm -rf build target
