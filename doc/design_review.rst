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
