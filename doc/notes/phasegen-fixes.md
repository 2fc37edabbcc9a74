# Phase generator: failures met and fixed

Each entry gives what failed, its cause, the fix, and the run that showed it. "Two-arrival run" means the phasegen bench cut to its first two segments (36 ns), run with `signoff sim` in designer mode.

## 1. Counter B started one clock late at ss_cold

The two-arrival run at ss_cold gave pulses 1150 ps wide in the order 0, 5, 2, 7. run_a rose 306 ps after CLKP, only 91 ps before the CLKN edge, and the handoff flop missed it. The synchroniser's output inverter (3/6 um) drove the counter A clock gates, the flop clears and the handoff flop directly, and the NOR gate hung on the latch node itself. The fix gives run_a an 8/16 um inverter and run_a_n its own inverter, and widens the slave transmission gate to 4/8 um. run_a then followed CLKP by 140 ps.

## 2. phase7 released too late for counter B

With the first fix in place, counter B still started a clock late at ss_cold. phase7 is held low through a NAND in flop b2 so that all eight gates stay off. With run_b on that NAND, phase7 reached mid-rail 330 ps after run_b, after the slaves of counter B had closed, and flop b1 missed it. The NAND now takes run_a, so phase7 rises half a clock earlier. The first lo7 pulse after a start is therefore 520 to 610 ps wide, and the duty figures leave it out.

## 3. Gaps in two groups 20 ps apart

At tt the gaps into lo0, lo1, lo6 and lo7 were 5 ps and those into lo2 to lo5 were -15 ps. Four phases drive a master input besides their two gates, so their edges were later. MIM capacitors of about 9 fF on the other four phases replaced the missing load. MIM does not track gate capacitance over corners, and about 2.5 ps between the groups remains (the lighter side changes between ss_cold and ff_hot).

## 4. Gap very sensitive to the phase edges

Widening the slave PMOS from 20 to 26 um moved the gap at ss_cold from +36 ps to -12 ps, and narrowing it to 12 um gave 200 ps. The phases rise slowly into about 150 fF, and the AOI NMOS and PMOS switch at different points of that edge. The slaves were left at 12/23 um and the gap was set with the AOI PMOS width instead, which moves it by about 3 ps per um at ss_cold. The slave on the inverse is 1 % wider because with equal slaves the gaps into lo4 to lo7 were 5 ps longer at ss_cold.

## 5. Precharge did not reach the outputs at ss_cold

The two-arrival run at ss_cold showed no interval with all eight outputs high. The force_high NOR (PMOS 8 um) drives eight 58 um AOI PMOS gates and had not switched within the 1.4 ns precharge pulse. Its PMOS is now 32 um.

## 6. Late start for lo_run just before a CLKP edge

The full bench at ss_cold gave one wrong start in 16 (arrival 2, lo_run at mid-rail 152 ps before a CLKP edge): 23 order errors and pulses 36 % wide. sync_in lagged lo_run by 117 ps because the master clear (L 0.15 um) fought the transmission gate until lo_run_n fell, and the keepers (L 1 um) loaded the latch nodes with about 50 fF. run_a came 341 ps after CLKP and the handoff flop missed it. The fix widens the master transmission gate to 4/8 um, lengthens the master clear to L 0.5 um, shortens the keepers to L 0.3 um and widens the master inverter to 6/12 um. The same arrival then gave run_a 130 ps after CLKP and a correct start.

## 7. Power-down current of 34 uA at ff_hot

A copy of the testbench that stops the clock (clkp low, clkn high) with both controls low gave 34 uA at ff_hot, while every gate node sat at a rail. A probe of single devices at ff_hot showed that pfet_01v8 at L 0.15 um leaks about 44 nA per um when off, against 1 nA per um at L 0.17 um and 0.15 nA per um at L 0.18 um. The eight driver PMOS alone (672 um) accounted for about 28 uA. Every PMOS that blocks VDD in power-down now has L 0.17 um (driver, slave data devices, widened by 14 % and 10 %) or L 0.18 um (the rest). The same copy then gave 1.04 uA, and the gaps were re-centred with the AOI PMOS and the MIM balance.

