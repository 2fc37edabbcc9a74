.. ------------------------------------------------------------------------------
.. design_review.rst  findings against the plan and where each is covered
.. ------------------------------------------------------------------------------

Design review
=============

1. Scope
--------

The plan was reviewed before design work by reading and hand calculation,
against the specification alone. Each finding below was worked as a concrete
failing case. The table gives the fix taken into the design and the bench or
run that covers it. A row whose cover is not built yet says so, and the same
item stands in ``signoff/pending``.

2. First review of the plan
---------------------------

The findings of the first review and their cover are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - At ss_cold a pfet_01v8 input pair needs 1.84 V of headroom against
       1.62 V, so the tails of all six amplifiers fall into triode.
     - Fatal
     - Every amplifier and CMFB pair is pfet_01v8_lvt, and VCM is VDD / 4.
     - ``tia_loop`` and ``sum_loop`` print the tail's saturation margin at
       every corner (rows ``tia_tail`` and ``sum_tail``); ``tones`` at ss_cold.
   * - 2
     - Gain read against the source EMF instead of the incident wave was
       6 dB short of the target, and the Rf Cf pole was not budgeted.
     - Serious
     - Gain is referred to Vs / 2 in the benches; Rf G is 1.8 kohm and the
       Rf Cf pole sits near 15 MHz at tt.
     - ``tests/test_post.py`` checks the gain measurement on a known signal;
       ``tones`` at every corner.
   * - 3
     - Counter B captured lo_run half a clock after A and could start one
       count off, giving 135 and 45 degree pulses.
     - Serious
     - Static start synchroniser on CLKP, and B released by a CLKN flip-flop
       that samples A's release.
     - ``phasegen`` moves lo_run across 16 phases of the clock at every
       corner and counts order errors and overlaps.
   * - 4
     - With bias on and CMFB off, the amplifier outputs drift to VDD, Rf
       lifts the inputs out of the pair's range and the state holds.
     - Serious
     - Outputs are clamped to VSS until cmfb_en.
     - ``idle`` runs a second case from every baseband node at VDD, at every
       corner.
   * - 5
     - Dynamic flip-flops float while the clock is held and can draw tens of
       microamps from mid-rail nodes.
     - Serious
     - Every dynamic node of the phase generator is forced to a rail while
       lo_run is low.
     - ``powerdown`` reads the receiver's supply current after 20 us of held
       clock, at every corner.
   * - 6
     - Narrow edge-path devices and a narrow Rf give edge and gain mismatch
       beyond the rejection budget.
     - Serious
     - Edge-path devices at least 2 um (NMOS) and 4 um (PMOS) wide, and Rf at
       least 2.85 um wide.
     - ``model.hr3_db`` and ``model.hr5_db``. The model is not built yet, so
       both rows are pending.
   * - 7
     - The noise budget had no margin once the summer resistors were counted.
     - Serious (stretch row)
     - Noise budgeted per contributor at ss_hot, summer inputs near 1 kohm,
       TIA current 2.0 mA.
     - ``model.nf_db`` from ``.noise`` runs. The model is not built yet, so the
       row is pending.
   * - 8
     - Body effect cuts the switch overdrive at ss_cold, so slow gate edges
       add dead time.
     - Minor
     - Switches and drivers sized at ss_cold, lvt switches, gate edges of
       40 ps or less.
     - ``tones`` at ss_cold; ``phasegen`` prints the worst gate edge.
   * - 9
     - A 1 nF DC block could not precharge in the 300 ns step.
     - Minor
     - The external DC block is 100 pF.
     - ``wake`` starts with the DC block discharged.
   * - 10
     - Faults that rerun the long benches would overrun the CI time.
     - Minor
     - Faults are aimed at short benches and the receiver is held to 400
       MOSFETs.
     - The CI wall time is recorded with each landing.

3. Second review of the plan
----------------------------

