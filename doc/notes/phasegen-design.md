# rx_phasegen: eight-phase LO generator

## 1. Design

The phase generator turns the differential 1.26 GHz clock into eight non-overlapping pulses at 315 MHz, each 12.5 % of the LO period, and drives the eight gates of rx_switches with them. Two two-stage Johnson counters make eight 50 % phases. Counter A, clocked on CLKP rising, counts and gives phase0, phase2, phase4 and phase6. Counter B, clocked on CLKN rising, gives phase1, phase3, phase5 and phase7 half a clock later. B's flops take their data from A's inverse master nodes instead of from B's own outputs, so B repeats A's state half a clock later and can never hold a count of its own. Output lo_k is phase_k and phase_(k+5), where phase_(k+5) is the inverse of phase_(k+1), so lo_k rises 396.8 ps after lo_(k-1) in the cyclic order 0 to 7.

Each flip-flop is a C2MOS master that feeds two C2MOS slaves, one from the master node and one from its inverse. Both outputs therefore switch on the same clock edge, and the inverse settles while the master is open. A's masters hold while CLKP is high, which is when B's masters are open, so B samples a node that stands still. The clock receivers are NAND and NOR gates driven straight from the pins. They act as inverters while the counters run and hold the clocks with the masters shut and the slaves open while they are held.

Each lo_k is formed by an AOI gate and one inverter into the switch gate. A pulse starts through the two-high NMOS stack of the AOI and ends through one input PMOS, which is the stronger side. The difference sets the non-overlap gap, so the gap scales with the speed of the corner.

Two static master-slave flops on CLKP synchronise lo_run and release both counters with run_a, just after a CLKP edge. While held, every master node is pulled high and every flop sits at state 0. Flop b2 forms its inverse through a NAND with run_a, so phase7 also sits low and all eight outputs are low. phase7 rises at the CLKN edge after release, and lo7 gives one start pulse before lo0.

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
| high | either | Running. The first lo0 pulse follows lo_run by two to three clock periods |

lo_run low clears both synchroniser flops at once, whether the clock runs or not, and run_a holds both counters. The stop is therefore asynchronous and cuts the running pulse, which the receiver only does on its way to power-down.

## 4. Implementation

The block contains 194 MOSFETs, grouped as follows.

| Group | MOSFETs | Content |
|---|---|---|
| Control | 8 | lo_run and precharge inverters, force_high NOR |
| Start synchroniser | 30 | Two static master-slave flops with clears, run_a and run_a_n inverters |
| Clock receivers | 16 | One NAND and one NOR per counter |
| Johnson counters | 64 | Four flops of 15 MOSFETs, flop b2 with a NAND (17) |
| Gating and drivers | 64 | Eight AOI gates and eight inverters |
| Load balance | 12 | Gate dummies on the six phases that drive no master |

phase0 and phase6 drive a master input each, so the other six phases carry a dummy of the same gate area (an 8 um PMOS and a 4 um NMOS with source and drain on their rails), which tracks the master's load over corners. Every PMOS that blocks VDD in power-down has L 0.17 or 0.18 um, because a 0.15 um pfet_01v8 leaks about 44 nA per um at ff_hot against 0.15 nA per um at 0.18 um. The flip-flop, gate and first-driver devices are at least 2 um (NMOS) and 4 um (PMOS) wide, and every device wider than 10 um is split into fingers of 8 um or less, with junction areas to match.

## 5. Results

The phasegen testbench gives the figures below with the 48 um switch bank as load. They come from the schematic netlist, one `signoff sim` run of the full testbench per corner, each covering 16 lo_run arrivals spread over one clock period, judged from the start pulse over three LO periods.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Requirement |
|---|---|---|---|---|---|---|
| Order errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Overlaps | 0 | 0 | 0 | 0 | 0 | 0 |
| Gap, min (ps) | 21.2 | 29.6 | 25.2 | 16.7 | 15.6 | 15 |
| Gap, max (ps) | 28.5 | 38.8 | 33.7 | 22.9 | 21.4 | 40 |
| Duty cycle (%) | 11.6 to 11.9 | 11.2 to 11.6 | 11.5 to 11.8 | 11.8 to 12.0 | 11.8 to 12.0 | none set |
| Edge 10 to 90 %, max (ps) | 34.5 | 39.0 | 45.2 | 32.3 | 25.6 | 40 |
| Supply current, running (mA) | 3.82 | 3.19 | 3.40 | 4.89 | 4.35 | about 2.4 at tt |

The same bench at the kit's skewed corners and at the crossings of supply, temperature and passives is in "Crossed and skewed corners". The start is clean at all of them.

