PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all sequencer venv layout extracted rules test chain model logic flow two-tone signoff check plots datasheet blocks crossings crossings-iq iq-budget lo-range \
	schematic-figures rails clean

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

all: sequencer venv layout extracted

sequencer: build/makring_seq.spice

build/makring_seq.json: rtl/makring_seq.sv scripts/synth.tcl
	mkdir -p build
	LIBERTY=$(STDCELL_LIB) OUT_JSON=$@ OUT_VERILOG=build/makring_seq.v yosys -q -l build/synth.log -c scripts/synth.tcl

build/makring_seq.spice: build/makring_seq.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(STDCELL_SPICE) --top makring_seq \
		--ports CLK,PD,EN,FAST,BOOST,READY --output $@

# drawn blocks, each by its script from the kit's device generators
DRAWN := $(filter mixer_core lo_buffer if_amp makring_analog,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/*.tcl layout/gds_fix.py $(VENV)/.done
	mkdir -p build/layout
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/write.tcl > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	test -s build/layout/$*_raw.gds || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON) layout/gds_fix.py build/layout/$*_raw.gds $@

# Magic's extraction of each drawn block, from its own configuration, with the parallel fingers
# of every device merged; the models' testbenches simulate these
MERGED := $(DRAWN:%=build/extracted/%.merged.spice)

extracted: $(MERGED)

build/extracted/%.merged.spice: build/layout/%.gds signoff/%.toml layout/merge_fingers.py $(VENV)/.done
	mkdir -p build/extracted
	signoff extract signoff/$*.toml > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# LU.b and the wide-metal spacing rules, measured by our own script on every drawn block
rules: layout
	@set -e; for gds in $(LAYOUTS); do echo "== $$gds"; $(PYTHON) layout/rules.py $$gds; done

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

# the model against the transistors at every corner
model: all
	signoff sim signoff/makring.toml model -j 3

# the sequencer's Icarus testbench and reset test, and its stock OpenROAD flow
logic: sequencer
	signoff sim signoff/makring.toml logic

flow: venv
	signoff sim signoff/makring.toml flow

# the model's polynomial against two-tone runs of the chain at typical and slow-cold, outside CI
two-tone: all
	$(PYTHON) scripts/crossings.py config
	signoff sim build/crossings/crossings.toml two_tone --corner tt,ss_cold --samples 0 -j 2 --out build/two_tone

signoff: all
	signoff run signoff/makring.toml

clean:
	rm -rf build

# what CI runs: build, unit tests, then every sign-off configuration whole, all at once
# signoff/makring.toml has the longest chain of runs (its spec check, then the model fault), so the
# other configurations run at a lower priority and fill the cores around it. Each log is printed
# whole when its run ends.
LEAD_CONFIG := signoff/makring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

check: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	@cat signoff/pending
	@$(MAKE) --no-print-directory --output-sync=target -k -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@mkdir -p build/logs
	@start=$$(date +%s); $(if $(filter signoff/$*.toml,$(LEAD_CONFIG)),,nice -n 10) signoff run signoff/$*.toml \
		> build/logs/signoff-$*.log 2>&1; status=$$?; \
		echo "== signoff run signoff/$*.toml ($$(( $$(date +%s) - start )) s, exit $$status)"; \
		cat build/logs/signoff-$*.log; exit $$status

# the datasheet, from the same run folders, the two-tone run and the plots
datasheet: plots
	$(PYTHON) scripts/datasheet.py

# datasheet plots from the raw files of the last whole sign-off run, and the drawn core and macro
plots: venv layout
	$(PYTHON) scripts/plots.py
	$(PYTHON) layout/plot.py build/layout/mixer_core.gds doc/layout.png
	$(PYTHON) layout/plot.py build/layout/makring_analog.gds doc/layout_macro.png

# the benches that simulate the drawn core, on its schematic, for the README's side-by-side table
schematic-figures: all
	signoff sim signoff/makring.toml chain compress compress_mismatch leakage wakeup powerdown startup --schematic -j 6 \
		--out build/schematic

# one-block testbenches at one corner, outside sign-off: make blocks CORNER=ss_cold
CORNER ?= tt
blocks: all
	$(PYTHON) scripts/crossings.py config
	signoff sim build/crossings/crossings.toml lo_block ring_block if_block --corner $(CORNER) \
		--samples 0 --out build/blocks/$(CORNER)

# each block's shortest testbench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py config
	$(PYTHON) scripts/crossings.py run
	$(PYTHON) scripts/crossings.py report

# supply drops of the drawn if_amp and what they cost, against the drawing of RAILS_BEFORE, outside
# CI; writes doc/supply_drops.rst
RAILS_BEFORE ?= 97350cf
rails: all
	$(PYTHON) scripts/rails.py run $(RAILS_BEFORE)
	$(PYTHON) scripts/rails.py report

# the lowest LO power that the extracted macro converts at each corner, and its gain at +6 dBm,
# outside CI; writes doc/lo_range.rst
lo-range: all
	$(PYTHON) scripts/lo_range.py run
	$(PYTHON) scripts/lo_range.py report

# the I/Q mode's image rejection over ten seeds with mismatch in one group of blocks at a time,
# outside CI; writes doc/iq_budget.rst
iq-budget: all
	$(PYTHON) scripts/iq_budget.py run
	$(PYTHON) scripts/iq_budget.py report

# the I/Q mode's divider range and pulse check at the crossings, outside CI; its section of doc/crossings.rst
crossings-iq: all
	$(PYTHON) scripts/crossings.py config
	$(PYTHON) scripts/crossings.py run-iq
	$(PYTHON) scripts/crossings.py report-iq
