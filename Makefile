# ----------------------------------------------------------------------------
# Makefile    Hunvox netlists, synthesis and checks
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LIBERTY  := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LEAVES   := ota_fc cmfb_sc bias_gen clk_gen slot_drv sw_tg sw_n strongarm
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

PRESETS  := tone burst power ringdown memory settle psrr topology

.PHONY: all netlists synth cosim arrays check-arrays presets layout run long topology cpu test clean

all: netlists synth presets cosim layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Slot sequencer on sg13g2 standard cells
# ----------------------------------------------------------------------------

synth: build/netlist/slot_seq.spice

# abc hangs where TMPDIR is long
build/netlist/slot_seq.spice: rtl/slot_seq.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -c flow/synth.tcl >$(@D)/slot_seq.yosys.log 2>&1

# ----------------------------------------------------------------------------
# Slot sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------

.PHONY: flow

# routed, filled GDS in build/flow, then its violations and slack
flow:
	tclsh flow/flow.tcl build/flow

# ----------------------------------------------------------------------------
# Slot sequencer image for co-simulation in the whole-circuit benches
# ----------------------------------------------------------------------------

CELL_MODELS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
COSIM_FLAGS := -g2012 -gspecify -Wno-timescale

WHOLE := tone burst power memory settle

cosim: build/cosim/slot_seq_preset.vvp $(WHOLE:%=build/preset/whole/%.ic) build/preset/whole/start.meas

build/cosim/slot_seq.v: rtl/slot_seq.sv scripts/cosim_netlist.tcl build/netlist/slot_seq.spice
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -c scripts/cosim_netlist.tcl >$(@D)/slot_seq.yosys.log 2>&1

# Icarus prints 'sorry' for the cells' edge paths with ifnone and skips them
build/cosim/slot_seq_preset.vvp: rtl/slot_seq_preset.sv build/cosim/slot_seq.v
	iverilog $(COSIM_FLAGS) -s slot_seq_preset -o $@ $^ \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v >$(@D)/iverilog.log 2>&1

# presets of the co-simulated benches, which start the sequencer themselves
build/preset/whole/%.ic: scripts/preset.tcl scripts/stimulus.tcl scripts/reference.tcl
	@mkdir -p $(@D)
	tclsh scripts/preset.tcl ic $* $@

build/preset/whole/start.meas: scripts/preset.tcl scripts/stimulus.tcl scripts/reference.tcl
	@mkdir -p $(@D)
	tclsh scripts/preset.tcl meas $@

# ----------------------------------------------------------------------------
# Slot arrays and bench presets
# ----------------------------------------------------------------------------

# the committed arrays must match their generator
arrays:
	tclsh scripts/slot_arrays.tcl spice/slot_arrays.spice

check-arrays:
	@mkdir -p build/spice
	tclsh scripts/slot_arrays.tcl build/spice/slot_arrays.spice
	cmp spice/slot_arrays.spice build/spice/slot_arrays.spice

presets: $(PRESETS:%=build/preset/%.ic)

build/preset/%.ic: scripts/stimulus.tcl scripts/reference.tcl build/netlist/slot_seq.spice
	@mkdir -p $(@D)
	tclsh scripts/stimulus.tcl $* build/netlist/slot_seq.spice $@

# ----------------------------------------------------------------------------
# Biquad 1 layout and its LVS netlist
# ----------------------------------------------------------------------------

KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/biquad1.gds build/netlist/biquad1_extracted.spice

# The leaf cells' estimated wire loads are ideal capacitors, which no layout
# can match, so the LVS netlist leaves them out. Extraction supplies them.
build/netlist/biquad1.spice: build/netlist/ota_fc.spice build/netlist/cmfb_sc.spice \
  build/netlist/sw_tg.spice build/netlist/sw_n.spice spice/slot_arrays.spice spice/biquad.spice
	@mkdir -p $(@D)
	{ echo '* biquad1 for layout versus schematic'; \
	  cat $^ | grep -iv cparasitic | grep -v '^\.end$$'; } >$@

build/gds/biquad1.gds: layout/biquad1.py build/netlist/biquad1.spice
	@mkdir -p $(@D)
	klayout -zz -r layout/biquad1.py -rd netlist_file=build/netlist/biquad1.spice -rd gds_file=$@ \
	  >build/gds/biquad1.log 2>&1 || { cat build/gds/biquad1.log; exit 1; }
	@cat build/gds/biquad1.log

