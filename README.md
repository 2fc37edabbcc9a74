# rx: eight-path mixer-first receive front end

rx is a duty-cycled receive front end for a 315 MHz sensor-node radio, built as a SKY130 hard macro from 1.8 V devices. An RF port with no LNA feeds eight NMOS switches, each on for one eighth of the LO period and each charging its own baseband capacitor. Four fully differential TIAs take branches k and k + 4, and two resistive summers weight their outputs by 1 and sqrt(2)/2, so that the effective LO is a sampled sine whose third and fifth harmonics cancel (I = V0 + w V1 - w V3, Q = w V1 + V2 + w V3). The phase generator divides a differential 1.26 GHz clock into eight non-overlapping 12.5 % pulses with two Johnson counters, one on each clock edge. Counter A counts on CLKP, and counter B repeats A's state half a clock later on CLKN, so the two can never start a count apart.

The receiver wakes fast. A SystemVerilog sequencer on a 20 MHz clock releases the bias with a fast-charge path while every amplifier output is clamped to VSS, then releases common-mode feedback with all eight switches on, so that the TIAs precharge the baseband capacitors, the RF node and the external 100 pF DC block to VCM. Only then do both counters start in step, and READY follows six cycles later.

```
              VDD            CLKP/CLKN 1.26 GHz           CLK20  WAKE  RST_N
               |                    |                        |      |     |
          +----------+   lo[7:0]  +-------------+  lo_run  +---------------+
          | rx_bias  |            | rx_phasegen |<---------| rx_sequencer  |--> READY
          +----------+  ibias,vcm +-------------+ precharge| SystemVerilog |
            |  ^  bias_en, cmfb_en       | 8 pulses, 12.5 %  +---------------+
            |  +-------------------------|---------------------------+
 RFIN  +-----------+   +---------------------+   +--------+   +-----------+
 ---||-| rx_rfport |---| rx_switches 8 x NMOS|---| rx_tia |---| rx_summer |--> IOUTP/N
 50 ohm| pad, ESD, |   | and 8 x C0          |   |  x 4   |   |   x 2     |--> QOUTP/N
 100 pF| R series  |   +---------------------+   +--------+   +-----------+
```

## 1. Results