## 8. Runt pulses at the stop

Every full run shows a cut pulse, and sometimes a runt of 40 to 180 ps, when lo_run falls. The stop is asynchronous and the two counters are cleared through different paths, so for a moment one runs while the other is held. This was not fixed, because the sequencer stops the LO only on the way to power-down. The post script judges each arrival from its first pulse over three LO periods and leaves the stop out.

## 9. Smaller gates and drivers gave slow switch edges

A copy of the design with one NAND gate per output, a PMOS header shared by the eight gates for precharge, and slaves and clock receivers scaled by about 0.65 drew 2.7 to 2.8 mA at tt, but its slowest edge at a switch gate was 40.2 ps at tt and 53.6 ps at ss_hot. lo_k_n fell in 84 ps at tt and 128 ps at ss_hot (10 to 90 %) through the NMOS stack, and the upper part of each rising lo edge waits for that input. Smaller drivers made it worse (32/12 um gave 46 ps at tt). A driver alone, fed with a 30 ps edge, rises in 37 ps (48 um PMOS), 30.5 ps (64 um) and 24.6 ps (96 um) at ss_hot into one switch gate, so the edge is set by the driver input, not by the driver. This was shown by the two-arrival run of a copy of the testbench with one supply per section of the block (tt, ss_hot) and by a probe of the driver alone. The copy was not kept.

## 10. Transmission-gate slaves skewed the gaps around counter B

Slaves made of a transmission gate and an inverter cut the clock receiver current from 0.97 to 0.38 mA at tt (total 2.4 mA), but the phase7 inverter, made a NOR with run_a_n to hold lo7 low, loaded its transmission gate more than the others. The two-arrival run at tt gave gaps of -34 ps into lo3 and +40 ps into lo7 while the rest lay between 4 and 18 ps. A transmission gate twice as wide for phase7 brought lo3 into line and cut the lo7 error to about 10 ps, but the edges stayed at 38 to 42 ps at tt, so this variant was not kept.

## 11. NOR gating with a pre-driver did not hold the gap over corners

Gating the slave nodes with a NOR gate, followed by a pre-driver and the driver, gave edges of 30 ps at tt and 35.7 to 39.8 ps at ss_cold and ss_hot for 2.4 to 2.9 mA at tt. The pulse start is then sensed by the series PMOS of the NOR (L 0.17 um), and the gap moved far more over corners than with the AOI gate. With one sizing it was 9 to 21 ps at ff_hot and 40 to 66 ps at ss_cold. After rebalancing, the gap at ss_hot stayed 16 to 20 ps above that at ss_cold for every NOR width tried, so no width put both inside 15 to 40 ps (NOR PMOS 23 um: 16.8 to 33.7 ps at ss_cold and 36.4 to 48.3 ps at ss_hot; 25 um: 1.2 to 18.9 ps and 23.4 to 35.9 ps). A standard-threshold driver NMOS in place of the lvt one did not close it either. The MIM load balance also changed sign between ss_cold and ff_hot (about 4 ps per edge each way). These were two-arrival runs of the split-supply copy at every corner. The AOI design was kept.

## 12. The LO never started from the sequencer

The first wake run at tt with the sequencer in d_cosim reached READY at 1.20 us, but the I output carried no tone (cg_db -219 dB). A deck of the phase generator and switch bank alone, with lo_run and precharge driven through 1 kohm as a standard-cell output drives them, gave no lo0 pulse after lo_run rose, and lo_run itself stopped at 1.26 V. The synchroniser's master transmission gate took lo_run straight from the pin, so the master clear and keeper held sync_in low and pulled the 1 kohm driver down with it. The 50 ohm sources of the phasegen and tones benches had overpowered them. lo_run now reaches the gate through two inverters (lo_run_n and lo_run_buf, 4/8 um, PMOS L 0.18 um for leakage), which brings the block to 180 MOSFETs. The same deck then gave lo0 pulses from 28.6 ns and lo_run at 1.80 V. The phasegen bench now drives lo_run and precharge through 1 kohm too.

