#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh  wake-up sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -eu

root=$(pwd)
work=$root/build/flow

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Synthesis to the routed layout, slow and fast corners
orfs

# Slack and power, one corner a session
for corner in slow fast leakage; do
  SEQ_CORNER=$corner orfs run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="seq_$corner"
done

# Leakage current for the power-down bench
python3 flow/reports.py --leakage-include "$work/seq_leakage.inc" "$work"
