#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh  compiles and runs one sequencer testbench in Icarus
# ------------------------------------------------------------------------------

set -eu

bench=$1
folder=${SIGNOFF_DIR:-build/seq}
mkdir -p "$folder"

iverilog -g2012 -Wall -o "$folder/$bench.vvp" "verification/$bench.sv" rtl/rx_sequencer.sv
vvp -n "$folder/$bench.vvp"
