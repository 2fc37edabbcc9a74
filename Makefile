# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the receive front end
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build

RTL     := rtl/rx_sequencer.sv rtl/rx_sequencer_cosim.sv
VVP     := $(BUILD)/rtl/rx_sequencer.vvp

.PHONY: all rtl flow layout figures extract test unit signoff plots results tones sim clean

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
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Its work folder is build/flow, where it also writes the sequencer's leakage
# for the power-down bench.
flow:
	sh flow/run.sh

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

# Datasheet curves and tables from the last sign-off run, committed; RUN names
# that run in each figure
RUN ?= signoff run of the working tree

plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/rx doc/figures "$(RUN)"

results:
	$(PYTHON) doc/results.py rx core cross band433 > $(BUILD)/results.md

# Magic's extraction, matched against the schematic, then its fingers folded.
# layout/extract.toml extracts with capacitance only, because core.toml takes
# the switch bank with resistance. The switch bank's folded netlist also gets
# each switch's terminal resistances, lumped from its resistance extraction.
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
FOLDED    := $(CELLS:%=$(BUILD)/extracted/%.folded.spice)
SWITCHES  := $(BUILD)/extracted/rx_switches
LUMPED    := $(SWITCHES).lumped.spice

extract: $(FOLDED) $(LUMPED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds circuits/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*
	test -s $@

$(FOLDED): $(BUILD)/extracted/%.folded.spice: $(BUILD)/extracted/%.spice layout/fold.py
	$(PYTHON) layout/fold.py $< $@

# signoff extract writes both extractions to the same file, so the resistance
# extraction is moved aside first and the capacitance-only one follows it.
$(SWITCHES).rc.spice: $(BUILD)/layout/rx_switches.gds circuits/rx_switches.spice layout/extract_rc.toml
	signoff extract layout/extract_rc.toml rx_switches
	mv $(SWITCHES).spice $@
	test -s $@

$(SWITCHES).spice: $(SWITCHES).rc.spice

$(LUMPED): $(SWITCHES).spice $(SWITCHES).rc.spice layout/lump.py layout/fold.py
	$(PYTHON) layout/lump.py $(SWITCHES).spice $(SWITCHES).rc.spice $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side; each log is printed when all are done.
# rx.toml reads the flow's reports and leakage, so it starts once the flow is
# through, while the other configurations already run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHERS  := $(filter-out signoff/rx.toml,$(CONFIGS))

signoff: rtl extract
	@mkdir -p $(BUILD)/logs; status=0; pids=""; \
	for config in $(OTHERS); do \
	  signoff run $$config >$(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	if $(MAKE) --no-print-directory flow >$(BUILD)/logs/flow.log 2>&1; then \
	  signoff run signoff/rx.toml >$(BUILD)/logs/rx.log 2>&1 & pids="$$pids $$!"; \
	else \
	  status=1; echo "make flow failed" >$(BUILD)/logs/rx.log; \
	fi; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== make flow"; tail -5 $(BUILD)/logs/flow.log; \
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
