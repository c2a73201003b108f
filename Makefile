CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all sequencer layout unit signoff test channel bench lock clean flow datasheet-plots

all: sequencer layout

include mk/sequencer.mk
include mk/checks.mk

sequencer: build/rtl/wake_sequencer.sp

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/pixel_core.gds

build/layout/pixel_core.gds: layout/pixel_core.py
	mkdir -p build/layout
	GDS=$@ $(KLAYOUT) -r layout/pixel_core.py

doc/pixel_core_layout.png: build/layout/pixel_core.gds tools/layout_png.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ $(KLAYOUT) -r tools/layout_png.py

SEQUENCER_GDS = build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	flow/run.sh build/flow
	$(PYTHON) tools/sequencer_flow.py --no-run --work build/flow

$(SEQUENCER_GDS): rtl/wake_sequencer.sv $(wildcard flow/*)
	flow/run.sh build/flow

doc/sequencer_layout.png: $(SEQUENCER_GDS) tools/layout_png.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ LAYOUT_SIZE=600x600 $(KLAYOUT) -r tools/layout_png.py

RUN ?= build/signoff/event_channel
COMMIT ?= HEAD
LATENCY_RUN ?= $(RUN)
LATENCY_COMMIT ?= $(COMMIT)

# the datasheet's PNGs in doc/, made from a finished signoff run of signoff/event_channel.toml
# in RUN at COMMIT, and the latency plot from LATENCY_RUN, a run of the latency bench at its corners
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --run $(RUN) --commit $(COMMIT) \
	  --latency-run $(LATENCY_RUN) --latency-commit $(LATENCY_COMMIT)

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: sequencer unit signoff

channel: sequencer
	signoff sim signoff/event_channel.toml channel --corner $(CORNER)

bench: sequencer
	signoff sim signoff/event_channel.toml $(BENCH) --corner $(CORNER)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