The phasegen bench with the 1 kohm drive then started no arrival at ss_cold. lo_run_buf reached only 1.19 V and sync_in 0.47 V, because the master's NMOS keeper (2/0.3 um) still outweighed the buffer's PMOS and the gate's PMOS in series. That keeper is now 2/1.2 um, and the same deck started lo0 at ss_cold, ss_hot, tt and ff_hot.

## 13. Counter B one count off at fs, 1.62 V and -40 C

With fs transistors at 1.62 V and -40 C (res and cap high), the full phasegen bench counted 23 order errors and 13 overlaps, with pulses up to 36.6 % wide. Counter B ran its own Johnson count, released by a CLKN flop that sampled run_a, and for some arrival phases the release came one clock late, so B kept the wrong count for good. Counter B no longer counts. Its two flops sample the inverse master nodes of a1 and a2 on CLKN, so B repeats A's state half a clock later whatever the start, and both clock gates are released by run_a. The handoff flop is gone. The same corner then gave no order error and no overlap.

## 14. Counter B sampling A's phases missed the half clock at ss_cold

A first version had B's masters sample phase4 and phase2. B's masters are open while CLKP is high, which is exactly when A's slaves move those phases, so at ss_cold the phase, the master and its inverse had to settle within one half clock. They did not, and the bench counted 96 overlaps with gaps from -48 to 120 ps. B now samples the inverse master nodes of A, which hold still while CLKP is high, and the inverse inverters of a1 and a2 were widened to 4/8 um for the added load.

## 15. Late run_a from a single synchroniser flop

With B slaved, fs at 1.62 V and 85 C gave one overlap of 80 ps in 16 arrivals, between the lo7 start pulse and lo0. lo_run had landed near a CLKP edge, the single synchroniser flop resolved late, and run_a rose after CLKP had fallen, so counter A's masters opened part way into their half clock. A second static flop now follows the first, so run_a always rises just after CLKP, and the first flop gets a whole clock to resolve. The block grew to 194 MOSFETs.

## 16. Gap spread between the slaves of a flop

With B slaved, the gap into lo4 (phase4 rising, phase0 falling) read 40.9 ps at ss_cold, against 34 to 37 ps for most transitions, because the two slaves of a flop are not quite equal under their loads. The PMOS that ends a pulse was trimmed in three gates (lo1, lo3, lo4). Each such device also loads the phase that drives it, so a trim moves two gaps, and widening the one in lo7 lowered the gap into lo0 rather than raising it. Runs of the full bench at ss_cold and ff_cold after each step set the widths.

## 17. Redesign for the current, edge and gap budgets: the runs

The architecture, section 9, and its design review (third review, findings 25, 31 and 32) asked for the AOI gates at about a third of their size, a two-inverter taper into the driver, small clock receivers at the pins, a gap formed from devices of one type, and 2.4 mA at tt. Sections 18 to 21 record the attempts. None kept the gap between 15 and 40 ps at every locked corner, so the design of section 16 stands, with the slowest edge still above 40 ps at ss_hot and ss_cold.

Every attempt was a private copy of the block, generated by a script with the sizes as parameters and run with `signoff sim` on a private configuration of kind models with the extracted switch bank. The bench was the phasegen bench cut to its first three segments ("three-arrival run"), with one 0 V source inside the block for each section, so that the run printed each section's share of the supply current. Every copy had the same clock inputs: one inverter a pin (NMOS 8 um, PMOS 18 um at L 0.17 um), which drives the unchanged NAND and NOR receivers and the synchroniser. Their input capacitance, taken as charge over swing at the pins, was 33.9 fF at tt, 31.0 fF at ss_cold and 34.6 fF at ff_cold, against 98.0 fF at tt with the receivers on the pins.

