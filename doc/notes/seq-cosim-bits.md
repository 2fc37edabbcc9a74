# Sequencer in d_cosim

## 1. Bit order

In the first co-simulation check the sequencer's READY output rose at 226 ns, before bias_en, and every other output stayed low. d_cosim maps the first node of a vector to the most significant bit of the Verilog port, and the wrapper declared its vectors as [2:0] and [4:0], so CLK20 drove WAKE and the outputs came out reversed. The wrapper's vectors are now declared ascending ([0:2] and [0:4]), so the deck lists the nodes in the order of the port names.

## 2. Double clocking

The first wake run at tt raised READY at 0.65 us and never enabled the amplifiers (cg_db -168 dB). Every step lasted half its count (bias 4 cycles, precharge 3, settle 3). The input bridge had thresholds at 0.3 VDD and 0.7 VDD, and its output is X while the input lies between them. Icarus takes both 0 to X and X to 1 as rising edges, so every CLK20 edge that a time point caught between the thresholds clocked the sequencer twice. A stand-alone deck with 20 ps steps and the receiver removed showed the same halved counts.

The bridge now has one threshold at VDD / 2. The same stand-alone deck then gave bias_en to cmfb_en 400 ns (8 cycles), precharge 300 ns (6 cycles) and lo_run to READY 300 ns (6 cycles), as the sequencer alone gives in Icarus.
