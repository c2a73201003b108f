CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all sequencer unit signoff test channel bench lock clean

all: sequencer

include mk/sequencer.mk
include mk/checks.mk

sequencer: build/rtl/wake_sequencer.sp

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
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
