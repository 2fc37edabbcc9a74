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

RESULTS_TABLE

## 2. Sign-off

The project needs the `signoff` command of this machine. It runs every bench of `signoff/rx.toml` at the specification's corners and holds each figure to the locked limits in `signoff/rx.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

The main bench at the typical corner:

    make tones

The tests (unit tests of the measurements, then `signoff run` on every configuration in `signoff/`):

    make test

## 3. Layout of the repository

The files are arranged as listed below.

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `rx_top.spice`, which wires them |
| `rtl/` | The sequencer in SystemVerilog, and its vector wrapper for d_cosim |
| `benches/` | Plain ngspice benches, and `post.py`, which measures their waveforms |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements, test inputs and planted faults |
| `doc/` | The design review and the notes of design failures |