## 18. A kill NMOS on the first inverter

Each lo_k was a NAND of phase_k and phase_(k+5) (NMOS 7 um, PMOS 6 um), an inverter (3/6.6 um), a second inverter (8/16 um, then 10/22 um) and the driver. An NMOS gated by phase_(k+1) pulled the first inverter's output low, so that the end of one pulse and the start of the next were both sensed by NMOS on the same phase edge. Precharge was forced at the second inverter, whose PMOS sources shared one header, so the gate and taper took 12 MOSFETs an output.

With a 24/64 um driver the slowest edge was 37.0 ps at tt and 47.5 ps at ss_hot, and the gap read 38.6 to 50.0 ps at tt, 49.6 to 64.8 ps at ss_hot and 27.6 to 35.3 ps at ff_cold. With the 36/96 um driver the edge at tt was 34.8 ps. A kill NMOS of 2.5 um in place of 4 um moved the gap at tt from 38.2 to 46.0 ps to 25.5 to 35.4 ps, because the kill fought the first inverter's PMOS until the NAND output rose on the slower phase_(k+5) edge. Internal nodes showed why the edges stayed slow: the first inverter took 62 ps to raise its output at tt, and 175 ps passed from the phase edge to the switch gate. The supply current was 4.28 mA at tt (pins 0.57, receivers 0.97, counters 0.74, NAND and first inverters 0.44, second inverters 0.88 and drivers 0.68 mA). Not kept.

## 19. A NOR of the start inverter and the next phase

Each lo_k was an inverter on phase_k (start_k), a NOR of start_k and phase_(k+1) with its series PMOS at L 0.17 um, a second inverter from the shared header, and the 36/96 um driver. lo6 took a NAND of phase6 and phase3 in place of its inverter, because phase7 is held low while the counters are held and lo6 would otherwise sit high. No inverter output fights a kill device, and the slave skew drops out, because both the end of lo_k and the start of lo_(k+1) follow the rise of phase_(k+1).

With a 7 um kill NMOS, 24 um NOR PMOS and a 24/44 um second inverter the slowest edge was 27.6 ps at tt, 35.6 ps at ss_hot, 33.1 ps at ss_cold and 21.6 ps at ff_cold, but the gap read 23.5 to 29.7 ps at tt, 34.0 to 44.1 ps at ss_hot, 55.3 to 63.6 ps at ss_cold and 17.1 to 21.7 ps at ff_cold, a ratio of 3.2 between ss_cold and ff_cold. The gap moved by 11 ps per um of kill width at ss_hot (8 um gave 45.0 to 55.0 ps, and 4 um with an 18/40 um second inverter gave 66 overlaps). A start inverter with an 8 um PMOS in place of 13.2 um, to match its threshold to the NOR's, left the gap at 54.4 to 61.7 ps at ss_cold and 16.8 to 19.1 ps at ff_cold. A weaker second-inverter PMOS and header (22 and 48 um), to give the end path as much PMOS delay as the start path, gave 75 overlaps at ss_cold and ff_cold. The supply current was 4.85 mA at tt. Not kept.

## 20. AOI at a third with a two-inverter taper

Each lo_k was the AOI gate at about a third (stack NMOS 7 um, PMOS 13.5 um, the eight force PMOS replaced by one shared header), inverters of 5/11 and 14/30 um and the 36/96 um driver, with single 12 um NMOS gate dummies on the six phases that drive no master. The block held 217 MOSFETs. The first form gave edges of 30.3 ps at tt, 35.4 ps at ss_cold and 22.9 ps at ff_cold, and gaps of 33.7 to 50.2 ps at tt, 65.2 to 85.6 ps at ss_cold and 27.0 to 39.6 ps at ff_cold. The gaps into lo0, lo2, lo4 and lo6 were about 10 ps longer at tt because the pin inverters skew the receivers: clk_a_n fell 19.6 ps after clk_a rose, against 6.3 ps for counter B. A 16 um NMOS in counter A's NOR, in place of 10 um, removed that split, although the gaps at tt still spread over 8 ps.