A second reading of the plan and the specification gave five more cases. Each
held for the plan as written. Their fixes and cover are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 11
     - The sequencer sampled WAKE only on CLK20. With CLK20 stopped together
       with WAKE, the receiver stayed on at about 13 mA. With CLK20 kept
       running, its flip-flops would draw about 8 uA in power-down.
     - Serious
     - WAKE low clears the sequencer asynchronously and its rise is
       synchronised on CLK20. CLK20 may stop once WAKE is low and must run
       when WAKE rises.
     - The seq_bench case with CLK20 stopped is not built yet
       (``seq_clock_stop`` in ``signoff/pending``).
   * - 12
     - READY rises at a fixed count, and at a slow corner the bias could
       still be settling, so the gain could be 1 dB short while READY is high.
     - Serious
     - The bias cell is held to 400 ns from bias_en to 2 % at every corner.
     - ``bias_start`` prints ``en_settle_ns``; the model check of the gain at
       READY at every corner is not built yet (``ready_at_corners``).
   * - 13
     - No transistor bench read the Q output, so a Q summer wired with V3
       crossed (Q leading I by 45 degrees, 3 dB low) passed every row.
     - Serious
     - ``tones`` fits the Q output too and prints its amplitude and signed
       phase against I.
     - Rows ``iq_gain`` (within 0.5 dB) and ``iq_phase`` (85 to 95 degrees,
       Q leading) at every corner.
   * - 14
     - The planned power-down bench left out the summers, the RF port and the
       sequencer, so an output pull-up left on in power-down would pass.
     - Serious
     - ``powerdown`` runs the complete ``rx_top`` with the clock held.
     - Row ``pd_current`` at every corner; the synthesised sequencer's
       leakage is not added yet (``seq_leakage``).
   * - 15
     - The binding rows ran on schematics, though they must hold with the
       switch bank and TIAs extracted; a few ohms of wiring take 0.4 dB.
     - Serious
     - A drawn core with DRC, LVS and extraction, used by the whole-receiver
       benches.
     - Not built yet (``layout`` and ``extracted_benches``).

4. Review of the first landing
------------------------------

The first whole receiver on transistors was reviewed against its netlists,
benches and CI logs, with its phase generator run at the kit's skewed and
crossed corners, and the plan's sections on verification cost, the drawn core
and the model were reviewed in the same way. The findings, their fixes and
cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 16
     - ``idle`` judged each trace against its own last value, so a receiver
       with every bias mirror grounded, or an output held at 1.6 V, passed.
       Its second case released the nodes before the bias was on, so it
       never showed recovery from the latched state.
     - Serious
     - Every common mode is judged against vcm within 10 mV, vcm against
       VDD / 4 within 1 %, and the filtered bias line must settle inside
       0.3 to 1.2 V. The second case holds every baseband node and the RF
       node at VDD until 300 ns, with the bias running, so only the output
       clamp can recover it.
     - ``tests/test_post.py`` feeds a latched trace, a dead bias, a vcm off
       by 1.2 % and a missing case, and each must fail; ``idle`` at every
       corner.
   * - 17
     - Resistors at widths that have no device generator (Rf 3 um, Rz 2 um,
       CMFB and summer units 1 um, port units 10 um) and MIM capacitors
       above 30 x 30 um could not be drawn to match.
     - Serious
     - Same values at 0.69, 1.41, 2.85 and 5.73 um, C0 as 3 x 3 units of
       28.67 um and Cf as 2 x 2 units of 26.25 um, in the schematic as in the
       layout.
     - LVS of ``rx_switches`` and ``rx_tia`` in ``signoff/core.toml``; row
       ``tia_zt`` and ``tones`` at every corner.
   * - 18
     - CI took 340 CPU-minutes, which a 2-core machine can't finish in
       120 minutes, before any mismatch run or extracted netlist.
     - Serious
     - ``tones`` runs 0.4 us and ``iip3`` 0.9 us, ``wake`` starts the bench
       clock 20 ns before lo_run, the drawn cells are simulated with their
       fingers folded.
     - CPU minutes per bench in ``doc/notes/bench-runtime.md``.
   * - 19
     - Gates of 40 to 58 um and slaves of 23 to 25 um in one finger in the
       phase generator.
     - Minor
     - Every device over 10 um is split into fingers of 8 um or less, with
       junction areas to match.
     - ``phasegen`` at every corner.
   * - 20
     - ``powerdown`` held the clock in one state only.
     - Minor
     - The bench runs CLKP low and CLKP high and prints the worse.
     - Row ``pd_current`` at every corner.
   * - 21
     - The summer's comment claimed its outputs within 5 mV of vcm at every
       corner, against +6.1 mV at ss_cold and -7.0 mV at ff_hot.
     - Minor
     - The comments give the offsets that ``sum_loop`` prints.
     - ``sum_loop`` prints the output offset of each case in its log.
   * - 22
     - At fs, 1.62 V and -40 C counter B started one count off for some
       arrival phases of lo_run, with 23 order errors in 16 arrivals. The
       gap spread from 14.7 to 48.6 ps over the skewed corners.
     - Serious
     - Counter B samples A's inverse master nodes on CLKN, so it repeats A
       half a clock later and can't start a count off. A second synchroniser
       flop hands run_a to both clock gates just after CLKP.
     - ``phasegen`` at the eight skewed corners in ``signoff/cross.toml``
       (rows ``pg_order`` and ``pg_overlap``); the gap and edge rows there
       that are not met stand in ``signoff/pending``.
   * - 23
     - The run budgets added up to more than the total, and a fault on the
       mismatch rows would rerun 150 model samples.
     - Fatal
     - Faults are aimed at short rows: the summer's Miller capacitors at
       ``sum_pm``, one summer input at the model's nominal rows at tt, a
       missing via on the TIA at LVS.
     - The ``faults`` check of CI; CPU minutes per bench.
   * - 24
     - Magic writes every finger as a device, which would more than double
       the instances of the receiver.
     - Fatal
     - ``layout/fold.py`` folds the fingers of the extracted netlist back
       into one device each and keeps Magic's capacitances; signoff takes it
       as ``extracted``.
     - ``tests/test_fold.py``; ``tones`` at tt on the raw and folded
       netlists.
   * - 25
     - A long row of switches would put 56 to 130 fF of gate line on each
       phase and slow the edge at ss_hot.
     - Serious
     - Two mirrored rows of four about a central RF star, gate pins along the
       fold, gate lines of 35 um.
     - One extraction of the gate lines with resistance; ``phasegen`` and
       ``tones`` on the extracted core.
   * - 26
     - A fault that edits only the TIA's schematic is hidden once the TIA
       simulates its extraction.
     - Serious
     - The Miller fault moved to the summer, which stays schematic.
     - The ``faults`` check of CI.
   * - 27
     - With gain sigma 0.5 % and edge sigma 1.2 ps, one set of 30 fixed
       seeds could read 30.3 dB of rejection.
     - Serious
     - Design target 40 dB, and an own row at tt for the nominal figures.
     - Rows ``hr3`` and ``hr5`` over 30 samples at every corner, and
       ``hr3_nominal`` and ``hr5_nominal``.

