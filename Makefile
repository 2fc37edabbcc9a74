# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the receive front end
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build

RTL     := rtl/rx_sequencer.sv rtl/rx_sequencer_cosim.sv
VVP     := $(BUILD)/rtl/rx_sequencer.vvp

.PHONY: all rtl layout figures extract test unit signoff tones sim clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := rx_switches rx_tia
LAYOUT  := $(CELLS:%=$(BUILD)/layout/%.gds)

all: rtl layout

# ------------------------------------------------------------------------------
# Sequencer for the co-simulated benches
# ------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@

# Layout plots for the docs, committed
PYTHON_EXE ?= python3

figures: $(LAYOUT)
	for cell in $(CELLS); do $(PYTHON_EXE) layout/plot.py $(BUILD)/layout/$$cell.gds doc/figures/$$cell.png 800 || exit 1; done

# Magic's extraction, matched against the schematic, then its fingers folded
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
FOLDED    := $(CELLS:%=$(BUILD)/extracted/%.folded.spice)

extract: $(FOLDED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds circuits/%.spice
	signoff extract signoff/core.toml $*
	test -s $@

$(FOLDED): $(BUILD)/extracted/%.folded.spice: $(BUILD)/extracted/%.spice layout/fold.py
	$(PYTHON) layout/fold.py $< $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side; each log is printed when all are done.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl extract
	@mkdir -p $(BUILD)/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config >$(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: rtl unit signoff

# ------------------------------------------------------------------------------
# One bench at one corner, while designing
# ------------------------------------------------------------------------------
tones: rtl
	signoff sim signoff/rx.toml tones --corner $(CORNER)

sim: rtl
	signoff sim signoff/rx.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
