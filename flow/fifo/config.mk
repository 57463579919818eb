# ORFS design configuration of the FIFO, for every variant
# The caller sets LIVOTE_ROOT, FIFO_VARIANT and FIFO_NETLIST.
export DESIGN_NAME = fifo
export DESIGN_NICKNAME = fifo_$(FIFO_VARIANT)
export PLATFORM = ihp-sg13g2

# Synthesis is ours, with the register map
export SYNTH_NETLIST_FILES = $(FIFO_NETLIST)
export VERILOG_FILES = $(LIVOTE_ROOT)/rtl/fifo_sync.v $(LIVOTE_ROOT)/rtl/fifo.v
export SDC_FILE = $(LIVOTE_ROOT)/flow/fifo/fifo.sdc
export FIFO_SDC = $(SDC_FILE)

# livote's committed LEF and Liberty, and the GDS built in the same run, for the variant that uses them
ifeq ($(FIFO_VARIANT),livote)
LIVOTE_CELLS = livote_maj3_x1 livote_maj3n_x1 livote_dfr_x1 livote_tmrdfr_x1
export ADDITIONAL_LEFS = $(foreach cell,$(LIVOTE_CELLS),$(LIVOTE_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(LIVOTE_CELLS),$(LIVOTE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SLOW_LIBS = $(LIVOTE_ROOT)/lib/slow_1p08V_125C/livote.lib
export ADDITIONAL_FAST_LIBS = $(LIVOTE_ROOT)/lib/fast_1p32V_m40C/livote.lib
export ADDITIONAL_TYP_LIBS = $(LIVOTE_ROOT)/lib/typ_1p20V_25C/livote.lib
endif

# Repair at the slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Die and core on the 0.48 um by 0.42 um track grid, so that the cells' pins and in-cell Metal3 lie on tracks.
# The core starts 20.16 um in, and each variant's die is a multiple of 3.36 um chosen for a utilisation near 56%.
ifeq ($(FIFO_VARIANT),livote)
FIFO_DIE = 252.0
FIFO_CORE_END = 231.84
else ifeq ($(FIFO_VARIANT),kit_tmr)
FIFO_DIE = 312.48
FIFO_CORE_END = 292.32
else ifeq ($(FIFO_VARIANT),regular)
FIFO_DIE = 208.32
FIFO_CORE_END = 188.16
else
$(error FIFO_VARIANT '$(FIFO_VARIANT)' is none of regular, kit_tmr and livote)
endif
export DIE_AREA = 0 0 $(FIFO_DIE) $(FIFO_DIE)
export CORE_AREA = 20.16 20.16 $(FIFO_CORE_END) $(FIFO_CORE_END)
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LIVOTE_ROOT)/flow/fifo/make_tracks.tcl
export FASTROUTE_TCL = $(LIVOTE_ROOT)/flow/fifo/fastroute.tcl

# Clock tree within the kit's fanout limit of 8. Buffers every 60 um put branch buffers into the tree of a clock
# whose sinks span less than 100 um in one direction: at 100 um the root buffer of rclk in the kit_tmr variant
# drove its 16 leaf buffers directly.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Port budgets follow the built tree, so the SDC is read again before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LIVOTE_ROOT)/flow/fifo/post_cts.tcl

# Plain fill only, because decap cells can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