5. Review of the drawn core and the margins
-------------------------------------------

The receiver with its drawn core was reviewed against its layout scripts,
netlists and CI logs, with one resistance extraction of the switch bank and
two whole-receiver runs with tones at the third and fifth LO harmonics, and
the plan's sections on margin, the second LO band and the whole macro were
recomputed by hand. Rows 28 to 37 below are that review's findings 23 to 32,
in order. Their fixes and cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 28
     - Each baseband wire of the first drawn bank ran 0.8 um wide on metal 2
       to the east edge and tapped its C0 on the way, putting 17.5 to
       57.4 ohm of unequal wiring in series with the switches. On that
       resistance-extracted bank the receiver read 20.5 dB on I, 19.8 dB on
       Q and Q at 86.5 deg, with HR3 23.0 dB. The capacitance-only netlist
       saw none of it.
     - Fatal
     - One row of eight switches between two rows of four C0 arrays, each
       C0 fed by a 9 um lane on metal 4 and 5 of the same 139 um, an equal
       RF tree and 25 um gate lines. The wiring from the rf pin to the C0
       plates reads 0.78 to 0.84 ohm. The switches' own contact and gate
       resistance is carried into the netlist that the receiver benches
       simulate.
     - Rows ``path_r`` and ``path_spread`` of ``switch_path`` on the
       resistance-extracted bank at every corner in ``signoff/core.toml``;
       the planted fault ``switch_feed_narrow`` (one lane 3 um wide);
       ``tones`` at tt and ss_hot on the resistance-extracted bank against
       the folded one, recorded in ``doc/notes/switch-layout.md``.
   * - 29
     - Active power counted only the VDD supply, while each clock pin drives
       the receivers' gates straight from the pin.
     - Serious
     - ``power_mw`` adds C V^2 f for each clock pin, with C the charge that
       the pin takes over the swing. The pins read about 98 fF each, not
       the 50 fF aimed at, and 0.8 mW together at tt.
     - ``tones.power_mw``, ``clkp_ff`` and ``clkn_ff`` at every corner;
       ``tests/test_post.py``; the 50 fF pin stays in ``signoff/pending``.
   * - 30
     - The phase generator's gating stage drives 132 um of driver gate at a
       fan-out of 13 to 20, which sets both its 3.9 mA and its 46.8 ps edge.
     - Serious
     - Not fixed. Three redesigns with a third-size gate and a taper met the
       edge but lost the non-overlap gap at ss_cold or ff_cold, and none drew
       less than 4.3 mA at tt (``doc/notes/phasegen-fixes.md``, sections 17
       to 21). The block of the previous landing stays.
     - ``phasegen`` at every locked and skewed corner with ``run_ma``, edge
       and gap rows; the edge, the current and the small clock pins stand
       in ``signoff/pending``.
   * - 31
     - The amplifiers' noise is a sizing choice: first-stage loads with more
       transconductance than their input pairs, and a summer noise gain of
       3.4 against a signal gain of 2.
     - Serious (stretch)
     - Not built yet. It is taken up by the amplifier noise redesign that
       follows this work.
     - ``model.nf_db`` at every corner (stretch, pending as
       ``nf_stretch``).
   * - 32
     - The model read HR3 and HR5 about 3 dB above the whole receiver on
       transistors at tt.
     - Serious
     - The model feeds every switch from one RF node behind the source,
       DC block, port and idle bank, and loads each switch with its own
       TIA's input impedance at the IF. The bench steps at 5 ps, because at
       20 ps the harmonics' gains moved by up to 1.9 dB.
     - ``hr_tones`` at tt, goals ``hr3_tones_db`` and ``hr5_tones_db``
       (40 dB min) and ``hr3_model_error_db`` and ``hr5_model_error_db``
       (3 dB max); ``doc/notes/hr-tones.md``.
   * - 33
     - ``hr_tones``, the second clock's ``phasegen`` and the band433
       configuration add about 90 CPU-minutes to CI.
     - Serious
     - band433 runs ``phasegen`` at ss_hot, ss_cold and ff_cold only; the
       two harmonics of ``hr_tones`` run side by side as runs of their own.
     - CPU minutes per bench of the final CI run in
       ``doc/notes/bench-runtime.md``.
   * - 34
     - Moving gain from the summer into the TIA is capped by the TIA's output
       swing at ss_cold.
     - Serious
     - Not built yet. It is taken up by the amplifier noise redesign that
       follows this work.
     - ``iip3`` at ss_cold with the output NMOS margin, and ``wake``, once
       built.
   * - 35
     - The output stages free no current for the first stages, so only the
       phase generator's savings can pay for lower noise.
     - Serious
     - Not built yet. It is taken up by the amplifier noise redesign that
       follows this work; the phase generator's current was not lowered
       (row 30).
     - ``tones.power_mw`` at tt at both clocks and ``model.nf_db``, once
       built.
   * - 36
     - The gap is a race between the gating stage's NMOS stack and its PMOS,
       so it follows the process skew, 15 to 49 ps over the locked and
       skewed corners.
     - Serious
     - Not fixed. A gap formed from one device type was tried (a NOR on the
       next phase's rise, ``doc/notes/phasegen-fixes.md``, section 19), and
       its gap still spread 3.2 to 1 between ss_cold and ff_cold.
     - ``phasegen`` at the locked corners, in ``signoff/cross.toml`` and in
       ``signoff/band433.toml``; ``cross:spec:pg_gap_max`` stands in
       ``signoff/pending``.
   * - 37
     - A smaller phase generator loses harmonic rejection, most at
       433.92 MHz.
     - Serious
     - The flops and clock receivers keep their gate area. The block does
       not run at the 1.73568 GHz clock at ss_hot and ss_cold, where its
       counters miss the 288 ps half clock (``doc/notes/band433-clock.md``).
     - The model with 30 samples at both clocks, recorded in
       ``doc/notes/hr-mismatch.md`` (at tt for the faster clock, which the
       block does not reach at ss_cold); the band433 rows stand in
       ``signoff/pending``.
   * - 38
     - The documents gave the clock only as 0 to VDD with 50 ps edges; a
       driver's resistance on the pins' unequal capacitance offsets them and
       lowers HR3 and HR5.
     - Minor
     - Datasheet and README state the clock.
     - None; documents.
