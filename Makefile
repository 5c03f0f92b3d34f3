PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all sequencer venv test chain signoff check plots blocks clean

all: sequencer venv

sequencer: build/makring_seq.spice

build/makring_seq.json: rtl/makring_seq.sv scripts/synth.tcl
	mkdir -p build
	LIBERTY=$(STDCELL_LIB) OUT_JSON=$@ OUT_VERILOG=build/makring_seq.v yosys -q -l build/synth.log -c scripts/synth.tcl

build/makring_seq.spice: build/makring_seq.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(STDCELL_SPICE) --top makring_seq \
		--ports CLK,PD,EN,FAST,BOOST,READY --output $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

# main job: the whole chain at typical
chain: all
	signoff sim signoff/makring.toml chain --corner tt

signoff: all
	signoff run signoff/makring.toml

clean:
	rm -rf build

# what CI runs: build, unit tests, then every sign-off configuration whole
check: all
	$(PYTHON) -m pytest -q tests
	@cat signoff/pending
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; signoff run $$config; \
	done

# datasheet plots from the raw files of the last whole sign-off run
plots: venv
	$(PYTHON) scripts/plots.py

# one-block testbenches at one corner, outside sign-off: make blocks CORNER=ss_cold
CORNER ?= tt
blocks:
	scripts/run_block.sh benches/blocks/lo.sp $(CORNER) build/blocks/lo/$(CORNER) ip/lo_buffer.spice ip/lo_final.spice ip/lo_coupling.spice
	scripts/run_block.sh benches/blocks/ring.sp $(CORNER) build/blocks/ring/$(CORNER) ip/quad.spice ip/gate_bias.spice
	scripts/run_block.sh benches/blocks/if_amp.sp $(CORNER) build/blocks/if_amp/$(CORNER) ip/if_amp.spice