With 10 um AOI NMOS and a 128 um header the gap read 18.9 to 26.5 ps at tt, 22.4 to 30.9 ps at ss_hot and 17.2 to 23.6 ps at ff_cold, but 47.3 to 59.1 ps at ss_cold, and the edge at ss_hot was 38.7 ps. Internal nodes at ss_cold and ss_hot showed equal delays from the phase edges to the switch gates at both corners (230 and 223 ps to a rising lo, 229 and 224 ps to a falling one), so the whole gap was the skew between the two slaves of a flop: the falling phase led the rising one by 48 to 58 ps at ss_cold and by 24 to 32 ps at ss_hot. In the design of section 16 the AOI's slow PMOS side, which drives the whole driver, takes up this cold-corner skew, and a third-size AOI driving an inverter does not.

The attempts on that skew all failed one end of the window. Slave PMOS 1.5 times wider gave 39 overlaps at ss_cold and 9.2 to 14.6 ps at ff_cold. 1.2 times wider gave 27.9 to 41.9 ps at ss_cold and 12.9 to 18.7 ps at ff_cold, and master inverters widened to 6/12 um (counter A) and 5/10 um (b1) on top gave 28.2 to 44.6 ps and 12.9 to 18.6 ps. An end path weighted with PMOS delay (AOI PMOS 11 um, header 64 um, second inverter 16/26 um) gave 69 overlaps at tt and 6.3 to 18.0 ps at ss_cold, and a heavier AOI load (first inverter 10/22 um, AOI NMOS 14 um) gave 20 overlaps at tt, 14.2 to 27.8 ps at ss_cold and 2.3 to 8.7 ps at ff_cold. The supply current was 4.5 to 4.9 mA at tt. A copy of the 128 um header form run at a 1.9 GHz clock at ss_cold gave pulses 707 to 720 ps wide on lo4 and lo6 and no lo5 or lo7, so its counters did not toggle at 1.9 GHz. Not kept.

## 21. Supply current

No attempt came near 2.4 mA at tt. With the flops and receivers at their present gate area and one small inverter at each pin, the pin inverters (0.57 mA), the receivers (0.92 to 0.97 mA) and the counters (0.74 to 0.92 mA) alone drew 2.2 to 2.5 mA at tt in every attempt. The pin inverters add what the clock sources delivered before, because the receivers' gates are now charged from VDD. The taper moves the charge of the driver gates from the AOI to the second inverter, so it did not lower the current either.

## 22. Counters too slow for a 1.73568 GHz clock at the slow corners

The full phasegen bench at a 1.73568 GHz clock (433.92 MHz LO) gave 16 order errors and 77 overlaps at ss_cold and 256 overlaps at ss_hot, while tt, ff_hot and ff_cold ran clean. The masters and their inverse inverters (4/8 um in counter A, 3/6 um and a 6/6 um NAND in counter B) do not settle within the 288 ps half clock at ss, so an inverse slave misses its half clock. Wider inverse inverters, and then wider master clock devices as well, still gave order errors and overlaps at ss_hot and ss_cold in three-arrival runs. Masters doubled throughout, with the phase dummies doubled to match, ran clean at both slow corners but gave gaps up to 54.3 ps at ss_cold with that clock and moved the 1.26 GHz gap at ss_cold to 25.7 to 41.6 ps. Not fixed. The runs, the internal timing and the attempts are in "Second clock for the 433.92 MHz band", sections 2 and 3, and the band433 rows that it misses stand in `signoff/pending`.
