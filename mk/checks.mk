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
RATES ?= 1000 300 100

.PHONY: capped-model capped-check numerics step-limits rates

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

# the threshold bench at tt with ramps of each of RATES per second and the leak bench at
# tt, on MODEL = capped or kit; Θ of each rate split into its static part, the leak and
# the lag in $(CHECK_DIR)/rates.$(MODEL).txt
rates: sequencer capped-model
	$(PYTHON) tools/bench_checks.py --config $(CHECK_CONFIG) --build $(CHECK_DIR) --benches "threshold leak" --jobs $(JOBS) \
	  rates --model $(MODEL) --capped $(CAPPED_DIR) --values "$(RATES)"
