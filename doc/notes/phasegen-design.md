# rx_phasegen: eight-phase LO generator

## 1. Design

The phase generator turns the differential 1.26 GHz clock into eight non-overlapping pulses at 315 MHz, each 12.5 % of the LO period, and drives the eight gates of rx_switches with them. Two two-stage Johnson counters make eight 50 % phases. Counter A, clocked on CLKP rising, gives phase0, phase2, phase4 and phase6. Counter B, clocked on CLKN rising, gives phase1, phase3, phase5 and phase7 half a clock later. Output lo_k is phase_k and phase_(k+5), where phase_(k+5) is the inverse of phase_(k+1), so lo_k rises 396.8 ps after lo_(k-1) in the cyclic order 0 to 7.

Each flip-flop is a C2MOS master that feeds two C2MOS slaves, one from the master node and one from its inverse. Both outputs therefore switch on the same clock edge, and the inverse settles while the master is open. The clock receivers are NAND and NOR gates driven straight from the pins. They act as inverters while a counter runs and hold its clocks with the masters shut and the slaves open while it is held.

Each lo_k is formed by an AOI gate and one inverter into the switch gate. A pulse starts through the two-high NMOS stack of the AOI and ends through one input PMOS, which is the stronger side. The difference sets the non-overlap gap, so the gap scales with the speed of the corner.

A static master-slave flop on CLKP samples lo_run and releases counter A (run_a). A C2MOS flop on CLKN samples run_a half a clock later and releases counter B (run_b), so both counters start in step wherever lo_run lands in the clock cycle. While held, every master node is pulled high and every flop sits at state 0. Flop b2 forms its inverse through a NAND with run_a, so phase7 also sits low and all eight outputs are low. phase7 rises when counter A is released, and lo7 gives one start pulse before lo0.

## 2. Ports

The subcircuit has the following ports, in this order.

| Port | Direction | Description |
|---|---|---|
| clkp, clkn | in | Differential 1.26 GHz clock (period 793.65 ps), CMOS levels, held at clkp low and clkn high in power-down |
| lo_run | in | Starts the LO when high, asynchronous to the clock |
| precharge | in | Turns every switch on while lo_run is low |
| lo0 to lo7 | out | Switch gates, one 48 um nfet_01v8_lvt each, swing 0 to VDD |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Operating modes

The outputs follow the two controls as below.

| lo_run | precharge | Outputs |
|---|---|---|
| low | low | All low (power-down, every storage node at a rail) |
| low | high | All high |
| high | either | Running. The first lo0 pulse follows lo_run by 1.2 to 1.9 ns at tt |

lo_run low clears both start flops at once, whether the clock runs or not. The stop is therefore asynchronous and cuts the running pulse. A runt of up to 180 ps can follow on another output, because the two counters are cleared through different paths.

## 4. Implementation

The block contains 178 MOSFETs against a budget of 180, grouped as follows.

| Group | MOSFETs | Content |
|---|---|---|
| Control | 8 | lo_run and precharge inverters, force_high NOR |
| Start synchroniser | 16 | Static master-slave flop with clears, run_a and run_a_n inverters |
| Handoff flop | 12 | C2MOS flop on CLKN with forced nodes, run_b_n inverter |
| Clock receivers | 16 | One NAND and one NOR per counter |
| Johnson counters | 62 | Four flops of 15 MOSFETs, flop b2 with a NAND (17) |
| Gating and drivers | 64 | Eight AOI gates and eight inverters |

Four phases also drive a master input, so the other four carry a MIM capacitor of about 10 fF in its place. Every PMOS that blocks VDD in power-down has L 0.17 or 0.18 um, because a 0.15 um pfet_01v8 leaks about 44 nA per um at ff_hot against 0.15 nA per um at 0.18 um. The flip-flop, gate and first-driver devices are at least 2 um (NMOS) and 4 um (PMOS) wide.

## 5. Results

The phasegen testbench gives the figures below with the 48 um switch bank as load. They come from the schematic netlist (no extraction), one `signoff sim` run of the full testbench per corner in designer mode. Each corner covers 16 lo_run arrivals spread over one clock period, judged from the start pulse over three LO periods.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Requirement |
|---|---|---|---|---|---|---|
| Order errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Overlaps | 0 | 0 | 0 | 0 | 0 | 0 |
| Gap, min (ps) | 20.7 | 26.0 | 22.3 | 15.9 | 16.3 | 15 |
| Gap, max (ps) | 25.4 | 38.9 | 31.1 | 21.5 | 20.7 | 40 |
| Duty cycle (%) | 11.7 to 11.9 | 11.3 to 11.7 | 11.6 to 11.8 | 11.8 to 12.0 | 11.8 to 12.0 | none set |
| Edge 10 to 90 %, max (ps) | 35.7 | 39.8 | 46.4 | 33.4 | 26.2 | 40 at ss_cold |
| Supply current, running (mA) | 4.09 | 3.44 | 3.68 | 5.06 | 4.49 | about 2.4 at tt |

