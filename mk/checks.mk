OPENVAF ?= openvaf
CAPPED_DIR ?= build/psp103_capped
CHECK_DIR ?= build/checks
CHECK_CONFIG ?= signoff/event_channel.toml
BENCHES ?= stability
CORNERS ?= tt
MODEL ?= capped
SAMPLES ?= 0
STEPS ?= 80n 100n 125n
JOBS ?= 2
CROSSINGS ?=
RATES ?= 1000 300 100
SCHEMATIC_CONFIG ?= build/schematic/event_channel.schematic.toml
ROW_BENCHES ?= drift threshold latency leak
ROW_CORNERS ?=

.PHONY: capped-model capped-check numerics step-limits protocol-steps crossings rates schematic-bench schematic-rows

# psp103 and psp103_nqs compiled from the kit's verilog-a with the gate-channel
# factor capped, and a kit tree of links that carries them in place of the kit's
capped-model: $(CAPPED_DIR)/psp103.osdi

$(CAPPED_DIR)/psp103.osdi: tools/psp103/gate_channel_cap.patch tools/psp103/build.sh
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	OPENVAF=$(OPENVAF) tools/psp103/build.sh $(CAPPED_DIR)

# BENCHES at CORNERS outside sign-off, MODEL = capped, kit or both (side by side),
# SAMPLES mismatch samples where a row asks for them, figures printed and kept in
# $(CHECK_DIR)/$(MODEL).txt
capped-check: sequencer capped-model
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "$(BENCHES)" --jobs $(JOBS) \
	  models --model $(MODEL) --capped $(CAPPED_DIR) --corners "$(CORNERS)" --samples $(SAMPLES)

# BENCHES at CORNERS with event_step set to each of STEPS, on MODEL = kit or capped,
# kept in $(CHECK_DIR)/steps.$(MODEL).txt
step-limits: sequencer capped-model
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "$(BENCHES)" --jobs $(JOBS) \
	  steps --model $(MODEL) --capped $(CAPPED_DIR) --corners "$(CORNERS)" --values "$(STEPS)"

# BENCHES at tt with the CI settings and with reltol, abstol and chgtol ten times
# tighter and the deck's step defaults halved, compared in $(CHECK_DIR)/numerics.txt
numerics: sequencer
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "$(BENCHES)" --jobs $(JOBS) numerics

# request_logic, threshold and drift on the capped build at event steps of 100, 50
# and 25 ns, their protocol error counts tabulated in $(CHECK_DIR)/protocol_steps.capped.txt
protocol-steps: BENCHES = request_logic threshold drift
protocol-steps: CORNERS = threshold=tt request_logic=tt,ss_cold,ff_hot drift=tt,ss_cold,ff_hot
protocol-steps: STEPS = 100n 50n 25n
protocol-steps: sequencer capped-model
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "$(BENCHES)" --jobs $(JOBS) \
	  steps --model capped --capped $(CAPPED_DIR) --corners "$(CORNERS)" --values "$(STEPS)" --protocol

# BENCHES at the crossings of process, supply, temperature and passives (all, or
# those named in CROSSINGS), as corners of a variant configuration written under
# $(CHECK_DIR)/crossings, with the kit's binary; the table goes to $(CHECK_DIR)/crossings.txt
crossings: BENCHES = startup stability latency threshold wakeup
crossings: sequencer
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "$(BENCHES)" --jobs $(JOBS) \
	  crossings --crossings "$(CROSSINGS)"

# the sign-off configuration with the benches that probe devices, which run on the schematic alone
$(SCHEMATIC_CONFIG): signoff/event_channel.toml benches/schematic.toml
	@mkdir -p $(@D)
	cat $^ > $@

# the threshold_currents bench at tt with ramps of each of RATES per second and the leak
# bench at tt, on the schematic and MODEL = capped or kit; Θ of each rate split into its
# static part, the leak and the lag in $(CHECK_DIR)/rates.$(MODEL).txt
rates: sequencer capped-model $(SCHEMATIC_CONFIG)
	$(PYTHON) tools/bench_checks.py --config $(SCHEMATIC_CONFIG) --build $(CHECK_DIR) --benches "threshold_currents leak" --jobs $(JOBS) \
	  rates --model $(MODEL) --capped $(CAPPED_DIR) --values "$(RATES)"

# one schematic-only bench of benches/schematic.toml (threshold_currents, drift_currents,
# clamps, matching, off_trip) at CORNER with SAMPLES, on the schematic, into build/schematic/BENCH.CORNER
schematic-bench: sequencer $(SCHEMATIC_CONFIG)
	signoff sim $(SCHEMATIC_CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --schematic \
	  --out build/schematic/$(BENCH).$(CORNER)

# the rows bound to the extracted core run on the schematic: drift at tt, ss_cold and ff_hot,
# threshold at tt with its 30 samples, latency at the three corners and leak at ff_hot, or
# those of ROW_BENCHES at ROW_CORNERS; each run in build/schematic-rows/BENCH.CORNER and
# the rows in one table in build/schematic-rows/rows.txt. The whole target takes over an
# hour of CPU.
schematic-rows: sequencer
	$(if $(filter-out 1 2,$(JOBS)),$(error JOBS is at most 2 for schematic-rows))
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build build/schematic-rows --benches "$(ROW_BENCHES)" \
	  --jobs $(JOBS) schematic-rows --corners "$(ROW_CORNERS)"
