# rx: eight-path mixer-first receive front end

rx is a duty-cycled receive front end for a 315 MHz sensor-node radio, built as a SKY130 hard macro from 1.8 V devices. An RF port with no LNA feeds eight NMOS switches, each on for one eighth of the LO period and each charging its own baseband capacitor. Four fully differential TIAs take branches k and k + 4, and two resistive summers weight their outputs by 1 and sqrt(2)/2, so that the effective LO is a sampled sine whose third and fifth harmonics cancel (I = V0 + w V1 - w V3, Q = w V1 + V2 + w V3). The phase generator divides a differential 1.26 GHz clock with two Johnson counters, one on each clock edge, into eight non-overlapping 12.5 % pulses.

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

## 1. Results at the typical corner

The figures below come from `signoff run signoff/rx.toml` as run by `.ci/run` on a clean clone of this design at the typical corner (tt, 1.80 V, 27 C). Every figure is from the schematic, with junction areas and estimated wire loads, because no block is drawn yet. The name before the dot is the bench that made it.

| Figure | Value at tt | Limit |
|---|---|---|
| tones.cg_db, conversion gain to I against Vs / 2, tone at LO + 4 MHz | 23.82 dB | 20 dB min |
| tones.cg_q_db, the same to Q | 23.80 dB | |
| tones.s11_db | -24.2 dB | -10 dB max |
| tones.iq_phase_deg, Q against I (Q leading) | 89.99 deg | 85 to 95 deg |
| tones.iq_gain_db, Q against I | -0.01 dB | -0.5 to 0.5 dB |
| tones.power_mw, active power | 26.17 mW | 27 mW max |
| wake.cg_db, gain over the 250 ns after READY, from power-down | 23.82 dB | 20 dB min |
| wake.ready_us, READY after the start of the run (WAKE at 60 ns) | 1.20 us | |
| iip3.iip3_dbm, out-of-band, tones at LO + 20 and LO + 39 MHz | 8.20 dBm (2.18 dBm at ss_cold) | 0 dBm min (stretch) |
| idle.settle_us, bias and TIA common mode within 10 mV, LO stopped | 0.507 us | 1 us max |
| powerdown.idd_ua, clock held, 20 us | 0.0022 uA (1.02 uA at ff_hot) | 5 uA max |
| bias_start.start_us, after a 10 us supply ramp | 0 us | 1 us max |
| tia_loop.pm_deg and cm_pm_deg | 79.2 and 68.4 deg | 45 deg min |
| sum_loop.pm_deg and cm_pm_deg | 86.3 and 70.4 deg | 45 deg min |
| phasegen.gap_min_ps to gap_max_ps, 16 arrivals of lo_run | 20.5 to 25.4 ps | 15 to 40 ps |
| phasegen.edge_max_ps, slowest switch-gate edge | 35.6 ps (46.4 ps at ss_hot) | 40 ps max |

Over the five corners the conversion gain lies between 23.17 dB (ff_hot) and 23.88 dB (ss_cold), and S11 between -25.4 dB and -13.5 dB (ss_hot). The receiver holds 357 MOSFETs: the phase generator 180, four TIAs of 24, two summers of 24, the bias cell 25 and the switches 8. Rows still open, with their reasons, are listed in `signoff/pending`.

## 2. Ports

The macro has the following ports. Supplies are VDD and VSS, 1.62 to 1.98 V.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, through an external 100 pF DC block; sits at VCM when awake |
| CLKP, CLKN | in | Differential 1.26 GHz clock (4 x LO), CMOS levels, held in power-down (CLKP low, CLKN high) |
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

## 4. Sign-off

The project needs the `signoff` command of this machine. It runs every bench of `signoff/rx.toml` at the specification's corners and holds each figure to the locked limits in `signoff/rx.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

The main bench at the typical corner:

    make tones

The tests (unit tests of the measurements, then `signoff run` on every configuration in `signoff/`):

    make test

## 5. Layout of the repository

The files are arranged as listed below.

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `rx_top.spice`, which wires them |
| `rtl/` | The sequencer in SystemVerilog, and its vector wrapper for d_cosim |
| `benches/` | Plain ngspice benches, and `post.py`, which measures their waveforms |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements, test inputs and planted faults |
| `doc/` | The design review and the notes of design failures |