Separate runs of copies of the testbench gave the following results.

| Check | Corner | Result |
|---|---|---|
| Clock at 1.6 GHz, two arrivals | ss_cold | No order errors, but 6 overlaps and gaps of -6.6 to 65 ps |
| CLKN advanced by 97 ps, so the handoff has 300 ps, 16 arrivals | ss_cold | No order errors (gaps not judged, counter B is shifted) |
| Power-down current, 38 to 48 ns after the clock stops | ff_hot | 1.04 uA, still falling slowly |

## 6. Testbench and measurement

The testbench benches/phasegen.sp drives the clocks, lo_run and precharge through 50 ohm with 50 ps and 100 ps edges, and loads the outputs with rx_switches, whose RF node sees 50 ohm and whose baseband nodes see 1.8 kohm to VCM. Each of the 16 segments lasts 22 1/16 clock periods, so each lo_run rise lands 49.6 ps later in the clock cycle than the one before. A segment rests with both controls low, shows precharge for 1.4 ns and runs for 12 ns. The deck prints run_ma over three LO periods of the third arrival and writes the eight outputs to phasegen_lo.txt in the run folder.

The post script benches/phasegen.py reads that file and prints the figures below. It exits non-zero, without the figures, if the file is missing, empty or garbled, and prints no figure it could not measure.

| Figure | Meaning |
|---|---|
| arrivals | Runs of pulses separated by more than 1 ns with every output low |
| short_arrivals | Arrivals with fewer than 26 pulses |
| precharge_count | Intervals with all eight outputs above VDD/2 |
| order_errors | Pulses not followed by the next output in cyclic order |
| overlaps | Intervals with two outputs above VDD/2 outside precharge |
| gap_min_ps, gap_max_ps | Time from lo_k falling to lo_(k+1) rising, at VDD/2 |
| duty_min_pct, duty_max_pct | Pulse width over the LO period, leaving out the start pulse |
| edge_max_ps | Slowest 10 to 90 % edge of any output |

Only the start pulse and the next three LO periods (25 pulses) of each arrival are judged. tests/test_phasegen.py checks the script on synthetic waveforms with known gaps, swapped phases, an overlap, unequal gaps in both orders, short arrivals and bad files.

The smallest gap at ss_cold (26.0 ps) is the one from the start pulse to lo0. The steady gaps there lie between 29 and 39 ps.

## 7. Limitations

The supply current while running is about 4.1 mA at tt against a budget of 2.4 mA. Measured with one supply per section at tt, it splits into 0.97 mA for the clock receivers, 1.23 mA for the counters, 1.28 mA for the AOI gates and 0.62 mA for the drivers, whose load includes the switch gates. The driver (96 um PMOS) must give 40 ps edges at ss_cold, and the AOI and slaves that drive it switch about 150 fF per phase.

Smaller designs were simulated and none kept every figure of this one. A NAND gate with a shared precharge header and scaled-down slaves drew 2.7 mA at tt, but its edges grew to 40 ps at tt and 54 ps at ss_hot, because the rising edge at the switch waits for lo_k_n, which falls in 84 to 128 ps through the NMOS stack. Transmission-gate slaves halve the clock receiver current. A NOR gate on the slave nodes followed by a pre-driver gave edges of 36 to 39 ps at the ss corners for 2.4 to 2.9 mA at tt, but the pulse start is then sensed by a series PMOS and the gap at ss_hot stayed 16 to 20 ps above that at ss_cold, so it could not be held within 15 to 40 ps at both. They are described in "Phase generator: failures met and fixed", sections 9 to 11.

The gap range is held by 1 ps at ss_cold and ff_hot. Three splits of 2 to 3 ps each remain between the transitions (counter A against B, master against MIM load, and the two slaves of a flop), and the latter two change sign between the slow and fast corners.

The rising edges are slower at ss_hot (46.4 ps) than at ss_cold (39.8 ps), where the 40 ps requirement is set. The driver PMOS loses more drive to heat than to cold at 1.62 V, and a wider driver loads the AOI so that the ss_cold edge got no faster in trials.

At 1.6 GHz and ss_cold the counters keep their order, but the gaps spread from -6.6 to 65 ps. The master and its inverse only just settle within the half period since the slave inputs got longer PMOS against leakage. A master of 5/10 um and an inverse of 4/8 um cleared this (gaps 29.6 to 40.7 ps at 1.6 GHz), but moved the gap at ff_hot to 14.1 ps at 1.26 GHz, so they were not kept.

The start synchroniser is a single flop. When lo_run lands within a few picoseconds of its decision point, it has about 250 ps at ss_cold to resolve before the handoff flop samples it.