The figures below come from `signoff run` on every configuration, as run by `.ci/run` on a clean clone of commit 86e3b30 (CI time in `doc/notes/bench-runtime.md`). The switch bank and the four TIAs are simulated from their extracted layouts (Magic's capacitances, fingers folded, and each switch's drain, gate and source resistance lumped from the switch bank's resistance extraction), the other blocks from their schematics with junction areas and estimated wire loads. Model figures come from block runs at the same corner, harmonic rejection with 30 fixed-seed mismatch samples. The name before the dot is the bench that made the figure. The datasheet, `doc/datasheet.md`, gives every row at every corner and the main curves.

| Figure | Source | tt | Worst corner | Limit |
|---|---|---|---|---|
| tones.cg_db, conversion gain to I against Vs / 2, tone at LO + 4 MHz | extracted core | 23.16 dB | 22.52 dB (ff_hot) | 20 dB min |
| tones.s11_db | extracted core | -18.4 dB | -11.6 dB (ss_hot) | -10 dB max |
| tones.iq_phase_deg, Q against I (Q leading) | extracted core | 90.00 deg | 89.88 deg (ff_hot) | 85 to 95 deg |
| tones.iq_gain_db, Q against I | extracted core | -0.001 dB | -0.024 dB (ff_cold) | -0.5 to 0.5 dB |
| tones.power_mw, active power, VDD and C V^2 f of both clock pins | extracted core | 26.83 mW |  | 27 mW max |
| tones.clkp_ff and clkn_ff, clock pin capacitance, charge over swing | extracted core | 103 and 92 fF |  |  |
| hr_tones gain against tones, worse of I and Q, no mismatch, clock as in the datasheet's section 3 (goals hr3_tones_db, hr5_tones_db) | extracted core | 47.2 and 52.9 dB |  | 40 dB min (own goal) |
| wake.cg_db, gain over the 250 ns after READY, from power-down | extracted core | 23.13 dB |  | 20 dB min |
| wake.ready_us, READY after the start of the run (WAKE at 60 ns) | extracted core | 1.20 us |  |  |
| iip3.iip3_dbm, out-of-band, tones at LO + 20 and LO + 39 MHz | extracted core | 9.09 dBm | 4.55 dBm (ss_cold) | 0 dBm min (stretch) |
| idle.settle_us, bias and every common mode within 10 mV of vcm, LO stopped | extracted core | 0.469 us | 0.533 us (ff_hot) | 1 us max |
| powerdown.idd_ua, clock held either way, 20 us, sequencer leakage added | extracted core | 0.59 uA | 1.61 uA (ff_hot) | 5 uA max |
| bias_start.start_us, after a 10 us supply ramp | schematic | 0 us | 0 us | 1 us max |
| tia_loop.pm_deg and cm_pm_deg | extracted TIA | 77.2 and 64.8 deg | 76.2 and 62.0 deg (ff_cold) | 45 deg min |
| sum_loop.pm_deg and cm_pm_deg | schematic | 84.6 and 65.3 deg | 83.0 and 62.3 deg (ff_hot, ff_cold) | 45 deg min |
| model.hr3_db, mean less 3 sigma of 30 samples, clock as in the datasheet's section 3 | model | 35.8 dB | 32.8 dB (ss_cold) | 30 dB min |
| model.hr5_db, mean less 3 sigma of 30 samples, clock as in the datasheet's section 3 | model | 44.7 dB | 38.7 dB (ss_cold) | 30 dB min |
| model.hr3_db and hr5_db, no mismatch, clock as in the datasheet's section 3 | model | 47.3 and 52.5 dB, 0.09 and 0.40 dB from hr_tones |  | 40 dB min (own row), 3 dB from hr_tones (own goal) |
| model.cg_db, conversion gain | model | 23.14 dB, 0.01 dB below tones |  | 20 dB min at tt, within 1 dB of tones |
| model.wake_us, WAKE to gain within 1 dB of settled | model | 0.88 us | 0.89 us (ss_hot) | 2 us max |
| model.ready_error_db, gain below settled when READY rises | model | 0 dB | 0 dB | 1 dB max (own row) |
| model.nf_db, DSB noise figure, estimate from `.noise` runs | model | 14.0 dB | 16.0 dB (ss_hot) | 10 dB max (stretch, missed) |
| phasegen.gap_min_ps to gap_max_ps, 16 arrivals of lo_run | extracted switches | 22.4 to 29.7 ps | 16.7 (ff_cold) to 39.8 ps (ss_cold) | 15 to 40 ps |
| phasegen.edge_max_ps, slowest switch-gate edge at the pins | extracted switches | 36.5 ps | 48.1 ps (ss_hot) | 40 ps max |
| phasegen.run_ma, phase generator supply current | extracted switches | 3.88 mA at 1.26 GHz, 5.47 mA at 1.73568 GHz |  | 2.4 mA at tt (own budget, missed) |
| switch_path.path_r_max_ohm and path_r_spread_ohm, at 315 MHz | extracted with resistance | 27.6 and 0.14 ohm | 39.8 (ss_hot) and 0.16 ohm | 40 and 0.2 ohm max |
| tia_zt.zt_kohm, at 4 MHz | extracted TIA | 1.73 kohm | 1.47 (ff_cold) to 1.98 kohm (ss_hot) | 1.39 to 2.20 kohm |
| seq_bench.failures and seq_reset.unknown_outputs | RTL, Icarus | 0 and 0 |  | 0 max |
| seq_flow.route_violations, setup_slack_ns and hold_slack_ns | routed netlist, OpenSTA | 0, 4.35 ns and 0.20 ns |  | 0 max, 0 ns min |

The receiver holds 371 MOSFETs: the phase generator 194, four TIAs of 24, two summers of 24, the bias cell 25 and the switches 8. The second synchroniser flop and the load dummies account for the phase generator's growth since the first landing. Rows that are not met, and the parts not built yet, are listed in `signoff/pending` with their reasons and best figures.

## 2. Ports

The macro has the following ports. Supplies are VDD and VSS, 1.62 to 1.98 V.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, through an external 100 pF DC block; sits at VCM when awake |
| CLKP, CLKN | in | Differential 1.26 GHz clock (4 x LO), CMOS levels, complementary with 50 ps edges, CLKN rising half a period after CLKP (figures hold for that clock, datasheet section 3); may be held in either state in power-down, and must run when lo_run rises at the end of the precharge step |
| CLK20 | in | 20 MHz sequencer clock; may stop once WAKE is low, and must run when WAKE rises |
| RST_N | in | Asynchronous reset of the sequencer, active low |
| WAKE | in | High to receive; low clears the sequencer at once and powers the receiver down |
| READY | out | High 6 CLK20 cycles after the LO starts |
| IOUTP, IOUTN, QOUTP, QOUTN | out | Differential baseband I and Q, common mode VCM = VDD / 4, load 1 pF and 10 kohm each side |

## 3. Wake-up sequence

The sequencer steps through the states below on CLK20. WAKE is synchronised by two flip-flops before the first step.

| Step | Cycles | bias_en | cmfb_en | precharge | lo_run | READY |
|---|---|---|---|---|---|---|
| Power-down | | 0 | 0 | 0 | 0 | 0 |
| Bias with fast charge, outputs clamped to VSS | 8 | 1 | 0 | 0 | 0 | 0 |
| CMFB on, all eight switches on | 6 | 1 | 1 | 1 | 0 | 0 |
| LO running, baseband settling | 6 | 1 | 1 | 0 | 1 | 0 |
| Receive | | 1 | 1 | 0 | 1 | 1 |

CLKP and CLKN need to run only from the end of the precharge step, because two flip-flops on CLKP synchronise lo_run before both counters start, two to three clock periods after it rises. The wake bench holds the clock until 10 ns before lo_run. The clock may be held again once WAKE is low. The wake bench runs the sequencer alone in d_cosim first and replays its edges into the receiver, because any event-driven instance in the receiver's circuit makes ngspice cut its truncation tolerance (trtol) from 7 to 1, which more than doubled the time points once the clock ran. The sequencer takes no input from the receiver, so the receiver sees the same waveforms.

## 4. Drawn core

The switch bank and the four TIAs are drawn by short Magic scripts that place the kit's device generators and join them with straight wires (`make layout`). The switch bank holds its eight switches in one row, all in the same orientation, across a channel between two rows of four C0 arrays of 3 x 3 MIM units. A notch above the row takes the phase generator, whose gate lines run 25 um on metal 3 to every switch, and a notch below takes the RF port, whose feed branches into an equal tree on metal 3. Each C0 is fed from its own switch by a 9 um lane on metal 4 and 5, 139 um long for every path, onto a metal-5 plate over its array. The TIA is mirror-symmetric about its vertical axis, with the input pair in the middle as A B B A units between dummies. Both are clean in DRC (the kit's KLayout deck and Magic's full rules) and match their schematics in LVS.

Every wire of the switch bank carries LO-rate current, so `signoff/core.toml` extracts it with resistance (`parasitics = "rc"`) and judges the series resistance of each path at the LO, from the rf pin through the switch into its C0, and the spread of the eight. The drawn wiring from the rf pin to the C0 plates is 0.78 to 0.84 ohm of each path (doc/notes/switch-layout.md).

The following table gives the drawn cells.

| Cell | Size (um) | Row on the block alone, every corner |
|---|---|---|
| rx_switches | 446.0 x 232.4 | switch_path.path_r_max_ohm, 20.1 to 39.8 ohm against 40 ohm max, and path_r_spread_ohm, 0.13 to 0.16 ohm against 0.2 ohm max (extracted with resistance) |
| rx_tia | 218 x 125 | tia_zt.zt_kohm, 1.47 to 1.98 kohm against 1.39 to 2.20 kohm |

Magic writes every finger as a device, so `layout/fold.py` folds the extracted netlist back to the schematic's instances and keeps Magic's capacitances (`make extract`). For the switch bank, `layout/lump.py` then adds each switch's drain, gate and source resistance (about 4.0, 156 and 3.5 ohm), each solved from the bank's resistance extraction, because the diffusion contacts and straps add about 7.5 ohm to every path that a capacitance-only netlist lacks. Every whole-receiver bench simulates these netlists. At tt and ss_hot, tones on the lumped netlist read the gain within 0.05 dB and Q against I within 0.02 deg of the unfolded resistance extraction, in 10 against 27 minutes (doc/notes/switch-layout.md, section 12). The plots in `doc/figures/` are written by `make figures` (`layout/plot.py`).

## 5. Model

The model in `model/` takes its parameters from block runs at each corner and mismatch sample, one ngspice process a run: the phase generator driving the switch bank, the switch bank's on-conductance against gate voltage, and the TIAs and summers at 4 MHz. Each path's switch passes its gate waveform through its own conductance, all eight from one RF node behind the source, the DC block, the port and the idle switches, and each into its own TIA's input impedance at the IF. Each path's current at the IF, solved over 128 LO harmonics, gives its effective LO, and the TIA transimpedances and summer weights combine the paths into the I and Q effective LOs, whose third and fifth harmonics give the rejection (Ershadi, dissertation, section 2.4.2). It prints the worse of I and Q. The `hr_tones` bench measures the same rejection on the whole receiver at tt, and doc/notes/hr-tones.md compares the two. The model runs at another clock with `python3 -m model --clock-hz F`.

On the nominal circuit of each corner, three more parts run their own decks. The gain part follows sections 2.6.1.1 and 2.6.1.2 of the dissertation: the eight-path factor a1, the non-overlap gap as an equivalent pulse width, the TIA transimpedance and summer gain, and the port's Thevenin view. The noise part folds `.noise` runs of the port, a switch, the TIAs and the summers as an eight-path mixer folds them (sections 2.6.2 to 2.6.3); ngspice has no periodic noise analysis, so its figure is an estimate from `.noise`. The wake part times each step of the wake-up sequence from a transient of the bias cell and amplifiers and from the precharge and baseband time constants, against the counts it reads from the sequencer's RTL. Their derivations and figures are in `doc/notes/model-gain-noise.md` and `doc/notes/model-wake.md`.

## 6. Sign-off

The project needs the `signoff` command of this machine. Four configurations are run side by side, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/rx.toml` | models | Whole receiver, blocks and model at the five locked corners, and the sequencer's testbench, reset test and flow, against the locked limits in `signoff/rx.limits.toml` |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the switch bank (with resistance) and TIA, with the switch bank's path resistance and spread and the TIA's transimpedance |
| `signoff/cross.toml` | models | Phase generator at the kit's skewed corners at 1.62 V |
| `signoff/band433.toml` | models | Phase generator with the 1.73568 GHz clock of the 433.92 MHz band, at ss_hot, ss_cold and ff_cold |

The sequencer has its own benches. `verification/seq_bench.sv` checks the RTL against a reference model of the sequence through wake-up, WAKE and RST_N falling at every step, and WAKE low with CLK20 stopped. `verification/seq_reset.sv` counts unknown outputs after reset. `make flow` takes the RTL through the stock OpenROAD flow for sky130hd (`flow/`), with setup slack at the slow corner and hold slack at the fast corner, each with a 5 % derate, and writes the synthesised sequencer's leakage at the ff corner for the power-down bench.

The main bench at the typical corner:

    make tones

The tests (unit tests of the measurements, the model, the folding script and the flow reports, then `signoff run` on every configuration in `signoff/`):

    make test

After a sign-off run, `make plots RUN="..."` draws the datasheet's curves into `doc/figures/`, and `make results` writes its tables to `build/results.md`.

## 7. Layout of the repository

The files are arranged as listed below.

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `rx_top.spice`, which wires them |
| `layout/` | Magic scripts of the drawn cells, the finger-folding script and the layout plot |
| `model/` | The model (harmonic rejection, gain, noise, wake-up) and the decks of its block runs |
| `rtl/` | The sequencer in SystemVerilog, and its vector wrapper for d_cosim |
| `verification/` | The sequencer's self-checking testbench and reset test |
| `flow/` | The sequencer's OpenROAD flow script, settings, constraints and report reader |
| `benches/` | Plain ngspice benches, and `post.py` and `phasegen.py`, which measure their waveforms |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Unit tests, test inputs and planted faults |
| `doc/` | The datasheet, its plot and table scripts, the design review, the notes of design failures and the figures |
