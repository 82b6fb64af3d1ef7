# ----------------------------------------------------------------------------
# logic.mk    Slot sequencer benches in Icarus
# ----------------------------------------------------------------------------

LOGIC_BUILD := build/rtl
LOGIC_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: logic logic-reset

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

LOGIC_MODEL  := model/hunvox_model.sv
LOGIC_PARAMS := tests/cases/slot_seq_params.txt

# Both benches are compiled on every call, so a patched copy of the RTL is
# never judged by an older image. vvp exits 0 after runtime errors, so its
# log is also searched for them.
logic:
	@mkdir -p $(LOGIC_BUILD)
	@$(call logic_run,slot_seq_tb,failures,$(LOGIC_MODEL),+params=$(LOGIC_PARAMS))

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@$(call logic_run,slot_seq_reset_tb,unknown_outputs,,)

# arguments: testbench, figure, further sources, plusargs
define logic_run
iverilog $(LOGIC_FLAGS) -s $(1) -o $(LOGIC_BUILD)/$(1).vvp \
  rtl/slot_seq.sv $(3) rtl/$(1).sv || exit 1; \
vvp -n $(LOGIC_BUILD)/$(1).vvp $(4) >$(LOGIC_BUILD)/$(1).log 2>&1; \
status=$$?; \
grep -v '\$$finish called' $(LOGIC_BUILD)/$(1).log; \
test $$status -eq 0 || { echo "$(1): vvp exited with $$status"; exit 1; }; \
! grep -q 'ERROR' $(LOGIC_BUILD)/$(1).log || { echo "$(1): runtime error"; exit 1; }; \
grep -q '^$(2) = [0-9][0-9]*$$' $(LOGIC_BUILD)/$(1).log || { echo "$(1): no $(2) printed"; exit 1; }
endef