The bench also measures the clock pins. The table below gives the supply current, the pin capacitance (mean of the two pins) and the C V^2 f of both pins at both clocks, with the extracted switch bank. Each figure is from one `signoff sim` of the full phasegen bench, on `signoff/rx.toml` at 1.26 GHz and on `signoff/band433.toml` at 1.73568 GHz (tt and ff_hot with `--corner`), on the working tree of the change that added the clock parameter. At 1.26 GHz every gap and edge read the same as in CI.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Supply current at 1.26 GHz (mA) | 3.87 | 3.45 | 3.24 | 4.94 | 4.40 |
| Supply current at 1.73568 GHz (mA) | 5.47 | 4.84 | 3.54 | 6.79 | 6.07 |
| Pin capacitance at 1.26 GHz (fF) | 98.0 | 95.1 | 89.9 | 103.5 | 99.3 |
| Pin capacitance at 1.73568 GHz (fF) | 97.3 | 94.4 | 88.5 | 103.5 | 99.3 |
| C V^2 f of both pins at 1.26 GHz (uW) | 800 | 629 | 594 | 1022 | 981 |
| C V^2 f of both pins at 1.73568 GHz (uW) | 1095 | 860 | 806 | 1408 | 1352 |

The 1.73568 GHz currents at ss_hot and ss_cold are those of a failing count. Counted in active power, the clock pins add 0.80 mW at tt at 1.26 GHz to the 26.01 mW that tones.power_mw reads from VDD, which leaves 0.19 mW under the 27 mW limit. Each pin drives its two receivers and the synchroniser's transmission gates, about 84 um of gate. At 1.73568 GHz the block runs at tt, ff_hot and ff_cold and fails at ss_hot and ss_cold. Those figures and the cause are in "Second clock for the 433.92 MHz band".

## 6. Testbench and measurement

The testbench benches/phasegen.sp drives the clocks, lo_run and precharge through 50 ohm with 50 ps and 100 ps edges, and loads the outputs with rx_switches, whose RF node sees 50 ohm and whose baseband nodes see 1.8 kohm to VCM. The clock is the parameter clock_hz (1.26 GHz unless a corner sets it). Each of the 16 segments lasts the smallest whole number of clock periods over 17.4 ns plus 1/16 of a period (22 1/16 periods at 1.26 GHz), so each lo_run rise lands 1/16 period (49.6 ps at 1.26 GHz) later in the clock cycle than the one before. A segment rests with both controls low, shows precharge for 1.4 ns and runs for 12 ns. Over three LO periods of the third arrival the deck prints run_ma, the clock pin capacitance clk_pin_ff (the mean charge each 50 ohm source moves into its pin, over twice the swing and the clock frequency) and clk_uw, the C V^2 f of both pins that a CMOS clock driver would spend. The sources' own power is no measure, because they charge the pins through 50 ohm with 50 ps ramps and take most of the charge back. The deck writes the eight outputs to phasegen_lo.txt in the run folder.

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

The smallest gap at the fast corners is the one from the start pulse to lo0, about 3 ps below the steady gaps into lo0.

## 7. Limitations

A redesign for the phase generator's budgets in the architecture, section 9 (2.4 mA at tt, edges of 40 ps or less at every corner, small clock receivers at the pins, a third-size AOI with a taper) was simulated in three forms and not kept, because none held the gap between 15 and 40 ps at every locked corner. The attempts and their figures are in "Phase generator: failures met and fixed", sections 17 to 21. With the flops and receivers at their present area and a small inverter at each pin, the clock path alone drew 2.2 to 2.5 mA at tt.

The supply current while running is about 3.8 mA at tt against a budget of 2.4 mA. The clock receivers, which drive the large slave clock devices of four flops, draw about a quarter of it, and the AOI gates and drivers, which switch about 150 fF per phase and the switch gates, draw most of the rest. Smaller designs were simulated and none kept every figure of this one. They are described in "Phase generator: failures met and fixed", sections 9 to 11.

The rising edges are slower at ss_hot (45.2 ps) than at ss_cold (39.0 ps). The driver PMOS loses more drive to heat than to cold at 1.62 V, and a wider driver loads the AOI so that the ss_cold edge got no faster in trials. The edge row stands unmet in `signoff/pending` with this figure.

The gap comes from a race between the AOI's NMOS stack and its PMOS, so it follows the skew of the process: at sf, 1.62 V and -40 C it reaches 48.6 ps. The gap range at the locked corners is held by about 1 ps at ss_cold and ff_cold, and the smallest gap at the fast corners is the one from the start pulse into lo0.

The first synchroniser flop has a whole clock period to resolve when lo_run lands on its edge, so only a start later by one clock follows, never a wrong count.

