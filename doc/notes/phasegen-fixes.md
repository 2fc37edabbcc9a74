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