build/netlist/biquad1_extracted.spice: build/gds/biquad1.gds build/netlist/biquad1.spice layout/extraction.py
	signoff extract -D extracted= --out build/signoff/biquad1_extract signoff/biquad1.toml biquad1
	python3 layout/extraction.py build/extracted/biquad1.spice build/netlist/biquad1.spice $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

include rtl/logic.mk

# the whole front end at tt on a settled 1365 Hz tone
run: all
	signoff sim bench/long.toml tone --corner tt --out build/run
	tclsh scripts/post.tcl report build/run/spec/tone/tt/tone.txt build/run/tone.png

# whole-circuit rows too long for CI, one bench at a time
long: all
	signoff sim bench/long.toml tone --corner tt --out build/long/tone
	signoff sim bench/long.toml memory settle burst --corner tt,ss_cold,ff_hot --out build/long/corners

# equation 1a on transistors: zero at DC, ratio-free offset gain (R1)
topology: all
	@mkdir -p build
	signoff sim bench/long.toml topology --corner tt --out build/topology | tee build/topology.log
	grep -Eq 'topology_failures=0([^0-9.]|$$)' build/topology.log

# CPU seconds, Newton iterations and time points per master period at tt
cpu: all
	signoff sim signoff/hunvox.toml cpu_block --corner tt --out build/cpu/block
	tclsh scripts/cpu.tcl build/cpu/block/spec/cpu_block/tt
	signoff sim bench/long.toml cpu_whole --corner tt --out build/cpu/whole
	tclsh scripts/cpu.tcl build/cpu/whole/spec/cpu_whole/tt

test: all check-arrays
	tclsh scripts/tests/all.tcl
	@mkdir -p build
	@rm -f build/biquad1.signoff.log; \
	( signoff run signoff/biquad1.toml >build/biquad1.signoff.part 2>&1; \
	  echo "exit=$$?" >>build/biquad1.signoff.part; mv build/biquad1.signoff.part build/biquad1.signoff.log ) &
	signoff run signoff/hunvox.toml; status=$$?; \
	while [ ! -f build/biquad1.signoff.log ]; do sleep 10; done; \
	cat build/biquad1.signoff.log; \
	grep -q '^exit=0$$' build/biquad1.signoff.log && test $$status -eq 0

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------

CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_bcs ff_wcs tt_hot_lv
CROSS_BENCHES := stability startup threshold ringdown
CROSS_LOGS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)@$(c).txt))

.PHONY: crossings

# a run that fails still writes its log, so the table lists it
crossings: all
	@rm -f $(CROSS_LOGS)
	$(MAKE) -j2 $(CROSS_LOGS)
	tclsh scripts/crossings.tcl build/crossings signoff/hunvox.limits.toml bench/crossings.toml \
	  "$(CROSS_BENCHES)" "$(CROSS_CORNERS)" > doc/crossings.md

build/crossings/%.txt:
	@mkdir -p $(@D)
	-signoff sim bench/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/crossings/$* > $@ 2>&1; echo "exit=$$?" >> $@

# ----------------------------------------------------------------------------
# Real-number model, outside CI
# ----------------------------------------------------------------------------

.PHONY: model

# the model's rows at tt, offset over its 16 seeds two at a time
model: all
	signoff sim signoff/hunvox.toml agreement --corner tt --out build/model/agreement
	signoff sim signoff/hunvox.toml range --corner tt --out build/model/range
	signoff sim signoff/hunvox.toml offset --corner tt --samples 16 -j 2 --out build/model/offset

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------

.PHONY: plots

PLOT_BENCHES := ringdown threshold rectifier offset

PLOT_ARGS_threshold := --samples 2 -j 1
PLOT_ARGS_offset    := --samples 16 -j 2

# A bench's log is written once its run has passed, so a later make only
# draws. The offset seeds cost about 30 CPU minutes. signoff takes no single
# sample, so the threshold runs two seeds and the plot shows the first.
plots: all $(PLOT_BENCHES:%=build/plots/%_tt.log)
	tclsh scripts/datasheet_plots.tcl build/plots doc/img

build/plots/%_tt.log: | all
	@mkdir -p $(@D)
	signoff sim signoff/hunvox.toml $* --corner tt $(PLOT_ARGS_$*) --out build/plots/$*_tt >$@.part 2>&1 \
	  || { cat $@.part; exit 1; }
	mv $@.part $@
