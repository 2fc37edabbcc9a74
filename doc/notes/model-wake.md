# Wake-up time in the model

## 1. Design

The model's wake part (`model/wake.py`) times each step of the wake-up sequence from block runs at the corner and sets them against the sequencer's counts, which it reads from the parameters of `rtl/rx_sequencer.sv`. It runs on the nominal circuit of each corner only, in one ngspice process of two circuits (`model/wake.sp`, `model/wake_network.sp`):

- a transient of the bias cell, the four TIAs and the two summers with their output loads, the switch bank held off so that each TIA input carries its C0, from power-down through bias_en (800 ns) and then cmfb_en (600 ns), each step about twice its count so that a late step can still be timed;
- AC runs at 1 MHz of the RF port and the switch bank: the resistance from the pad to the baseband nodes with every gate at VDD, then C0 at each baseband node and the capacitance at the pad with every gate at VSS.

It also takes each TIA's transimpedance and each summer's response at 4 MHz from the harmonic-rejection runs of the same corner. The model bench lists rx_rfport, so the port comes from signoff's netlist.

The steps are timed as follows. A trace is settled when it stays within 10 mV of its final value, the tolerance of the idle row.

| Step | Timed from | Done when | From |
|---|---|---|---|
| Synchroniser | WAKE | bias_en on the third CLK20 edge, 150 ns with WAKE just after an edge | RTL |
| Bias | bias_en | vcm, the bias line vbf and the six amplifier bias nodes settled | transient |
| CMFB | cmfb_en | the same nodes and the six amplifier output common modes settled | transient |
| Precharge | cmfb_en | the baseband nodes and the DC block within 10 mV of the TIA output common mode | equation |
| LO start | lo_run | three CLKP periods (2.4 ns), the phase generator's start synchroniser | constant |
| Gain | LO start | within 1 dB of settled | equation |

Each TIA's Rf and Cf are read from its admittance at the IF, 1 / Z = 1 / Rf + j w Cf, so Cf also carries the TIA's loop and the C0 on its inputs. The precharge network has two nodes. The baseband nodes, of capacitance 8 C0 plus the pad's, are fed from the TIA outputs through the eight Rf and Cf in parallel, and they charge the 100 pF DC block through the port, the switches and the 50 ohm source. The DC block starts at 0 V, as in the wake bench, and the baseband nodes start at their clamped level. The drive is the mean TIA output common mode of the transient from cmfb_en on, held at its last value after the run.

After the LO starts, the gain rises as the step response of two poles, the slowest TIA's Rf Cf (t1) and the slower summer's lag at 4 MHz (t2). Its shortfall is

    e(t) = (t1 exp(-t / t1) - t2 exp(-t / t2)) / (t1 - t2)

and the gain is within 1 dB once e(t) is at most 1 - 10^(-1/20) = 0.109, after 2.22 time constants for one pole. ready_error_db is -20 log10(1 - e) at READY. A step that overruns its count delays every later step by the overrun, and the gain is counted from the later of the LO start and the end of the precharge step. wake_us is the time from WAKE to the gain within 1 dB.

## 2. Results

The figures below come from `signoff sim signoff/rx.toml model --corner tt --samples 0 --out build/wake/model`, and the same at ss_cold and ff_hot. ss_hot and ff_cold were not run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_us (us) | 0.8803 | 0.8875 | 0.8742 |
| wake_ready_us, READY after WAKE (us) | 1.1500 | 1.1500 | 1.1500 |
| ready_error_db (dB) | 0.0000 | 0.0000 | 0.0000 |
| wake_precharge_tau_ns, slow mode of the precharge (ns) | 65.2 | 77.2 | 54.0 |
| wake_tia_tau_ns, Rf Cf (ns) | 11.36 | 14.14 | 8.92 |
| wake_sum_tau_ns (ns) | 2.45 | 3.31 | 1.85 |
| Rf, from the 4 MHz admittance (ohm) | 1806 | 2005 | 1588 |
| Cf, from the 4 MHz admittance (pF) | 6.25 | 7.00 | 5.58 |
| C0 with the switch junctions (pF) | 15.71 | 17.54 | 13.97 |
| Pad to baseband, every switch on (ohm) | 22.9 | 25.3 | 20.3 |

The gain error at READY is 5e-11 dB at tt and 8e-9 dB at ss_cold, because READY comes 300 ns after lo_run and the slowest baseband pole is 14 ns. Rows wake (2 us max) and ready_gain (1 dB max) are met at the three corners run.

Each step's time is set against its count in the table below. The precharge and the CMFB share the 300 ns precharge count, both timed from cmfb_en, and the settle step is timed from lo_run.

