# Rousonic receive channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/rousonic.toml
CORNER ?= tt

BENCHES := ac noise thd idd lna_loop tgc_loop startup echo headroom seq_tb

.PHONY: all build test signoff ci echo sizing clean $(addprefix sim-,$(BENCHES))

all: build

# sequencer elaborated from source (the echo bench compiles its own copy in its run folder)
build: build/rtl/tgc_seq.vvp

build/rtl/tgc_seq.vvp: rtl/tgc_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build
	$(PYTHON) -m pytest -q tests

# the main job: the echo through the whole channel at the typical corner
echo:
	signoff sim $(CONFIG) echo --corner $(CORNER)

$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff:
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config; done

ci: test signoff

# gm/ID tables (committed; regenerate after a model change)
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
