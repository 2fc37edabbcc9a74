# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the receive front end
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build

RTL     := rtl/rx_sequencer.sv rtl/rx_sequencer_cosim.sv
VVP     := $(BUILD)/rtl/rx_sequencer.vvp

.PHONY: all rtl test unit signoff tones sim clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for the co-simulated benches
# ------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit $$?; \
	done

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
