# FIFO flows: the regular, kit_tmr and livote variants of the same RTL
SHELL := bash
ROOT := $(abspath ..)
FLOW_HOME ?= /opt/orfs/flow
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
OWN_LIB := $(ROOT)/lib/typ_1p20V_25C/livote.lib
BUILD := $(ROOT)/build/fifo
RTL := $(ROOT)/rtl/fifo_sync.v $(ROOT)/rtl/fifo.v
CELLS := livote_maj3_x1 livote_maj3n_x1 livote_dfr_x1 livote_tmrdfr_x1
VARIANTS := regular kit_tmr livote
NUM_CORES ?= 8

# Voter modules that each variant's map names, and the cells its layout takes from livote
STRUCTURES_regular :=
STRUCTURES_kit_tmr := fifo/kit_tmr.v
STRUCTURES_livote :=
VIEWS_regular :=
VIEWS_kit_tmr :=
VIEWS_livote := $(CELLS:%=$(ROOT)/lef/%.lef) $(CELLS:%=$(ROOT)/build/gds/%.gds)

.PHONY: $(VARIANTS:%=fifo-%) $(VARIANTS:%=synth-%) fifo-all
.DELETE_ON_ERROR:

# variant: synthesis with the variant's register map, then placement, routing and streaming with ORFS,
# timing each flow's CPU. ORFS runs its own steps one at a time (-j1), since its rules race under a parallel make.
define variant
$(BUILD)/$(1)/synth.v: $(RTL) fifo/$(1).map $(STRUCTURES_$(1)) fifo/synth.tcl $(OWN_LIB)
	@mkdir -p $$(@D)
	FIFO_MAP=fifo/$(1).map FIFO_NETLIST=$$@ FIFO_WORK=$$(@D) KIT_LIB=$(KIT_LIB) LIVOTE_LIB=$(OWN_LIB) \
	FIFO_SOURCES="$(RTL)" FIFO_STRUCTURES="$(STRUCTURES_$(1))" yosys -q -l $$(@D)/synth.log -c fifo/synth.tcl

synth-$(1): $(BUILD)/$(1)/synth.v

$(BUILD)/$(1)/final/6_final.odb: $(BUILD)/$(1)/synth.v fifo/config.mk fifo/fifo.sdc fifo/make_tracks.tcl fifo/fastroute.tcl fifo/post_cts.tcl $(VIEWS_$(1))
	rm -rf $(BUILD)/$(1)/orfs $(BUILD)/$(1)/final
	@mkdir -p $(BUILD)/$(1)/final
	/usr/bin/time -f "flow: fifo_$(1): %e s wall, %U s user, %S s system" \
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/flow/fifo/config.mk WORK_HOME=$(BUILD)/$(1)/orfs FLOW_VARIANT=$(1) \
	  LIVOTE_ROOT=$(ROOT) FIFO_VARIANT=$(1) FIFO_NETLIST=$(BUILD)/$(1)/synth.v NUM_CORES=$(NUM_CORES) finish > $(BUILD)/$(1)/flow.log 2>&1 \
	  || { tail -n 30 $(BUILD)/$(1)/flow.log; exit 1; }
	tail -n 1 $(BUILD)/$(1)/flow.log
	cp $(BUILD)/$(1)/orfs/results/ihp-sg13g2/fifo_$(1)/$(1)/6_final.{odb,gds,v,sdc} $(BUILD)/$(1)/final/

fifo-$(1): $(BUILD)/$(1)/final/6_final.odb
endef
$(foreach v,$(VARIANTS),$(eval $(call variant,$(v))))

fifo-all: $(VARIANTS:%=fifo-%)
