YOSYS ?= yosys
PYTHON ?= python3

# abc can hang when TMPDIR is a long path, so yosys gets /tmp
build/rtl/wake_sequencer.sp build/rtl/wake_sequencer.v &: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl tools/netlist_to_spice.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -Q -T -q -l build/rtl/wake_sequencer.yosys.log -c scripts/synth_sequencer.tcl
	$(PYTHON) tools/netlist_to_spice.py --top wake_sequencer build/rtl/wake_sequencer.json build/rtl/wake_sequencer.sp
