# Sequencer bit order in d_cosim

## 1. What failed

In the first co-simulation check the sequencer's READY output rose at 226 ns, before bias_en, and every other output stayed low.

## 2. Cause

d_cosim maps the first node of a vector to the most significant bit of the Verilog port. The wrapper declared its vectors as [2:0] and [4:0], so CLK20 drove WAKE and the outputs came out reversed.

## 3. Fix

The wrapper's vectors are declared ascending ([0:2] and [0:4]), so the deck lists the nodes in the order of the port names. The same check then gave bias_en to cmfb_en 350 ns, precharge 300 ns, and lo_run to READY 300 ns. The first step is one CLK20 period shorter in co-simulation than in Icarus alone (400 ns), where WAKE rises at the same instant as a clock edge.
