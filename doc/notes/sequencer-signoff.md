# Sequencer sign-off

The wake-up sequencer (`rtl/rx_sequencer.sv`) is signed off by two Icarus benches and one run of the stock OpenROAD flow for sky130hd. The three are command benches of `signoff/rx.toml` with no corners, and they hold the five rows of the section Sequencer of the locked limits. The flow also gives the synthesised sequencer's leakage, which the power-down bench adds to the receiver's supply current. The RTL was not changed.

## 1. Testbench

`verification/seq_bench.sv` drives the sequencer from a reference model written from the wake-up sequence of the README (section 3). The model counts the rising CLK20 edges since RST_N and WAKE were last both high. The first two fill the WAKE synchroniser, the third enters the bias step, and each step then lasts its count of cycles. The outputs expected after edge n are given in the following table.

| Edges n | bias_en | cmfb_en | precharge | lo_run | ready |
|---|---|---|---|---|---|
| 0 to 2 | 0 | 0 | 0 | 0 | 0 |
| 3 to 10 | 1 | 0 | 0 | 0 | 0 |
| 11 to 16 | 1 | 1 | 1 | 0 | 0 |
| 17 to 22 | 1 | 1 | 0 | 1 | 0 |
| 23 and after | 1 | 1 | 0 | 1 | 1 |

The five outputs are compared with the model 1 ns after every rising edge, at every falling edge and 1 ns after every change of RST_N or WAKE, so a clear that waits for a clock edge is caught. WAKE and RST_N move 3 to 22 ns after an edge, because the synchroniser's count is undefined for a change on an edge. The bench runs the cases below and prints `failures = N`. It fails by itself if it makes fewer than 15 000 checks or runs past 20 ms of simulated time.

| Case | Runs |
|---|---|
| Whole wake-up from reset, 20 cycles of receive | 1 |
| WAKE falling after 0 to 25 edges | 26 |
| RST_N falling after 0 to 25 edges, then a whole wake-up | 26 |
| CLK20 stopped high or low after 0 to 24 edges, then WAKE falling, no edge for 200 ns | 50 |
| The same with RST_N falling | 50 |
| Random changes of WAKE and RST_N and clock stops, fixed seed 20130 | 400 |

## 2. Reset test

`verification/seq_reset.sv` holds 64 sequencers, one for each combination of levels before reset: WAKE x, z, 0 or 1, CLK20 x, 0, 1 or running, RST_N x or 1, and WAKE 0 or 1 once RST_N is low. RST_N then falls, the clock starts, and RST_N is released between edges. Every output of every sequencer is sampled from the fall of RST_N to 40 cycles after its release, and `unknown_outputs` counts the outputs that were ever x or z. The bench stops with an error unless every sequencer with WAKE high reaches READY.

Icarus 13 reads `$isunknown` of a variable bit of an array element as 1 whatever its value, which first gave 320 unknown outputs out of 320. The bench compares each bit with 0 and 1 instead.

## 3. Flow

`make flow` runs `flow/run.sh`, which calls the stock flow with `flow/config.mk` and `flow/rx_sequencer.sdc`, its work folder in `build/flow`, and then times the routed layout again in one OpenROAD session a corner (`flow/sta.tcl`) on the flow's extracted SPEF. The `signoff` target of the Makefile runs `make flow` before `signoff run signoff/rx.toml`, while the other configurations already run. The bench `seq_flow` reads the reports with `flow/reports.py` and fails on a missing, garbled or stale report.

The flow's corners are the following Liberty files of the kit.

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, repair in the flow |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold, repair in the flow |
| leakage | sky130_fd_sc_hd__ff_100C_1v95 | leakage only, after the flow |

The slow corner is the cold one because at 1.60 V the kit's ss cells are slower at -40 C than at 100 C: on the same layout the worst setup slack was 4.1185 ns with ss_n40C_1v60 against 4.2805 ns with ss_100C_1v60.

The SDC sets a 50 ns clock on clk20, a buf_2 driving every input, 50 fF on every output (an estimate of the wire and gate in the analog blocks), output delays of 0 against clk20, and a 5 % derate early and late. RST_N and WAKE are asynchronous to CLK20, so their paths to the registers' clear pins are bounded at 5 ns with `set_max_delay -ignore_clock_latency` and have no hold check. On their rise every register but the first synchroniser stage holds its cleared value, so the release needs no timing to CLK20.

The figures of the flow, from `signoff sim signoff/rx.toml seq_flow --corner tt --out build/seq/flow`, are given below.

| Figure | Value | Path |
|---|---|---|
| route_violations | 0 | DRC markers after detailed routing, plus antenna nets |
| setup_slack_ns | 4.3517 ns | WAKE to the clear pin of wake_sync, against the 5 ns bound (register paths 45.18 ns) |
| hold_slack_ns | 0.2039 ns | wake_meta to wake_sync |

The layout holds 87 cells besides taps and fill, 14 of them flip-flops, on 2858 um2. A fresh `make flow` took 3 min 6 s of wall time and 3.1 CPU-minutes (2 min 48 s user and 17 s system, one thread), and a run with nothing to redo takes 16 s. After a fresh run, `find $FLOW_HOME -newer` a file made before it found nothing written there.

The routed netlist (`6_final.v`) was also simulated once with both benches, outside sign-off, with the kit's functional cell models (`iverilog -DFUNCTIONAL -DUNIT_DELAY=#0.1`): seq_bench gave 0 failures and seq_reset 0 unknown outputs.

## 4. Leakage in power-down

The flow writes `build/flow/seq_leakage.inc`, a current source from vdd to ground of the leakage in the power report at the leakage corner divided by that Liberty's supply. The kit has no ff Liberty at 85 C and 1.98 V, so the ff file at 100 C and 1.95 V, the nearest, is used. Its power is averaged over the cells' leakage states at OpenSTA's default signal probabilities. `benches/powerdown.sp` includes it at every corner as a bound, and a missing include stops the run.

The figures below come from `signoff sim signoff/rx.toml powerdown --corner CORNER --out build/seq/pd` (`build/seq/pd_tt` for tt).

| Figure | Without the sequencer | With the sequencer | Limit |
|---|---|---|---|
| Sequencer leakage | | 1.149 uW, 0.589 uA | |
| powerdown.idd_ua at ff_hot | 1.02 uA | 1.614 uA | 5 uA max |
| powerdown.idd_ua at tt | 0.0022 uA | 0.592 uA | 5 uA max |

## 5. Planted fault

`tests/faults/seq_ready_early.patch` sets SETTLE_CYCLES to 5, so READY rises one CLK20 cycle early. It applies (`git apply --check`), and the fault entry `seq_ready_early` of `signoff/rx.toml` is caught by row seq_bench with 159 failures (`signoff run build/seq/fault.toml --only faults`, a private configuration holding only seq_bench and this fault).

## 6. Figures of the benches

The benches gave the figures below, each from `signoff sim signoff/rx.toml BENCH --corner tt --out build/seq/NAME`.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| seq_bench | failures | 0 of 18 248 checks | 0 max |
| seq_reset | unknown_outputs | 0 of 320 | 0 max |
| seq_flow | route_violations | 0 | 0 max |
| seq_flow | setup_slack_ns | 4.3517 ns | 0 min |
| seq_flow | hold_slack_ns | 0.2039 ns | 0 min |
