# Whole-receiver transient run time

## 1. What failed

The first tones run, with `reltol=1e-4` for every simulation and a 1.3 us transient, had not finished after 18 CPU-minutes at tt. A 20 ns cut of the same deck took 78 s, which is about 3.7 s per simulated nanosecond and would have been 80 minutes for the whole run.

## 2. Cause

The tight relative tolerance raised the Newton iterations per time point, and the clock's breakpoints already set about 60 time points a clock period. With the default tolerance the same cut took 33 s (1512 accepted points, 4.4 iterations each, 2249 equations), which is about 1.5 s per simulated nanosecond for 349 MOSFETs, or 35 us per MOSFET per point against the plan's 25 us.

## 3. Fix

The configuration keeps ngspice's default tolerances. The tones transient was cut to 0.6 us, with the gain, S11 and I/Q figures fitted over the last 250 ns (one IF period), since the baseband settles within about 0.3 us of the LO start. The wake run keeps its 0.5 us window after READY, and iip3 keeps 1.3 us, since its IM3 product at 1 MHz needs a 1 us window.

## 4. What remains

In the `.ci/run` run of this design on a clean clone, each tones run took about 22 CPU-minutes, each iip3 run about 50 and the wake run about 50, for about 340 CPU-minutes in all. The whole CI took 52 minutes of wall time on 8 cores against an aim of 30 minutes, with the iip3 run at ss_cold on the critical path. The phase generator sets most of the time points, so a leaner one is the main lever.