| Step (count) | tt (ns) | ss_cold (ns) | ff_hot (ns) | Least spare (ns) |
|---|---|---|---|---|
| Bias (8 cycles, 400 ns) | 133.0 | 174.5 | 107.9 | 225.5 |
| CMFB (6 cycles, 300 ns) | 97.2 | 26.7 | 156.5 | 143.5 |
| Precharge (6 cycles, 300 ns) | 220.4 | 272.5 | 169.9 | 27.5 |
| LO start and gain to 1 dB (6 cycles, 300 ns) | 30.3 | 37.5 | 24.2 | 262.5 |

Every count covers its step at the corners run, so none needs lengthening. The precharge is the nearest, with 27.5 ns to spare at ss_cold. The bias step ends on vcm at tt and ff_hot and on the TIA bias nodes at ss_cold. The wake part's ngspice run took about 8 CPU-seconds at tt.

## 3. Comparison with the wake bench

The wake bench (sequencer co-simulated, extracted core) gave READY at 1.20 us from the start of its run, with WAKE at 60 ns, so 1.14 us after WAKE. Its WAKE lands 40 ns before a CLK20 edge and takes 140 ns through the synchroniser, against the 150 ns that the model takes for the worst phase of WAKE, which accounts for the 10 ns between the model's 1.150 us and the bench.

The bench read 23.84 dB of conversion gain over the 250 ns after READY, against 23.87 dB settled from tones, 0.03 dB lower. The model puts the gain within 1e-10 dB of settled from READY on. In `doc/notes/bench-runtime.md` (section 2) the step limit alone moved the bench's gain after READY from 23.861 dB (20 ps) to 23.843 dB (200 ps), which is 0.018 dB of the difference. No effect in the model's equations leaves 0.01 dB at READY. The vcm kick of section 5 is back within 0.5 mV by READY and is common mode.

## 4. Failures of the model met and fixed

The precharge equation was checked against a transient with the precharge in place. The deck was the model's first circuit as written into the tt, ss_cold and ff_hot run folders, with the switch bank's gates driven to VDD through 50 ohm at cmfb_en and its RF node taken through the RF port, the 100 pF DC block and 50 ohm to ground, run with `ngspice -b` beside the run folder's header, netlist and `.spiceinit`. The table below gives the time from cmfb_en for the baseband nodes and the DC block to come within 10 mV of the TIA output common mode at the end of the run.

| Precharge time (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transient with the precharge in place | 221.4 | 270.3 | 177.0 |
| Baseband capacitance without Cf, drive as a step when the TIA outputs pass halfway | 222.6 | 255.5 | 190.5 |
| With Cf, drive as a step | 251.4 | 290.3 | 213.4 |
| With Cf, drive from the transient's TIA common mode (the model) | 220.4 | 272.5 | 169.9 |

### 4.1 Cf left out of the baseband capacitance

Driven by the transient's own TIA common mode, the first equation charged the DC block too fast in the tail, at ss_cold 0.354 V 150 ns after cmfb_en against 0.344 V in the transient. Once the TIA outputs are steady, each Cf is a capacitance from its baseband node to a fixed level, 50 pF in all beside 126 pF of C0 and pad at tt, and the first equation left it out. With Cf included the same check read 0.345 V. Its agreement at tt was a cancellation of this error against the next one.

### 4.2 Drive as a step

A step at the moment the TIA outputs pass halfway read the precharge 20 to 36 ns later than the transient. The TIA outputs rise past their final level at cmfb_en and then follow the vcm kick down. 20 ns after cmfb_en they stand 12 mV above their final level at tt and 23 mV at ff_hot, and more than 2 mV above it for about 300 ns, which drives the precharge harder than a step does. The model now drives the network with the TIA common mode of its transient. Without the precharge load that common mode stays within 3.5 mV of the loaded one from 30 ns after cmfb_en on.

### 4.3 A trace still moving at the end of its window

Each step's traces are judged against their values at the end of their window. The first check of a still-moving trace looked only for a point outside the tolerance in the last tenth of the window, so an exponential of 200 ns in an 800 ns window passed and read about 640 ns where its true time is 761 ns. A trace may now move at most 2.5 mV over the last tenth of its window (`tests/test_model_wake.py`).

## 5. Observations

cmfb_en lifts vcm by 21.6 mV at tt, 10.9 mV at ss_cold and 38.1 mV at ff_hot with the six amplifiers on it, and vcm returns within 10 mV of its final value in 93, 24 and 156 ns. This sets the CMFB step at tt and ff_hot. The bias_start bench, with stand-in loads, sees 0.86 to 1.42 mV (`doc/notes/bias-startup.md`, section 2). The amplifier bias nodes dip by 13 to 22 mV at cmfb_en and recover within 12 ns.
